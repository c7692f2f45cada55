#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from adpll import measure, tdc  # noqa: E402
from adpll.ngspice import BenchError, cpu_seconds, deck_from, figure, prepare, run_deck  # noqa: E402

SEEDS = (1, 2, 3, 4, 5)
FULL = os.environ.get("TDC_SWEEP") == "full"   # make tdc-sweep: a whole ring period on every seed
REF_PERIOD_NS = 4.0
SWEEP_PERIOD_NS = 1.6   # the 52-window sweep needs no full reference period between conversions
FIRST_REF_NS = 1.5
TAIL_NS = 1.2           # after the last REF edge, enough for its outputs to latch
MAX_STEP_PS = float(os.environ.get("TDC_MAX_STEP_PS", "2"))   # other values only to compare against 2 ps
PROCESSES = 3           # trains run as parallel single-threaded ngspice processes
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
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = {label: pool.submit(train, run, label, *job, vbt) for label, job in jobs.items()}
        results = {label: future.result() for label, future in futures.items()}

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
    print(f"devices = {count}")
    print(f"max_step_ps = {MAX_STEP_PS:g}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tdc.ConverterError, measure.MeasureError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)
