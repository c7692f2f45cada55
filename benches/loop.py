#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import struct
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adpll import measure, presets, tdc, tdc_runs, tuning  # noqa: E402
from adpll.model import divider  # noqa: E402
from adpll.model.agreement import AgreementError, ComposedConverter, model_response, step_error_pct  # noqa: E402
from adpll.ngspice import FIGURE_LINE, BenchError, cpu_seconds, deck_from, figure, prepare  # noqa: E402
from adpll.ngspice import run_deck as ngspice  # noqa: E402

FREF_HZ = 250e6
REF_PERIOD = 1 / FREF_HZ
FRACTION_BITS = 20
INTEGRAL_BITS = 24      # filter integral in 2^-24 fine code
N_TARGET = 22.2
N_HELD = 22             # modulus while the logic is held in reset
TARGET_PS = 300.0       # lock offset of FB after REF, as the converter reads it
PRESET_ERROR_PS = 30.0  # FB starts this much later than the lock offset
CONVERTER_WINDOW_PS = 300.0
MAX_STEP_PS = 3.5       # 51 steps an oscillator cycle at 5.55 GHz
# With the kit's FF card the oscillator's deck stops with "timestep too small" at a 3.5 ps largest
# step and the loop in lock at 2.5 ps, so at ff the presets and the cycles in lock run at 1.5 ps.
FF_MAX_STEP_PS = 1.5
BAND_GUESS = 47         # 5.55 GHz at tt
BAND_STEP_GUESS = 0.029  # relative step a band near 5.5 GHz
SETTLE_NS = 20          # the bias filters recover from the ring's start within about 20 ns

# HOLD AND RELEASE
REF_START = 1e-9
FREQUENCY_EDGES = (0, 2)   # open-loop frequency between these REF rises, two bursts of the converter
HOLD_STOP = 11.5e-9        # REF is low here, so its train can be restarted
RESTART_MARGIN = 1.5e-9    # first REF rise of the restarted train after the stop
RELEASE_LEAD = 1e-9        # reset rises this long before that first REF rise
START_TIME = 1e-9          # run from zero volts that gives latches and counters a state
LATENCY = 2                # REF rises from a window to the cycle line that shows its reading

# RUN AND FIGURES
RUN_CYCLES = 45
LOCK_CYCLES = 32
HELD_CYCLES = 16
COUNT_CYCLES = 10
RESPONSE_CYCLES = 25
SIGN_DEADBAND_LSB = 2      # a reading this small moves the code by under half a step

# PERIOD WINDOW IN LOCK
# A second run starts locked and asks for its period window three cycles after the logic leaves reset, so
# that five readings come before the window and four after it. It runs beside the settling run, with FB
# on its target at release, so the phase error before the window is the lock's.
PERIOD_CYCLES = 14
PERIOD_TRACK_COUNT = 252
PERIOD_LOW, PERIOD_HIGH = 1024, 2560   # one REF period in fine LSB, as the sequencer's gain window takes it
PERIOD_READINGS = 3                    # readings needed on each side of the window

# TEN CYCLES IN LOCK AT SS AND FF
# The run released in lock with the preset phase error gives the count and the sign where the whole
# loop takes too long to settle. Its last reading is logged two rises after its window, so it runs
# three cycles past the ten it reads, and its period window lies 256 cycles away.
LOCKED_CYCLES = COUNT_CYCLES + 3
LOCKED_TRACK_COUNT = 0


BUFFER = "HB1xp67_ASAP7_75t_L"   # kit buffer from logic to block
LOGIC_PIN_FF = 0.28              # input of the logic's kit cells (INVxp33, Liberty at tt)
LOGIC_IN = (["ref", "rst_n", "sign", "ovf"] + [f"cnt{bit}" for bit in range(5)]
            + [f"ph{bit}" for bit in range(13)] + [f"fl{bit}" for bit in range(3)] + ["fb"])
LOGIC_OUT = ([f"band{bit}" for bit in range(6)] + [f"fine{bit}" for bit in range(8)] + [f"p{bit}" for bit in range(4)]
             + ["tdc_en", "tdc_mode", "dco_en", "bias_en"] + [f"perr{bit}" for bit in range(16)])
DRIVES = LOGIC_OUT[:22]
CONVERTER_OUT = ["SIGN", "OVF"] + [f"CNT{bit}" for bit in range(5)] + [f"PH{bit}" for bit in range(13)] + [f"FL{bit}" for bit in range(3)]


def n_exact():
    fraction = round((N_TARGET - int(N_TARGET)) * 2**FRACTION_BITS)
    return int(N_TARGET) + fraction / 2**FRACTION_BITS


def run_stop(cycles=RUN_CYCLES):
    """Fixed end of the transient, late enough for the latest release that a plan can choose."""
    latest_release = HOLD_STOP + RESTART_MARGIN + 1.2 * N_HELD / (FREF_HZ * n_exact()) - RELEASE_LEAD
    return latest_release + cycles * REF_PERIOD + 0.1e-9


# BLOCK MEASUREMENTS FOR THE PRESETS

def oscillator_deck(params):
    """The oscillator's deck with the loop's largest step, its codes and enables driven as in the loop.

    The bank's control nets carry the ring's ripple through the varactors. Behind a kit buffer that
    ripple tunes the ring about 8 fine codes above what ideal sources on the pins give.
    """
    deck = deck_from("dco_freq.sp", dict(params, max_step=f"{MAX_STEP_PS}p"))
    pattern = re.compile(r"(?m)^V(B\d|F\d|EN|ENB) (\w+) 0 (.+)$")
    deck, found = pattern.subn(lambda match: f"V{match[1]} {match[2]}_logic 0 {match[3]}\n"
                              f"X{match[1]}_DRIVE 0 VDD {match[2]}_logic {match[2]} {BUFFER}", deck)
    if found != 16:
        raise BenchError(f"dco_freq.sp: {found} of 16 code and enable sources found")
    deck, found = re.subn(r"(?m)^\.options method=trap\s*$", ".options method=trap klu", deck)
    if found != 1:
        raise BenchError("dco_freq.sp has no .options line for trapezoidal integration")
    return deck


def oscillator_frequency(run, band, fine):
    deck = oscillator_deck({"band_code": band, "fine_code": fine, "tstop": "9n"})
    values = ngspice(run, deck, f"dco_b{band}_f{fine}")
    return figure(values, "freq_hz", "dco_freq.sp")


def oscillator_codes(run, target_hz):
    """Band, fine step and the fine code nearest the target, from short runs of the oscillator's deck.

    The band is the one whose mid code lies nearest the target, and the step is the mean over the 64
    codes from mid-range towards the target. A short run reads the ring a few codes off its settled
    frequency, which only the choice of code sees.
    """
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
    side = 64 if target_hz >= frequencies[band] else -64
    fine_step = (oscillator_frequency(run, band, 128 + side) - frequencies[band]) / side
    if fine_step <= 0:
        raise BenchError(f"fine step {fine_step:.3g} Hz on band {band} is not positive")
    fine = round(128 + (target_hz - frequencies[band]) / fine_step)
    if not 16 <= fine <= 239:
        raise BenchError(f"band {band} needs fine code {fine}, too near the bank's ends")
    return band, fine, fine_step


def read_raw_last(path):
    """Last point of an ngspice binary raw file, as {vector name: value}."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"no raw file: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points:")))
        first = header.index("Variables:") + 1
        names = [header[first + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable header") from error
    if "complex" in " ".join(header).lower():
        raise BenchError(f"{path} holds complex data")
    body = data[marker + len(b"Binary:\n"):]
    if points < 1 or len(body) != 8 * count * points:
        raise BenchError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
    values = struct.unpack(f"<{count}d", body[-8 * count:])
    return dict(zip(names, values))


def oscillator_state(run, band, fine):
    """Frequency of the settled ring and the voltages of bias, oscillator and buffer at the run's end.

    The oscillator's deck runs long enough for the bias filters to settle after the ring starts. The
    loop starts these blocks from that state, because started from their disabled operating point
    their bias takes about 20 ns to recover and tunes the ring by several codes meanwhile.
    """
    deck = oscillator_deck({"band_code": band, "fine_code": fine, "tsettle": f"{SETTLE_NS}n",
                            "tstop": f"{SETTLE_NS + 4}n"})
    deck, found = re.subn(r"(?m)^run\s*$", "run\nwrite dco_state.raw", deck, count=1)
    if found != 1:
        raise BenchError("dco_freq.sp has no run line in its control block")
    (run / "dco_state.raw").unlink(missing_ok=True)
    values = ngspice(run, deck, f"dco_settled_b{band}_f{fine}")
    frequency_hz = figure(values, "freq_hz", "dco_freq.sp")
    renamed = {"xbias.": "xbias.", "xdco.": "xdco.", "xbuf.": "xclkbuf."}
    state = {}
    for name, value in read_raw_last(run / "dco_state.raw").items():
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        for prefix, loop_prefix in renamed.items():
            if name.startswith(prefix):
                state[loop_prefix + name[len(prefix):]] = value
        if name in ("vbp", "vbt", "outp", "outn", "clkout", "divclk"):
            state[name] = value
    if len(state) < 20 or "vbp" not in state or "vbt" not in state:
        raise BenchError(f"the oscillator's state has {len(state)} nodes")
    return frequency_hz, state


def window_code(values):
    """Decoded code in fine LSB of the word that tdc_window.sp printed."""
    word = [figure(values, name, "tdc_window.sp") for name in ("sign", "ovf", "cnt", "ph", "fl")]
    if any(bit != int(bit) for bit in word):
        raise BenchError(f"tdc_window.sp printed a word that is not whole: {word}")
    code, _zone = tdc.decode(*(int(bit) for bit in word))
    return code


def converter_window(run):
    """Stage delay of the converter and the offset of its reading of a window between equal inverters, in ps."""
    values = ngspice(run, deck_from("tdc_window.sp", {"window_ps": CONVERTER_WINDOW_PS}), "tdc_window")
    stage_ps = figure(values, "stage_ps", "tdc_window.sp")
    return stage_ps, window_code(values) * stage_ps / 4 - CONVERTER_WINDOW_PS


def logged_figure(path, name):
    """Last figure printed under name in a deck's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no log: {error}") from error
    values = [float(found.group(2)) for found in map(FIGURE_LINE.match, text.splitlines())
              if found and found.group(1).lower() == name]
    if not values or not math.isfinite(values[-1]):
        raise BenchError(f"{path} holds no {name}")
    return values[-1]


def read_registers(path):
    """Registers of a presets file, as {name: value}."""
    registers = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no presets: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"-?\d+", fields[1]):
            raise BenchError(f"{path}:{number}: unparsed line {line!r}")
        registers[fields[0]] = int(fields[1])
    for name in ("BAND", "FINE", "TDC_GAIN", "PHASE_TARGET", "INTEGRAL"):
        if name not in registers:
            raise BenchError(f"{path} has no {name}")
    return registers


def finished_presets(source):
    """Band, fine, settled frequency, fine step and registers of a finished loop run, from its own files."""
    registers = read_registers(source / "presets.txt")
    band, fine = registers["BAND"], registers["FINE"]
    middle = logged_figure(source / f"dco_b{band}_f128.log", "freq_hz")
    sides = [side for side in (64, -64) if (source / f"dco_b{band}_f{128 + side}.log").exists()]
    if len(sides) != 1:
        raise BenchError(f"{source} holds {len(sides)} fine-step runs on band {band}")
    fine_step = (logged_figure(source / f"dco_b{band}_f{128 + sides[0]}.log", "freq_hz") - middle) / sides[0]
    fine_hz = logged_figure(source / f"dco_settled_b{band}_f{fine}.log", "freq_hz")
    return band, fine, fine_hz, fine_step, registers


class LocalOscillator:
    """The oscillator as the bench measured it: the settled frequency at one code and the fine step."""

    def __init__(self, band, fine, frequency_hz, fine_step_hz):
        self.band, self.fine, self.frequency_hz, self.fine_step_hz = band, fine, frequency_hz, fine_step_hz

    def frequency(self, band, fine, temp_c):
        if band != self.band:
            raise BenchError(f"the bench measured band {self.band}, not {band}")
        return self.frequency_hz + (fine - self.fine) * self.fine_step_hz


# BEHAVIOURAL OSCILLATOR AND DIVIDER
# Away from tt the settling run takes the oscillator, its buffer and the divider as ngspice sources fitted
# at the corner, with the converter as transistors and the logic in d_cosim.

CLOCK_SHARPNESS = 4            # tanh gain on the phase's sine, a rise of about 15 ps at 5.5 GHz
DIVIDER_CLOCK_SHARPNESS = 8
DIVIDER_CHECK_PERIODS = 6
DIVIDER_DELAY_TOLERANCE_PS = 1.0


class OscillatorFit:
    """Frequency of the behavioural oscillator against its codes, from the oscillator's own runs at the corner.

    The fine term is the settled frequency at the preset code and the bench's fine step. A band step
    scales the frequency by the ratio of the two measured bands nearest the preset band at fine 128.
    """

    def __init__(self, band, fine, frequency_hz, fine_step_hz, band_ratio):
        if frequency_hz <= 0 or fine_step_hz <= 0 or band_ratio <= 1:
            raise BenchError(f"no oscillator fit from {frequency_hz:.4g} Hz, a fine step of {fine_step_hz:.4g} Hz "
                             f"and a band ratio of {band_ratio:.4g}")
        self.band, self.fine, self.frequency_hz = band, fine, frequency_hz
        self.fine_step_hz, self.band_ratio = fine_step_hz, band_ratio

    def frequency(self, band, fine):
        return (self.frequency_hz + (fine - self.fine) * self.fine_step_hz) * self.band_ratio ** (band - self.band)


def band_ratio(run, band):
    """Frequency ratio of one band step, from the two runs at fine 128 nearest band in a run folder."""
    measured = {}
    for path in Path(run).glob("dco_b*_f128.log"):
        found = re.fullmatch(r"dco_b(\d+)_f128\.log", path.name)
        if found:
            measured[int(found[1])] = logged_figure(path, "freq_hz")
    if len(measured) < 2:
        raise BenchError(f"{len(measured)} bands measured at fine 128, two needed for the band step")
    low, high = sorted(sorted(measured, key=lambda code: (abs(code - band), code))[:2])
    ratio = (measured[high] / measured[low]) ** (1 / (high - low))
    if not ratio > 1:
        raise BenchError(f"bands {low} and {high} do not rise in frequency")
    return ratio


def code_expression(prefix, bits, vdd):
    return " + ".join(f"{2**bit}*min(max(v({prefix}{bit})/{vdd:.4f},0),1)" for bit in range(bits))


def behavioural_oscillator(fit, vdd):
    """Deck lines of the oscillator and buffer: a phase accumulator driving CLKOUT, read from the code nets."""
    fine, band = code_expression("fine", 8, vdd), code_expression("band", 6, vdd)
    return [
        "* BEHAVIOURAL OSCILLATOR",
        "* The phase in cycles integrates the frequency in GHz on 1 nF.",
        f"BOSC_FREQ osc_freq 0 V = ({fit.frequency_hz / 1e9:.9g} + {fit.fine_step_hz / 1e9:.9g}*({fine} - {fit.fine}))"
        f"*pow({fit.band_ratio:.9g}, {band} - {fit.band})",
        "BOSC_PHASE 0 osc_phase I = v(osc_freq)",
        "COSC_PHASE osc_phase 0 1n",
        f"BOSC_CLOCK clkout 0 V = {vdd / 2:.4f}*(1 + tanh({CLOCK_SHARPNESS}*sin(2*pi*v(osc_phase))))",
    ]


def behavioural_divider(vdd, delay_s):
    """Deck lines of the divider's analog side around loop_divider, which gates FB on the delayed phase.

    The count's clock rises a quarter cycle either side of each delayed rise, where the gate and the
    hold change only while the delayed clock sits at a rail, so FB keeps the phase's own edges.
    """
    sharp = DIVIDER_CLOCK_SHARPNESS
    return [
        "* BEHAVIOURAL DIVIDER",
        f"BDIV_PHASE div_fbphase 0 V = v(osc_phase) - {delay_s * 1e9:.6g}*v(osc_freq)",
        f"BDIV_CLOCK div_clock 0 V = {vdd / 2:.4f}*(1 - tanh({sharp}*sin(4*pi*v(div_fbphase))))",
        f"BDIV_HIGH div_high 0 V = {vdd / 2:.4f}*(1 + tanh({sharp}*sin(2*pi*v(div_fbphase))))",
        f"BDIV_FB fb 0 V = {vdd:.4f}*min(1, max(0, v(div_gate)*0.5*(1 + tanh({CLOCK_SHARPNESS}*sin(2*pi*v(div_fbphase))))"
        " + v(div_hold)))",
        f".model divider_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)",
        "ADIV_IN [div_clock div_high] [d_div_clock d_div_high] logic_in",
        "ADIV_OUT [q_div_gate q_div_hold] [div_gate div_hold] divider_out",
    ]


def oscillator_check_deck(fit, vdd, band, fine):
    """dco_freq.sp at a code with the behavioural oscillator in place of the oscillator and buffer."""
    deck = oscillator_deck({"band_code": band, "fine_code": fine, "tsettle": "2n", "tstop": "6n"})
    deck, found = re.subn(r"(?m)^XDCO .*\n\+ .*\n", "", deck)
    deck, found_buffer = re.subn(r"(?m)^XBUF .*$", "\n".join(behavioural_oscillator(fit, vdd))
                                 + "\nBOSC_DIVCLK DIVCLK 0 V = v(clkout)\n.ic v(osc_phase)=0", deck)
    if found != 1 or found_buffer != 1:
        raise BenchError("dco_freq.sp has no XDCO or XBUF line to replace")
    return deck


def oscillator_check(run, fit, vdd):
    """Behavioural frequency at the preset code less the transistor run's, in fine steps."""
    values = ngspice(run, oscillator_check_deck(fit, vdd, fit.band, fit.fine), "behavioural_dco")
    return (figure(values, "freq_hz", "behavioural dco_freq.sp") - fit.frequency_hz) / fit.fine_step_hz


def divider_delay(run, vdd, frequency_hz):
    """CLKIN to FB of the divider's own deck at the corner, at the loop's frequency and held modulus, in s."""
    deck = deck_from("mmd_delay.sp", {"fclk": f"{frequency_hz / 1e9:.4f}g", "p_code": N_HELD - 16})
    ngspice(run, deck, "mmd_delay")
    try:
        times, clkin, fb = divider.read_waves(run / "divider.txt")
        delay, _ = divider.clkin_to_fb(times, clkin, fb, vdd / 2, N_HELD)
    except divider.DividerError as error:
        raise BenchError(f"mmd_delay.sp: {error}") from error
    return delay


def divider_check_deck(fit, vdd, delay_s, p_code, vvp):
    modulus = 16 + p_code
    stop = DIVIDER_CHECK_PERIODS * modulus / fit.frequency_hz
    lines = ["* behavioural oscillator and divider at one modulus", ".include header.sp", ""]
    lines += [f"VB{bit} band{bit} 0 {vdd * (fit.band >> bit & 1):.4f}" for bit in range(6)]
    lines += [f"VF{bit} fine{bit} 0 {vdd * (fit.fine >> bit & 1):.4f}" for bit in range(8)]
    lines += [f"VP{bit} p_source{bit} 0 {vdd * (p_code >> bit & 1):.4f}" for bit in range(4)]
    lines += [
        f".model logic_in adc_bridge(in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f} rise_delay=1p fall_delay=1p)",
        f'.model divider d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        "AP [" + " ".join(f"p_source{bit}" for bit in range(4)) + "] [" + " ".join(f"d_p{bit}" for bit in range(4)) + "] logic_in",
        "ADIV [d_div_clock d_div_high " + " ".join(f"d_p{bit}" for bit in reversed(range(4))) + "] [q_div_gate q_div_hold] divider",
    ]
    lines += behavioural_oscillator(fit, vdd) + behavioural_divider(vdd, delay_s)
    lines += [
        "CLOAD fb 0 1f",
        ".ic v(osc_phase)=0",
        ".options method=trap",
        f".tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP_PS}p",
        ".control", "run", "wrdata divider.txt v(clkout) v(fb)", "quit 0", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_check(run, fit, vdd, delay_s, vvp):
    """Delay of the behavioural FB after CLKOUT at the held and the next modulus, each period's count checked."""
    delays = []
    for p_code in (N_HELD - 16, N_HELD - 15):
        ngspice(run, divider_check_deck(fit, vdd, delay_s, p_code, vvp), f"behavioural_mmd_p{p_code}")
        try:
            times, clock, fb = divider.read_waves(run / "divider.txt")
            delay, _ = divider.clkin_to_fb(times, clock, fb, vdd / 2, 16 + p_code)
        except divider.DividerError as error:
            raise BenchError(f"behavioural divider at P = {p_code}: {error}") from error
        delays.append(delay)
    return delays


# LOOP DECK

def loop_deck(vdd, vvp, state, stop, start=False, converter_offset_ps=0.0, preset_error_ps=PRESET_ERROR_PS,
              exact_hold=True):
    """The closed loop with every block as transistors, held in reset until the plan releases it.

    With start set, the deck only runs from zero volts long enough for every latch and counter to
    take a state, and writes it. With exact_hold cleared the hold ends on the first time point past
    HOLD_STOP instead of on it.
    """
    high, low = 0.6 * vdd, 0.4 * vdd
    plan = [sys.executable, str(Path(__file__).resolve()), "--plan", "--vdd", f"{vdd}",
            "--converter-offset", f"{converter_offset_ps:.3f}", "--preset-error", f"{preset_error_ps:.3f}"]
    lines = [
        "* adpll closed loop",
        ".include header.sp",
        ".include cells.sp",
    ]
    lines += [f".include spice/{block}.sp" for block in ("dco", "mmd", "tdc")]
    lines += [
        "",
        "* SUPPLY AND REFERENCE",
        "* The supply is on from the start, as in the settled state of bias, oscillator and buffer.",
        "* Latches and counters have no unique operating point and start from zero.",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VREF ref_source 0 PULSE(0 {{vdd}} {REF_START * 1e12:.0f}p 20p 20p 1980p 4n)",
        "RREF ref_source ref_pad 200",
        "XREFBUF vss vdd ref_pad ref BUFx4f_ASAP7_75t_L",
        "* held in reset until the plan sets the release",
        "VRST rst_source 0 PULSE(0 {vdd} 1 20p 20p 1 2)",
        "",
        "* LOGIC",
        f".model logic_in adc_bridge(in_low={low:.4f} in_high={high:.4f} rise_delay=1p fall_delay=1p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=15p t_fall=15p)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        "AREF [ref rst_source fb] [d_ref d_rst_n d_fb] logic_in",
        "ACONV [" + " ".join(CONVERTER_OUT) + "] [" + " ".join(f"d_{name.lower()}" for name in CONVERTER_OUT) + "] logic_in",
        "* the first node of a d_cosim list is the top bit of its port",
        "ALOGIC [" + " ".join(f"d_{name}" for name in reversed(LOGIC_IN)) + "] ["
        + " ".join(f"q_{name}" for name in reversed(LOGIC_OUT)) + "] logic",
        "ADRIVE [" + " ".join(f"q_{name}" for name in DRIVES) + "] ["
        + " ".join(f"drive_{name}" for name in DRIVES) + "] logic_out",
        "",
        "* KIT CELLS BETWEEN LOGIC AND BLOCKS",
    ]
    lines += [f"XB_{name} vss vdd drive_{name} {name.upper()} {BUFFER}" for name in DRIVES]
    lines += [
        "* The logic's input pins load the converter and FB as capacitors, because a kit cell for",
        "* each pin costs about a twentieth of the run and draws nothing from the blocks but its charge.",
    ]
    lines += [f"CL_{name.lower()} {name} vss {LOGIC_PIN_FF}f" for name in CONVERTER_OUT + ["fb"]]
    lines += [
        "",
        "* ANALOG BLOCKS",
        "XBIAS vdd vss BIAS_EN vbp vbt bias",
        "XDCO vdd vss vbp DCO_EN " + " ".join(f"BAND{bit}" for bit in range(6)) + " "
        + " ".join(f"FINE{bit}" for bit in range(8)) + " outp outn dco",
        "XCLKBUF vdd vss DCO_EN outp outn clkout divclk clkbuf",
        "CLOAD clkout vss {20f*cscale}",
        "XMMD vdd vss divclk " + " ".join(f"P{bit}" for bit in range(4)) + " fb mmd",
        "XTDC vdd vss vbt TDC_EN TDC_MODE ref fb " + " ".join(CONVERTER_OUT) + " tdc",
        "",
        "* WIRE LOAD OF THE LEVEL ABOVE",
    ]
    nets = ["ref", "fb", "clkout", "divclk", "vbp", "vbt", "outp", "outn"] + [name.upper() for name in DRIVES] + CONVERTER_OUT
    lines += [f"CW{index} {net} vss {{0.15f*wire*cscale}}" for index, net in enumerate(nets)]
    lines += [
        "",
        "* Breakpoints closer than 1 ps are merged. With the default the step collapsed to 4e-24 s on a REF",
        "* rise where the sources' corners and the logic's 1 ps bridge delays land a few fs apart.",
        ".options method=trap klu minbreak=1p",
        ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(state.items())),
    ]
    if start:
        return "\n".join(lines + [
            f".tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP_PS}p uic",
            ".control", "run", "write start.raw", ".endc", ".end"]) + "\n"
    lines += [
        "* Every node starts pinned, so the operating point only solves the devices' inner nodes.",
        f".tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP_PS}p",
        ".control",
        "save v(clkout) v(fb) v(ref)",
        "* HOLD",
        "* The loop runs held in reset with the converter converting. The plan then restarts the REF",
        "* train at the phase that puts the preset error on the first reading, and sets the release.",
        f"stop when time {'=' if exact_hold else '>'} {HOLD_STOP * 1e9:.3f}n",
        "run",
        "wrdata hold.txt v(clkout) v(fb) v(ref)",
        "shell " + " ".join(plan),
        "source plan.txt",
        "* CLOSED LOOP",
        "resume",
        "wrdata waves.txt v(clkout) v(fb) v(ref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def behavioural_loop_deck(deck, fit, vdd, delay_s):
    """A loop deck with the oscillator, its buffer and the divider replaced by their behavioural models.

    The divider counts inside the logic's d_cosim instance, on two more inputs and outputs after the
    logic's own, so that one Icarus process holds every piece of Verilog in the run.
    """
    replaced = 0
    for pattern, text in (
            (r"(?m)^\.include spice/(dco|mmd)\.sp\n", ""),
            (r"(?m)^(ALOGIC \[[^\]]*)\] \[([^\]]*)\] logic$", r"\1 d_div_clock d_div_high] [\2 q_div_gate q_div_hold] logic"),
            (r"(?m)^XDCO .*$", "\n".join(behavioural_oscillator(fit, vdd))),
            (r"(?m)^XCLKBUF .*\n", ""),
            (r"(?m)^XMMD .*$", "\n".join(behavioural_divider(vdd, delay_s))),
            (r"(?m)^CW\d+ (divclk|outp|outn) .*\n", "")):
        deck, found = re.subn(pattern, lambda match, text=text: match.expand(text), deck)
        if not found:
            raise BenchError(f"the loop deck has no line for {pattern!r}")
        replaced += found
    if replaced != 9:
        raise BenchError(f"{replaced} lines of the loop deck replaced, 9 expected")
    return deck


def behavioural_state(state):
    """Start state without the transistor oscillator, buffer and divider, and without nodes that sources drive."""
    dropped = re.compile(r"(xdco|xclkbuf|xmmd)\.|(outp|outn|divclk|clkout|fb|osc_freq|div_\w+)$")
    return {name: value for name, value in state.items() if not dropped.match(name)}


def start_state(run, vdd, vvp, state, transform=None):
    """Every node of the loop at its start, for an operating point pinned to it.

    Started from zero volts with uic, the devices' inner nodes jump at the first step and kick the
    bias filters, which then take about 30 ns to recover. A short run from zero gives the latches
    and counters a state, and bias, oscillator and buffer take theirs from the oscillator's deck.
    """
    (run / "start.raw").unlink(missing_ok=True)
    deck = loop_deck(vdd, vvp, state, START_TIME, start=True)
    ngspice(run, transform(deck) if transform else deck, "loop_start")
    driven = re.compile(r"(vdd|vss|ref_source|rst_source|drive_\w+)$")
    pinned = {}
    for name, value in read_raw_last(run / "start.raw").items():
        if name.startswith("v(") and "#" not in name and not driven.match(name[2:-1]):
            pinned[name[2:-1]] = value
    pinned.update(state)
    return pinned


# PLAN


def plan_release(fb_edges, fb_period, earliest, ref_delay, converter_offset_ps=0.0, preset_error_ps=PRESET_ERROR_PS):
    """Start of the restarted REF train and the release, so an FB edge lands the preset error late.

    While the logic is held, FB keeps one modulus, so its edges go on at fb_period. The first
    window that the loop reads opens on the second REF rise of the new train, ref_delay after the
    source's own edge starts. The converter reads every window converter_offset_ps long, so FB is
    placed that much further from REF for the loop to read the preset error.
    """
    if fb_period <= 0 or not fb_edges:
        raise BenchError("no FB period to plan from")
    offset = REF_PERIOD + (TARGET_PS + preset_error_ps - converter_offset_ps) * 1e-12 + ref_delay
    count = math.ceil((earliest + offset - fb_edges[-1]) / fb_period)
    ref_start = fb_edges[-1] + count * fb_period - offset
    return ref_start, ref_start - RELEASE_LEAD


def write_plan(run, vdd, converter_offset_ps, preset_error_ps=PRESET_ERROR_PS):
    """Plan mode, run by ngspice at the end of the hold: reads hold.txt, writes plan.txt and plan.json."""
    waves = measure.read_wrdata(run / "hold.txt", ["clkout", "fb", "ref"])
    ref_edges = [edge for edge in measure.crossings(*waves["ref"], vdd / 2) if edge > REF_START - REF_PERIOD / 4]
    if len(ref_edges) <= FREQUENCY_EDGES[1]:
        raise BenchError(f"{len(ref_edges)} REF edges in the hold")
    ref_delay = sum(edge - REF_START - index * REF_PERIOD for index, edge in enumerate(ref_edges)) / len(ref_edges)
    if not 0 < ref_delay < 0.2e-9:
        raise BenchError(f"REF reaches the blocks {ref_delay * 1e12:.1f} ps after its source")
    start, stop = ref_edges[FREQUENCY_EDGES[0]], ref_edges[FREQUENCY_EDGES[1]]
    open_loop_hz = tuning.window_frequency(measure.crossings(*waves["clkout"], vdd / 2), start, stop, least_cycles=9)
    fb_edges = [edge for edge in measure.crossings(*waves["fb"], vdd / 2) if edge >= start]
    if len(fb_edges) < 2:
        raise BenchError("FB does not toggle in the hold")
    fb_period = (fb_edges[-1] - fb_edges[0]) / (len(fb_edges) - 1)
    if abs(fb_period * open_loop_hz / N_HELD - 1) > 0.01:
        raise BenchError(f"FB period {fb_period * 1e12:.1f} ps does not hold {N_HELD} oscillator cycles")
    ref_start, release = plan_release(fb_edges, fb_period, HOLD_STOP + RESTART_MARGIN, ref_delay, converter_offset_ps,
                                      preset_error_ps)
    (run / "plan.txt").write_text(
        "*ng_script\n"
        f"alter @vref[pulse] = [ 0 {vdd} {ref_start:.6e} 2e-11 2e-11 1.98e-09 4e-09 ]\n"
        f"alter @vrst[pulse] = [ 0 {vdd} {release:.6e} 2e-11 2e-11 1 2 ]\n")
    plan = {"open_loop_hz": open_loop_hz, "fb_period": fb_period, "ref_delay": ref_delay,
            "converter_offset_ps": converter_offset_ps, "ref_start": ref_start, "release": release}
    (run / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    return plan


# LOGIC LOG

def read_log(path):
    """Cycle lines (time of the REF fall, fine, band, phase error), launch lines (launch time, P, saturated) and
    word lines (REF rise, code that the logic registers there, TDC_MODE there)."""
    cycles, launches, words = [], [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no logic log: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "C" and len(fields) == 5:
                cycles.append((float(fields[1]) * 1e-12, int(fields[2]), int(fields[3]), int(fields[4])))
            elif fields[0] == "P" and len(fields) == 6 and fields[3] in ("0", "1") and fields[5] in ("0", "1"):
                # logged on the REF rise after its launch on the fall before
                launches.append((float(fields[1]) * 1e-12 - REF_PERIOD / 2, int(fields[2]), int(fields[3])))
                words.append((float(fields[1]) * 1e-12, int(fields[4]), int(fields[5])))
            else:
                raise ValueError(line)
        except (ValueError, IndexError) as error:
            raise BenchError(f"logic.log:{number}: unparsed line {line!r}") from error
    if not cycles or not launches:
        raise BenchError("logic log is empty")
    # The REF train restarts once, so one gap may reach two periods.
    for times in ([cycle[0] for cycle in cycles], [launch[0] for launch in launches]):
        for earlier, later in zip(times, times[1:]):
            if not 0.98 <= (later - earlier) / REF_PERIOD <= 2.02:
                raise BenchError(f"logic.log: REF edges {earlier * 1e9:.4f} and {later * 1e9:.4f} ns are not one period apart")
    return cycles, launches, words


def window_edge(ref_edges, time, latency):
    """REF rise that opened the window shown by a line logged at time, latency rises back."""
    earlier = [edge for edge in ref_edges if edge < time - REF_PERIOD / 4]
    if len(earlier) < latency + 1:
        raise BenchError(f"no window {latency} REF rises before {time * 1e9:.3f} ns")
    return earlier[-1 - latency]


def readings(cycles, ref_edges, first_window, stop):
    """Cycle lines, with their window's REF rise, from the first window read after release to stop."""
    chosen = []
    for time, fine, band, error in cycles:
        if time > stop:
            break
        if time < first_window:
            continue
        edge = window_edge(ref_edges, time, LATENCY)
        if edge >= first_window - REF_PERIOD / 4:
            chosen.append((edge, fine, band, error))
    if not chosen or abs(chosen[0][0] - first_window) > REF_PERIOD / 4:
        raise BenchError(f"no reading of the window at {first_window * 1e9:.3f} ns")
    return chosen


def held_errors(lines, cycles=HELD_CYCLES):
    """Mean phase error of each of the last two runs of cycles lines, earlier first."""
    if len(lines) < 2 * cycles:
        raise BenchError(f"{len(lines)} readings, {2 * cycles} needed for the held error")
    errors = [error for _edge, _fine, _band, error in lines[-2 * cycles:]]
    return sum(errors[:cycles]) / cycles, sum(errors[cycles:]) / cycles


def saturated_readings(launches, first_window, stop):
    """Converter readings of windows from first_window to stop that saturate.

    A launch line at REF rise m shows the pins as the logic registers them there, the reading of the
    window opened at rise m - 1.
    """
    rises = [time + REF_PERIOD / 2 for time, _p, _saturated in launches]
    windows = [(rise - REF_PERIOD, saturated) for rise, (_time, _p, saturated) in zip(rises, launches)]
    chosen = [saturated for window, saturated in windows if first_window - REF_PERIOD / 4 <= window <= stop]
    if not chosen:
        raise BenchError("no converter reading after release")
    return sum(chosen)


def device_count(run, deck_text):
    """Transistors in the flattened loop, counting m, as (blocks, kit cells)."""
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

    def count(words_list):
        total = 0.0
        for words in words_list:
            kind = words[0][0].lower()
            if kind in "mn":
                total += multiplier(words)
            elif kind == "x":
                child = [word for word in words[1:] if "=" not in word][-1].lower()
                if child not in bodies:
                    raise BenchError(f"no subcircuit {child}")
                total += multiplier(words) * count(bodies[child])
        return total

    blocks = kit = 0.0
    for line in deck_text.splitlines():
        words = line.split()
        if not words or words[0][:1] not in "XN":
            continue
        if words[0][0] == "X" and [word for word in words[1:] if "=" not in word][-1].lower().endswith("_asap7_75t_l"):
            kit += count([words])
        else:
            blocks += count([words])
    return int(blocks), int(kit)


# AGREEMENT

def composed_converter(run, vdd, stage_ps):
    """The loop's converter composed from its own real conversions, one a REF period apart as the loop converts."""
    vbt = tdc_runs.converter_bias(run)
    converter = tdc_runs.nominal_converter(run, "tdc_flat_nominal.sp")
    _, increment_ps = tdc_runs.counter_increment(run, vbt, "tdc_increment", stage_ps)
    windows = tdc_runs.increment_windows(increment_ps, stage_ps)
    composition, _, _ = tdc_runs.compose(run, "tdc_compose", converter, vbt, vdd, windows, REF_PERIOD * 1e9)
    return composition, len(windows)


def agreement(run, response, plan, band, fine, fine_step, stage_ps, composition, registers, preset_error_ps,
              preset_fb_ps):
    """step_error_pct of the model against the loop's response, the model reading through the converter's composition.

    The model starts from the open-loop frequency of the hold and from the first FB edge.
    """
    oscillator = LocalOscillator(band, fine, plan["open_loop_hz"], fine_step)
    model_presets = {
        "band": band, "fine": fine, "fine_step_hz": fine_step, "stage_ps": stage_ps, "n_ratio": N_TARGET,
        "preset_error_ps": preset_error_ps, "preset_fb_ps": preset_fb_ps, "target_ps": TARGET_PS,
        "target_lsb": registers["PHASE_TARGET"] / 2**presets.TARGET_FRACTION_BITS,
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "tdc_gain": registers["TDC_GAIN"] / 2**presets.GAIN_FRACTION_BITS, "integral": registers["INTEGRAL"]}
    model = model_response(oscillator, model_presets, converter=ComposedConverter(composition))
    (run / "model.txt").write_text("# cycle model_ps loop_ps\n" + "".join(
        f"{index} {value:.3f} {reading * 1e12:.3f}\n"
        for index, (value, (_window, reading, _edge)) in enumerate(zip(model, response))))
    print(f"step_error_pct = {step_error_pct(model, [reading * 1e12 for _window, reading, _edge in response]):.2f}")


def closed_loop(folder, run_cycles, fine_hz, fine_step, fine_lsb_ps, vdd, printing=True):
    """Plan, edges, logic records and first reading of a finished closed-loop run in folder."""
    try:
        plan = json.loads((folder / "plan.json").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no release plan: {error}") from error
    waves = measure.read_wrdata(folder / "waves.txt", ["clkout", "fb", "ref"])
    clock_edges = measure.crossings(*waves["clkout"], vdd / 2)
    fb_edges = measure.crossings(*waves["fb"], vdd / 2)
    ref_edges = measure.crossings(*waves["ref"], vdd / 2)
    cycles, launches, words = read_log(folder / "logic.log")
    stop = plan["release"] + run_cycles * REF_PERIOD
    if waves["clkout"][0][-1] < stop:
        raise BenchError(f"the run ended at {waves['clkout'][0][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")

    open_loop_error = (plan["open_loop_hz"] - fine_hz) / fine_step

    # FIRST READING
    # The preset error is the one the logic read on the first window, which is where the model starts.
    first_window = min(ref_edges, key=lambda edge: abs(edge - plan["ref_start"] - plan["ref_delay"] - REF_PERIOD))
    first_fb = min(fb_edges, key=lambda edge: abs(edge - first_window - TARGET_PS * 1e-12))
    lines = readings(cycles, ref_edges, first_window, stop)
    preset_error_ps = lines[0][3] * fine_lsb_ps
    preset_fb_ps = (first_fb - first_window) * 1e12 - TARGET_PS
    if printing:
        print(f"open_loop_error_codes = {open_loop_error:.3f}")
        print(f"preset_error_ps = {preset_error_ps:.2f}")
        print(f"preset_fb_ps = {preset_fb_ps:.2f}")
    return SimpleNamespace(open_loop_error=open_loop_error, plan=plan, clock_edges=clock_edges, fb_edges=fb_edges, launches=launches, words=words, stop=stop,
                           first_window=first_window, first_fb=first_fb, lines=lines,
                           preset_error_ps=preset_error_ps, preset_fb_ps=preset_fb_ps)


def reuse_main(run, source, run_cycles, vdd):
    """The agreement of a finished loop run in source, from its presets, plan, waves and logic log.

    Only the converter runs here, so the figure costs the composition and not another loop transient.
    """
    if run_cycles < RESPONSE_CYCLES:
        raise BenchError(f"{run_cycles} cycles after release give no agreement to recompute")
    band, fine, fine_hz, fine_step, registers = finished_presets(source)
    stage_ps, _offset_ps = converter_window(run)
    fine_lsb_ps = stage_ps / 4
    if registers["TDC_GAIN"] != round(1e12 / (FREF_HZ * n_exact()) / fine_lsb_ps * 2**presets.GAIN_FRACTION_BITS):
        raise BenchError(f"{source} was run with another converter gain than this converter's")
    loop = closed_loop(source, run_cycles, fine_hz, fine_step, fine_lsb_ps, vdd)
    response = measure.phase_response(loop.lines[:RESPONSE_CYCLES], loop.fb_edges, TARGET_PS * 1e-12,
                                      fine_lsb_ps * 1e-12)
    composition, windows = composed_converter(run, vdd, stage_ps)
    print(f"composition_windows = {windows}")
    agreement(run, response, loop.plan, band, fine, fine_step, stage_ps, composition, registers,
              loop.preset_error_ps, loop.preset_fb_ps)
    print(f"cpu_s = {cpu_seconds():.0f}")


# COUNT AND SIGN

def divider_count_errors(loop):
    """FB periods from the first FB edge after release whose clock count differs from the modulus commanded for them.

    Each period takes the last P launched at least 1 ns before the FB edge that starts it.
    """
    counted = [edge for edge in loop.fb_edges if edge >= loop.first_fb - 1e-12][:COUNT_CYCLES + 1]
    moduli = []
    for edge in counted[:COUNT_CYCLES]:
        loaded = [value for time, value, _saturated in loop.launches if time < edge - 1e-9]
        if not loaded:
            raise BenchError("no P launched before an FB edge")
        moduli.append(16 + loaded[-1])
    return measure.count_errors(counted, loop.clock_edges, moduli)


def first_correction_sign(lines, fine_exact):
    """Sign of the code corrections against the preset phase error over the first COUNT_CYCLES readings."""
    first = lines[:COUNT_CYCLES]
    errors = [error for _edge, _fine, _band, error in first]
    codes = [code for _edge, code, _band, _error in first]
    return measure.correction_sign(errors, codes, fine_exact, SIGN_DEADBAND_LSB)


# PERIOD WINDOW

def period_window(words, lines):
    """Arrival, code and phase errors around the first period window of a run.

    words are (REF rise, code registered there, TDC_MODE there) and lines the readings as readings() gives
    them. MODE rises on a REF fall, so the first rise with it high opens the window and the next closes it.
    Returns the rise after MODE rose (1 for the first) at which the logic registered a period word, that
    code, the mean error of the readings before the window, the mean of those after it, and of the
    readings after it the one farthest from the mean before, less that mean.
    """
    opened = next((index for index, (_time, _code, mode) in enumerate(words) if mode), None)
    if opened is None or opened + 1 >= len(words):
        raise BenchError("TDC_MODE never rose for a whole window")
    arrival = next((rise for rise, (_time, code, _mode) in enumerate(words[opened:], 1)
                    if PERIOD_LOW <= code <= PERIOD_HIGH), None)
    if arrival is None:
        raise BenchError("no period word reached the logic after TDC_MODE rose")
    start, end = words[opened][0], words[opened + 1][0]
    before = [error for edge, _fine, _band, error in lines if edge < start - REF_PERIOD / 4]
    after = [error for edge, _fine, _band, error in lines if edge > end + REF_PERIOD / 4]
    if len(before) < PERIOD_READINGS or len(after) < PERIOD_READINGS:
        raise BenchError(f"{len(before)} readings before the period window and {len(after)} after it, "
                         f"{PERIOD_READINGS} needed on each side")
    mean = sum(before) / len(before)
    excursion = max((error - mean for error in after), key=abs)
    return arrival, words[opened + arrival - 1][1], mean, sum(after) / len(after), excursion


def link_logic(folder, top="loop_cosim"):
    """Name of the built logic, linked into folder; ngspice lowercases the deck, so a link reaches it."""
    built = ROOT / "build" / "rtl" / f"{top}.vvp"
    if not built.exists():
        raise BenchError(f"{built} is not built")
    link = Path(folder) / built.name
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    return link.name


def period_run(folder, vdd, state, registers, converter_offset_ps, fine_hz, fine_step, fine_lsb_ps):
    """The loop started locked, in folder, run for PERIOD_CYCLES; its figures by name and its CPU time.

    It runs in a process of its own beside the settling run, from the same presets and start state.
    """
    start = cpu_seconds()
    folder = prepare(folder)
    vvp = link_logic(folder)
    presets.write_presets(folder / "presets.txt", **registers)
    (folder / "plan.txt").write_text("*ng_script\necho loop plan failed, see the log above\nquit 1\n")
    deck = loop_deck(vdd, vvp, state, run_stop(PERIOD_CYCLES), converter_offset_ps=converter_offset_ps,
                     preset_error_ps=0.0)
    ngspice(folder, deck, "loop")
    loop = closed_loop(folder, PERIOD_CYCLES, fine_hz, fine_step, fine_lsb_ps, vdd, printing=False)
    arrival, code, before, after, excursion = period_window(loop.words, loop.lines)
    figures = {"period_edge": arrival, "period_code": code, "period_error_before_lsb": round(before, 3),
               "period_error_after_lsb": round(after, 3), "period_excursion_lsb": round(excursion, 3),
               "period_open_loop_error_codes": round(loop.open_loop_error, 3),
               "period_cpu_s": round(cpu_seconds() - start)}
    return figures


def block_presets(run, vdd):
    """Codes, converter figures, registers and start state of the loop, from its blocks' own decks at this corner."""
    target_hz = FREF_HZ * n_exact()
    band, fine, fine_step = oscillator_codes(run, target_hz)
    settled = {}
    for _ in range(3):
        settled[fine] = oscillator_state(run, band, fine)
        fine_exact = fine + (target_hz - settled[fine][0]) / fine_step
        if round(fine_exact) == fine:
            break
        neighbour = fine + (1 if fine_exact > fine else -1)
        if neighbour in settled:
            # The target lies between two measured codes, so the local step places it.
            low, high = sorted((fine, neighbour))
            local_step = settled[high][0] - settled[low][0]
            if local_step <= 0:
                raise BenchError(f"fine codes {low} and {high} on band {band} do not rise in frequency")
            fine_exact = low + (target_hz - settled[low][0]) / local_step
            fine = min((low, high), key=lambda code: abs(code - fine_exact))
            break
        fine = round(fine_exact)
    else:
        raise BenchError(f"the settled fine code on band {band} did not converge near {fine_exact:.2f}")
    fine_hz, state = settled[fine]
    stage_ps, converter_offset_ps = converter_window(run)
    fine_lsb_ps = stage_ps / 4
    period_ps = 1e12 / target_hz
    print(f"max_step_ps = {MAX_STEP_PS:g}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_fine_exact = {fine_exact:.3f}")
    print(f"fine_step_mhz = {fine_step / 1e6:.4f}")
    print(f"converter_stage_ps = {stage_ps:.3f}")
    print(f"converter_offset_ps = {converter_offset_ps:.2f}")
    vvp = link_logic(run)
    loop_presets = {"band": band, "fine": fine, "tdc_gain": period_ps / fine_lsb_ps, "fine_step_hz": fine_step,
                    "fref_hz": FREF_HZ, "n_ratio": N_TARGET, "phase_target": TARGET_PS / fine_lsb_ps,
                    "integral": (fine_exact - fine) * 2**INTEGRAL_BITS}
    registers = presets.write_presets(run / "presets.txt", **loop_presets)

    levels = {f"band{bit}": band >> bit & 1 for bit in range(6)}
    levels.update({f"fine{bit}": fine >> bit & 1 for bit in range(8)})
    levels.update({f"p{bit}": (N_HELD - 16) >> bit & 1 for bit in range(4)})
    levels.update({"dco_en": 1, "bias_en": 1, "tdc_en": 1, "tdc_mode": 0})
    state.update({name: level * vdd for name, level in levels.items()})
    state = start_state(run, vdd, vvp, state)
    return SimpleNamespace(band=band, fine=fine, fine_exact=fine_exact, fine_step=fine_step, fine_hz=fine_hz,
                           stage_ps=stage_ps, converter_offset_ps=converter_offset_ps, fine_lsb_ps=fine_lsb_ps,
                           loop_presets=loop_presets, registers=registers, state=state, vvp=vvp)


def locked_figures(loop, fine_exact, fine_lsb_ps):
    """Count, sign and first reading of a run released in lock, which must read COUNT_CYCLES windows."""
    if len(loop.lines) < COUNT_CYCLES:
        raise BenchError(f"{len(loop.lines)} readings after release, {COUNT_CYCLES} needed")
    return {"count_errors": divider_count_errors(loop),
            "correction_sign": first_correction_sign(loop.lines, fine_exact),
            "locked_preset_error_ps": round(loop.lines[0][3] * fine_lsb_ps, 2),
            "locked_preset_fb_ps": round(loop.preset_fb_ps, 2),
            "locked_open_loop_error_codes": round(loop.open_loop_error, 3)}


def locked_run(folder, vdd, found):
    """The loop released in lock with the preset phase error, in folder, from the presets and start state
    that block_presets() found; its figures by name with the transient's CPU time."""
    folder = prepare(folder)
    vvp = link_logic(folder)
    presets.write_presets(folder / "presets.txt", **found.loop_presets, start_locked=True,
                          track_count=LOCKED_TRACK_COUNT)
    (folder / "plan.txt").write_text("*ng_script\necho loop plan failed, see the log above\nquit 1\n")
    # An exact stop pauses only on a time point that lands on the hold's end, and at ff none did, so the
    # loop ran on held to its end. This run pauses on the first point past it instead. The tt runs
    # keep the exact stop that their figures were taken with.
    deck = loop_deck(vdd, vvp, found.state, run_stop(LOCKED_CYCLES), converter_offset_ps=found.converter_offset_ps,
                     exact_hold=False)
    start = cpu_seconds()
    ngspice(folder, deck, "loop")
    transient_s = cpu_seconds() - start
    loop = closed_loop(folder, LOCKED_CYCLES, found.fine_hz, found.fine_step, found.fine_lsb_ps, vdd, printing=False)
    (folder / "readings.txt").write_text("# cycle window_ns error_lsb fine band\n" + "".join(
        f"{index} {edge * 1e9:.4f} {error} {fine} {band}\n"
        for index, (edge, fine, band, error) in enumerate(loop.lines)))
    figures = locked_figures(loop, found.fine_exact, found.fine_lsb_ps)
    figures["locked_transient_cpu_s"] = round(transient_s)
    return figures


# SETTLING RUN WITH THE BEHAVIOURAL OSCILLATOR AND DIVIDER

def behavioural_run(folder, vdd, found, source, run_cycles):
    """The settling run at this corner with the behavioural oscillator and divider, in folder.

    The fit comes from the oscillator runs that block_presets() left in source, and the divider's delay
    from its own deck. Returns the figures as (name, value) pairs and what the agreement needs.
    """
    folder = prepare(folder)
    figures = []
    fit = OscillatorFit(found.band, found.fine, found.fine_hz, found.fine_step, band_ratio(source, found.band))
    figures.append(("behavioural_band_ratio", round(fit.band_ratio, 5)))

    # OSCILLATOR AGAINST ITS DECK
    error_codes = oscillator_check(folder, fit, vdd)
    figures.append(("behavioural_dco_error_codes", round(error_codes, 3)))
    if abs(error_codes) >= 1:
        raise BenchError(f"the behavioural oscillator runs {error_codes:.2f} fine steps off its deck")

    # DIVIDER AGAINST ITS DECK
    delay_s = divider_delay(folder, vdd, fit.frequency_hz)
    figures.append(("behavioural_divider_delay_ps", round(delay_s * 1e12, 2)))
    delays = divider_check(folder, fit, vdd, delay_s, link_logic(folder, "loop_divider"))
    worst_ps = max((abs(delay - delay_s) * 1e12 for delay in delays))
    figures.append(("behavioural_divider_error_ps", round(worst_ps, 3)))
    if worst_ps > DIVIDER_DELAY_TOLERANCE_PS:
        raise BenchError(f"the behavioural divider's FB is {worst_ps:.2f} ps off its deck's delay")

    # START AND HOLD
    vvp = link_logic(folder, "loop_behavioural")
    presets.write_presets(folder / "presets.txt", **found.loop_presets)
    (folder / "plan.txt").write_text("*ng_script\necho loop plan failed, see the log above\nquit 1\n")
    for name in ("plan.json", "hold.txt", "waves.txt", "logic.log"):
        (folder / name).unlink(missing_ok=True)

    def transform(deck):
        return behavioural_loop_deck(deck, fit, vdd, delay_s)

    state = behavioural_state(start_state(folder, vdd, vvp, behavioural_state(found.state), transform))
    # The hold pauses on the first point past its end, as the run in lock does at these corners.
    deck = transform(loop_deck(vdd, vvp, state, run_stop(run_cycles), converter_offset_ps=found.converter_offset_ps,
                               exact_hold=False))
    start = cpu_seconds()
    ngspice(folder, deck, "loop")
    figures.append(("behavioural_transient_cpu_s", round(cpu_seconds() - start)))

    # FIGURES
    loop = closed_loop(folder, run_cycles, fit.frequency_hz, fit.fine_step_hz, found.fine_lsb_ps, vdd, printing=False)
    figures.append(("behavioural_open_loop_error_codes", round(loop.open_loop_error, 3)))
    figures.append(("behavioural_preset_error_ps", round(loop.preset_error_ps, 2)))
    bands = sorted({band for _edge, _fine, band, _error in loop.lines})
    if bands != [fit.band]:
        print(f"loop bench: the behavioural run visited bands {bands}, fitted on band {fit.band}", file=sys.stderr)
    if run_cycles >= max(LOCK_CYCLES, 2 * HELD_CYCLES):
        rms = measure.phase_error_rms(loop.clock_edges, FREF_HZ * n_exact(), loop.stop - LOCK_CYCLES * REF_PERIOD, loop.stop)
        figures.append(("phase_error_ps", round(rms * 1e12, 3)))
        figures += [("held_error_lsb", round(mean, 3)) for mean in held_errors(loop.lines)]
    figures.append(("saturated_readings", saturated_readings(loop.launches, loop.first_window, loop.stop)))
    response = measure.phase_response(loop.lines[:RESPONSE_CYCLES], loop.fb_edges, TARGET_PS * 1e-12,
                                      found.fine_lsb_ps * 1e-12)
    (folder / "response.txt").write_text("# cycle window_ns reading_ps fb_ps\n" + "".join(
        f"{index} {window * 1e9:.4f} {reading * 1e12:.3f} {edge * 1e12:.3f}\n"
        for index, (window, reading, edge) in enumerate(response)))
    figures.append(("behavioural_cpu_s", round(cpu_seconds())))
    return figures, SimpleNamespace(response=response, plan=loop.plan, preset_error_ps=loop.preset_error_ps,
                                    preset_fb_ps=loop.preset_fb_ps, enough=run_cycles >= RESPONSE_CYCLES)


# MAIN

def plan_main(arguments):
    try:
        write_plan(Path.cwd(), arguments.vdd, arguments.converter_offset, arguments.preset_error)
    except (BenchError, measure.MeasureError, tuning.TuningError) as error:
        print(f"loop plan failed: {error}", file=sys.stderr)
        sys.exit(1)


def main(run_cycles=RUN_CYCLES, reuse=None, part=""):
    # The first window opens a cycle after release, and the count needs the FB edge after its last period.
    if run_cycles < COUNT_CYCLES + 2:
        raise BenchError(f"{run_cycles} cycles after release leave no room for the {COUNT_CYCLES} counted cycles")
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner != "tt" and (reuse or part == "period"):
        raise BenchError(f"at {corner} the bench runs the ten cycles in lock and the behavioural settling run, "
                         "not a reused run or the period run")
    if corner == "tt" and part == "behavioural":
        raise BenchError("at tt the settling run is on transistors")
    prepare(run)
    if reuse:
        return reuse_main(run, Path(reuse), run_cycles, vdd)

    # PRESETS FROM BLOCK MEASUREMENTS
    found = block_presets(run, vdd)
    band, fine, fine_exact, fine_step, fine_hz = found.band, found.fine, found.fine_exact, found.fine_step, found.fine_hz
    stage_ps, converter_offset_ps, fine_lsb_ps = found.stage_ps, found.converter_offset_ps, found.fine_lsb_ps
    loop_presets, registers, state, vvp = found.loop_presets, found.registers, found.state, found.vvp
    target_hz = FREF_HZ * n_exact()

    # TEN CYCLES IN LOCK AND THE BEHAVIOURAL SETTLING RUN
    # Away from tt the whole loop takes over an hour of CPU to settle, so the count and the sign come from
    # a run on transistors that starts in lock, and the settling figures from a run with the behavioural
    # oscillator and divider beside it. Each runs in a process of its own, as does the composition.
    if corner != "tt":
        composing = ProcessPoolExecutor(1)
        composed = composing.submit(composed_converter, run, vdd, stage_ps)
        settling = ProcessPoolExecutor(1)
        settled = settling.submit(behavioural_run, run / "behavioural", vdd, found, run, run_cycles)
        if part != "behavioural":
            for name, value in locked_run(run / "locked", vdd, found).items():
                print(f"{name} = {value}")
        composition, windows = composed.result()
        composing.shutdown()
        print(f"composition_windows = {windows}")
        # A behavioural run that fails leaves its figures out, and their rows fail without them.
        try:
            figures, settled_loop = settled.result()
            for name, value in figures:
                print(f"{name} = {value}")
            if settled_loop.enough:
                agreement(run / "behavioural", settled_loop.response, settled_loop.plan, band, fine, fine_step,
                          stage_ps, composition, registers, settled_loop.preset_error_ps, settled_loop.preset_fb_ps)
        except (BenchError, measure.MeasureError, tuning.TuningError, AgreementError) as error:
            print(f"loop bench: the behavioural settling run failed: {error}", file=sys.stderr)
        settling.shutdown()
        print(f"cpu_s = {cpu_seconds():.0f}")
        return

    # PERIOD WINDOW
    # The run started in lock goes in a process of its own beside the settling run, in its own folder.
    period = (run / "period", vdd, state, dict(loop_presets, start_locked=True, track_count=PERIOD_TRACK_COUNT),
              converter_offset_ps, fine_hz, fine_step, fine_lsb_ps)
    if part == "period":
        for name, value in period_run(*period).items():
            print(f"{name} = {value}")
        print(f"cpu_s = {cpu_seconds():.0f}")
        return
    periodic = ProcessPoolExecutor(1)
    period_figures = periodic.submit(period_run, *period)

    # CLOSED LOOP
    # A plan that fails leaves this file in place, so the run stops instead of running on held.
    (run / "plan.txt").write_text("*ng_script\necho loop plan failed, see the log above\nquit 1\n")
    for name in ("plan.json", "hold.txt", "waves.txt", "logic.log"):
        (run / name).unlink(missing_ok=True)
    deck = loop_deck(vdd, vvp, state, run_stop(run_cycles), converter_offset_ps=converter_offset_ps)
    # The composition runs in a process of its own beside the transient, which is reaped only after the
    # transient, so that each one's CPU time can be read apart.
    composing = ProcessPoolExecutor(1)
    composed = composing.submit(composed_converter, run, vdd, stage_ps)
    start = cpu_seconds()
    ngspice(run, deck, "loop")
    print(f"transient_cpu_s = {cpu_seconds() - start:.0f}")
    loop = closed_loop(run, run_cycles, fine_hz, fine_step, fine_lsb_ps, vdd)
    stop, lines = loop.stop, loop.lines

    # LOCK
    # A run shorter than the settling run gives the count, the sign and the hold, and leaves these out.
    if run_cycles >= max(LOCK_CYCLES, 2 * HELD_CYCLES):
        rms = measure.phase_error_rms(loop.clock_edges, target_hz, stop - LOCK_CYCLES * REF_PERIOD, stop)
        print(f"phase_error_ps = {rms * 1e12:.3f}")
        for mean in held_errors(lines):
            print(f"held_error_lsb = {mean:.3f}")
    else:
        print(f"loop bench: {run_cycles} cycles after release, so phase_error_ps and held_error_lsb "
              "are not measured", file=sys.stderr)

    # DIVIDER COUNTS
    print(f"count_errors = {divider_count_errors(loop)}")

    # CORRECTION SIGN AND RESPONSE
    print(f"correction_sign = {first_correction_sign(lines, fine_exact)}")
    response = measure.phase_response(lines[:RESPONSE_CYCLES], loop.fb_edges, TARGET_PS * 1e-12,
                                      fine_lsb_ps * 1e-12)
    (run / "response.txt").write_text("# cycle window_ns reading_ps fb_ps\n" + "".join(
        f"{index} {window * 1e9:.4f} {reading * 1e12:.3f} {edge * 1e12:.3f}\n"
        for index, (window, reading, edge) in enumerate(response)))

    # AGREEMENT WITH THE MODEL
    start = cpu_seconds()
    composition, windows = composed.result()
    composing.shutdown()
    print(f"composition_windows = {windows}")
    print(f"composition_cpu_s = {cpu_seconds() - start:.0f}")
    if run_cycles >= RESPONSE_CYCLES:
        agreement(run, response, loop.plan, band, fine, fine_step, stage_ps, composition, registers,
                  loop.preset_error_ps, loop.preset_fb_ps)
    else:
        print(f"loop bench: {run_cycles} cycles after release, so step_error_pct is not measured", file=sys.stderr)

    print(f"saturated_readings = {saturated_readings(loop.launches, loop.first_window, stop)}")

    # A period run that fails leaves its figures out, and its row fails without them.
    try:
        for name, value in period_figures.result().items():
            print(f"{name} = {value}")
    except (BenchError, measure.MeasureError, tuning.TuningError) as error:
        print(f"loop bench: the period window run failed: {error}", file=sys.stderr)
    periodic.shutdown()
    blocks, kit = device_count(run, deck)
    print(f"devices = {blocks}")
    print(f"kit_cell_devices = {kit}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--plan", action="store_true", help="write the release plan in the current folder")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--converter-offset", type=float, default=0.0, help="converter's reading less the window, ps")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="reference cycles run after release")
    parser.add_argument("--reuse", default="", help="folder of a finished loop run whose agreement is recomputed")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_PS, help="largest time step of every loop deck, ps")
    parser.add_argument("--preset-error", type=float, default=PRESET_ERROR_PS, help="FB after its target at release, ps")
    parser.add_argument("--part", default="", choices=["", "period", "behavioural"],
                        help="run only the period window run at tt, or only the behavioural settling run elsewhere")
    arguments = parser.parse_args()
    MAX_STEP_PS = arguments.max_step
    if os.environ.get("SIGNOFF_CORNER") == "ff":
        MAX_STEP_PS = min(MAX_STEP_PS, FF_MAX_STEP_PS)
    if arguments.plan:
        plan_main(arguments)
        sys.exit(0)
    try:
        main(arguments.cycles, arguments.reuse, arguments.part)
    except (BenchError, measure.MeasureError, tuning.TuningError, tdc.ConverterError, AgreementError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
