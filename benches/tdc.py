#!/usr/bin/env python3
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from adpll import measure, tdc  # noqa: E402
from adpll.model import plant  # noqa: E402
from adpll.model.harness import run_scenario  # noqa: E402
from adpll.ngspice import BenchError, cpu_seconds, deck_from, figure, prepare, run_deck  # noqa: E402

SEEDS = (1, 2, 3, 4, 5)
FULL = os.environ.get("TDC_SWEEP") == "full"   # make tdc-sweep: a whole ring period on every seed
REF_PERIOD_NS = 4.0
SWEEP_PERIOD_NS = 1.6   # the 52-window sweep needs no full reference period between conversions
FIRST_REF_NS = 1.5
TAIL_NS = 1.2           # after the last REF edge, enough for its outputs to latch
MAX_STEP_PS = float(os.environ.get("TDC_MAX_STEP_PS", "2"))   # other values only to compare against 2 ps
PROCESSES = int(os.environ.get("TDC_PROCESSES", "3"))   # parallel single-threaded ngspice processes
LOCK_RANGE_PS = (120.0, 480.0)
RING_WINDOW_PS = 500.0  # the ring deck's own window, past the lock range
RING_REF_NS = 1.5
CHANNEL = 22.2
SETTLE_CYCLES = (40000, 60000)   # cold start, fill and lock take 16,000 to 22,000
OUTPUTS = (["sign", "ovf"] + [f"cnt{k}" for k in range(5)] + [f"ph{k}" for k in range(13)]
           + [f"fl{k}" for k in range(3)])


# STIMULUS

def pulse_train(name, edges_ns, high_ns, end_ns):
    """Active-low PWL source with a 15 ps edge at each start and high_ns later."""
    points = [(0.0, "vdd")]
    for start in edges_ns:
        points += [(start, "vdd"), (start + 0.015, "0"), (start + high_ns, "0"), (start + high_ns + 0.015, "vdd")]
    points.append((end_ns, "vdd"))
    body = " ".join(f"{time:.4f}n {{{level}}}" for time, level in points)
    return f"V{name} {name} 0 PWL({body})"


def train(run, label, windows_ps, period_ns, converter, vbt):
    """Readings (window, code) of one transient with a conversion every period_ns."""
    refs = [FIRST_REF_NS + k * period_ns for k in range(len(windows_ps))]
    fbs = [ref + window / 1000 for ref, window in zip(refs, windows_ps)]
    end = refs[-1] + max(windows_ps) / 1000 + TAIL_NS
    high = min(period_ns / 2, 1.0)
    stimulus = [pulse_train("ENBI", [0.2], end, end + 1), pulse_train("REFI", refs, high, end + 1),
                pulse_train("FBI", fbs, high, end + 1)]
    (run / f"{label}_stimulus.sp").write_text("\n".join(stimulus) + "\n")
    deck = deck_from("tdc_train.sp", {"vbt_start": f"{vbt:.4f}", "tend": f"{end:.3f}n", "tmax": f"{MAX_STEP_PS:g}p"})
    # Trains run side by side in one folder, so each has its own stimulus and outputs.
    edits = [(".include stimulus.sp", f".include {label}_stimulus.sp"), ("wrdata outputs.txt", f"wrdata {label}.txt")]
    if converter != "spice/tdc.sp":
        edits.append((".include spice/tdc.sp", f".include {converter}"))
    for old, new in edits:
        if deck.count(old) != 1:
            raise BenchError(f"tdc_train.sp holds {deck.count(old)} lines '{old}', not one")
        deck = deck.replace(old, new)
    run_deck(run, deck, label)
    waves = measure.read_wrdata(run / f"{label}.txt", OUTPUTS)
    vdd = float(os.environ["SIGNOFF_VDD"])
    readings = []
    for next_ref in refs[1:] + [end + 0.05]:
        at = (next_ref - 0.1) * 1e-9
        levels = {name: measure.sample(*waves[name], at) for name in OUTPUTS}
        code, _ = tdc.decode(**tdc.bits_from_levels(levels, vdd))
        readings.append(code)
    return list(zip(windows_ps, readings))


# COMPOSITION

def compose(run, seed, converter, vbt, vdd):
    """Composition of one seed from its ring deck and flash deck."""
    label = f"tdc_ring_seed{seed}"
    deck = deck_from("tdc_ring.sp", {"vbt_start": f"{vbt:.4f}", "window_ps": f"{RING_WINDOW_PS:g}"})
    deck = replace_once(deck, "tdc_ring.sp", [(".include spice/tdc.sp", f".include {converter}"),
                                              ("wrdata ring.txt", f"wrdata {label}.txt")])
    run_deck(run, deck, label)
    names = [f"n{k}" for k in range(13)] + ["s", "sb", "hr", "hf"]
    waves = measure.read_wrdata(run / f"{label}.txt", names)
    ref = RING_REF_NS * 1e-9
    nodes = [([time - ref for time in waves[f"n{k}"][0]], waves[f"n{k}"][1]) for k in range(13)]
    fb = ref + RING_WINDOW_PS * 1e-12
    close, clock = tdc.sample_clock(waves["s"][0], waves["s"][1], waves["sb"][1], vdd, fb)
    close -= fb

    label = f"tdc_flash_seed{seed}"
    ramp = tdc.ramp_time(nodes, vdd)
    cut, _ = tdc.flash_cut((run / converter).read_text())
    (run / f"{label}_cut.sp").write_text(cut)
    points, s_points, sb_points, sweeps, sampler_closes, end = tdc.flash_plan(vdd, ramp, clock)
    (run / f"{label}_stimulus.sp").write_text(tdc.flash_stimulus(points, s_points, sb_points))
    deck = deck_from("tdc_flash.sp", {"vbt_start": f"{vbt:.4f}", "tend": f"{end * 1e9:.3f}n"})
    deck = replace_once(deck, "tdc_flash.sp", [(".include flash.sp", f".include {label}_cut.sp"),
                                               (".include flash_stimulus.sp", f".include {label}_stimulus.sp"),
                                               ("wrdata flash.txt", f"wrdata {label}.txt")])
    run_deck(run, deck, label)
    waves = measure.read_wrdata(run / f"{label}.txt", tdc.FLASH_COLUMNS)
    levels, offsets = tdc.read_flash(waves, sweeps, sampler_closes, vdd, ramp)
    composition = tdc.Composition(nodes, close, levels, offsets)
    steps = tdc.transfer(composition.code, LOCK_RANGE_PS[0] * 1e-12, LOCK_RANGE_PS[1] * 1e-12)
    first, starts = tdc.code_starts(steps)
    return composition, first, starts, close


def replace_once(deck, name, edits):
    for old, new in edits:
        if deck.count(old) != 1:
            raise BenchError(f"{name} holds {deck.count(old)} lines '{old}', not one")
        deck = deck.replace(old, new)
    return deck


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


def main():
    run = prepare(Path(os.environ.get("SIGNOFF_DIR", "build/tdc")))
    sigma = float(os.environ["SIGNOFF_VT_SIGMA"])
    values = run_deck(run, (ROOT / "benches" / "decks" / "tdc_bias.sp").read_text(), "tdc_bias")
    vbt = figure(values, "vbt_v", "tdc_bias.sp")

    # WHERE THE COUNTER INCREMENTS
    values = run_deck(run, deck_from("tdc_window.sp", {"window_ps": 300, "vbt_start": f"{vbt:.4f}"}), "tdc_window")
    stage = figure(values, "stage_ps", "tdc_window.sp")
    word = {key: int(figure(values, key, "tdc_window.sp")) for key in ("sign", "ovf", "cnt", "ph", "fl")}
    code, _ = tdc.decode(**word)
    increment_ps = 300 + (104 - code) * stage / 4
    print(f"stage_ps = {stage:.3f}")

    # TRAINS
    # The nominal sweep crosses every fine value of half a ring period, and each seed steps across the increment.
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + (ROOT / "spice" / "tdc.sp").read_text()
    if FULL:
        steps, period = [increment_ps - 13 * stage + k * stage / 4 for k in range(104)], SWEEP_PERIOD_NS
    else:
        steps, period = [increment_ps - 2.5 * stage + k * stage / 4 for k in range(20)], REF_PERIOD_NS
    sweep = [increment_ps - 6.5 * stage + k * stage / 4 for k in range(52)]
    jobs = {"tdc_sweep": (sweep, SWEEP_PERIOD_NS, "spice/tdc.sp")}
    for seed in SEEDS:
        flat, count = tdc.flatten(netlist, "tdc", seed, sigma)
        (run / f"tdc_flat_seed{seed}.sp").write_text(flat)
        jobs[f"tdc_seed{seed}"] = (steps, period, f"tdc_flat_seed{seed}.sp")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = {label: pool.submit(train, run, label, *job, vbt) for label, job in jobs.items()}
        composed = {seed: pool.submit(compose, run, seed, f"tdc_flat_seed{seed}.sp", vbt, vdd) for seed in SEEDS}
        results = {label: future.result() for label, future in futures.items()}
        compositions = {seed: future.result() for seed, future in composed.items()}

    # EVERY FINE VALUE IN EVERY STAGE, NOMINAL DEVICES
    readings = results["tdc_sweep"]
    for window, code in readings:
        print(f"sweep {window:.2f} ps {code}", file=sys.stderr)
    print(f"fl_missing = {len(tdc.missing_fine(readings))}")
    print(f"sweep_order_errors = {tdc.order_errors(readings)}")

    # ORDER ACROSS THE INCREMENT, EACH SEED
    for seed in SEEDS:
        readings = results[f"tdc_seed{seed}"]
        for window, code in readings:
            print(f"seed {seed} {window:.2f} ps {code}", file=sys.stderr)
        print(f"order_errors = {tdc.order_errors(readings)}")
        if FULL:
            print(f"seed_fl_missing = {len(tdc.missing_fine(readings))}")

    # COMPOSED TRANSFER AGAINST THE REAL CONVERSIONS
    for seed in SEEDS:
        composition, first, starts, close = compositions[seed]
        differences = [composition.code(window * 1e-12) - code for window, code in results[f"tdc_seed{seed}"]]
        for (window, code), difference in zip(results[f"tdc_seed{seed}"], differences):
            print(f"seed {seed} {window:.2f} ps real {code} composed {code + difference}", file=sys.stderr)
        print(f"composed_exact = {sum(1 for difference in differences if difference == 0)}")
        print(f"composed_worst_lsb = {max(abs(difference) for difference in differences)}")

    # ZONES
    worst_share = math.inf
    for seed in SEEDS:
        composition, first, starts, close = compositions[seed]
        stage = tdc.stage_delay(first, starts)
        share = min(width for _, _, width in tdc.zone_widths(first, starts)) / stage
        for code, zone, width in tdc.zone_widths(first, starts):
            print(f"seed {seed} code {code} zone {zone} width {width * 1e12:.3f} ps", file=sys.stderr)
        print(f"composed_stage_ps = {stage * 1e12:.3f}")
        print(f"close_ps = {close * 1e12:.2f}")
        print(f"inl_raw_coarse = {tdc.inl(first, starts) / 4:.4f}")
        print(f"zone_min_share = {share:.4f}")
        worst_share = min(worst_share, share)
    print(f"zone_min_share_worst = {worst_share:.4f}")
    print(f"devices = {count}")
    print(f"max_step_ps = {MAX_STEP_PS:g}")
    sys.stdout.flush()

    # INL AFTER THE REFRESH
    with ThreadPoolExecutor(PROCESSES) as pool:
        tables = {seed: pool.submit(refreshed_table, run, seed, *compositions[seed][1:3], temp_c) for seed in SEEDS}
        tables = {seed: future.result() for seed, future in tables.items()}
    worst_inl, unlocked = 0.0, []
    for seed in SEEDS:
        _, first, starts, _ = compositions[seed]
        table, settling = tables[seed]
        if table is None:
            print(f"tdc: seed {seed}: {settling}, so its table and INL are not read", file=sys.stderr)
            unlocked.append(seed)
            continue
        corrected = tdc.inl(first, starts, table) / 4
        print(f"seed {seed} table {' '.join(f'{value:g}' for value in table)}", file=sys.stderr)
        print(f"inl_seed_coarse = {corrected:.4f}")
        print(f"table_settling_lsb = {settling:.4f}")
        worst_inl = max(worst_inl, corrected)

    # A seed whose table was never learnt has no INL, so the worst over seeds is not printed.
    print(f"unlocked_seeds = {len(unlocked)}")
    if not unlocked:
        print(f"inl_coarse = {worst_inl:.4f}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tdc.ConverterError, measure.MeasureError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)
