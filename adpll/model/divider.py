from pathlib import Path

import numpy as np

from .oscillator import rising_crossings

SPREAD_S = 1e-12


class DividerError(ValueError):
    pass


def read_waves(path):
    """Time, CLKIN and FB from a wrdata of v(clkin) v(fb)."""
    try:
        data = np.loadtxt(Path(path))
    except (OSError, ValueError) as error:
        raise DividerError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise DividerError(f"{path} is empty or garbled")
    return data[:, 0], data[:, 1], data[:, 3]


def clkin_to_fb(times, clkin, fb, level, modulus):
    """Delay from the CLKIN rising edge that ends a count to the FB rising edge it launches.

    The first FB edge leaves the start from zero volts and is not read. Every later FB period must hold
    exactly modulus CLKIN cycles, and every delay must be under half a CLKIN period and agree with the
    others within SPREAD_S. Returns the mean delay and the delay of each FB edge read.
    """
    clock_edges = rising_crossings(times, clkin, level)
    fb_edges = rising_crossings(times, fb, level)
    if len(clock_edges) < 2 * modulus or len(fb_edges) < 4:
        raise DividerError(f"{len(fb_edges)} FB and {len(clock_edges)} CLKIN edges; the divider is not counting")
    clock_period = float(np.median(np.diff(clock_edges)))
    read = fb_edges[1:]

    for start, stop in zip(read[:-1], read[1:]):
        cycles = int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
        if cycles != modulus:
            raise DividerError(f"FB period at {start * 1e9:.3f} ns holds {cycles} CLKIN cycles, not {modulus}")

    delays = []
    for edge in read:
        before = clock_edges[clock_edges < edge]
        if len(before) == 0:
            raise DividerError(f"no CLKIN edge before FB at {edge * 1e9:.3f} ns")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    if np.any(delays >= clock_period / 2):
        raise DividerError(f"FB comes {delays.max() * 1e12:.1f} ps after CLKIN, over half its period; wrong edge")
    if np.ptp(delays) > SPREAD_S:
        raise DividerError(f"delays spread over {np.ptp(delays) * 1e12:.2f} ps")
    return float(delays.mean()), delays
