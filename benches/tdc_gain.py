#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from adpll import tdc, tdc_runs  # noqa: E402
from adpll.ngspice import BenchError, cpu_seconds, deck_from, figure, prepare, run_deck, run_in_background  # noqa: E402

WINDOW_PS = 300
OUTPUTS = (["sign", "ovf", "cnt", "ph", "fl"])


def conversion(run, name, **params):
    values = run_deck(run, deck_from("tdc_window.sp", params), name)
    word = {key: int(figure(values, key, "tdc_window.sp")) for key in OUTPUTS}
    code, _ = tdc.decode(**word)
    return word, code, figure(values, "stage_ps", "tdc_window.sp")


def main():
    run = prepare(Path(os.environ.get("SIGNOFF_DIR", "build/tdc_gain")))
    values = run_deck(run, (ROOT / "benches" / "decks" / "tdc_bias.sp").read_text(), "tdc_bias")
    vbt = figure(values, "vbt_v", "tdc_bias.sp")

    # GAIN WINDOW, REF TO THE NEXT REF
    gain, gain_code, stage = conversion(run, "tdc_mode", window_ps=WINDOW_PS, mode=1, vbt_start=vbt)

    # FB FIRST AGAINST REF FIRST
    _, ref_first, _ = conversion(run, "tdc_ref_first", window_ps=WINDOW_PS, mode=0, vbt_start=vbt)
    fb_word, fb_first, _ = conversion(run, "tdc_fb_first", window_ps=-WINDOW_PS, mode=0, vbt_start=vbt)
    if not fb_word["sign"]:
        raise BenchError("an FB-first window read without SIGN")

    # PERIOD WINDOW IN LOCK
    # MODE changes on REF falls, so the converter must have reset after the window before each change.
    codes, margins = tdc_runs.period_sequence(run, "tdc_period", "spice/tdc.sp", vbt, float(os.environ["SIGNOFF_VDD"]),
                                              WINDOW_PS)

    print(f"stage_ps = {stage:.3f}")
    print(f"window_code = {gain_code}")
    print(f"periods = {gain['cnt']}")
    print(f"ovf = {gain['ovf']}")
    print(f"ref_first_code = {ref_first}")
    print(f"fb_first_code = {fb_first}")
    print(f"fb_first_error_lsb = {abs(-fb_first - ref_first)}")
    for rise, code in enumerate(codes, 1):
        print(f"period_rise{rise}_code = {code}")
    print(f"period_edge = {tdc_runs.period_edge(codes)}")
    print(f"mode_rise_margin_ps = {margins[0]:.1f}")
    print(f"mode_fall_margin_ps = {margins[1]:.1f}")
    print(f"mode_margin_ps = {min(margins):.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_in_background()
    try:
        main()
    except (BenchError, tdc.ConverterError) as error:
        print(f"tdc_gain: {error}", file=sys.stderr)
        sys.exit(1)
