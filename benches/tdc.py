#!/usr/bin/env python3
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from adpll import measure, tdc, tdc_runs  # noqa: E402
from adpll.model import plant  # noqa: E402
from adpll.model.harness import run_scenario  # noqa: E402
from adpll.ngspice import BenchError, cpu_seconds, prepare, run_in_background  # noqa: E402

SEEDS = (1, 2, 3, 4, 5)
FULL = os.environ.get("TDC_SWEEP") == "full"   # make tdc-sweep: the 104-window sweep on every seed as well
PERIOD_NS = 1.6
HISTORY_PERIOD_NS = 4.0
HISTORY_BOUNDARIES = (-4, -2, 0, 2)   # stage boundaries from the counter's increment
CALIBRATION = 16                      # sweep windows that place the nominal composition's levels
PROCESSES = int(os.environ.get("TDC_PROCESSES", "3"))   # parallel single-threaded ngspice processes
LOCK_RANGE_PS = (120.0, 480.0)
CHANNEL = 22.2
# Cold start, fill and lock take 16,000 to 22,000 cycles. On 22.2 the background table holds still, so two
# lengths past the fill show that the table has settled.
SETTLE_CYCLES = (24000, 30000)


# READINGS LOG
# Every reading also goes to tdc_readings.txt in the run folder, which benches/tdc_record.py reads.

READINGS = None


def log(line):
    print(line, file=sys.stderr)
    if READINGS is not None:
        with open(READINGS, "a") as handle:
            handle.write(line + "\n")


# TABLE REFRESH

def refreshed_table(run, seed, first, starts, temp_c):
    """Table that the logic learns on N = 22.2 against a plant with the composed zones, and its settling.

    The logic runs its own cold start, fill and background refresh in Icarus. Two runs of different
    length show whether the entries have settled.
    """
    coefficient = plant.STAGE_TEMP_COEFFICIENT
    scale = 1 + coefficient * (temp_c - 25.0)
    # A zone that no visit reads gets a width of 1 fs, because the plant needs increasing edges.
    widths = np.maximum(np.asarray(tdc.mean_zone_widths(first, starts)) * 1e12, 1e-3)
    edges = np.concatenate([[0.0], np.cumsum(widths)[:-1]])
    stage_ps = widths.sum() / 13
    tables = []
    for cycles in SETTLE_CYCLES:
        scenario = {"cycles": cycles, "n_ratio": CHANNEL, "temperature": [(0.0, temp_c)],
                    "plant": {"stage_delay_ps": stage_ps / scale, "zone_edges_ps": list(edges / scale)}}
        records = run_scenario(scenario, run / f"tdc_table_seed{seed}_{cycles}")
        if not np.all(records["lock"][-1000:] > 0):
            return None, f"the logic was not locked over the last 1,000 of {cycles} cycles"
        # The logic corrects by whole eighths of a fine LSB.
        tables.append([math.floor(8 * value) / 8 for value in records["final_table"]])
    settling = max(abs(a - b) for a, b in zip(*tables))
    return tables[-1], settling


# ONE SEED

def seed_run(run, seed, converter, vbt, vdd, temp_c, increment_ps, stage_ps, sweep_ps, idle):
    """Composition, table, INL and the checking train of one mismatch seed.

    A composition that can't be made from the seed's readings is a result of the converter, so the seed's
    increment readings are still returned for its order, with the reason.
    """
    label = f"tdc_seed{seed}"
    thresholds, nets = tdc_runs.digitizer_thresholds(run, f"{label}_digitizers", converter, vdd)
    windows = tdc_runs.calibration_windows(increment_ps, stage_ps) + [tdc_runs.CAPTURE_PS]
    conversions, nodes = tdc_runs.train(run, f"{label}_compose", converter, vbt, vdd, windows, PERIOD_NS, nets,
                                        len(windows) - 1, idle)
    result = {"increment": [(conversion.window * 1e12, conversion.code) for conversion in conversions[:-1]],
              "worst": [], "held": {round(conversion.window * 1e12, 3): selected_held(conversion)
                                    for conversion in conversions[:-1]}}
    try:
        composition = tdc_runs.composition_from(nodes, conversions, thresholds, vdd)
        first, starts = tdc_runs.transfer_of(composition, *LOCK_RANGE_PS)
    except tdc.ConverterError as error:
        result["error"] = f"no composition ({error})"
        return result
    result.update({"composition": composition, "first": first, "starts": starts})

    table, settling = refreshed_table(run, seed, first, starts, temp_c)
    result["table"], result["settling"] = table, settling
    residuals = tdc.inl_residuals(first, starts, table)
    centre, _, _ = max(residuals, key=lambda point: abs(point[2]))
    low, high = LOCK_RANGE_PS[0] + stage_ps, LOCK_RANGE_PS[1] - stage_ps
    worst = [min(max(window, low), high) for window in tdc_runs.calibration_windows(centre * 1e12, stage_ps)]
    # The held values are kept for the log only. The composition never sees them.
    conversions = tdc_runs.train(run, f"{label}_worst", converter, vbt, vdd, worst, PERIOD_NS, nets, start=idle)
    result["worst"] = [(conversion.window * 1e12, conversion.code) for conversion in conversions]
    result["held"].update({round(conversion.window * 1e12, 3): selected_held(conversion) for conversion in conversions})
    if FULL:
        result["sweep"] = tdc_runs.readings(run, f"{label}_sweep", converter, vbt, vdd, sweep_ps, PERIOD_NS, idle)
    return result


def selected_held(conversion):
    """Selected node, its direction and its held value in a real conversion, as text for the log."""
    try:
        k, rising = tdc.selected_node(conversion.word["ph"])
    except tdc.ConverterError:
        return "no node in transition"
    return f"node {k} {'rising' if rising else 'falling'} held {conversion.held[k]:.3f} V fl {conversion.word['fl']:03b}"


def history_window(run, window_ps, converter, vbt, vdd, idle):
    conversions = tdc_runs.train(run, f"tdc_alone_{window_ps:.2f}", converter, vbt, vdd, [window_ps], PERIOD_NS,
                                 start=idle)
    return conversions[0].code


def main():
    global READINGS
    run = prepare(Path(os.environ.get("SIGNOFF_DIR", "build/tdc")))
    READINGS = run / "tdc_readings.txt"
    READINGS.write_text("")
    sigma = float(os.environ["SIGNOFF_VT_SIGMA"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vbt = tdc_runs.converter_bias(run)

    # WHERE THE COUNTER INCREMENTS
    stage, increment_ps = tdc_runs.counter_increment(run, vbt, "tdc_window")
    print(f"stage_ps = {stage:.3f}")

    # JOBS
    # The nominal sweep crosses every fine value of half a ring period in eighth stages, and its first window
    # gives the stage delays. The history windows sit on the sweep's grid next to stage boundaries.
    sweep = [increment_ps - 6.5 * stage + k * stage / 8 for k in range(104)]
    history = sorted({min(sweep, key=lambda window: abs(window - increment_ps - m * stage)) for m in HISTORY_BOUNDARIES})
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + (ROOT / "spice" / "tdc.sp").read_text()
    converters = {}
    for seed in SEEDS:
        converters[seed], count = tdc_runs.flat_converter(run, netlist, seed, sigma, f"tdc_flat_seed{seed}.sp")
    nominal, _ = tdc_runs.flat_converter(run, netlist, 0, 0.0, "tdc_flat_nominal.sp")
    thresholds, nets = tdc_runs.digitizer_thresholds(run, "tdc_nominal_digitizers", nominal, vdd)
    idle = tdc_runs.idle_state(run, nominal, vbt, vdd)
    with ThreadPoolExecutor(PROCESSES) as pool:
        swept = pool.submit(tdc_runs.train, run, "tdc_sweep", nominal, vbt, vdd, sweep + [tdc_runs.CAPTURE_PS],
                            PERIOD_NS, nets, len(sweep), idle)
        seeds = {seed: pool.submit(seed_run, run, seed, converters[seed], vbt, vdd, temp_c, increment_ps, stage, sweep,
                                   idle) for seed in SEEDS}
        slow = pool.submit(tdc_runs.train, run, "tdc_history", nominal, vbt, vdd, history, HISTORY_PERIOD_NS,
                           start=idle)
        alone = {window: pool.submit(history_window, run, window, nominal, vbt, vdd, idle) for window in history}
        sweep_conversions, ring = swept.result()
        results = {seed: future.result() for seed, future in seeds.items()}
        slow = {conversion.window * 1e12: conversion.code for conversion in slow.result()}
        alone = {window: future.result() for window, future in alone.items()}

    # STAGE DELAYS, NOMINAL DEVICES
    rise, fall, node0 = tdc.stage_delays(ring, vdd, tdc_runs.CAPTURE_PS * 1e-12 + sweep_conversions[-1].close)
    print(f"stage_rise_ps = {rise * 1e12:.3f}")
    print(f"stage_fall_ps = {fall * 1e12:.3f}")
    print(f"stage_node0_ps = {node0 * 1e12:.3f}")

    # EVERY FINE VALUE IN EVERY STAGE, NOMINAL DEVICES
    readings = [(conversion.window * 1e12, conversion.code) for conversion in sweep_conversions[:-1]]
    for window, code in readings:
        log(f"sweep nominal {window:.2f} ps {code}")
    print(f"fl_missing = {len(tdc.missing_fine(readings))}")
    print(f"sweep_order_errors = {tdc.order_errors(readings)}")

    # THE SAME WINDOWS IN A 1.6 NS TRAIN, A 4 NS TRAIN AND ALONE
    in_sweep = dict(readings)
    for window in history:
        codes = [code for train in (in_sweep, slow, alone) for key, code in train.items() if abs(key - window) < 1e-3]
        log(f"history {window:.2f} ps {' '.join(str(code) for code in codes)}")
    spread = tdc.history_spread(history, [in_sweep, slow, alone])
    print(f"history_lsb = {spread}")

    # NOMINAL COMPOSITION
    # Composed from the sweep's first two stages and its closing long window, and read against every nominal
    # conversion.
    checked = readings + list(slow.items()) + list(alone.items())
    uncomposed = []
    try:
        composition = tdc_runs.composition_from(ring, sweep_conversions[:CALIBRATION] + sweep_conversions[-1:],
                                                thresholds, vdd)
        for window, code in checked:
            log(f"nominal {window:.2f} ps {code} composed {composition.code(window * 1e-12)}")
        misses, offset, missed = tdc_runs.check_details(composition, checked, stage / 8)
        for window, real, composed in missed:
            log(f"tdc: nominal: {window:.2f} ps read {real}, composed {composed}")
        print(f"sweep_composition_misses = {misses}")
        print(f"sweep_edge_offset_ps = {offset:.3f}")
    except tdc.ConverterError as error:
        log(f"tdc: nominal: no composition ({error}), so its misses are not read")
        uncomposed.append("nominal")
        misses, offset = 0, 0.0

    # EACH SEED: ORDER, COMPOSITION AGAINST ITS REAL CONVERSIONS, ZONES AND INL
    worst_share, worst_inl, unlocked = math.inf, 0.0, []
    for seed in SEEDS:
        result = results[seed]
        readings = result["increment"] + result["worst"]
        print(f"order_errors = {tdc.order_errors(readings)}")
        if "error" in result:
            for window, code in readings:
                log(f"train seed{seed} {window:.2f} ps {code}")
            log(f"tdc: seed {seed}: {result['error']}, so its misses, zones and INL are not read")
            uncomposed.append(seed)
            continue
        composition, first, starts = result["composition"], result["first"], result["starts"]
        for window, code in readings:
            log(f"train seed{seed} {window:.2f} ps {code} composed {composition.code(window * 1e-12)}, "
                f"{result['held'][round(window, 3)]}")
        seed_misses, seed_offset, missed = tdc_runs.check_details(composition, readings, stage / 4)
        for window, real, composed in missed:
            log(f"tdc: seed {seed}: {window:.2f} ps read {real}, composed {composed}")
        misses += seed_misses
        offset = max(offset, seed_offset)
        if FULL:
            print(f"seed_fl_missing = {len(tdc.missing_fine(result['sweep']))}")
            print(f"seed_sweep_order_errors = {tdc.order_errors(result['sweep'])}")
            sweep_misses, sweep_offset = tdc_runs.check(composition, result["sweep"], stage / 8)
            print(f"seed_sweep_misses = {sweep_misses}")
            print(f"seed_sweep_edge_offset_ps = {sweep_offset:.3f}")
            misses += sweep_misses
            offset = max(offset, sweep_offset)
            for window, code in result["sweep"]:
                log(f"sweep seed{seed} {window:.2f} ps {code}")

        _, widths, seed_stage = tdc.zone_summary(first, starts)
        share = min(width for _, _, width in tdc.zone_widths(first, starts)) / seed_stage
        worst_share = min(worst_share, share)
        for zone, width in enumerate(widths):
            log(f"seed {seed} zone {zone} width {width * 1e12:.3f} ps")
        print(f"seed_stage_ps = {seed_stage * 1e12:.3f}")
        print(f"seed_inl_raw_coarse = {tdc.inl(first, starts) / 4:.4f}")
        print(f"seed_inl_floor_coarse = {tdc.table_floor(first, starts) / 4:.4f}")
        print(f"seed_zone_share = {share:.4f}")
        if result["table"] is None:
            log(f"tdc: seed {seed}: {result['settling']}, so its table and INL are not read")
            unlocked.append(seed)
            continue
        corrected = tdc.inl(first, starts, result["table"]) / 4
        log(f"seed {seed} table {' '.join(f'{value:g}' for value in result['table'])}")
        print(f"seed_inl_coarse = {corrected:.4f}")
        print(f"table_settling_lsb = {result['settling']:.4f}")
        worst_inl = max(worst_inl, corrected)

    # A seed without a composition or a learnt table has no INL, so the worst over seeds is not printed.
    print(f"uncomposed = {len(uncomposed)}")
    print(f"unlocked_seeds = {len(unlocked)}")
    if not uncomposed:
        print(f"composition_misses = {misses}")
        print(f"edge_offset_ps = {offset:.3f}")
        print(f"zone_min_share = {worst_share:.4f}")
        if not unlocked:
            print(f"inl_coarse = {worst_inl:.4f}")
    print(f"devices = {count}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_in_background()
    try:
        main()
    except (BenchError, RuntimeError, tdc.ConverterError, measure.MeasureError) as error:
        log(f"tdc: {error}")
        sys.exit(1)
