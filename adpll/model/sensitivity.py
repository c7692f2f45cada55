import math
from pathlib import Path

import numpy as np

from .oscillator import rising_crossings

KICK_CHARGE_C = 5e-15
KICK_WIDTH_S = 4e-12
KICK_SPACING_PERIODS = 4
HARMONICS = 6


class SensitivityError(ValueError):
    pass


# KICKS

def kick_times(count, period_s, start_s, spacing_periods=KICK_SPACING_PERIODS):
    """Kicks spacing_periods apart, each 1/count of a period later in phase than the last."""
    if not 20 <= count <= 100:
        raise SensitivityError(f"{count} kicks; 20 to 100 are used")
    spacing = (spacing_periods + 1 / count) * period_s
    return [start_s + index * spacing for index in range(count)]


def kick_source(times, charge_c=KICK_CHARGE_C, width_s=KICK_WIDTH_S, node="OUTP"):
    """A line of kicks.sp: triangular current pulses into node, each carrying charge_c."""
    peak = 2 * charge_c / width_s
    corners = ["0 0"]
    for time in times:
        corners.append(f"{time * 1e9:.5f}n 0 {(time + width_s / 2) * 1e9:.5f}n {peak:.6g} {(time + width_s) * 1e9:.5f}n 0")
    name = "IKICK" if node == "OUTP" else f"IKICK{node}"
    return f"{name} 0 {node} PWL({' '.join(corners)})\n"


def interleaved(times, nodes):
    """Kick times of each node when the nodes take turns, so each node's kicks still walk one period."""
    if len(times) % len(nodes):
        raise SensitivityError(f"{len(times)} kicks do not share evenly over {len(nodes)} nodes")
    return {node: list(times[index::len(nodes)]) for index, node in enumerate(nodes)}


def kick_shifts(edges, times, period_s, width_s=KICK_WIDTH_S):
    """Phase of each kick in its cycle (0 to 1 after a rising OUTP crossing) and the delay it caused in s.

    Between two kicks the edges lie on a line. Each kick's delay is the step between the line through
    the edges before it and the line through the edges after it, with one slope for both.
    """
    edges = np.asarray(edges, dtype=float)
    bounds = [times[0] - KICK_SPACING_PERIODS * period_s] + list(times) + [times[-1] + KICK_SPACING_PERIODS * period_s]
    phases, shifts = [], []
    for index, time in enumerate(times):
        before = np.nonzero((edges > bounds[index] + width_s) & (edges < time))[0]
        after = np.nonzero((edges > time + width_s) & (edges < bounds[index + 2]))[0]
        if len(before) < 2 or len(after) < 2:
            raise SensitivityError(f"kick {index} at {time * 1e9:.3f} ns has too few edges around it")
        phases.append(((time - edges[before[-1]]) / period_s) % 1.0)
        chosen = np.r_[before, after]
        step = np.r_[np.zeros(len(before)), np.ones(len(after))]
        design = np.c_[np.ones_like(step), chosen - chosen[0], step]
        solution, *_ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        shifts.append(solution[2])
    return np.array(phases), np.array(shifts)


def output_shifts(ring_edges, output_edges, times, period_s, settled=4, neighbours=5):
    """Phase of each kick in the ring's cycle and the delay it added to the output edges that follow it.

    The kicked circuit is driven by the ring and has no memory of its own, so a kick moves only the output
    edges before the next kick. Each output edge is read against the ring edge before it. The baseline is
    the median delay over the kicks around it, because the delay still drifts by some 10 fs while the ring
    settles, and most kicks move no edge at all.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    delays = []
    for edge in output_edges:
        before = ring_edges[ring_edges < edge]
        delays.append(edge - before[-1] if len(before) else np.nan)
    delays = np.array(delays)
    quiet = delays[(output_edges < times[0]) & np.isfinite(delays)][-settled:]
    if len(quiet) < settled:
        raise SensitivityError("too few output edges before the first kick")
    if np.ptp(quiet) > 0.05 * period_s:
        raise SensitivityError(f"output delay before the kicks wanders over {np.ptp(quiet) * 1e12:.2f} ps")
    bounds = list(times[1:]) + [times[-1] + (times[-1] - times[-2])]
    phases, shifts = [], []
    for index, (time, bound) in enumerate(zip(times, bounds)):
        ring_before = ring_edges[ring_edges < time]
        inside = (output_edges > time) & (output_edges < bound)
        if len(ring_before) == 0 or not np.any(inside) or not np.all(np.isfinite(delays[inside])):
            raise SensitivityError(f"kick {index} at {time * 1e9:.3f} ns has no output edge after it")
        around = (output_edges > times[max(0, index - neighbours)]) & (output_edges < bounds[min(len(times) - 1, index + neighbours)])
        baseline = float(np.median(delays[around]))
        phases.append(((time - ring_before[-1]) / period_s) % 1.0)
        shifts.append(float(np.sum(delays[inside] - baseline)))
    return np.array(phases), np.array(shifts)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a periodic fit in phase (0 to 1)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 1:
        raise SensitivityError(f"{len(phases)} points cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise SensitivityError("phase or value is not finite")
    design = _fourier_design(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_design(np.asarray(phases, dtype=float), harmonics) @ coefficients


def _fourier_design(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.stack(columns, axis=1)


def read_kicks(path):
    try:
        data = np.loadtxt(Path(path))
    except (OSError, ValueError) as error:
        raise SensitivityError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 12 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise SensitivityError(f"{path} is empty or garbled")
    names = ("outp", "outn", "inp", "inn", "top", "bot")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


PROBE_NODES = ("outp", "outn", "top", "bot", "vbp", "clkout", "divclk", "xp", "xn", "y1", "y2", "z1")


def read_probe(path):
    """Time and the node voltages of dco_probe_kicks.sp."""
    try:
        data = np.loadtxt(Path(path))
    except (OSError, ValueError) as error:
        raise SensitivityError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * len(PROBE_NODES) or len(data) < 100 or not np.all(np.isfinite(data)):
        raise SensitivityError(f"{path} is empty or garbled")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(PROBE_NODES)}


def differential_edges(times, nodes):
    return rising_crossings(times, nodes["outp"] - nodes["outn"], 0.0)


def bias_points(times, nodes, edges, count, start_s):
    """Node voltages at count evenly spaced phases of the first whole cycle after start_s."""
    after = edges[edges > start_s]
    if len(after) < 2:
        raise SensitivityError("no whole cycle before the first kick")
    first, second = after[0], after[1]
    phases = np.arange(count) / count
    instants = first + phases * (second - first)
    return phases, [{name: float(np.interp(instant, times, values)) for name, values in nodes.items()} for instant in instants]


# DEVICE NOISE

def read_noise(path):
    """Frequency and one-sided noise current density (A^2/Hz) from a wrdata of onoise_spectrum through a 1 ohm sense."""
    try:
        data = np.loadtxt(Path(path))
    except (OSError, ValueError) as error:
        raise SensitivityError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 8 or not np.all(np.isfinite(data)):
        raise SensitivityError(f"{path} is empty or garbled")
    return data[:, 0], data[:, 1] ** 2


def read_gain(path):
    """Frequency, output noise and the squared gain from the input source (onoise over inoise)."""
    try:
        data = np.loadtxt(Path(path))
    except (OSError, ValueError) as error:
        raise SensitivityError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 8 or not np.all(np.isfinite(data)) or np.any(data[:, 3] <= 0):
        raise SensitivityError(f"{path} is empty or garbled")
    return data[:, 0], data[:, 1] ** 2, (data[:, 1] / data[:, 3]) ** 2


def within(frequency_hz, density, low_hz, high_hz):
    """The points of a spectrum inside [low, high], for a source that is filtered above the band."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    inside = (frequency_hz >= low_hz) & (frequency_hz <= high_hz)
    if np.count_nonzero(inside) < 4:
        raise SensitivityError(f"fewer than four noise points from {low_hz:.3g} to {high_hz:.3g} Hz")
    return frequency_hz[inside], np.asarray(density, dtype=float)[inside]


def white_and_flicker(frequency_hz, density):
    """S(f) = white + flicker / f, fitted with equal weight on each point's relative error."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency_hz) != len(density) or len(density) < 4 or np.any(density <= 0):
        raise SensitivityError("noise spectrum is short or not positive")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(density))):
        raise SensitivityError("noise spectrum is not finite")
    design = np.c_[1 / density, 1 / (frequency_hz * density)]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    if white <= 0 or flicker < 0:
        raise SensitivityError(f"noise fit gave white {white:.3g} and flicker {flicker:.3g}")
    return float(white), float(flicker)
