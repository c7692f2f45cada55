#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bands  # noqa: E402
from adpll import measure, tuning  # noqa: E402
from adpll.ngspice import BenchError, cpu_seconds, prepare, run_deck, run_in_background  # noqa: E402

TARGET_HZ = 6.5e9
FREF_HZ = 250e6
MODULUS = 26                     # 6.5 GHz from 250 MHz
REF_DELAY_PS = 2070.0            # the divider has no reset, so FB lands where its start puts it (window_ps)
STOP_NS = 13.5
MEASURE_NS = (8.5, 12.5)         # one whole REF cycle, with one conversion, after VBP has recovered from the ring's start
BUFFER = "HB1xp67_ASAP7_75t_L"
LOAD = "INVxp33_ASAP7_75t_L"
CONVERTER_OUT = (["SIGN", "OVF"] + [f"CNT{bit}" for bit in range(5)] + [f"PH{bit}" for bit in range(13)]
                 + [f"FL{bit}" for bit in range(3)])
BLOCKS = ["dco", "clkbuf", "mmd", "tdc", "bias"]


def power_deck(vdd, band, fine, bias_state):
    levels = {f"BAND{bit}": band >> bit & 1 for bit in range(6)}
    levels.update({f"FINE{bit}": fine >> bit & 1 for bit in range(8)})
    levels.update({f"P{bit}": (MODULUS - 16) >> bit & 1 for bit in range(4)})
    levels.update({"BIAS_EN": 1, "TDC_EN": 1, "TDC_MODE": 0})
    lines = [
        "* power: analog blocks at 6.5 GHz, converting every REF cycle",
        ".include header.sp",
        ".include cells.sp",
        ".include spice/dco.sp",
        ".include spice/mmd.sp",
        ".include spice/tdc.sp",
        "",
        "* SUPPLIES",
        "* one source a block, so each block's current is read on its own",
    ]
    lines += [f"V_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS]
    lines += [
        "VLOGIC vdd_logic 0 {vdd}",
        "",
        "* REFERENCE AND CONTROLS THROUGH KIT CELLS",
        f"VREF ref_source 0 PULSE(0 {{vdd}} {REF_DELAY_PS:.1f}p 20p 20p 1980p 4n)",
        "RREF ref_source ref_pad 200",
        "XREFBUF 0 vdd_logic ref_pad ref BUFx4f_ASAP7_75t_L",
        "V_DCO_EN DCO_EN_in 0 PWL(0 0 500p 0 520p {vdd})",
        f"XB_DCO_EN 0 vdd_logic DCO_EN_in DCO_EN {BUFFER}",
    ]
    for pin, level in levels.items():
        lines += [f"V_{pin} {pin}_in 0 {level * vdd:.4g}", f"XB_{pin} 0 vdd_logic {pin}_in {pin} {BUFFER}"]
    lines += [
        "",
        "* BLOCKS",
        "XBIAS vdd_bias 0 BIAS_EN vbp vbt bias",
        "XDCO vdd_dco 0 vbp DCO_EN " + " ".join(bands.CODE_PINS) + " outp outn dco",
        "XCLKBUF vdd_clkbuf 0 DCO_EN outp outn clkout divclk clkbuf",
        "CLOAD clkout 0 {20f*cscale}",
        "XMMD vdd_mmd 0 divclk P0 P1 P2 P3 fb mmd",
        "XTDC vdd_tdc 0 vbt TDC_EN TDC_MODE ref fb " + " ".join(CONVERTER_OUT) + " tdc",
        "",
        "* LOGIC INPUTS ON THE BLOCK OUTPUTS",
    ]
    lines += [f"XL_{name.lower()} 0 vdd_logic {name} load_{name.lower()} {LOAD}" for name in CONVERTER_OUT]
    lines.append(f"XL_fb 0 vdd_logic fb load_fb {LOAD}")
    lines += ["", "* WIRE LOAD OF THE LEVEL ABOVE"]
    nets = ["ref", "fb", "clkout", "divclk", "vbp", "vbt", "outp", "outn", "DCO_EN"] + list(levels) + CONVERTER_OUT
    lines += [f"CW{index} {net} 0 {{0.15f*wire*cscale}}" for index, net in enumerate(nets)]
    start, stop = MEASURE_NS
    lines += [
        "",
        ".options method=trap",
        "* the converter's latches and the divider have no unique operating point, so the run starts",
        "* from zero volts with the bias nodes set from the bias run",
        ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(bias_state.items())),
        f".tran 1p {STOP_NS}n 0 {bands.MAX_STEP_PS}p uic",
        ".control",
    ]
    # a failed measure keeps the positive sentinel, which reads as negative power below
    lines += [f"let i_{block} = 1" for block in BLOCKS]
    lines.append("run")
    for block in BLOCKS:
        lines.append(f"meas tran i_{block} avg i(v_{block}) from={start}n to={stop}n")
        lines.append(f"let p_{block} = -1000*{{vdd}}*i_{block}")
        lines.append(f"echo {block}_mw = $&p_{block}")
    lines += [
        "wrdata waves.txt v(clkout) v(fb) v(ref) v(vbp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    prepare(run)
    # CODES FOR 6.5 GHZ
    _settle, bias_state = bands.bias_settling(run, vdd)
    frequencies = bands.code_frequencies(run, vdd, bands.BIT_CODES, bias_state)
    composed = tuning.compose(frequencies[(0, 0)], [frequencies[(1 << bit, 0)] for bit in range(tuning.BAND_BITS)],
                              frequencies[(0, tuning.FINE_TOP)])
    band, fine = tuning.codes_for(composed, TARGET_HZ)

    # The composition misses by up to 0.7% near the top bands, so the chosen code is run once and
    # the fine code moved by the composed fine step.
    real = bands.code_frequencies(run, vdd, [(band, fine)], bias_state)[(band, fine)]
    low, high = composed[band]
    fine = min(tuning.FINE_TOP, max(0, fine + round((TARGET_HZ - real) / ((high - low) / tuning.FINE_TOP))))
    print(f"band = {band}")
    print(f"fine = {fine}")

    # BLOCKS AT 6.5 GHZ
    deck = power_deck(vdd, band, fine, bias_state).replace("{vdd}", f"{vdd}")
    values = run_deck(run, deck, "power")
    waves = bands.read_waves(run, ["clkout", "fb", "ref", "vbp"], STOP_NS)
    start, stop = (time * 1e-9 for time in MEASURE_NS)
    clock = measure.crossings(*waves["clkout"], vdd / 2)
    frequency = tuning.window_frequency(clock, start, stop)
    feedback = [edge for edge in measure.crossings(*waves["fb"], vdd / 2) if edge >= 4e-9]
    references = [edge for edge in measure.crossings(*waves["ref"], vdd / 2) if start <= edge <= stop]
    if len(feedback) < 2 or not references:
        raise BenchError(f"{len(feedback)} FB edges after 4 ns and {len(references)} REF edges in the measured cycle")
    window = min((edge - references[0] for edge in feedback), key=abs)
    # VBP averaged over whole oscillator cycles while the converter runs, against the same after it
    converting = tuning.cycle_mean(*waves["vbp"], clock, references[0], references[0] + 1e-9)
    idle = tuning.cycle_mean(*waves["vbp"], clock, references[0] + 2e-9, references[0] + 3e-9)
    duty = tuning.duty_cycle(clock, measure.crossings(*waves["clkout"], vdd / 2, rising=False), start, stop)
    print(f"clkout_ghz = {frequency / 1e9:.4f}")
    print(f"clkout_duty_pct = {100 * duty:.1f}")
    print(f"fb_mhz = {(len(feedback) - 1) / (feedback[-1] - feedback[0]) / 1e6:.2f}")
    print(f"window_ps = {window * 1e12:.0f}")
    print(f"vbp_burst_uv = {(converting - idle) * 1e6:.1f}")
    total = 0.0
    for block in BLOCKS:
        name = f"{block}_mw"
        if name not in values or not values[name] > 0:
            raise BenchError(f"the power run gave no {name}")
        print(f"{name} = {values[name]:.3f}")
        total += values[name]
    print(f"analog_mw = {total:.3f}")

    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    run_in_background()
    try:
        main()
    except (BenchError, measure.MeasureError, tuning.TuningError, KeyError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
