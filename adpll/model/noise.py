import math
from dataclasses import dataclass

import numpy as np

from .linear import Loop

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 100e6


class NoiseError(ValueError):
    pass


def _finite_positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} = {value} must be positive and finite")
    return value


# INTEGRATION

def integrate(frequency_hz, density, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """Integral of a one-sided density over [low, high], trapezoidal on a log grid with end points interpolated."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.shape != density.shape or frequency_hz.ndim != 1 or len(frequency_hz) < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(density))):
        raise NoiseError("frequency or density is not finite")
    if np.any(np.diff(frequency_hz) <= 0):
        raise NoiseError("frequencies must rise")
    if np.any(density < 0):
        raise NoiseError("a density is negative")
    if not (frequency_hz[0] <= low_hz < high_hz <= frequency_hz[-1]):
        raise NoiseError(f"grid {frequency_hz[0]:.3g} to {frequency_hz[-1]:.3g} Hz does not cover {low_hz:.3g} to {high_hz:.3g} Hz")
    inside = (frequency_hz > low_hz) & (frequency_hz < high_hz)
    grid = np.concatenate(([low_hz], frequency_hz[inside], [high_hz]))
    values = np.interp(grid, frequency_hz, density)
    return float(np.trapezoid(values, grid))


def log_grid(points_per_decade=200, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    decades = math.log10(high_hz / low_hz)
    return np.geomspace(low_hz, high_hz, int(round(decades * points_per_decade)) + 1)


def band_power(sequence, sample_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """Power of a sampled sequence inside [low, high], from its periodogram with the mean removed."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or len(sequence) < 16 or not np.all(np.isfinite(sequence)):
        raise NoiseError("sequence must be a finite one-dimensional array of 16 or more samples")
    _finite_positive("sample_hz", sample_hz)
    if not 0 <= low_hz < high_hz <= sample_hz / 2:
        raise NoiseError(f"band {low_hz:.3g} to {high_hz:.3g} Hz is not inside the first Nyquist zone")
    count = len(sequence)
    spectrum = np.fft.rfft(sequence - sequence.mean())
    frequency = np.fft.rfftfreq(count, 1 / sample_hz)
    power = np.abs(spectrum) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    return float(power[inside].sum())


# OSCILLATOR FROM IMPULSE SENSITIVITY AND DEVICE NOISE

@dataclass(frozen=True)
class OscillatorNoise:
    """Free-running oscillator noise as time error: white and flicker device current noise seen through the ISF.

    diffusion is d(var x)/dt in s for the white part; flicker is the coefficient c in S_x(f) = c / f^3 (s^2 Hz^2).
    """

    diffusion: float
    flicker: float

    def density(self, frequency_hz):
        """One-sided time-error density S_x in s^2/Hz."""
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        return self.diffusion / (2 * math.pi**2 * frequency_hz**2) + self.flicker / frequency_hz**3

    def phase_noise_dbc(self, frequency_hz, carrier_hz):
        """L(f) in dBc/Hz: half the one-sided phase density."""
        phase = (2 * math.pi * carrier_hz) ** 2 * self.density(frequency_hz)
        return 10 * np.log10(phase / 2)


def oscillator_noise(sensitivity, white, flicker, nodes):
    """Combines, over one period, sensitivity h (s/C) with each node's device current noise.

    sensitivity, white (A^2/Hz, one-sided) and flicker (A^2, so that S_i = flicker / f) are sampled at the
    same evenly spaced phases of one period. nodes counts the ring's nodes that share this waveform, shifted.
    """
    arrays = [np.asarray(values, dtype=float) for values in (sensitivity, white, flicker)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or len(arrays[0]) < 4:
        raise NoiseError("sensitivity and noise must be equal arrays of four or more phases")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise NoiseError("sensitivity or noise is not finite")
    if np.any(arrays[1] < 0) or np.any(arrays[2] < 0):
        raise NoiseError("a noise density is negative")
    if nodes < 1 or int(nodes) != nodes:
        raise NoiseError(f"nodes = {nodes} must be a positive whole number")
    sensitivity, white, flicker = arrays
    diffusion = nodes * float(np.mean(sensitivity**2 * white)) / 2
    effective = float(np.mean(sensitivity * np.sqrt(flicker)))
    flicker_coefficient = nodes * effective**2 / (4 * math.pi**2)
    return OscillatorNoise(diffusion=diffusion, flicker=flicker_coefficient)


def baseband_noise(sensitivity, transfer, white, flicker):
    """Oscillator noise from a source that is filtered above the band and enters through a transfer.

    The source (white in units^2/Hz, flicker so that S = flicker / f) is the same at every phase, and
    transfer turns it into a current at the kicked node, phase by phase. Only the sensitivity's mean
    then counts, because the source has no power near the harmonics of the ring.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if sensitivity.shape != transfer.shape or sensitivity.ndim != 1 or len(sensitivity) < 4:
        raise NoiseError("sensitivity and transfer must be equal arrays of four or more phases")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(transfer))):
        raise NoiseError("sensitivity or transfer is not finite")
    if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0:
        raise NoiseError("a noise density is negative or not finite")
    effective = float(np.mean(sensitivity * transfer))
    return OscillatorNoise(diffusion=effective**2 * white / 2, flicker=effective**2 * flicker / (4 * math.pi**2))


def combined(sources):
    """One free-running oscillator from independent sources."""
    return OscillatorNoise(diffusion=sum(source.diffusion for source in sources),
                           flicker=sum(source.flicker for source in sources))


# DRIVEN STAGES

@dataclass(frozen=True)
class EdgeNoise:
    """Time error that a driven stage adds to each edge it passes: S_x(f) = white + flicker / f (s^2/Hz)."""

    white: float
    flicker: float

    def density(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        return self.white + self.flicker / frequency_hz


def driven_noise(sensitivities, whites, flickers, period_s):
    """Edge noise of a stage with no memory, from each node's sensitivity and device noise over one period.

    A kick moves only the next edge, so white noise gives independent edges with variance
    T * mean(h^2 S) / 2 each, spread over half the edge rate, and slow noise moves every edge by
    T * mean(h sqrt(flicker)) times its current. Nodes are taken as independent.
    """
    _finite_positive("period_s", period_s)
    white = flicker = 0.0
    for sensitivity, level, corner in zip(sensitivities, whites, flickers, strict=True):
        arrays = [np.asarray(values, dtype=float) for values in (sensitivity, level, corner)]
        if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or len(arrays[0]) < 4:
            raise NoiseError("sensitivity and noise must be equal arrays of four or more phases")
        if not all(np.all(np.isfinite(array)) for array in arrays) or np.any(arrays[1] < 0) or np.any(arrays[2] < 0):
            raise NoiseError("sensitivity or noise is not finite and positive")
        white += period_s**2 * float(np.mean(arrays[0] ** 2 * arrays[1]))
        flicker += period_s**2 * float(np.mean(arrays[0] * np.sqrt(arrays[2]))) ** 2
    return EdgeNoise(white=white, flicker=flicker)


def at_divider(edge_noise, period_s, fref_hz):
    """The same stage read once a reference cycle by the divider: its white part folds into fref / 2."""
    return EdgeNoise(white=edge_noise.white / (fref_hz * period_s), flicker=edge_noise.flicker)


# SOURCES IN THE CLOSED LOOP

def white_at_detector(variance_s2, loop, frequency_hz):
    """Output density of a white time error added at the detector once a reference cycle."""
    one_sided = 2 * variance_s2 / loop.fref_hz
    return np.abs(loop.closed_loop(frequency_hz)) ** 2 * one_sided


def code_quantization(fine_step_hz, carrier_hz, loop, frequency_hz):
    """Output density of the fine code's rounding, uniform over one code and held for a cycle."""
    _finite_positive("fine_step_hz", fine_step_hz)
    step_s = fine_step_hz / loop.fref_hz / carrier_hz
    one_sided = 2 * (1 / 12) / loop.fref_hz
    return np.abs(loop.code_transfer(frequency_hz)) ** 2 * step_s**2 * one_sided


def zone_quantization_variance(zone_widths_s):
    """Time-error variance of a converter whose zones are visited in proportion to their widths."""
    widths = np.asarray(zone_widths_s, dtype=float)
    if widths.ndim != 1 or len(widths) < 2 or not np.all(np.isfinite(widths)) or np.any(widths < 0) or widths.sum() <= 0:
        raise NoiseError("zone widths must be finite, none negative, and not all zero")
    return float(np.sum(widths * widths**2 / 12) / widths.sum())


def filtered_sequence_jitter(sequence_s, loop, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """rms output time error inside the band of a time error sequence added at the detector."""
    sequence = np.asarray(sequence_s, dtype=float)
    if sequence.ndim != 1 or len(sequence) < 16 or not np.all(np.isfinite(sequence)):
        raise NoiseError("sequence must be a finite one-dimensional array of 16 or more samples")
    count = len(sequence)
    spectrum = np.fft.rfft(sequence - sequence.mean())
    frequency = np.fft.rfftfreq(count, 1 / loop.fref_hz)
    power = np.abs(spectrum) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    shaped = power[inside] * np.abs(loop.closed_loop(frequency[inside])) ** 2
    return float(math.sqrt(shaped.sum()))


# MASH RESIDUE

def mash_residue(n_frac, cycles, fraction_bits=20, first_start=0):
    """Phase residue of the MASH 1-1 in UI, cycle by cycle, as the logic computes it (second carry, less the first accumulator)."""
    modulus = 1 << fraction_bits
    if not 0 <= n_frac < modulus or int(n_frac) != n_frac:
        raise NoiseError(f"n_frac = {n_frac} is not a {fraction_bits}-bit fraction")
    first, second = first_start, 0
    carry_delayed = 0
    residue = np.empty(cycles)
    for index in range(cycles):
        residue[index] = carry_delayed - first / modulus
        first_sum = first + n_frac
        second_sum = second + (first_sum % modulus)
        carry_delayed = second_sum // modulus
        first, second = first_sum % modulus, second_sum % modulus
    return residue


# SUMMARY

@dataclass
class JitterBudget:
    """rms time error in s by source, inside the band."""

    sources: dict

    @property
    def total(self):
        return math.sqrt(sum(value**2 for value in self.sources.values()))


def jitter_budget(oscillator, loop, carrier_hz, fine_step_hz, zone_widths_s, table_residue_s, gain_error,
                  n_frac, cycles=1 << 16, points_per_decade=200, buffers=None):
    """Jitter by source on a fractional channel, and the output densities by source for plotting.

    oscillator is one OscillatorNoise or a dict of them by source. buffers maps a name to the edge noise
    that a driven stage adds at the output and the edge noise it adds at the divider.
    """
    _finite_positive("carrier_hz", carrier_hz)
    if not math.isfinite(gain_error) or not math.isfinite(table_residue_s) or table_residue_s < 0:
        raise NoiseError("gain error and table residue must be finite")
    grid = log_grid(points_per_decade)
    oscillators = oscillator if isinstance(oscillator, dict) else {"oscillator": oscillator}
    densities = {name: np.abs(loop.error_transfer(grid)) ** 2 * source.density(grid) for name, source in oscillators.items()}
    for name, (output, divider) in (buffers or {}).items():
        densities[name] = output.density(grid) + np.abs(loop.closed_loop(grid)) ** 2 * divider.density(grid)
    densities |= {
        "converter": white_at_detector(zone_quantization_variance(zone_widths_s), loop, grid),
        "fine code": code_quantization(fine_step_hz, carrier_hz, loop, grid),
        "table": white_at_detector(table_residue_s**2, loop, grid),
    }
    sources = {name: math.sqrt(integrate(grid, density)) for name, density in densities.items()}
    residue = mash_residue(n_frac, cycles) * gain_error / carrier_hz
    sources["MASH residue"] = filtered_sequence_jitter(residue, loop)
    return JitterBudget(sources), grid, densities
