import math

import numpy as np

FREF_HZ = 250e6
FINE_LOW = 32
FINE_HIGH = 224


def _column(records, name):
    if name not in records:
        raise KeyError(f"records have no {name}")
    values = np.asarray(records[name], dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"records column {name} is empty or not finite")
    return values


def first_cycle(records, name, start=0):
    """First cycle from start on where the flag `name` is set, or None."""
    flags = _column(records, name)
    hits = np.flatnonzero(flags[start:] > 0)
    return None if len(hits) == 0 else int(start + hits[0])


def rising_edges(records, name, start=0):
    """Number of times the flag `name` rises from start on."""
    flags = _column(records, name)[start:] > 0
    return int(np.count_nonzero(flags[1:] & ~flags[:-1]) + (1 if len(flags) and flags[0] and start == 0 else 0))


def rms_phase_ps(records, start, stop):
    """Rms of the oscillator phase against the ideal clock over [start, stop), its mean removed."""
    phase = _column(records, "phase_ps")
    if not 0 <= start < stop <= len(phase) or stop - start < 2:
        raise ValueError(f"bad interval {start} to {stop} for {len(phase)} cycles")
    part = phase[start:stop]
    return float(np.sqrt(np.mean((part - part.mean()) ** 2)))


def phase_drift_ps(records, start, stop):
    """Change of the mean phase between the first and last quarter of [start, stop), in ps."""
    phase = _column(records, "phase_ps")
    if not 0 <= start < stop <= len(phase) or stop - start < 8:
        raise ValueError(f"bad interval {start} to {stop} for {len(phase)} cycles")
    quarter = (stop - start) // 4
    return float(phase[stop - quarter:stop].mean() - phase[start:start + quarter].mean())


def stage_at(stage_delay_ps, temp_c, coefficient):
    """Stage delay at temp_c for a delay of stage_delay_ps at 25 C."""
    return stage_delay_ps * (1.0 + coefficient * (temp_c - 25.0))


def true_gain(stage_delay_ps, n_ratio, fref_hz=FREF_HZ):
    """Converter gain in fine LSB (a quarter stage) per oscillator period on channel N."""
    if stage_delay_ps <= 0 or n_ratio <= 0:
        raise ValueError("stage delay and N must be positive")
    return 1e12 / fref_hz / (stage_delay_ps / 4.0) / n_ratio


def true_fine_step(frequency, band, temp_c=25.0):
    """Mean Hz per fine code between codes 64 and 192, as band search measures it."""
    return (frequency(band, 192, temp_c) - frequency(band, 64, temp_c)) / 128.0


def fine_for(frequency, band, target_hz, temp_c=25.0):
    """Continuous fine code at which band reaches target_hz, by bisection over -256 to 512."""
    low, high = -256.0, 512.0
    if not frequency(band, low, temp_c) <= target_hz <= frequency(band, high, temp_c):
        raise ValueError(f"band {band} cannot reach {target_hz} Hz")
    for _ in range(60):
        middle = (low + high) / 2
        if frequency(band, middle, temp_c) < target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def true_steps(frequency, base, count=16, temp_c=25.0):
    """Band steps in fine codes where they are applied: up from band b at FINE_HIGH, down from b+1 at FINE_LOW."""
    up, down = [], []
    for band in range(base, base + count):
        up.append(FINE_HIGH - fine_for(frequency, band + 1, frequency(band, FINE_HIGH, temp_c), temp_c))
        down.append(fine_for(frequency, band, frequency(band + 1, FINE_LOW, temp_c), temp_c) - FINE_LOW)
    return up, down


def in_lock_steps(records, run_state):
    """Cycles at which the band changes while the sequencer is in its locked state."""
    band = _column(records, "band")
    state = _column(records, "state")
    if len(state) != len(band):
        raise ValueError("band and state records differ in length")
    changes = np.flatnonzero(np.diff(band) != 0) + 1
    return [int(cycle) for cycle in changes if state[cycle] == run_state]


def band_step_landing(records, cycle, frequency):
    """Band step that the integral took at an in-lock step, less the plant's step there, in fine codes.

    The integral moves by the learnt step in the cycle whose band differs from the one before. The
    plant's step is taken at the bank end where the step is made and at that cycle's temperature.
    """
    band = _column(records, "band")
    integral = _column(records, "integral")
    temp_c = _column(records, "temp_c")
    if not 0 < cycle < len(band) or band[cycle] == band[cycle - 1]:
        raise ValueError(f"no band step at cycle {cycle}")
    before, after = int(band[cycle - 1]), int(band[cycle])
    if abs(after - before) != 1:
        raise ValueError(f"band moved from {before} to {after} at cycle {cycle}")
    if after > before:
        used = integral[cycle - 1] - integral[cycle]
        plant_step = true_steps(frequency, before, 1, temp_c=float(temp_c[cycle]))[0][0]
    else:
        used = integral[cycle] - integral[cycle - 1]
        plant_step = true_steps(frequency, after, 1, temp_c=float(temp_c[cycle]))[1][0]
    return float(used - plant_step)


def wake_error_ui(records, standby_cycle, close_cycle, n_ratio, readings=4):
    """Largest phase error of the first readings after close_cycle against the lock before standby, in UI."""
    window = _column_with_gaps(records, "window_ps")
    before = window[standby_cycle - 64:standby_cycle]
    before = before[np.isfinite(before)]
    after = window[close_cycle:close_cycle + 16]
    after = after[np.isfinite(after)][:readings]
    if len(before) < 8 or len(after) == 0:
        raise ValueError("too few readings around the wake")
    period_ps = 1e12 / (n_ratio * FREF_HZ)
    return float(np.max(np.abs(after - before.mean())) / period_ps)


def _column_with_gaps(records, name):
    if name not in records:
        raise KeyError(f"records have no {name}")
    return np.asarray(records[name], dtype=float)


def worst_difference(measured, expected):
    """Largest absolute difference between two sequences of equal length."""
    measured, expected = np.asarray(measured, dtype=float), np.asarray(expected, dtype=float)
    if measured.shape != expected.shape or measured.size == 0:
        raise ValueError("sequences differ in length or are empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
        raise ValueError("sequences hold values that are not finite")
    return float(np.max(np.abs(measured - expected)))


def relative_error(measured, expected):
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        raise ValueError("values must be finite and the expected one nonzero")
    return abs(measured / expected - 1.0)


def best_band(frequency, n_ratio, temp_c=25.0, fref_hz=FREF_HZ):
    """Band whose frequency at fine code 128 is nearest the channel."""
    target = n_ratio * fref_hz
    return min(range(64), key=lambda band: abs(frequency(band, 128, temp_c) - target))


# PERIOD WINDOWS

PERIOD_READ = 4     # the sequencer's period window step in the cycle whose word it reads as the period


def period_reads(records):
    """Cycles whose converter word the sequencer reads as a period."""
    return [int(cycle) for cycle in np.flatnonzero(_column(records, "track_phase") == PERIOD_READ)]


def period_code(stage_delay_ps, temp_c, coefficient, fref_hz=FREF_HZ):
    """Code in fine LSB (a quarter stage) of one REF period, for a stage of stage_delay_ps at 25 C."""
    stage = stage_at(stage_delay_ps, temp_c, coefficient)
    if stage <= 0 or fref_hz <= 0:
        raise ValueError("stage delay and fref must be positive")
    return 1e12 / fref_hz / (stage / 4.0)


def held_around(records, name, cycle):
    """Whether records[name] is the same at cycle - 1, cycle and cycle + 1."""
    values = _column(records, name)
    if not 1 <= cycle < len(values) - 1:
        raise ValueError(f"cycle {cycle} has no neighbours in {len(values)} cycles")
    return bool(values[cycle - 1] == values[cycle] == values[cycle + 1])
