import math

import numpy as np

LOBE_BINS = 2           # Hann main lobe either side of a peak
LOWEST_BIN = 3          # bins below this belong to the detrended DC


class SpurError(ValueError):
    pass


def tones(phase_ps, fref_hz, carrier_hz):
    """Tones of a per-cycle phase record as (offset Hz, dBc), strongest first.

    The record is detrended, Hann-windowed, and each local peak's power is summed over its main
    lobe. A phase tone of amplitude a rad puts two sidebands of (a/2)^2 each about the carrier.
    """
    phase = np.asarray(phase_ps, dtype=float) * 1e-12
    if phase.ndim != 1 or len(phase) < 64:
        raise SpurError("the phase record needs 64 cycles or more")
    if not np.all(np.isfinite(phase)):
        raise SpurError("the phase record is not finite")
    for name, value in (("fref_hz", fref_hz), ("carrier_hz", carrier_hz)):
        if not math.isfinite(value) or value <= 0:
            raise SpurError(f"{name} = {value} must be positive")
    count = len(phase)
    index = np.arange(count)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(phase * window)) ** 2
    scale = 2 / (count * np.sum(window**2))
    radians = (2 * math.pi * carrier_hz) ** 2

    found = []
    for k in range(LOWEST_BIN, len(spectrum) - 1):
        if spectrum[k] > 0 and spectrum[k] >= spectrum[k - 1] and spectrum[k] > spectrum[k + 1]:
            lobe = spectrum[max(k - LOBE_BINS, 0):k + LOBE_BINS + 1].sum()
            power = lobe * scale * radians
            found.append((k * fref_hz / count, 10 * math.log10(power / 2)))
    if not found:
        raise SpurError("the record holds no tone")
    return sorted(found, key=lambda tone: tone[1], reverse=True)


def worst_spur(phase_ps, fref_hz, carrier_hz):
    """Strongest tone as (dBc, offset Hz)."""
    offset, level = tones(phase_ps, fref_hz, carrier_hz)[0]
    return level, offset


def worst_of(results):
    """Worst entry of {name: (dBc, offset Hz)} as (name, dBc, offset Hz)."""
    if not results:
        raise SpurError("no channel was measured")
    for name, (level, offset) in results.items():
        if not (math.isfinite(level) and math.isfinite(offset)):
            raise SpurError(f"channel {name} gave no finite spur")
    name = max(results, key=lambda key: results[key][0])
    return (name, *results[name])
