import numpy as np

from .oscillator import rising_crossings

ZONES = 52
STAGES = 13
RING_COLUMNS = ["ref", "fb"] + [f"n{k}" for k in range(STAGES)] + ["s", "sb", "hr", "hf"]


class ZoneError(ValueError):
    pass


def falling_crossings(times, values, level):
    return rising_crossings(times, -np.asarray(values, dtype=float), -level)


def ring_timing(waves, vdd, window_s, tolerance_s=5e-12):
    """REF edge, FB edge and the delay from FB to the samplers' closing (S falling), in s.

    REF and FB take alike paths in the ring deck, so the window between them must be the deck's own.
    """
    times = np.asarray(waves["ref"][0])
    ref = rising_crossings(times, waves["ref"][1], vdd / 2)
    if len(ref) != 1:
        raise ZoneError(f"REF rises {len(ref)} times")
    fb = rising_crossings(times, waves["fb"][1], vdd / 2)
    fb = fb[fb > ref[0]]
    if len(fb) == 0 or abs(fb[0] - ref[0] - window_s) > tolerance_s:
        raise ZoneError("FB does not follow REF by the deck's window")
    closes = falling_crossings(times, waves["s"][1], vdd / 2)
    closes = closes[closes > fb[0]]
    if len(closes) == 0 or closes[0] - fb[0] > 200e-12:
        raise ZoneError("the samplers do not close within 200 ps of FB")
    return float(ref[0]), float(fb[0]), float(closes[0] - fb[0])


def ring_nodes(waves, ref_s):
    """The ring nodes as the composition takes them, with time zero at the REF edge."""
    return [([time - ref_s for time in waves[f"n{k}"][0]], waves[f"n{k}"][1]) for k in range(STAGES)]


def zone_edges(widths):
    """Starts of the 52 zones over half a ring period, and the stage delay, from [(code, zone, width)].

    Each zone takes its mean width over its visits. A zone that is visited but never read has width zero,
    and its start is the next zone's.
    """
    sums, counts = np.zeros(ZONES), np.zeros(ZONES)
    for _, zone, width in widths:
        if not np.isfinite(width) or width < 0:
            raise ZoneError(f"zone {zone} has width {width}")
        sums[zone] += width
        counts[zone] += 1
    if counts.min() == 0:
        raise ZoneError(f"zones {np.nonzero(counts == 0)[0].tolist()} are never crossed")
    means = sums / counts
    half = means.sum()
    if half <= 0:
        raise ZoneError("the zones add up to nothing")
    edges = np.concatenate(([0.0], np.cumsum(means)[:-1]))
    return edges, half / STAGES
