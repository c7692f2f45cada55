import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

FREF_HZ = 250e6
LATENCY_CYCLES = 2


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Gear:
    kp: float
    ki: float


NOMINAL = Gear(kp=3 / 32, ki=2**-10)
ACQUISITION = Gear(kp=3 / 16, ki=2**-8)


@dataclass(frozen=True)
class Loop:
    """The sampled loop in units of oscillator periods (UI) per reference cycle.

    gain is the true loop gain over the one that the normalisation assumes, that is
    (true converter gain / calibrated) times (true fine step / calibrated).
    """

    gear: Gear = NOMINAL
    latency: int = LATENCY_CYCLES
    gain: float = 1.0
    fref_hz: float = FREF_HZ

    def __post_init__(self):
        for name in ("gain", "fref_hz"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} = {value} must be positive and finite")
        if self.latency < 0 or int(self.latency) != self.latency:
            raise LoopError(f"latency = {self.latency} must be a whole number of cycles")
        if not (self.gear.kp > 0 and self.gear.ki >= 0):
            raise LoopError(f"gear {self.gear} has no positive Kp")

    # TRANSFERS

    def z(self, frequency_hz):
        return np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / self.fref_hz)

    def open_loop(self, frequency_hz):
        return self.open_loop_at(self.z(frequency_hz))

    def open_loop_at(self, z):
        """Filter, latency and the oscillator's phase accumulation, which takes effect a cycle later."""
        inverse = 1 / np.asarray(z)
        filter_ = self.gear.kp + self.gear.ki / (1 - inverse)
        oscillator = inverse / (1 - inverse)
        return self.gain * filter_ * inverse**self.latency * oscillator

    def closed_loop(self, frequency_hz):
        """Reference (and converter) phase to output phase."""
        loop = self.open_loop(frequency_hz)
        return loop / (1 + loop)

    def error_transfer(self, frequency_hz):
        """Oscillator phase to output phase: the loop's high-pass."""
        return 1 / (1 + self.open_loop(frequency_hz))

    def code_transfer(self, frequency_hz):
        """Fine-code disturbance, in UI of phase per cycle it is held, to output phase."""
        inverse = 1 / self.z(frequency_hz)
        return inverse / (1 - inverse) * self.error_transfer(frequency_hz)

    def magnitude_db(self, frequency_hz):
        return 20 * np.log10(np.abs(self.closed_loop(frequency_hz)))

    # POLES

    def poles(self):
        """Closed-loop poles from the characteristic polynomial in z."""
        kp, ki, gain, latency = self.gear.kp, self.gear.ki, self.gain, self.latency
        # (z - 1)^2 z^latency + gain ((kp + ki) z - kp) = 0
        characteristic = np.polymul([1, -2, 1], [1] + [0] * latency)
        feedback = np.zeros_like(characteristic, dtype=float)
        feedback[-2:] = [gain * (kp + ki), -gain * kp]
        return np.roots(characteristic + feedback)

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))

    # FIGURES

    def _grid(self, points=4000):
        return np.geomspace(self.fref_hz * 1e-6, self.fref_hz / 2, points)

    def peaking_db(self):
        """Largest gain of the closed loop over the first Nyquist zone, in dB."""
        if not self.stable():
            raise LoopError(f"loop {self} is unstable")
        grid = self._grid()
        magnitude = self.magnitude_db(grid)
        index = int(np.argmax(magnitude))
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
        found = minimize_scalar(lambda f: -self.magnitude_db(f), bounds=(low, high), method="bounded",
                                options={"xatol": low * 1e-9})
        return max(float(magnitude[index]), float(-found.fun), 0.0)

    def bandwidth_hz(self):
        """Lowest frequency where the closed loop falls 3 dB below its gain at DC."""
        if not self.stable():
            raise LoopError(f"loop {self} is unstable")
        grid = self._grid()
        below = np.nonzero(self.magnitude_db(grid) < -3)[0]
        if len(below) == 0:
            raise LoopError("the closed loop never falls 3 dB below DC before Nyquist")
        index = int(below[0])
        if index == 0:
            raise LoopError("the closed loop is below -3 dB at the lowest frequency")
        return float(brentq(lambda f: self.magnitude_db(f) + 3, grid[index - 1], grid[index], xtol=1.0))
