import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BAND_BITS = 6
FINE_BITS = 8
FINE_REFERENCE = 128
SETTLE_S = 6e-9     # the ring's start-up kick on VBP settles to 0.2 MHz in about 6 ns
SEGMENT_S = 1.4e-9
SKIP_S = 0.4e-9     # after each code change
EDGE_S = 100e-12    # ideal fast steps on the bank gates stall the time step


class OscillatorError(ValueError):
    pass


# SWEEP DECK

def segment_starts(count, settle_s=SETTLE_S, segment_s=SEGMENT_S):
    return [settle_s + index * segment_s for index in range(count)]


def code_sources(points, vdd, settle_s=SETTLE_S, segment_s=SEGMENT_S):
    """codes.sp for dco_sweep.sp: one PWL source a code bit, holding the first point through the settling time."""
    if not points:
        raise OscillatorError("no codes to sweep")
    for band, fine in points:
        if not (0 <= band < 2**BAND_BITS and 0 <= fine < 2**FINE_BITS):
            raise OscillatorError(f"code band {band} fine {fine} is out of range")
    starts = segment_starts(len(points), settle_s, segment_s)
    lines = []
    for name, bits, slot in (("BAND", BAND_BITS, 0), ("FINE", FINE_BITS, 1)):
        for bit in range(bits):
            levels = [vdd * ((point[slot] >> bit) & 1) for point in points]
            corners = [f"0 {levels[0]:.4f}"]
            for index in range(1, len(points)):
                if levels[index] != levels[index - 1]:
                    start = starts[index]
                    corners.append(f"{start * 1e9:.4f}n {levels[index - 1]:.4f} {(start + EDGE_S) * 1e9:.4f}n {levels[index]:.4f}")
            lines.append(f"V{name}{bit} {name}{bit} 0 PWL({' '.join(corners)})")
    return "\n".join(lines) + "\n"


def rising_crossings(times, values, level):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def segment_frequencies(times, values, level, count, settle_s=SETTLE_S, segment_s=SEGMENT_S, skip_s=SKIP_S):
    """Frequency in each segment from its rising crossings after the skip."""
    edges = rising_crossings(times, values, level)
    frequencies = []
    for index, start in enumerate(segment_starts(count, settle_s, segment_s)):
        inside = edges[(edges > start + skip_s) & (edges < start + segment_s)]
        if len(inside) < 2:
            raise OscillatorError(f"segment {index} has {len(inside)} rising edges; the ring is not running")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return frequencies


def sweep_length(count, settle_s=SETTLE_S, segment_s=SEGMENT_S):
    return settle_s + count * segment_s + 20e-12


# FIT

def _lagrange(temps, values, temp):
    total = 0.0
    for index, (node, value) in enumerate(zip(temps, values)):
        weight = 1.0
        for other_index, other in enumerate(temps):
            if other_index != index:
                weight *= (temp - other) / (node - other)
        total += weight * value
    return total


@dataclass
class OscillatorFit:
    """Ring period as band period plus fine increment, scaled by a per-band temperature factor.

    bands: {band: Hz at FINE_REFERENCE, reference temperature}, every band measured there.
    fines: {fine: Hz on the channel band at the reference temperature}.
    temperatures: {temp: {band: Hz at FINE_REFERENCE}}, the reference temperature excluded.
    fine_temperatures: {temp: {fine: Hz on the channel band}}, two fine codes or more at each.
    Each band step near the channel is kept as measured, and bands between measured points are
    interpolated in period, which is linear in the binary-weighted bank's code. The fine bank's
    varactors move with temperature on their own, so the fine increment has its own factor.
    """

    reference_temp_c: float
    channel_band: int
    bands: dict
    fines: dict
    temperatures: dict
    fine_temperatures: dict

    def __post_init__(self):
        for name, table in (("bands", self.bands), ("fines", self.fines)):
            if len(table) < 2:
                raise OscillatorError(f"{name} needs two or more points")
            for code, hz in table.items():
                if not math.isfinite(hz) or hz <= 0:
                    raise OscillatorError(f"{name}[{code}] = {hz} is not a frequency")
        if FINE_REFERENCE not in self.fines or self.channel_band not in self.bands:
            raise OscillatorError("the channel band at the reference fine code is not measured")
        if len(self.temperatures) != 2:
            raise OscillatorError("two temperatures besides the reference are needed")
        for temp, table in self.temperatures.items():
            if not table or any(not math.isfinite(hz) or hz <= 0 for hz in table.values()):
                raise OscillatorError(f"temperature {temp} has a missing or bad point")
            for band in table:
                if band not in self.bands:
                    raise OscillatorError(f"band {band} at {temp} C has no reference point")
        self._band_codes = np.array(sorted(self.bands))
        self._band_periods = np.array([1 / self.bands[band] for band in self._band_codes])
        self._fine_codes = np.array(sorted(self.fines))
        self._fine_periods = np.array([1 / self.fines[fine] for fine in self._fine_codes])
        self._temps = [self.reference_temp_c] + sorted(self.temperatures)
        self._scale_bands = {}
        for temp, table in self.temperatures.items():
            codes = np.array(sorted(table))
            self._scale_bands[temp] = (codes, np.array([self.bands[band] / table[band] for band in codes]))
        if sorted(self.fine_temperatures) != sorted(self.temperatures):
            raise OscillatorError("fine codes must be measured at the same temperatures as the bands")
        reference_span = self._fine_increment(max(self.fines)) - self._fine_increment(min(self.fines))
        self._fine_scales = {}
        for temp, table in self.fine_temperatures.items():
            if len(table) < 2 or any(not math.isfinite(hz) or hz <= 0 for hz in table.values()):
                raise OscillatorError(f"fine codes at {temp} C are missing or bad")
            low, high = min(table), max(table)
            span = (1 / table[high] - 1 / table[low]) / self.scale(self.channel_band, temp)
            self._fine_scales[temp] = span / (self._fine_increment(high) - self._fine_increment(low))
        if reference_span == 0:
            raise OscillatorError("the fine codes do not move the ring")

    def points(self):
        """The measured points, as JSON-ready lists, from which from_points rebuilds the fit."""
        return {"reference_temp_c": self.reference_temp_c, "channel_band": self.channel_band,
                "bands": sorted(self.bands.items()), "fines": sorted(self.fines.items()),
                "temperatures": [[temp, sorted(table.items())] for temp, table in sorted(self.temperatures.items())],
                "fine_temperatures": [[temp, sorted(table.items())] for temp, table in sorted(self.fine_temperatures.items())]}

    @classmethod
    def from_points(cls, points):
        try:
            return cls(float(points["reference_temp_c"]), int(points["channel_band"]),
                       {int(code): float(hz) for code, hz in points["bands"]},
                       {int(code): float(hz) for code, hz in points["fines"]},
                       {float(temp): {int(code): float(hz) for code, hz in table} for temp, table in points["temperatures"]},
                       {float(temp): {int(code): float(hz) for code, hz in table} for temp, table in points["fine_temperatures"]})
        except (KeyError, TypeError, ValueError) as error:
            raise OscillatorError(f"oscillator points are garbled: {error}") from error

    def _extrapolate(self, codes, periods, code):
        if code <= codes[0]:
            slope = (periods[1] - periods[0]) / (codes[1] - codes[0])
            return periods[0] + slope * (code - codes[0])
        if code >= codes[-1]:
            slope = (periods[-1] - periods[-2]) / (codes[-1] - codes[-2])
            return periods[-1] + slope * (code - codes[-1])
        return float(np.interp(code, codes, periods))

    def scale(self, band, temp_c):
        """Period at temp_c over period at the reference temperature."""
        values = [1.0]
        for temp in self._temps[1:]:
            codes, ratios = self._scale_bands[temp]
            values.append(float(np.interp(band, codes, ratios)))
        return _lagrange(self._temps, values, temp_c)

    def _fine_increment(self, fine):
        return (self._extrapolate(self._fine_codes, self._fine_periods, fine)
                - self._extrapolate(self._fine_codes, self._fine_periods, FINE_REFERENCE))

    def fine_scale(self, temp_c):
        values = [1.0] + [self._fine_scales[temp] for temp in self._temps[1:]]
        return _lagrange(self._temps, values, temp_c)

    def period(self, band, fine, temp_c):
        if not (0 <= band < 2**BAND_BITS and 0 <= fine < 2**FINE_BITS):
            raise OscillatorError(f"code band {band} fine {fine} is out of range")
        base = self._extrapolate(self._band_codes, self._band_periods, band)
        return (base + self._fine_increment(fine) * self.fine_scale(temp_c)) * self.scale(band, temp_c)

    def frequency(self, band, fine, temp_c):
        """Hz at integer codes and a temperature in C: the plant's callable."""
        return 1 / self.period(band, fine, temp_c)

    # CALIBRATION AS THE LOGIC DOES IT

    def calibrated_fine_step(self, band, temp_c):
        """Fine step from fine codes 64 and 192, as the band search measures it."""
        return (self.frequency(band, 192, temp_c) - self.frequency(band, 64, temp_c)) / 128

    def local_fine_step(self, band, fine, temp_c, span=8):
        low, high = max(fine - span, 0), min(fine + span, 2**FINE_BITS - 1)
        return (self.frequency(band, high, temp_c) - self.frequency(band, low, temp_c)) / (high - low)

    def codes_for(self, target_hz, temp_c):
        """Band whose mid fine code lies nearest the target, and the fine code that reaches it."""
        band = min(range(2**BAND_BITS), key=lambda code: abs(self.frequency(code, FINE_REFERENCE, temp_c) - target_hz))
        fine = min(range(2**FINE_BITS), key=lambda code: abs(self.frequency(band, code, temp_c) - target_hz))
        return band, fine


def channel_band_from(coarse, target_hz):
    """Band whose period at the reference fine code matches the target, from a coarse set, period linear in band."""
    codes = np.array(sorted(coarse))
    if len(codes) < 2:
        raise OscillatorError("the coarse band search needs two or more bands")
    periods = np.array([1 / coarse[code] for code in codes])
    slope, offset = np.polyfit(codes, periods, 1)
    if slope >= 0:
        raise OscillatorError("period does not fall with the band code")
    band = int(round((1 / target_hz - offset) / slope))
    if not 0 <= band < 2**BAND_BITS:
        raise OscillatorError(f"no band reaches {target_hz / 1e9:.3f} GHz (line gives band {band})")
    return band


def read_sweep(path):
    path = Path(path)
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise OscillatorError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise OscillatorError(f"{path} is empty or garbled")
    return data[:, 0], data[:, 1]
