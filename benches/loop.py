#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from adpll import measure, presets  # noqa: E402
from adpll.ngspice import BenchError, deck_from, figure, prepare  # noqa: E402
from adpll.ngspice import run_deck as ngspice  # noqa: E402

FREF_HZ = 250e6
FRACTION_BITS = 20
N_TARGET = 22.2
TARGET_PS = 300.0       # lock offset of FB after REF
PRESET_ERROR_PS = 30.0  # FB starts this much later than the lock offset
RUN_NS = 200.0
SETTLE_NS = 12.0        # open loop before release; the frequency is read over the last two REF cycles
BUFFER = "HB1xp67_ASAP7_75t_L"   # kit buffer from logic to block
LOAD = "INVxp33_ASAP7_75t_L"     # kit input that a block output drives into the logic
MAX_STEP_PS = 3.5       # 51 steps an oscillator cycle at 5.55 GHz
LOCK_CYCLES = 32
COUNT_CYCLES = 10
PROBE_ATTEMPTS = 4
BAND_GUESS = 44          # 5.55 GHz at tt
BAND_STEP_GUESS = 0.024  # relative step a band near 5.5 GHz

LOGIC_IN = (["ref", "rst_n", "sign", "ovf"] + [f"cnt{bit}" for bit in range(5)]
            + [f"ph{bit}" for bit in range(13)] + [f"fl{bit}" for bit in range(3)] + ["fb", "divclk"])
LOGIC_OUT = ([f"band{bit}" for bit in range(6)] + [f"fine{bit}" for bit in range(8)] + [f"p{bit}" for bit in range(4)]
             + ["tdc_en", "tdc_mode", "dco_en", "bias_en"] + [f"perr{bit}" for bit in range(16)]
             + ["model_fb", "model_clk"])
CONVERTER_OUT = ["SIGN", "OVF"] + [f"CNT{bit}" for bit in range(5)] + [f"PH{bit}" for bit in range(13)] + [f"FL{bit}" for bit in range(3)]


def n_exact():
    fraction = round((N_TARGET - int(N_TARGET)) * 2**FRACTION_BITS)
    return int(N_TARGET) + fraction / 2**FRACTION_BITS


# BLOCK MEASUREMENTS FOR THE PRESETS

def oscillator_frequency(run, band, fine):
    deck = deck_from("dco_freq.sp", {"band_code": band, "fine_code": fine, "tstop": "9n"})
    values = ngspice(run, deck, f"dco_b{band}_f{fine}")
    return figure(values, "freq_hz", "dco_freq.sp")


def oscillator_codes(run, target_hz):
    """Band whose mid fine code lies nearest the target, then the fine step and fine code on it."""
    band = BAND_GUESS
    frequencies = {}
    for _ in range(6):
        frequencies[band] = oscillator_frequency(run, band, 128)
        error = math.log(target_hz / frequencies[band]) / math.log(1 + BAND_STEP_GUESS)
        step = max(-8, min(8, round(error)))
        if step == 0 or band + step in frequencies or not 0 <= band + step <= 63:
            break
        band += step
    band = min(frequencies, key=lambda code: abs(frequencies[code] - target_hz))
    upper = oscillator_frequency(run, band, 192)
    lower = oscillator_frequency(run, band, 64)
    fine_step = (upper - lower) / 128
    if fine_step <= 0:
        raise BenchError(f"fine step {fine_step:.3g} Hz on band {band} is not positive")
    fine = round(128 + (target_hz - frequencies[band]) / fine_step)
    if not 16 <= fine <= 239:
        raise BenchError(f"band {band} needs fine code {fine}, too near the bank's ends")
    return band, fine, fine_step, frequencies[band], frequencies


def oscillator_state(run, band, fine):
    """Node voltages of bias, oscillator and buffer, bias enabled and ring held off, as initial conditions.

    The loop starts from zero volts because its latches have no unique operating point. Started that
    way, the bias node and the banks' switched nodes settle slowly and tune the ring several percent
    high, so these blocks start from their own operating point instead.
    """
    text = deck_from("dco_freq.sp", {"band_code": band, "fine_code": fine})
    text = re.sub(r"(?m)^\.tran.*$", "", text)
    text = re.sub(r"(?ms)^\.control.*?^\.endc\s*$", "", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text) + ".control\nop\nprint all\n.endc\n.end\n"
    renamed = {"xbias.": "xbias.", "xdco.": "xdco.", "xbuf.": "xclkbuf."}
    state = {}
    for name, value in ngspice(run, text, "dco_state").items():
        for prefix, loop_prefix in renamed.items():
            if name.startswith(prefix):
                state[loop_prefix + name[len(prefix):]] = value
        if name in ("vbp", "outp", "outn", "clkout", "divclk"):
            state[name] = value
    if len(state) < 20 or "vbp" not in state:
        raise BenchError(f"the oscillator's operating point gave {len(state)} nodes")
    return state


def converter_stage(run):
    values = ngspice(run, deck_from("tdc_window.sp", {"window_ps": 300}), "tdc_window")
    return figure(values, "stage_ps", "tdc_window.sp")


# LOOP DECK

def loop_deck(vdd, ref_delay_ps, stop_ns, vvp, release_ns, state, behavioural=()):
    """The closed loop, every block as transistors unless named in behavioural."""
    high, low = 0.6 * vdd, 0.4 * vdd
    drives = LOGIC_OUT[:22]
    lines = [
        "* adpll closed loop",
        ".include header.sp",
        ".include cells.sp",
    ]
    lines += [f".include spice/{block}.sp" for block in ("dco", "mmd", "tdc") if block not in behavioural]
    lines += [
        "",
        "* SUPPLY AND REFERENCE",
        "* latches and rings have no unique operating point, so the supply ramps from zero",
        "VDD vdd 0 PWL(0 0 50p {vdd})",
        "VSS vss 0 0",
        f"VREF ref_source 0 PULSE(0 {{vdd}} {ref_delay_ps:.3f}p 20p 20p 1980p 4n)",
        "RREF ref_source ref_pad 200",
        "XREFBUF vss vdd ref_pad ref BUFx4f_ASAP7_75t_L",
        f"VRST rst_source 0 PULSE(0 {{vdd}} {release_ns:.3f}n 20p 20p 1u 2u)",
        "",
        "* LOGIC",
        f".model logic_in adc_bridge(in_low={low:.4f} in_high={high:.4f} rise_delay=1p fall_delay=1p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=15p t_fall=15p)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        "AREF [ref rst_source] [d_ref d_rst_n] logic_in",
    ]
    if "tdc" in behavioural:
        lines.append("ACONV [" + " ".join("0" for _ in CONVERTER_OUT) + "] ["
                     + " ".join(f"d_{name.lower()}" for name in CONVERTER_OUT) + "] logic_in")
    else:
        lines.append("ACONV [" + " ".join(CONVERTER_OUT) + "] ["
                     + " ".join(f"d_{name.lower()}" for name in CONVERTER_OUT) + "] logic_in")
    fb_sense = "fb" if "tdc" in behavioural and "mmd" not in behavioural else "0"
    clock_sense = "divclk" if "mmd" in behavioural and "dco" not in behavioural else "0"
    lines += [
        f"AFB [{fb_sense} {clock_sense}] [d_fb d_divclk] logic_in",
        "* the first node of a d_cosim list is the top bit of its port",
        "ALOGIC [" + " ".join(f"d_{name}" for name in reversed(LOGIC_IN)) + "] ["
        + " ".join(f"q_{name}" for name in reversed(LOGIC_OUT)) + "] logic",
        "ADRIVE [" + " ".join(f"q_{name}" for name in drives) + "] ["
        + " ".join(f"drive_{name}" for name in drives) + "] logic_out",
        "",
        "* KIT BUFFERS BETWEEN LOGIC AND BLOCKS",
    ]
    lines += [f"XB_{name} vss vdd drive_{name} {name.upper()} {BUFFER}" for name in drives]
    if "tdc" not in behavioural:
        # each converter output drives a kit cell input, as the logic's own input would
        lines += [f"XL_{name.lower()} vss vdd {name} load_{name.lower()} {LOAD}" for name in CONVERTER_OUT]
    lines += ["", "* ANALOG BLOCKS", "XBIAS vdd vss BIAS_EN vbp bias"]
    if "dco" in behavioural:
        lines += [
            "ADCO [q_model_clk] [drive_model_clk] logic_out",
            f"XB_model_clk vss vdd drive_model_clk clkout {BUFFER}",
            f"XB_divclk vss vdd clkout divclk {BUFFER}",
        ]
    else:
        lines += [
            "XDCO vdd vss vbp DCO_EN " + " ".join(f"BAND{bit}" for bit in range(6)) + " "
            + " ".join(f"FINE{bit}" for bit in range(8)) + " outp outn dco",
            "XCLKBUF vdd vss DCO_EN outp outn clkout divclk clkbuf",
        ]
    lines.append("CLOAD clkout vss {20f*cscale}")
    if "mmd" in behavioural:
        lines += [
            "AMMD [q_model_fb] [drive_model_fb] logic_out",
            f"XB_model_fb vss vdd drive_model_fb fb {BUFFER}",
        ]
    else:
        lines.append("XMMD vdd vss divclk " + " ".join(f"P{bit}" for bit in range(4)) + " fb "
                     + " ".join(f"fbcnt{bit}" for bit in range(8)) + " mmd")
        lines += [f"XB_fbcnt{bit} vss vdd fbcnt{bit} fbcnt_load{bit} {LOAD}" for bit in range(8)]
    if "tdc" in behavioural:
        lines.append(f"XL_fb vss vdd fb fb_load {LOAD}")
    else:
        lines.append("XTDC vdd vss vbp TDC_EN TDC_MODE ref fb " + " ".join(CONVERTER_OUT) + " tdc")
    lines += ["", "* WIRE LOAD OF THE LEVEL ABOVE"]
    nets = ["ref", "fb", "clkout", "divclk", "vbp"] + [name.upper() for name in drives]
    if "dco" not in behavioural:
        nets += ["outp", "outn"]
    if "tdc" not in behavioural:
        nets += CONVERTER_OUT
    lines += [f"CW{index} {net} vss {{0.15f*wire*cscale}}" for index, net in enumerate(nets)]
    lines += [
        "",
        ".options method=trap klu",
        "* bias, oscillator and buffer start from their disabled operating point, the rest from zero",
        ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(state.items())),
        f".tran 1p {stop_ns:.3f}n 0 {MAX_STEP_PS}p uic",
        ".control",
        "save v(clkout) v(fb) v(ref)",
        "run",
        "wrdata waves.txt v(clkout) v(fb) v(ref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_log(path):
    """Cycle lines (time of the REF fall, fine, band, phase error) and modulus lines (launch time, P)."""
    cycles, launches = [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no logic log: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "C" and len(fields) == 5:
                cycles.append((float(fields[1]) * 1e-12, int(fields[2]), int(fields[3]), int(fields[4])))
            elif fields[0] == "P" and len(fields) == 3:
                # logged on the REF rise after its launch on the fall before
                launches.append((float(fields[1]) * 1e-12 - 0.5 / FREF_HZ, int(fields[2])))
            else:
                raise ValueError(line)
        except (ValueError, IndexError) as error:
            raise BenchError(f"logic.log:{number}: unparsed line {line!r}") from error
    if not cycles or not launches:
        raise BenchError("logic log is empty")
    for times in ([cycle[0] for cycle in cycles], [launch[0] for launch in launches]):
        for earlier, later in zip(times, times[1:]):
            if abs((later - earlier) * FREF_HZ - 1) > 0.02:
                raise BenchError(f"logic.log: REF edges {earlier * 1e9:.4f} and {later * 1e9:.4f} ns are not one period apart")
    return cycles, launches


def device_count(run, deck_text):
    """Transistors in the flattened loop, counting m on devices and subcircuit instances."""
    bodies = {}
    current = None
    sources = [run / "cells.sp"] + [run / "spice" / f"{block}.sp" for block in ("dco", "mmd", "tdc")]
    for source in sources:
        for line in source.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                bodies[current] = []
            elif head == ".ends":
                current = None
            elif current is not None:
                bodies[current].append(words)

    def multiplier(words):
        for word in words:
            if word.lower().startswith("m="):
                return float(word[2:])
        return 1.0

    def count(words_list, depth=0):
        total = 0.0
        for words in words_list:
            kind = words[0][0].lower()
            if kind == "n":
                total += multiplier(words)
            elif kind == "x":
                names = [word for word in words[1:] if "=" not in word]
                child = names[-1].lower()
                if child not in bodies:
                    raise BenchError(f"no subcircuit {child}")
                total += multiplier(words) * count(bodies[child], depth + 1)
        return total

    top = [line.split() for line in deck_text.splitlines() if line[:1] in "XN" and line.split()]
    return int(count(top))


def first_active(cycles, release_s):
    """Index of the first cycle line after release in which the filter used a phase error."""
    for index, (time, _fine, _band, error) in enumerate(cycles):
        if time > release_s and error != 0:
            return index
    raise BenchError("the logic never read a phase error after release")


def window_edge(ref_edges, fall_time):
    """REF edge that opened the window whose reading a cycle line shows.

    The line is logged on the REF fall after edge m, and shows the reading of the window from edge m - 1.
    """
    earlier = [edge for edge in ref_edges if edge < fall_time - 0.25 / FREF_HZ]
    if len(earlier) < 2:
        raise BenchError("no REF edge before the first active cycle")
    return earlier[-2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks run as behavioural models: dco, mmd, tdc")
    arguments = parser.parse_args()

    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    prepare(run)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    # PRESETS FROM BLOCK MEASUREMENTS
    behavioural = tuple(name for name in arguments.behavioural.split(",") if name)
    target_hz = FREF_HZ * n_exact()
    if "dco" in behavioural:
        band, fine, fine_step, center_hz = 32, 128, 1.0e6, target_hz
    else:
        band, fine, fine_step, center_hz, _ = oscillator_codes(run, target_hz)
    stage_ps = 11.0 if "tdc" in behavioural else converter_stage(run)
    fine_lsb_ps = stage_ps / 4
    period_ps = 1e12 / target_hz
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"fine_step_mhz = {fine_step / 1e6:.4f}")
    print(f"converter_stage_ps = {stage_ps:.3f}")
    flags = [int(name in behavioural) for name in ("dco", "mmd", "tdc")]
    (run / "blocks.txt").write_text(" ".join(map(str, flags)) + "\n")
    vvp = ROOT / "build" / "rtl" / "loop_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is not built")

    # PROBE: OPEN-LOOP FREQUENCY AND WHERE FB SITS BEFORE THE LOOP ACTS
    # The probe is the loop itself, converter included, held in reset. The ring's own deck does not
    # give the fine code to the accuracy that the loop needs, because the ring's frequency moves with
    # the time steps that the converter's bursts impose. A short probe corrects the fine preset, and a
    # full one places the preset error.
    probe_ref_ps = 2000.0
    probe_release_ns = SETTLE_NS + 3.0
    full = False
    for attempt in range(PROBE_ATTEMPTS):
        state = {} if "dco" in behavioural else oscillator_state(run, band, fine)
        presets.write_presets(run / "presets.txt", band=band, fine=fine, tdc_gain=period_ps / fine_lsb_ps,
                              fine_step_hz=fine_step, fref_hz=FREF_HZ, n_ratio=N_TARGET,
                              phase_target=TARGET_PS / fine_lsb_ps)
        (run / "models.txt").write_text(f"{center_hz + (fine - 128) * fine_step:.6e} 0.015 {fine_step:.6e} {band} {fine}\n")
        stop_ns = probe_release_ns + 16 if full else SETTLE_NS
        probe = loop_deck(vdd, probe_ref_ps, stop_ns, vvp, probe_release_ns, state, behavioural)
        ngspice(run, probe, "loop_probe")
        waves = measure.read_wrdata(run / "waves.txt", ["clkout", "fb", "ref"])
        clock_edges = measure.crossings(*waves["clkout"], vdd / 2)
        settled = [edge for edge in clock_edges if (SETTLE_NS - 8) * 1e-9 <= edge <= SETTLE_NS * 1e-9]
        if len(settled) < 10:
            raise BenchError("the oscillator is not running before release")
        open_loop_hz = (len(settled) - 1) / (settled[-1] - settled[0])
        correction = round((target_hz - open_loop_hz) / fine_step)
        if correction == 0 and full:
            break
        full = correction == 0
        fine += correction
        if not 0 <= fine <= 255:
            raise BenchError(f"the open-loop frequency needs fine code {fine}")
    else:
        raise BenchError(f"the open-loop frequency did not settle within {PROBE_ATTEMPTS} probes")
    print(f"open_loop_error_mhz = {(open_loop_hz - target_hz) / 1e6:.3f}")
    print(f"preset_fine_loop = {fine}")
    ref_edges = measure.crossings(*waves["ref"], vdd / 2)
    fb_edges = measure.crossings(*waves["fb"], vdd / 2)
    cycles, _ = read_log(run / "logic.log")
    read_ref = window_edge(ref_edges, cycles[first_active(cycles, probe_release_ns * 1e-9)][0])
    wanted = read_ref + (TARGET_PS + PRESET_ERROR_PS) * 1e-12
    chosen_fb = min(fb_edges, key=lambda edge: abs(edge - wanted))
    shift_ps = (chosen_fb - wanted) * 1e12
    if abs(shift_ps) > 2000:
        raise BenchError(f"no FB edge within 2 ns of the wanted window ({shift_ps:.0f} ps)")

    # CLOSED LOOP
    release_ns = probe_release_ns + shift_ps / 1e3
    stop_ns = release_ns + RUN_NS
    deck = loop_deck(vdd, probe_ref_ps + shift_ps, stop_ns, vvp, release_ns, state, behavioural)
    ngspice(run, deck, "loop")
    waves = measure.read_wrdata(run / "waves.txt", ["clkout", "fb", "ref"])
    clock_edges = measure.crossings(*waves["clkout"], vdd / 2)
    fb_edges = measure.crossings(*waves["fb"], vdd / 2)
    ref_edges = measure.crossings(*waves["ref"], vdd / 2)
    cycles, launches = read_log(run / "logic.log")
    active = first_active(cycles, release_ns * 1e-9)
    read_ref = window_edge(ref_edges, cycles[active][0])
    first_fb = min(fb_edges, key=lambda edge: abs(edge - read_ref - TARGET_PS * 1e-12))
    print(f"preset_error_ps = {(first_fb - read_ref) * 1e12 - TARGET_PS:.2f}")

    # FIGURES
    stop = stop_ns * 1e-9
    rms = measure.phase_error_rms(clock_edges, target_hz, stop - LOCK_CYCLES / FREF_HZ, stop)
    print(f"phase_error_ps = {rms * 1e12:.3f}")

    counted = [edge for edge in fb_edges if edge >= first_fb][:COUNT_CYCLES + 1]
    moduli = []
    for edge in counted[:COUNT_CYCLES]:
        loaded = [value for time, value in launches if time < edge - 1e-9]
        if not loaded:
            raise BenchError("no P launched before an FB edge")
        moduli.append(16 + loaded[-1])
    print(f"count_errors = {measure.count_errors(counted, clock_edges, moduli)}")

    first = cycles[active:active + COUNT_CYCLES]
    errors = [error for _time, _fine, _band, error in first]
    codes = [code for _time, code, _band, _error in first]
    print(f"correction_sign = {measure.correction_sign(errors, codes, fine)}")

    print(f"devices = {device_count(run, deck)}")
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end_cpu.ru_utime + end_cpu.ru_stime) - (start_cpu.ru_utime + start_cpu.ru_stime)
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
