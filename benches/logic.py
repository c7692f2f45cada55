import functools
import os
import resource
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from adpll import logic_checks as checks  # noqa: E402
from adpll.model import plant  # noqa: E402
from adpll.model.harness import run_scenario  # noqa: E402
from adpll.ngspice import run_in_background  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
CYCLE_S = 4e-9
WORKERS = 4

RUN = 11
FILL = 9
LOCKING = 10
STANDBY = 12
FAIL = 15
COMMAND_ADDRESS = 0x0b
COMMAND_START = 0x1
REFINE_CYCLES = 256         # the sequencer's count before and after the middle of a step's refinement
RELOCK_LIMIT = 750          # 3 us
RMS_LIMIT_PS = 3.0
DRIFT_LIMIT_PS = 5.0
STEP_LIMIT_CODES = 2.5
GAIN_LIMIT = 0.02
FILL_GAIN_LIMIT = 0.01
FINE_STEP_LIMIT = 0.05
STEP_TRANSIENT_PS = 10.0
ROUNDING = 1e-9            # table entries are whole eighths of a fine LSB, the plant's INL is computed
STEP_REFINED_CODES = 1.5
LOCK_POINT_LIMIT_PS = 2.0
PERIOD_LIMIT_LSB = 1.0
TARGET_LIMIT_LSB = 0.25


# CASE SETUP

def plant_setup(options):
    """Plant keyword arguments, the frequency curve and zone edges for a case's plant options."""
    options = dict(options)
    stage = float(options.pop("stage_delay_ps", 10.4))
    arguments = {"stage_delay_ps": stage}
    frequency = plant.analytic_frequency
    if {"scale", "temp_coefficient", "fine_temp_coefficient"} & set(options):
        frequency = functools.partial(plant.scaled_frequency, scale=float(options.pop("scale", 1.0)),
                                      temp_coefficient=float(options.pop("temp_coefficient", -3.0e-4)),
                                      fine_temp_coefficient=float(options.pop("fine_temp_coefficient", 0.0)))
        arguments["frequency"] = frequency
    edges = plant.uniform_zone_edges(stage)
    if "slow_stage" in options:
        stage_index, factor = options.pop("slow_stage")
        edges, _ = plant.slow_stage_edges(stage, int(stage_index), float(factor))
    if "zone_spread" in options:
        edges = plant.random_zone_edges(stage, float(options.pop("zone_spread")), int(options.pop("zone_seed")))
    if "slow_stage_drift" in options:
        stage_index, per_degree = options.pop("slow_stage_drift")
        arguments["zone_edges_at"] = functools.partial(plant.drifting_stage_edges, stage, int(stage_index),
                                                       float(per_degree))
        edges = arguments["zone_edges_at"](25.0)
    if {"zone_widths", "empty_zones"} & set(options):
        widths = {int(zone): float(width) for zone, width in options.pop("zone_widths", [])}
        widths |= {int(zone): 0.0 for zone in options.pop("empty_zones", [])}
        edges = plant.set_zone_edges(stage, widths)
    arguments["zone_edges_ps"] = edges
    temperature = [(cycle * CYCLE_S, temp) for cycle, temp in options.pop("temperature", [])]
    for name in ("jitter_ps", "window_noise_ps", "seed", "gain_window_error", "period_word", "start_phase"):
        if name in options:
            arguments[name] = options.pop(name)
    if options:
        raise ValueError(f"unknown plant options {sorted(options)}")
    return arguments, frequency, edges, temperature


def locked_presets(frequency, n_ratio, stage, track_count):
    """Presets that start the logic locked on n_ratio at 25 C, track_count cycles into its period window count."""
    band = checks.best_band(frequency, n_ratio)
    fine_exact = checks.fine_for(frequency, band, n_ratio * checks.FREF_HZ)
    fine = round(fine_exact)
    fine_step = (frequency(band, fine + 1, 25.0) - frequency(band, fine - 1, 25.0)) / 2
    gain = checks.true_gain(stage, n_ratio)
    return {"CTRL": 0x80, "LOCK": 1, "TRACK_COUNT": track_count, "BAND": band, "FINE": fine,
            "INTEGRAL": round((fine_exact - fine) * 2**24), "TDC_GAIN": round(gain * 2**8),
            "NORM": round(checks.FREF_HZ / (fine_step * gain) * 2**10),
            "GAIN_WINDOW": round(16 * checks.period_code(stage, 25.0, 0.0))}


def scenario_for(case, arguments, temperature, frequency=None):
    scenario = {"cycles": int(case["cycles"]), "n_ratio": float(case["n_ratio"]), "plant": arguments}
    if case.get("start_locked"):
        scenario["presets"] = locked_presets(frequency, float(case["n_ratio"]), arguments["stage_delay_ps"],
                                             int(case.get("track_count", 0)))
    if temperature:
        scenario["temperature"] = [(0.0, temperature[0][1])] + temperature
    pins, wakes = [], []
    for (down, up), offset in zip(case.get("standby", []), case.get("wake_fb_ps", [])):
        pins += [(down, "standby", 1), (up, "standby", 0)]
        wakes.append((down, float(offset)))
    if pins:
        scenario["pins"] = pins
        scenario["wake_fb_ps"] = wakes
    if "retune_cycle" in case:
        scenario["retune"] = [(int(case["retune_cycle"]), float(case["retune_ratio"]))]
    if "start_cycle" in case:
        scenario["writes"] = [(int(case["start_cycle"]), COMMAND_ADDRESS, COMMAND_START)]
    return scenario


# CHECKS BY KIND

def locked_checks(records, result, start, stop, prefix=""):
    """Checks of a lock that holds from start to stop."""
    result(prefix + "lock_held", bool(np.all(records["lock"][start:stop] > 0)), 1.0 * np.mean(records["lock"][start:stop]))
    rms = checks.rms_phase_ps(records, start, stop)
    result(prefix + "rms_phase", rms <= RMS_LIMIT_PS, rms)
    drift = checks.phase_drift_ps(records, start, stop)
    result(prefix + "frequency", abs(drift) <= DRIFT_LIMIT_PS, drift)


def calibration_checks(records, result, case, frequency, edges, stage):
    n_ratio = float(case["n_ratio"])
    band = int(records["band"][-1])
    best = checks.best_band(frequency, n_ratio)
    result("band", abs(band - best) <= 1, band - best)

    fine_step = float(records["final_fine_step"])
    search_band = checks.best_band(frequency, n_ratio)
    error = min(checks.relative_error(fine_step, checks.true_fine_step(frequency, search_band + offset))
                for offset in (-1, 0, 1))
    result("fine_step", error <= FINE_STEP_LIMIT, error)

    # The converter's stage follows temperature, so each gain is judged at the temperature of its run.
    coefficient = plant.STAGE_TEMP_COEFFICIENT
    end_stage = checks.stage_at(stage, float(records["temp_c"][-1]), coefficient)
    gain_error = checks.relative_error(float(records["final_gain"]), checks.true_gain(end_stage, n_ratio))
    result("gain", gain_error <= GAIN_LIMIT, gain_error)
    filling = np.flatnonzero(records["state"] == FILL)
    fill_stage = checks.stage_at(stage, float(records["temp_c"][filling].mean()), coefficient) if len(filling) else stage
    fill_ratio = min(int(n_ratio), 25) + 2**-10
    fill_error = checks.relative_error(float(records["final_fill_gain"]), checks.true_gain(fill_stage, fill_ratio))
    result("fill_gain", fill_error <= FILL_GAIN_LIMIT, fill_error)

    base = int(records["final_step_base"])
    count = min(16, 63 - base)
    up, down = checks.true_steps(frequency, base, count)
    worst = max(checks.worst_difference(records["final_step_up"][:count], up),
                checks.worst_difference(records["final_step_down"][:count], down))
    result("band_steps", worst <= STEP_LIMIT_CODES, worst)

    table_error = fill_table_error(records, edges, stage)
    result("table", table_error <= float(case.get("table_limit", 0.25)) + ROUNDING, table_error)


def fill_table_error(records, edges, stage):
    """Worst entry that the last fill wrote against the plant's INL, both taken from their mean over those zones.

    Where a sweep is shorter than half the ring period the fill writes an arc of zones and leaves the
    rest, and a constant over the arc only moves the lock point.
    """
    start, count = int(records["final_fill_arc_start"]), int(records["final_fill_arc_zones"])
    if not 0 < count <= plant.ZONES:
        raise ValueError(f"the last fill wrote {count} entries")
    written = [(start + rank) % plant.ZONES for rank in range(count)]
    table = np.asarray(records["final_fill_table"], dtype=float)[written]
    expected = np.asarray(plant.zone_inl(edges, stage))[written]
    return checks.worst_difference(table - table.mean(), expected - expected.mean())


def cold_start(records, result, case, frequency, edges, stage):
    cycles = len(records["lock"])
    result("no_cal_fail", checks.first_cycle(records, "cal_fail") is None, records["cal_fail"].max())
    locked = checks.first_cycle(records, "lock")
    result("lock", locked is not None and locked <= cycles - 1000, -1 if locked is None else locked)
    result("no_lol", checks.first_cycle(records, "lol") is None, records["lol"].max())
    if locked is not None:
        locked_checks(records, result, cycles - 1000, cycles)
    calibration_checks(records, result, case, frequency, edges, stage)


def cal_fail(records, result, case):
    failed = checks.first_cycle(records, "cal_fail")
    result("cal_fail", failed is not None, -1 if failed is None else failed)
    cause = int(records["final_fail_cause"])
    result("cause", cause & int(case["cause"]) != 0, cause)
    result("no_lock", checks.first_cycle(records, "lock") is None, records["lock"].max())
    if failed is not None:
        after = slice(failed, len(records["fine"]))
        open_loop = bool(np.all(records["state"][after] == FAIL) and np.ptp(records["fine"][after]) == 0)
        result("loop_open", open_loop, float(np.ptp(records["fine"][after])))
    else:
        result("loop_open", False, -1)


def wake(records, result, case, stage):
    standby = case["standby"]
    result("no_cal_fail", checks.first_cycle(records, "cal_fail") is None, records["cal_fail"].max())
    locked = checks.first_cycle(records, "lock")
    result("lock_before_standby", locked is not None and locked < standby[0][0], -1 if locked is None else locked)
    worst_error = 0.0
    for number, (down, up) in enumerate(standby):
        relock = checks.first_cycle(records, "lock", up)
        limit = standby[number + 1][0] if number + 1 < len(standby) else len(records["lock"])
        cycles = -1 if relock is None or relock > limit else relock - up
        result(f"relock_{number}", 0 <= cycles <= RELOCK_LIMIT, cycles)

        # Phase error when the loop closes after the wake, against the lock before standby.
        closing = np.flatnonzero(records["state"][up:limit] == LOCKING)
        if len(closing):
            error = checks.wake_error_ui(records, down, up + int(closing[0]), float(case["n_ratio"]))
            worst_error = max(worst_error, error)

        if case.get("codes_kept"):
            held = slice(down + 4, up)
            kept = all(np.ptp(records[name][held]) == 0 for name in ("band", "fine", "integral", "gain"))
            result(f"codes_kept_{number}", kept, sum(float(np.ptp(records[name][held])) for name in
                                                       ("band", "fine", "integral", "gain")))
            same = records["band"][down - 1] == records["band"][held.start] and \
                records["fine"][down - 1] == records["fine"][held.start]
            result(f"codes_entering_{number}", bool(same), float(records["fine"][held.start] - records["fine"][down - 1]))
    if "min_wake_error_ui" in case:
        result("wake_error", worst_error >= float(case["min_wake_error_ui"]), worst_error)
    result("no_lol", checks.first_cycle(records, "lol") is None, records["lol"].max())
    end = len(records["lock"])
    last_lock = checks.first_cycle(records, "lock", standby[-1][1])
    if last_lock is not None and end - last_lock > 100:
        locked_checks(records, result, last_lock + 20, end)
    else:
        result("lock_held", False, -1)


def retune(records, result, case, edges, stage):
    cycles = len(records["lock"])
    at = int(case["retune_cycle"])
    result("no_cal_fail", checks.first_cycle(records, "cal_fail") is None, records["cal_fail"].max())
    locked = checks.first_cycle(records, "lock")
    result("lock_before_retune", locked is not None and locked < at, -1 if locked is None else locked)
    if locked is not None and locked < at:
        locked_checks(records, result, max(locked + 20, at - 1000), at, "before_")
    dropped = np.flatnonzero(records["lock"][at:] == 0)
    relock = checks.first_cycle(records, "lock", at + int(dropped[0])) if len(dropped) else None
    result("relock", relock is not None and relock <= cycles - 1000, -1 if relock is None else relock - at)
    stop = relock if relock is not None else cycles
    # A retune from a table that held still to a channel where it learns fills it again, and any other
    # retune runs no fill.
    filled = float(np.sum(records["state"][at:stop] == FILL))
    if case.get("refresh", "fill") == "fill":
        result("refresh_fill", filled > 0, filled)
    else:
        result("no_refresh_fill", filled == 0, filled)
    if relock is not None:
        locked_checks(records, result, cycles - 1000, cycles, "after_")

    # The last fill is judged at its own temperature, and the table in use at the end of the run.
    filling = np.flatnonzero(records["state"] == FILL)
    if len(filling):
        table_error = fill_table_error(records, *zones_at(case, edges, stage, float(records["temp_c"][filling[-1]])))
        result("table", table_error <= 0.25 + ROUNDING, table_error)
    else:
        result("table", False, -1)
    in_use = checks.worst_difference(records["final_table"], inl_at(case, edges, stage, float(records["temp_c"][-1])))
    result("table_in_use", in_use <= 0.25 + ROUNDING, in_use)
    result("no_lol", checks.first_cycle(records, "lol") is None, records["lol"].max())


def standby_after_step(records, result, case, frequency):
    """Standby on the edge that issues an in-lock band step or while that step is refined, and a wake far away.

    step_cycle is where the band moves on this plant and warming without standby, so the step is issued
    on the edge before it.
    """
    (down, up), = case["standby"]
    step = int(case["step_cycle"])
    result("no_cal_fail", checks.first_cycle(records, "cal_fail") is None, records["cal_fail"].max())
    locked = checks.first_cycle(records, "lock")
    result("lock_before_step", locked is not None and locked < step, -1 if locked is None else locked)

    # Standby must reach the sequencer on the edge that issues the step or while the step is refined.
    # A step issued before standby shows in the records, and one on that edge can't.
    entered = np.flatnonzero(records["state"][down:up] == STANDBY)
    delay = down + int(entered[0]) - (step - 1) if len(entered) else -1
    steps = checks.in_lock_steps(records, RUN)
    taken = delay == 0 or step in steps
    result("standby_during_step", taken and 0 <= delay <= 2 * REFINE_CYCLES, delay)

    relock = checks.first_cycle(records, "lock", up)
    result("relocked", relock is not None, -1 if relock is None else relock - up)
    after = [cycle for cycle in steps if relock is not None and cycle > relock]
    if after:
        landing = abs(checks.band_step_landing(records, after[0], frequency))
        result("next_step_landing", landing <= STEP_LIMIT_CODES, landing)
        held = records["lock"][relock:]
        result("lock_held", bool(np.all(held > 0)), float(np.mean(held)))
    else:
        result("next_step_landing", False, -1)
        result("lock_held", False, -1)
    result("no_lol", checks.first_cycle(records, "lol") is None, records["lol"].max())


def ramp(records, result, case, frequency):
    """In-lock band steps on a temperature ramp: the step's phase transient, its refinement and the lock."""
    start = int(case["ramp_start"])
    result("no_cal_fail", checks.first_cycle(records, "cal_fail") is None, records["cal_fail"].max())
    locked = checks.first_cycle(records, "lock")
    result("lock_before_ramp", locked is not None and locked < start, -1 if locked is None else locked)
    band = records["band"]
    steps = [int(k) for k in np.flatnonzero(np.diff(band[start:])) + start + 1]
    result("band_steps_taken", len(steps) >= 1, len(steps))
    result("lock_through_ramp", bool(np.all(records["lock"][start:] > 0)), float(np.mean(records["lock"][start:])))
    result("no_lol", checks.first_cycle(records, "lol") is None, records["lol"].max())
    worst = 0.0
    for cycle in steps:
        phase = records["phase_ps"]
        before = phase[cycle - 64:cycle].mean()
        worst = max(worst, float(np.max(np.abs(phase[cycle:cycle + 128] - before))))
    result("step_transient", bool(steps) and worst <= STEP_TRANSIENT_PS, worst if steps else -1)

    # Lock point after the ramp, in time
    before = float(records["phase_ps"][start - 500:start].mean())
    after = float(records["phase_ps"][-1000:].mean())
    result("lock_point_held", abs(after - before) <= LOCK_POINT_LIMIT_PS, after - before)

    # The steps in use after the ramp carry the trim of the last step, so they are judged against the
    # plant at that step's temperature.
    base = int(records["final_step_base"])
    if steps and base <= int(band[steps[-1] - 1]) < base + 16:
        index = int(band[steps[-1] - 1]) - base
        up, _ = checks.true_steps(frequency, base + index, 1, temp_c=float(records["temp_c"][steps[-1]]))
        error = abs(float(records["final_step_up"][index]) - up[0])
        result("step_refined", error <= STEP_REFINED_CODES, error)
    else:
        result("step_refined", False, -1)


def zones_at(case, edges, stage, temp_c):
    """The plant's zone starts and stage delay at temp_c, where the zones scale with the stage and may drift."""
    if "slow_stage_drift" in case.get("plant", {}):
        stage_index, per_degree = case["plant"]["slow_stage_drift"]
        edges = plant.drifting_stage_edges(stage, int(stage_index), float(per_degree), temp_c)
    scale = checks.stage_at(stage, temp_c, plant.STAGE_TEMP_COEFFICIENT) / stage
    return [edge * scale for edge in edges], stage * scale


def inl_at(case, edges, stage, temp_c):
    """The plant's zone INL in fine LSB at temp_c."""
    return np.asarray(plant.zone_inl(*zones_at(case, edges, stage, temp_c)))


def background(records, result, case, edges, stage):
    """Background LMS of the table in lock: LOCK held, entries moved from the fill's values, and the lock point."""
    cycles = len(records["lock"])
    result("no_cal_fail", checks.first_cycle(records, "cal_fail") is None, records["cal_fail"].max())
    locked = checks.first_cycle(records, "lock")
    result("lock", locked is not None and locked <= cycles - 2000, -1 if locked is None else locked)
    result("no_lol", checks.first_cycle(records, "lol") is None, records["lol"].max())
    if locked is not None:
        result("lock_held", bool(np.all(records["lock"][locked:] > 0)), float(np.mean(records["lock"][locked:])))

    inl = inl_at(case, edges, stage, float(records["temp_c"][-1]))
    fill = np.asarray(records["final_fill_table"], dtype=float)
    final = np.asarray(records["final_table"], dtype=float)
    moved = np.flatnonzero(final != fill)
    changes = " ".join(f"{k}:{final[k] - fill[k]:+.4g}" for k in moved)
    print(f"table {case['name']}: {len(moved)} entries moved from the fill, in fine LSB {changes}".rstrip())
    if case.get("table_tracks"):
        # The fill is judged at its own temperature, and the whole table after the drift at the last.
        filling = np.flatnonzero(records["state"] == FILL)
        fill_inl = inl_at(case, edges, stage, float(records["temp_c"][filling].mean()))
        result("fill_table", checks.worst_difference(fill, fill_inl) <= 0.25 + ROUNDING,
               checks.worst_difference(fill, fill_inl))
        stale = checks.worst_difference(fill, inl)
        result("fill_stale_at_end", stale > 0.25 + ROUNDING, stale)
        result("tracked_table", checks.worst_difference(final, inl) <= 0.25 + ROUNDING,
               checks.worst_difference(final, inl))
    else:
        result("fill_table", checks.worst_difference(fill, inl) <= 0.25 + ROUNDING, checks.worst_difference(fill, inl))
    learns = bool(case["table_learns"])
    result("table_moves", (len(moved) > 0) == learns, len(moved))
    worst = float(np.max(np.abs(final[moved] - inl[moved]))) if len(moved) else 0.0
    result("moved_entries", worst <= 0.25 + ROUNDING, worst)

    # Lock point in time, the last 1,000 cycles against the first 1,000 after LOCK
    if locked is not None and cycles - locked >= 2000:
        drift = float(records["phase_ps"][-1000:].mean() - records["phase_ps"][locked:locked + 1000].mean())
        result("lock_point_held", abs(drift) <= LOCK_POINT_LIMIT_PS, drift)
    else:
        result("lock_point_held", False, -1)


def period(records, result, case, stage):
    """Period windows in lock: the word the sequencer reads, the hold around it, the misses and the lock point."""
    cycles = len(records["lock"])
    settle = int(case.get("settle", 1000))
    result("lock_held", bool(np.all(records["lock"] > 0)), float(np.mean(records["lock"])))
    result("no_lol", checks.first_cycle(records, "lol") is None, records["lol"].max())
    reads = checks.period_reads(records)
    expected = (cycles - int(case.get("track_count", 0))) // 260
    result("periods_read", len(reads) >= expected > 0, len(reads))
    held = [cycle for cycle in reads if cycle + 1 < cycles]
    unheld = sum(not checks.held_around(records, "integral", cycle) for cycle in held)
    result("filter_held", bool(held) and unheld == 0, unheld)
    misses = int(records["final_period_misses"])

    if case.get("plant", {}).get("period_word"):
        # Every period window is a miss, and the target stays where it was.
        result("misses_counted", misses == len(reads), misses - len(reads))
        result("target_kept", float(records["final_target_offset"]) == 0.0, float(records["final_target_offset"]))
        rms = checks.rms_phase_ps(records, settle, cycles)
        result("rms_phase", rms <= RMS_LIMIT_PS, rms)
        return

    worst = max((abs(records["code"][cycle] - checks.period_code(stage, records["temp_c"][cycle],
                                                                  plant.STAGE_TEMP_COEFFICIENT)) for cycle in reads),
                default=-1.0)
    result("period_words", 0 <= worst <= PERIOD_LIMIT_LSB, worst)
    result("no_misses", misses == 0, misses)

    # The target follows the period from the first window read, within the dead band and one step.
    first = reads[0] if reads else 0
    target = float(case.get("target_lsb", 109.0))
    scale = checks.period_code(stage, records["temp_c"][-1], plant.STAGE_TEMP_COEFFICIENT) / \
        checks.period_code(stage, records["temp_c"][first], plant.STAGE_TEMP_COEFFICIENT)
    error = float(records["final_target_offset"]) - target * (scale - 1.0)
    result("target_followed", abs(error) <= TARGET_LIMIT_LSB, error)
    drift = float(records["phase_ps"][-1000:].mean() - records["phase_ps"][settle:settle + 1000].mean())
    result("lock_point_held", abs(drift) <= LOCK_POINT_LIMIT_PS, drift)


# BENCH

def read_misses():
    misses = {}
    for line in MISSES.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"listed miss {name} has no reason")
        misses[name] = reason.strip()
    return misses


def main():
    cases = tomllib.loads(CASES.read_text())["case"]
    chosen = sys.argv[1:]
    if chosen:
        unknown = set(chosen) - {case["name"] for case in cases}
        if unknown:
            raise ValueError(f"no such cases: {sorted(unknown)}")
        cases = [case for case in cases if case["name"] in chosen]
    misses = read_misses()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    outcomes = []

    # Each case is its own Icarus run, so the cases run WORKERS at a time and are judged in order.
    setups = [plant_setup(case.get("plant", {})) for case in cases]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(run_scenario, scenario_for(case, arguments, temperature, frequency), workdir / case["name"])
                for case, (arguments, frequency, _, temperature) in zip(cases, setups)]

    for case, (arguments, frequency, edges, temperature), run in zip(cases, setups, runs):
        stage = arguments["stage_delay_ps"]
        records = run.result()

        def result(check, passed, value, case_name=case["name"]):
            name = f"{case_name}.{check}"
            if any(name == done for done, _, _ in outcomes):
                raise ValueError(f"check {name} evaluated twice")
            if not np.isfinite(value):
                passed = False
            outcomes.append((name, bool(passed), float(value)))

        kind = case["kind"]
        if kind == "cold_start":
            cold_start(records, result, case, frequency, edges, stage)
        elif kind == "cal_fail":
            cal_fail(records, result, case)
        elif kind == "wake":
            wake(records, result, case, stage)
        elif kind == "retune":
            retune(records, result, case, edges, stage)
        elif kind == "standby_step":
            standby_after_step(records, result, case, frequency)
        elif kind == "ramp":
            ramp(records, result, case, frequency)
        elif kind == "background":
            background(records, result, case, edges, stage)
        elif kind == "period":
            period(records, result, case, stage)
        else:
            raise ValueError(f"unknown case kind {kind}")

    failures = 0
    for name, passed, value in outcomes:
        if passed:
            verdict = "pass"
        elif name in misses:
            verdict = "listed miss"
        else:
            verdict = "FAIL"
            failures += 1
        print(f"check {name}: {verdict} ({value:.6g})")
    for name in sorted(set(misses) - {name for name, passed, _ in outcomes if not passed}):
        print(f"listed miss {name} passed or did not run: {misses[name]}")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"checks = {len(outcomes)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {sum(1 for name, passed, _ in outcomes if not passed and name in misses)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    run_in_background()
    main()
