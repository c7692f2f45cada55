import math

import numpy as np

from adpll import presets as registers

from . import plant, spur
from .harness import run_scenario

FREF_HZ = 250e6
FRACTION_BITS = 20
LOCK_TARGET_PS = 300.0
SPUR_CHANNELS = {"22+2^-12": 22 + 2**-12, "22+2^-10": 22 + 2**-10, "22+2^-8": 22 + 2**-8, "22+2^-6": 22 + 2**-6}
SPUR_SETTLE_CYCLES = 1024
SPUR_RECORD_CYCLES = 1 << 14     # four periods of the slowest channel's MASH pattern
COLD_START_CYCLES = 18000        # cold start, calibration, fill and lock, with about 1,000 cycles to spare
CYCLE_S = 1 / FREF_HZ
CHANNEL_N = 22.0
WAKE_FB_PS = 2250.0              # the relock run whose final state gives the calibrated gains
WAKE_PHASES_PS = tuple(250.0 * k for k in range(16))   # first FB edge after a wake, over one REF period
STANDBY_CYCLES = 500
RELOCK_WINDOW_CYCLES = 2500
TEMP_RANGE_C = (-40.0, 105.0)
RAMP_START_CYCLE = COLD_START_CYCLES + 1000
RAMP_CYCLES = 250000             # 1 ms


class ScenarioError(RuntimeError):
    pass


class NotLocked(ScenarioError):
    """The modelled loop did not lock where a scenario needs it. A design result, not a failed run."""


def n_exact(n_ratio):
    n_int = math.floor(n_ratio)
    return n_int + round((n_ratio - n_int) * 2**FRACTION_BITS) / 2**FRACTION_BITS


def stage_at_25(stage_ps, temp_c, coefficient):
    """The plant scales its stage delay from 25 C, so a delay measured at temp_c is referred back."""
    return stage_ps / (1 + coefficient * (temp_c - 25.0))


def stage_at(stage_ps, temp_c, coefficient, other_c):
    """The plant's stage delay at other_c, from one measured at temp_c."""
    return stage_at_25(stage_ps, temp_c, coefficient) * (1 + coefficient * (other_c - 25.0))


def lock_presets(fit, stage_ps, n_ratio, temp_c):
    """Register presets for a run that starts in lock: codes from the fit, gains as the logic calibrates them."""
    carrier = n_exact(n_ratio) * FREF_HZ
    band, fine = fit.codes_for(carrier, temp_c)
    lsb_ps = stage_ps / 4
    tdc_gain = 1e12 / carrier / lsb_ps
    fine_step = fit.calibrated_fine_step(band, temp_c)
    values = registers.register_values(band, fine, tdc_gain, fine_step, FREF_HZ, n_ratio, LOCK_TARGET_PS / lsb_ps)
    return values, band, fine


def plant_arguments(fit, stage_ps, temp_c, coefficient, divider_delay_ps, zone_edges_ps=None):
    """Plant keywords: the fitted curve, the converter's zones (uniform without edges), and the divider delay.

    Zone edges measured at temp_c are referred back to 25 C with the stage delay.
    """
    arguments = {"frequency": fit.frequency, "stage_delay_ps": stage_at_25(stage_ps, temp_c, coefficient),
                 "stage_temp_coefficient": coefficient, "divider_delay_ps": divider_delay_ps}
    if zone_edges_ps is not None:
        scale = arguments["stage_delay_ps"] / stage_ps
        arguments["zone_edges_ps"] = [float(edge) * scale for edge in zone_edges_ps]
    return arguments


def spur_run(fit, stage_ps, temp_c, coefficient, divider_delay_ps, n_ratio, workdir, zone_edges_ps=None):
    """Worst tone of the settled phase on one channel after a cold start and its fill, as (dBc, offset Hz)."""
    start = COLD_START_CYCLES + SPUR_SETTLE_CYCLES
    scenario = {"cycles": start + SPUR_RECORD_CYCLES, "n_ratio": n_ratio,
                "plant": plant_arguments(fit, stage_ps, temp_c, coefficient, divider_delay_ps, zone_edges_ps),
                "temperature": [(0.0, temp_c)]}
    records = run_scenario(scenario, workdir)
    phase = np.asarray(records["phase_ps"][start:], dtype=float)
    if len(phase) != SPUR_RECORD_CYCLES:
        raise ScenarioError(f"spur run on {n_ratio} returned {len(phase)} cycles")
    if not np.all(records["lock"][start:] > 0):
        raise NotLocked(f"the loop was not locked throughout the spur record on {n_ratio}")
    return spur.worst_spur(phase, FREF_HZ, n_exact(n_ratio) * FREF_HZ)


# MEASURES OF TIME-DOMAIN RECORDS

def first_lock(lock, start, stop):
    """First cycle in [start, stop) with LOCK high, or None."""
    found = np.flatnonzero(np.asarray(lock[start:stop]) > 0)
    return None if len(found) == 0 else start + int(found[0])


def relock_us(lock, wake_cycle, stop_cycle):
    """Time from the wake to LOCK in us. A loop that does not lock within the record reads the whole record."""
    if not 0 <= wake_cycle < stop_cycle <= len(lock):
        raise ScenarioError(f"wake at {wake_cycle} is outside the record")
    locked = first_lock(lock, wake_cycle, stop_cycle)
    cycles = stop_cycle - wake_cycle if locked is None else locked - wake_cycle
    return cycles * CYCLE_S * 1e6, locked is not None


def worst_relock(results):
    """Worst of {direction: (us, locked)} as (direction, us, locked)."""
    if not results:
        raise ScenarioError("no wake was measured")
    for name, (value, _) in results.items():
        if not math.isfinite(value) or value < 0:
            raise ScenarioError(f"wake {name} gave {value}")
    name = max(results, key=lambda key: results[key][0])
    return (name, *results[name])


def ramp_phase_ps(phase_ps, reference_cycles, start, stop):
    """Largest phase excursion over [start, stop) from the mean of the reference cycles before start."""
    phase = np.asarray(phase_ps, dtype=float)
    if not reference_cycles <= start < stop <= len(phase):
        raise ScenarioError("the ramp window lies outside the record")
    if not np.all(np.isfinite(phase[start - reference_cycles:stop])):
        raise ScenarioError("the phase record is not finite")
    reference = float(np.mean(phase[start - reference_cycles:start]))
    return float(np.max(np.abs(phase[start:stop] - reference)))


def rising_events(flag, start, stop):
    """Rising edges of a status flag within [start, stop), counting one already high at start."""
    values = np.asarray(flag[start:stop]) > 0
    if len(values) == 0:
        raise ScenarioError("empty window")
    return int(values[0]) + int(np.count_nonzero(values[1:] & ~values[:-1]))


# SCENARIOS WITH THE SEQUENCER

def wake_temperatures(temp_c):
    """The other end of a 60 C change from the corner's temperature, inside the range."""
    up, down = temp_c + 60.0, temp_c - 60.0
    return up if up <= TEMP_RANGE_C[1] else down


def relock_run(fit, stage_ps, temp_c, coefficient, divider_delay_ps, workdir, zone_edges_ps=None,
               wake_fb_ps=WAKE_FB_PS):
    """Cold start at temp_c, then standby across a 60 C change and back, each followed by a wake.

    The first FB edge after each wake lands wake_fb_ps after its REF edge. Returns the records and the
    relock of each direction.
    """
    other = wake_temperatures(temp_c)
    records, wakes = drift_run(fit, stage_ps, temp_c, coefficient, divider_delay_ps, temp_c, [other, temp_c], workdir,
                               zone_edges_ps, wake_fb_ps)
    results = {f"{temp_c:.0f}C to {other:.0f}C": wakes[other], f"{other:.0f}C to {temp_c:.0f}C": wakes[temp_c]}
    return records, results


def wake_path(start_c, end_c, step_c=60.0):
    """Temperatures of the wakes from start_c to end_c, each at most step_c from the one before."""
    if step_c <= 0:
        raise ScenarioError(f"temperature step {step_c} is not positive")
    path, now = [], start_c
    while now != end_c:
        now = min(now + step_c, end_c) if end_c > now else max(now - step_c, end_c)
        path.append(now)
    return path


def drift_run(fit, stage_ps, temp_c, coefficient, divider_delay_ps, start_c, path, workdir, zone_edges_ps=None,
              wake_fb_ps=WAKE_FB_PS):
    """Cold start at start_c, then standby and a wake at each temperature of path in turn.

    The plant is fitted at temp_c. Returns the records and the relock of each wake in us, by temperature.
    """
    temperature, pins, phases = [(0.0, start_c)], [], []
    down, before = COLD_START_CYCLES, start_c
    for after in path:
        up = down + STANDBY_CYCLES
        temperature += [((down + 100) * CYCLE_S, before), ((down + 200) * CYCLE_S, after)]
        pins += [(down, "standby", 1), (up, "standby", 0)]
        phases.append((down, wake_fb_ps))
        down, before = up + RELOCK_WINDOW_CYCLES, after
    scenario = {"cycles": down, "n_ratio": CHANNEL_N,
                "plant": plant_arguments(fit, stage_ps, temp_c, coefficient, divider_delay_ps, zone_edges_ps),
                "temperature": temperature, "pins": pins, "wake_fb_ps": phases}
    records = run_scenario(scenario, workdir)
    if first_lock(records["lock"], 0, COLD_START_CYCLES) is None:
        raise NotLocked(f"the cold start at {start_c:.0f} C did not lock within {COLD_START_CYCLES} cycles")
    wakes = {}
    for index, after in enumerate(path):
        up = pins[2 * index + 1][0]
        wakes[after] = relock_us(records["lock"], up, up + RELOCK_WINDOW_CYCLES)
    return records, wakes


def ramp_run(fit, stage_ps, coefficient, divider_delay_ps, workdir, zone_edges_ps=None):
    """Cold start at the cold end, then the whole temperature range in 1 ms. Returns phase excursion and LOL events."""
    start, stop = RAMP_START_CYCLE, RAMP_START_CYCLE + RAMP_CYCLES
    low, high = TEMP_RANGE_C
    scenario = {"cycles": stop + 200, "n_ratio": CHANNEL_N,
                "plant": plant_arguments(fit, stage_ps, low, coefficient, divider_delay_ps, zone_edges_ps),
                "temperature": [(0.0, low), (start * CYCLE_S, low), (stop * CYCLE_S, high)]}
    records = run_scenario(scenario, workdir)
    if first_lock(records["lock"], 0, start - 1000) is None:
        raise NotLocked(f"the cold start at {low:.0f} C did not lock before the ramp")
    phase = ramp_phase_ps(records["phase_ps"], 1000, start, stop)
    events = rising_events(records["lol"], start, stop)
    bands = int(np.count_nonzero(np.diff(records["band"][start:stop]) != 0))
    return phase, events, bands


def worst_spur(outcomes):
    """Worst tone of {channel: (dBc, offset Hz) or NotLocked} over SPUR_CHANNELS, as (channel, dBc, offset Hz).

    The first channel that did not lock is raised, because the spur is then not measured.
    """
    missing = [name for name in SPUR_CHANNELS if name not in outcomes]
    if missing:
        raise ScenarioError(f"no spur run on {', '.join(missing)}")
    for name in SPUR_CHANNELS:
        if isinstance(outcomes[name], NotLocked):
            raise outcomes[name]
    return spur.worst_of({name: outcomes[name] for name in SPUR_CHANNELS})


# GAINS AS THE LOGIC CALIBRATED THEM

def calibrated_gains(records, fit, stage_ps, temp_c, n_ratio=CHANNEL_N, zone_edges_ps=None):
    """Loop gain over nominal, converter gain error and table residue, from a run's final state.

    The filter scales the converter's fine LSB by NORM, so the loop gain is NORM times the true
    converter gain (fine LSB per UI) times the true fine step near the loop's code, over fref.
    The table residue is the table's distance from the zones' own INL (none for uniform zones).
    """
    for name in ("final_norm", "final_gain", "final_table", "band", "fine"):
        if name not in records:
            raise ScenarioError(f"the run's records hold no {name}")
    band, fine = int(records["band"][-1]), int(records["fine"][-1])
    carrier = n_exact(n_ratio) * FREF_HZ
    true_gain = 1e12 / carrier / (stage_ps / 4)
    local_step = fit.local_fine_step(band, fine, temp_c)
    norm = float(records["final_norm"])
    if not (math.isfinite(norm) and norm > 0):
        raise ScenarioError(f"NORM = {norm} after calibration")
    loop_gain = norm * true_gain * local_step / FREF_HZ
    gain_error = float(records["final_gain"]) / true_gain - 1
    table = np.asarray(records["final_table"], dtype=float)
    if zone_edges_ps is not None:
        table = table - np.asarray(plant.zone_inl(list(zone_edges_ps), stage_ps))
    table_residue_ps = float(np.sqrt(np.mean((table - table.mean()) ** 2))) * stage_ps / 4
    return {"loop_gain": loop_gain, "gain_error": gain_error, "table_residue_ps": table_residue_ps,
            "band": band, "fine": fine, "local_step_hz": local_step}
