#!/usr/bin/env python3
import os
import sys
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
CHUNK = 10              # conversions a transient; longer trains stopped with "timestep too small" after 13 to 18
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
    """Readings (window, code) with a conversion every period_ns, CHUNK conversions a transient."""
    readings = []
    for first in range(0, len(windows_ps), CHUNK):
        readings += chunk(run, f"{label}_{first // CHUNK}", windows_ps[first:first + CHUNK], period_ns, converter, vbt)
    return readings


def chunk(run, label, windows_ps, period_ns, converter, vbt):
    refs = [FIRST_REF_NS + k * period_ns for k in range(len(windows_ps))]
    fbs = [ref + window / 1000 for ref, window in zip(refs, windows_ps)]
    end = refs[-1] + period_ns
    high = min(period_ns / 2, 1.0)
    stimulus = [pulse_train("ENBI", [0.2], end, end + 1), pulse_train("REFI", refs, high, end + 1),
                pulse_train("FBI", fbs, high, end + 1)]
    (run / "stimulus.sp").write_text("\n".join(stimulus) + "\n")
    deck = deck_from("tdc_train.sp", {"vbt_start": f"{vbt:.4f}", "tend": f"{end:.3f}n"})
    if converter != "spice/tdc.sp":
        deck = deck.replace(".include spice/tdc.sp", f".include {converter}")
    run_deck(run, deck, label)
    (run / "outputs.txt").rename(run / f"{label}.txt")
    waves = measure.read_wrdata(run / f"{label}.txt", OUTPUTS)
    vdd = float(os.environ["SIGNOFF_VDD"])
    readings = []
    for ref, window in zip(refs, windows_ps):
        at = (ref + period_ns - 0.1) * 1e-9
        levels = {name: measure.sample(*waves[name], at) for name in OUTPUTS}
        code, _ = tdc.decode(**tdc.bits_from_levels(levels, vdd))
        readings.append((window, code))
    return readings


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

    # EVERY FINE VALUE IN EVERY STAGE, NOMINAL DEVICES
    sweep = [increment_ps - 6.5 * stage + k * stage / 4 for k in range(52)]
    readings = train(run, "tdc_sweep", sweep, SWEEP_PERIOD_NS, "spice/tdc.sp", vbt)
    missing = tdc.missing_fine(readings)
    for window, code in readings:
        print(f"sweep {window:.2f} ps {code}", file=sys.stderr)
    print(f"fl_missing = {len(missing)}")
    print(f"sweep_order_errors = {tdc.order_errors(readings)}")

    # ORDER ACROSS THE INCREMENT, EACH SEED
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + (ROOT / "spice" / "tdc.sp").read_text()
    if FULL:
        steps, period = [increment_ps - 13 * stage + k * stage / 4 for k in range(104)], SWEEP_PERIOD_NS
    else:
        steps, period = [increment_ps - 2.5 * stage + k * stage / 4 for k in range(20)], REF_PERIOD_NS
    for seed in SEEDS:
        flat, count = tdc.flatten(netlist, "tdc", seed, sigma)
        (run / f"tdc_seed{seed}.sp").write_text(flat)
        readings = train(run, f"tdc_seed{seed}", steps, period, f"tdc_seed{seed}.sp", vbt)
        for window, code in readings:
            print(f"seed {seed} {window:.2f} ps {code}", file=sys.stderr)
        print(f"order_errors = {tdc.order_errors(readings)}")
        if FULL:
            print(f"seed_fl_missing = {len(tdc.missing_fine(readings))}")
    print(f"devices = {count}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tdc.ConverterError, measure.MeasureError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)
