#!/usr/bin/env python3
import json
import math
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from adpll import measure, tdc, tdc_runs  # noqa: E402
from adpll.model import divider, netlist, noise, oscillator, scenarios, sensitivity, zones  # noqa: E402
from adpll.model.divider import DividerError  # noqa: E402
from adpll.model.linear import NOMINAL, Loop, LoopError  # noqa: E402
from adpll.model.netlist import NetlistError  # noqa: E402
from adpll.model.noise import NoiseError  # noqa: E402
from adpll.model.oscillator import OscillatorError, OscillatorFit  # noqa: E402
from adpll.model.scenarios import ScenarioError  # noqa: E402
from adpll.model.zones import ZoneError  # noqa: E402
from adpll.tdc import ConverterError  # noqa: E402
from adpll.model.sensitivity import SensitivityError  # noqa: E402
from adpll.model.spur import SpurError  # noqa: E402
from adpll.ngspice import BenchError, cpu_seconds, deck_from, figure, prepare, run_deck, run_in_background  # noqa: E402

FREF_HZ = 250e6
CHANNEL_HZ = 22 * FREF_HZ                 # bandwidth, peaking, relock and ramp
CHANNEL_P = round(CHANNEL_HZ / FREF_HZ) - 16  # P that the divider loads on the channel
JITTER_N = 22 + 209715 / 2**20            # 22.2 on the 20-bit MASH
TEMP_ENDS = (-40.0, 105.0)                # wakes from a cold start at one end to the other
FIT_TEMPS_C = (-40.0, 25.0, 105.0)
COARSE_BANDS = (16, 32, 48, 63)
DETAIL_FINES = (128, 0, 64, 112, 127, 144, 192, 255)
BAND_REACH = 8
SWEEP_STEP_PS = 2.0
KICK_STEP_PS = 1.0
KICKS = 20
BIAS_POINTS = 12
RING_NODES = 6
SUPPLY_NODES = ("TOP", "BOT")             # head and foot, kicked in turn
BUFFER_NODES = ("XP", "XN", "Y1", "Y2", "Z1", "CLKOUT", "DIVCLK")
BUFFER_KICKS = 98
BUFFER_SPACING_PERIODS = 3                # the buffer keeps no memory, and two clean edges a kick give the baseline
BUFFER_KICK_C = 0.1e-15                   # the buffer's nodes hold a few fF, so the ring's 5 fC would swing them by volts
GRID = (np.arange(96) + 0.5) / 96
TABLE_STEP = 1 / 8                        # table entries in 1/8 fine LSB
COMPOSED_FROM_PS, COMPOSED_TO_PS = 120.0, 480.0
CHECK_WINDOWS = 20
CHECK_MARGIN_PS = 20.0
CHECK_STEP_ZONES = 4.37
# At ss the readout and reset outlast 1.6 ns, and with the wire load doubled they outlast 2.2 ns after a 500 ps
# window, so trains there run further apart.
CONVERSION_PERIOD_NS = {"ss": 2.6}
WORKERS = 3                               # simulations of one corner at once
CONVERTER = "tdc_flat_nominal.sp"


# OSCILLATOR

def sweep(run, points, temp_c, vdd, name):
    """Frequencies of the listed (band, fine) codes in one transient at temp_c."""
    (run / "codes.sp").write_text(oscillator.code_sources(points, vdd))
    length = oscillator.sweep_length(len(points))
    deck = deck_from("dco_sweep.sp", {"temp_c": temp_c, "tstop": f"{length * 1e9:.4f}n",
                                       "max_step": f"{SWEEP_STEP_PS}p"})
    run_deck(run, deck, name)
    times, values = oscillator.read_sweep(run / "sweep.txt")
    return oscillator.segment_frequencies(times, values, vdd / 2, len(points))


def fit_oscillator(run, vdd, corner_temp):
    coarse_points = [(band, oscillator.FINE_REFERENCE) for band in COARSE_BANDS]
    coarse = dict(zip(COARSE_BANDS, sweep(run, coarse_points, corner_temp, vdd, "dco_coarse")))
    channel = oscillator.channel_band_from(coarse, CHANNEL_HZ)

    neighbours = [band for band in range(channel - BAND_REACH, channel + BAND_REACH + 1) if 0 <= band < 64 and band != channel]
    detail_points = [(channel, fine) for fine in DETAIL_FINES] + [(band, oscillator.FINE_REFERENCE) for band in neighbours]
    detail = sweep(run, detail_points, corner_temp, vdd, "dco_detail")
    bands = dict(coarse)
    fines = {}
    for (band, fine), hz in zip(detail_points, detail):
        if band == channel:
            fines[fine] = hz
        if fine == oscillator.FINE_REFERENCE:
            bands[band] = hz

    others = sorted(FIT_TEMPS_C, key=lambda temp: abs(temp - corner_temp))[1:]
    reach = [band for band in (channel - BAND_REACH, channel - 4, channel + 4, channel + BAND_REACH) if 0 <= band < 64]
    temp_points = [(channel, oscillator.FINE_REFERENCE), (channel, 64), (channel, 192), (channel, 0), (channel, 255)]
    temp_points += [(band, oscillator.FINE_REFERENCE) for band in reach]
    temperatures, fine_temperatures, checks = {}, {}, {}
    for temp in others:
        measured = dict(zip(temp_points, sweep(run, temp_points, temp, vdd, f"dco_temp{temp:+.0f}")))
        temperatures[temp] = {band: hz for (band, fine), hz in measured.items() if fine == oscillator.FINE_REFERENCE}
        fine_temperatures[temp] = {fine: measured[(channel, fine)] for fine in (64, 192)}
        checks[temp] = {fine: measured[(channel, fine)] for fine in (0, 255)}
    fit = OscillatorFit(corner_temp, channel, bands, fines, temperatures, fine_temperatures)

    # The bank's ends at the other temperatures take no part in the fit.
    worst = max(abs(fit.frequency(channel, fine, temp) - hz) for temp, table in checks.items() for fine, hz in table.items())
    return fit, worst


# CONVERTER

def converter_stage_s(run, temp_c):
    deck = deck_from("tdc_window.sp", {"window_ps": 300})
    # The corner's header sets its own temperature, and a later .temp line wins.
    deck = deck.replace("\n.include cells.sp\n", f"\n.include cells.sp\n.temp {temp_c}\n", 1)
    if f".temp {temp_c}" not in deck:
        raise BenchError("tdc_window.sp has no cells include to place .temp after")
    values = run_deck(run, deck, f"tdc_window{temp_c:+.0f}")
    return figure(values, "stage_ps", "tdc_window.sp") * 1e-12


def converter_timing(run, vbt, temp_c):
    """Stage delay in s at temp_c, and the window in ps at which the counter increments."""
    stage_s = converter_stage_s(run, temp_c)
    _, increment_ps = tdc_runs.counter_increment(run, vbt, "tdc_increment", stage_s * 1e12)
    return stage_s, increment_ps


def conversion_period_ns():
    return CONVERSION_PERIOD_NS.get(os.environ.get("SIGNOFF_CORNER", ""), 1.6)


def composed_zones(run, vdd, vbt, stage_s, increment_ps, idle):
    """Zone edges and stage delay of the nominal converter, composed from its own real conversions.

    The composition reads what the converter held in a train of windows in eighth stages across the
    counter's increment and in the ring's own long window, as the converter bench composes each seed.
    The train starts from the idle converter's state idle.
    """
    stage_ps = stage_s * 1e12
    windows = tdc_runs.increment_windows(increment_ps, stage_ps)
    composition, _, _ = tdc_runs.compose(run, "tdc_compose", CONVERTER, vbt, vdd, windows, conversion_period_ns(),
                                         start=idle)
    first, starts = tdc_runs.running_codes(*tdc_runs.transfer_of(composition, COMPOSED_FROM_PS, COMPOSED_TO_PS))
    widths = tdc.zone_widths(first, starts)
    edges, stage = zones.zone_edges(widths)
    empty = sorted({zone for _, zone, width in widths if width <= 0})
    record = {"close_s": composition.close, "first_code": first, "starts_s": list(starts),
              "inl_lsb": tdc.inl(first, starts), "calibration_windows_ps": windows, "empty_zones": empty}
    return edges, stage, record, composition


def check_windows(stage_ps):
    """Windows over the lock range, 4.37 zones apart, so that each falls at another phase of its zone."""
    step = CHECK_STEP_ZONES * stage_ps / 4
    return [COMPOSED_FROM_PS + CHECK_MARGIN_PS + step * k for k in range(CHECK_WINDOWS)]


def check_readings(run, vdd, vbt, stage_s, idle):
    """Real conversions across the lock range as [(window in ps, code)], from the idle converter's state idle."""
    return tdc_runs.readings(run, "tdc_check", CONVERTER, vbt, vdd, check_windows(stage_s * 1e12),
                             conversion_period_ns(), start=idle)


def composition_check(composition, readings, stage_s):
    """Real conversions across the lock range against the composition: (misses, largest edge offset in ps)."""
    misses, offset, missed = tdc_runs.check_details(composition, readings, stage_s * 1e12 / 8)
    for window, code in readings:
        print(f"model bench: {window:.2f} ps read {code}, composed {composition.code(window * 1e-12)}", file=sys.stderr)
    for window, real, composed in missed:
        print(f"model bench: composition miss at {window:.2f} ps, real {real}, composed {composed}", file=sys.stderr)
    return misses, offset


# DIVIDER

def divider_delay_ps(run, vdd):
    deck = deck_from("mmd_delay.sp", {"fclk": f"{CHANNEL_HZ / 1e9:.4f}g", "p_code": CHANNEL_P})
    run_deck(run, deck, "mmd_delay")
    times, clkin, fb = divider.read_waves(run / "divider.txt")
    delay, _ = divider.clkin_to_fb(times, clkin, fb, vdd / 2, 16 + CHANNEL_P)
    return delay * 1e12


# PHASE NOISE

def on_grid(phases, values, harmonics=sensitivity.HARMONICS):
    return sensitivity.fourier_eval(sensitivity.fourier_fit(phases, values, harmonics), GRID)


def write_probes(run):
    dco = (ROOT / "spice" / "dco.sp").read_text()
    cells = (run / "cells.sp").read_text()
    (run / "probe.sp").write_text(netlist.exposed(dco, "dco", ["TOP", "BOT"], "dco_probe")
                                  + netlist.exposed(cells, "clkbuf", ["XP", "XN", "Y1", "Y2", "Z1"], "clkbuf_probe"))
    (run / "supply.sp").write_text(netlist.device_cell(dco, "dco", "NHEAD", "dco_head", ["VDD", "VBP", "TOP"])
                                   + netlist.device_cell(dco, "dco", "NFOOT", "dco_foot", ["VSS", "EN", "BOT"]))


def probe_kicks(run, band, fine, temp_c, period, kicks, spacing_periods, name, charge_c=sensitivity.KICK_CHARGE_C):
    """One dco_probe_kicks.sp transient with kicks (times by node), and its node voltages."""
    (run / "kicks.sp").write_text("".join(sensitivity.kick_source(times, charge_c=charge_c, node=node)
                                          for node, times in kicks.items()))
    last = max(max(times) for times in kicks.values())
    stop = last + (spacing_periods + 1) * period
    deck = deck_from("dco_probe_kicks.sp", {"band_code": band, "fine_code": fine, "temp_c": temp_c,
                                             "tstop": f"{stop * 1e9:.4f}n", "max_step": f"{KICK_STEP_PS}p"})
    run_deck(run, deck, name)
    saved = run / f"{name}.txt"
    (run / "probe_kicks.txt").replace(saved)
    return sensitivity.read_probe(saved)


def settled_period(edges, first_kick):
    settled = edges[(edges > oscillator.SETTLE_S) & (edges < first_kick)]
    if len(settled) < 2:
        raise SensitivityError("no settled cycle before the first kick")
    return float(np.mean(np.diff(settled)))


def supply_noise(run, band, fine, temp_c, period):
    """Head, foot and bias, each as an OscillatorNoise, from kicks into TOP and BOT and .noise on each part."""
    write_probes(run)
    times = sensitivity.kick_times(len(SUPPLY_NODES) * KICKS, period, oscillator.SETTLE_S + 2.5 * period)
    kicks = sensitivity.interleaved(times, SUPPLY_NODES)
    waves, nodes = probe_kicks(run, band, fine, temp_c, period, kicks, sensitivity.KICK_SPACING_PERIODS, "dco_supply_kicks")
    edges = sensitivity.differential_edges(waves, nodes)
    phases, shifts = sensitivity.kick_shifts(edges, times, settled_period(edges, times[0]))
    count = len(SUPPLY_NODES)
    top = on_grid(phases[0::count], shifts[0::count] / sensitivity.KICK_CHARGE_C)
    bottom = on_grid(phases[1::count], shifts[1::count] / sensitivity.KICK_CHARGE_C)

    bias_phases, points = sensitivity.bias_points(waves, nodes, edges, BIAS_POINTS, oscillator.SETTLE_S)
    head, foot, transconductance = [], [], []
    for index, point in enumerate(points):
        deck = deck_from("dco_supply_noise.sp", {"temp_c": temp_c, "v_vbp": f"{point['vbp']:.5f}",
                                                  "v_top": f"{point['top']:.5f}", "v_bot": f"{point['bot']:.5f}"})
        run_deck(run, deck, f"dco_supply_noise{index}")
        frequency, density, gain = sensitivity.read_gain(run / "head_noise.txt")
        head.append(sensitivity.white_and_flicker(frequency, density))
        transconductance.append(math.sqrt(float(np.median(sensitivity.within(frequency, gain, noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ)[1]))))
        foot.append(sensitivity.white_and_flicker(*sensitivity.read_noise(run / "foot_noise.txt")))
    harmonics = (BIAS_POINTS - 1) // 2

    def fitted(pairs, slot):
        return np.clip(on_grid(bias_phases, [pair[slot] for pair in pairs], harmonics), 0, None)

    deck = deck_from("bias_noise.sp", {"temp_c": temp_c, "v_top": f"{np.mean([point['top'] for point in points]):.5f}"})
    run_deck(run, deck, "bias_noise")
    frequency, density = sensitivity.read_noise(run / "bias_noise.txt")
    bias_white, bias_flicker = sensitivity.white_and_flicker(*sensitivity.within(frequency, density, 1e3, noise.BAND_HIGH_HZ))
    gm = on_grid(bias_phases, transconductance, harmonics)

    sources = {"head": noise.oscillator_noise(top, fitted(head, 0), fitted(head, 1), 1),
               "foot": noise.oscillator_noise(bottom, fitted(foot, 0), fitted(foot, 1), 1),
               "bias": noise.baseband_noise(top, gm, bias_white, bias_flicker)}
    record = {"supply_phases": phases.tolist(), "supply_sensitivity_s_per_c": (shifts / sensitivity.KICK_CHARGE_C).tolist(),
              "head_white_a2_hz": [pair[0] for pair in head], "foot_white_a2_hz": [pair[0] for pair in foot],
              "head_gm_s": transconductance, "vbp_white_v2_hz": bias_white, "vbp_flicker_v2": bias_flicker}
    return sources, record


def buffer_noise(run, band, fine, temp_c, vdd, period):
    """Edge noise that clkbuf adds to CLKOUT and to the divider's clock, from kicks and .noise on its nodes."""
    write_probes(run)
    times = sensitivity.kick_times(BUFFER_KICKS, period, oscillator.SETTLE_S + 2.5 * period, BUFFER_SPACING_PERIODS)
    kicks = sensitivity.interleaved(times, BUFFER_NODES)
    waves, nodes = probe_kicks(run, band, fine, temp_c, period, kicks, BUFFER_SPACING_PERIODS, "clkbuf_kicks", BUFFER_KICK_C)
    ring_edges = sensitivity.differential_edges(waves, nodes)
    measured_period = settled_period(ring_edges, times[0])
    count = len(BUFFER_NODES)
    sensitivities = {}
    for output in ("clkout", "divclk"):
        output_edges = oscillator.rising_crossings(waves, nodes[output], vdd / 2)
        phases, shifts = sensitivity.output_shifts(ring_edges, output_edges, times, measured_period)
        sensitivities[output] = [on_grid(phases[index::count], shifts[index::count] / BUFFER_KICK_C)
                                 for index in range(count)]

    bias_phases, points = sensitivity.bias_points(waves, nodes, ring_edges, BIAS_POINTS, oscillator.SETTLE_S)
    levels = {node: [] for node in BUFFER_NODES}
    for index, point in enumerate(points):
        values = {"temp_c": temp_c, "v_inp": f"{point['outp']:.5f}", "v_inn": f"{point['outn']:.5f}"}
        values |= {f"v_{node.lower()}": f"{point[node.lower()]:.5f}" for node in BUFFER_NODES}
        run_deck(run, deck_from("clkbuf_noise.sp", values), f"clkbuf_noise{index}")
        for node in BUFFER_NODES:
            levels[node].append(sensitivity.white_and_flicker(*sensitivity.read_noise(run / f"noise_{node.lower()}.txt")))
    harmonics = (BIAS_POINTS - 1) // 2
    whites = [np.clip(on_grid(bias_phases, [pair[0] for pair in levels[node]], harmonics), 0, None) for node in BUFFER_NODES]
    flickers = [np.clip(on_grid(bias_phases, [pair[1] for pair in levels[node]], harmonics), 0, None) for node in BUFFER_NODES]
    output = noise.driven_noise(sensitivities["clkout"], whites, flickers, measured_period)
    at_divider = noise.at_divider(noise.driven_noise(sensitivities["divclk"], whites, flickers, measured_period),
                                  measured_period, FREF_HZ)
    record = {"buffer_nodes": list(BUFFER_NODES),
              "buffer_sensitivity_s_per_c": {output: [values.tolist() for values in curves] for output, curves in sensitivities.items()},
              "buffer_white_a2_hz": {node: [pair[0] for pair in levels[node]] for node in BUFFER_NODES}}
    return (output, at_divider), record


def oscillator_noise(run, fit, vdd, temp_c, target_hz):
    band, fine = fit.codes_for(target_hz, temp_c)
    period = 1 / fit.frequency(band, fine, temp_c)
    start = oscillator.SETTLE_S
    times_of_kicks = sensitivity.kick_times(KICKS, period, start + 2.5 * period)
    stop = times_of_kicks[-1] + (sensitivity.KICK_SPACING_PERIODS + 1) * period
    (run / "kicks.sp").write_text(sensitivity.kick_source(times_of_kicks))
    deck = deck_from("dco_kicks.sp", {"band_code": band, "fine_code": fine, "temp_c": temp_c,
                                       "tstop": f"{stop * 1e9:.4f}n", "max_step": f"{KICK_STEP_PS}p"})
    run_deck(run, deck, "dco_kicks")
    times, nodes = sensitivity.read_kicks(run / "kicks.txt")
    edges = sensitivity.differential_edges(times, nodes)
    settled = edges[(edges > start) & (edges < times_of_kicks[0])]
    if len(settled) < 2:
        raise SensitivityError("no settled cycle before the first kick")
    measured_period = float(np.mean(np.diff(settled)))
    phases, shifts = sensitivity.kick_shifts(edges, times_of_kicks, measured_period)
    coefficients = sensitivity.fourier_fit(phases, shifts / sensitivity.KICK_CHARGE_C)

    bias_phases, points = sensitivity.bias_points(times, nodes, edges, BIAS_POINTS, start)
    white, flicker = [], []
    for index, point in enumerate(points):
        deck = deck_from("dco_noise.sp", {"band_code": band, "fine_code": fine, "temp_c": temp_c,
                                           "v_inp": f"{point['inp']:.5f}", "v_inn": f"{point['inn']:.5f}",
                                           "v_outp": f"{point['outp']:.5f}", "v_outn": f"{point['outn']:.5f}",
                                           "v_top": f"{point['top']:.5f}", "v_bot": f"{point['bot']:.5f}"})
        run_deck(run, deck, f"dco_noise{index}")
        level, corner = sensitivity.white_and_flicker(*sensitivity.read_noise(run / "noise.txt"))
        white.append(level)
        flicker.append(corner)
    white_fit = sensitivity.fourier_fit(bias_phases, white, harmonics=(BIAS_POINTS - 1) // 2)
    flicker_fit = sensitivity.fourier_fit(bias_phases, flicker, harmonics=(BIAS_POINTS - 1) // 2)
    result = noise.oscillator_noise(sensitivity.fourier_eval(coefficients, GRID),
                                    np.clip(sensitivity.fourier_eval(white_fit, GRID), 0, None),
                                    np.clip(sensitivity.fourier_eval(flicker_fit, GRID), 0, None), RING_NODES)
    record = {"band": band, "fine": fine, "period_s": measured_period, "phases": phases.tolist(),
              "sensitivity_s_per_c": (shifts / sensitivity.KICK_CHARGE_C).tolist(),
              "bias_phases": bias_phases.tolist(), "white_a2_hz": white, "flicker_a2": flicker}
    return result, record


# PARALLEL PARTS

def timed(function, arguments):
    """function(*arguments) as (result, wall s, CPU s of the worker and of every simulation it ran)."""
    wall, cpu = time.monotonic(), cpu_seconds()
    result = function(*arguments)
    return result, time.monotonic() - wall, cpu_seconds() - cpu


def unless_unlocked(function, *arguments):
    """function(*arguments), or the NotLocked that it raised, for a run whose loop may fail to lock by design."""
    try:
        return function(*arguments)
    except scenarios.NotLocked as error:
        return error


def run_parts(parts, workers=WORKERS):
    """Results {name: result} of parts [(name, needs, function, arguments)], run on worker processes.

    A part starts once every part that it needs has finished, the earliest listed first, with the arguments
    that arguments(results) gives, and at most workers run at once. A part that raises, a worker that dies
    and a part that can never start end the run with an error.
    """
    names = [name for name, *_ in parts]
    if len(set(names)) != len(names):
        raise BenchError("two parts share a name")
    for name, needs, _, _ in parts:
        unknown = sorted(set(needs) - set(names))
        if unknown:
            raise BenchError(f"part {name} needs {unknown}, which no part makes")
    waiting, running, done = list(parts), {}, {}
    with ProcessPoolExecutor(workers) as pool:
        while waiting or running:
            for part in list(waiting):
                name, needs, function, arguments = part
                if len(running) == workers or not all(need in done for need in needs):
                    continue
                failed = [need for need in needs if isinstance(done[need], Exception)]
                if failed:
                    raise ScenarioError(f"part {name} needs {failed}, which gave no result")
                running[pool.submit(timed, function, arguments(done))] = name
                waiting.remove(part)
            if not running:
                raise BenchError(f"parts {[part[0] for part in waiting]} can never start")
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                name = running.pop(future)
                done[name], wall, cpu = future.result()
                print(f"model bench: {name} took {wall:.0f} s, {cpu:.0f} CPU-s", file=sys.stderr)
    return done


# LOOP

def relock_only(*arguments):
    """The relock of each direction of a relock run, without its records."""
    _, results = scenarios.relock_run(*arguments)
    return results


def wake_loop(records, fit, stage_ps, temp_c, coefficient, end_c, edges):
    """Gains after the last wake of a run that ends at end_c, and the loop that they give."""
    stage_end_ps = scenarios.stage_at(stage_ps, temp_c, coefficient, end_c)
    gains = scenarios.calibrated_gains(records, fit, stage_end_ps, end_c, zone_edges_ps=edges)
    return gains, Loop(NOMINAL, gain=gains["loop_gain"])


def band_step_percent(fit, temp_c):
    band, _ = fit.codes_for(CHANNEL_HZ, temp_c)
    upper = fit.frequency(min(band + 1, 63), oscillator.FINE_REFERENCE, temp_c)
    return 100 * (upper / fit.frequency(band, oscillator.FINE_REFERENCE, temp_c) - 1)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    prepare(run)
    vbt = tdc_runs.converter_bias(run)
    far_temp = max(FIT_TEMPS_C, key=lambda temp: abs(temp - corner_temp))
    carrier = JITTER_N * FREF_HZ

    def folder(name):
        return prepare(run / name)

    def converter_folder(name):
        tdc_runs.nominal_converter(folder(name), CONVERTER)
        return run / name

    def plant(done):
        fit, _ = done["oscillator"]
        stage_s, _ = done["converter timing"]
        stage_far_s = done["far stage"]
        coefficient = (stage_far_s / stage_s - 1) / (far_temp - corner_temp)
        _, composed_s, _, _ = done["composition"]
        return fit, composed_s * 1e12, corner_temp, coefficient, done["divider"]

    def edges_ps(done):
        return done["composition"][0] * 1e12

    def ramp_arguments(done):
        fit, stage_ps, _, coefficient, divider_ps = plant(done)
        return scenarios.ramp_run, fit, stage_ps, coefficient, divider_ps, run / "harness" / "ramp", edges_ps(done)

    def jitter_codes(done):
        fit, _ = done["oscillator"]
        return fit.codes_for(carrier, corner_temp)

    # PARTS IN ORDER OF PREFERENCE
    # The composition and then the ramp are the longest chain, and the checking train runs beside the composition.
    composition_run = converter_folder("converter")
    parts = [
        ("converter timing", (), converter_timing, lambda done: (folder("converter_timing"), vbt, corner_temp)),
        ("idle converter", (), tdc_runs.idle_state, lambda done: (composition_run, CONVERTER, vbt, vdd)),
        ("composition", ("converter timing", "idle converter"), composed_zones,
         lambda done: (composition_run, vdd, vbt, *done["converter timing"], done["idle converter"])),
        ("composition check", ("converter timing", "idle converter"), check_readings,
         lambda done: (converter_folder("check"), vdd, vbt, done["converter timing"][0], done["idle converter"])),
        ("oscillator", (), fit_oscillator, lambda done: (folder("oscillator"), vdd, corner_temp)),
        ("far stage", (), converter_stage_s, lambda done: (folder("far_stage"), far_temp)),
        ("divider", (), divider_delay_ps, lambda done: (folder("divider"), vdd)),
    ]
    plant_parts = ("oscillator", "converter timing", "far stage", "composition", "divider")
    if corner == "tt":
        parts.append(("ramp", plant_parts, unless_unlocked, ramp_arguments))
    parts.append(("relock", plant_parts, scenarios.relock_run,
                  lambda done: (*plant(done), run / "harness" / "relock", edges_ps(done))))
    for phase in scenarios.WAKE_PHASES_PS:
        if phase != scenarios.WAKE_FB_PS:
            parts.append((f"relock {phase:.0f} ps", plant_parts, relock_only,
                          lambda done, phase=phase: (*plant(done), run / "harness" / f"relock_{phase:.0f}ps",
                                                     edges_ps(done), phase)))
    for start, end in (TEMP_ENDS, TEMP_ENDS[::-1]):
        parts.append((f"wakes from {start:.0f} C", plant_parts, unless_unlocked,
                      lambda done, start=start, end=end: (scenarios.drift_run, *plant(done), start,
                                                          scenarios.wake_path(start, end),
                                                          run / "harness" / f"wakes_from_{start:+.0f}C", edges_ps(done))))
    for name, ratio in scenarios.SPUR_CHANNELS.items():
        workdir = run / "harness" / f"spur_{name.replace('+', '_').replace('^', '')}"
        parts.append((f"spur {name}", plant_parts, unless_unlocked,
                      lambda done, ratio=ratio, workdir=workdir: (scenarios.spur_run, *plant(done), ratio, workdir,
                                                                  edges_ps(done))))
    if corner == "tt":
        parts += [
            ("ring noise", ("oscillator",), oscillator_noise,
             lambda done: (folder("ring_noise"), done["oscillator"][0], vdd, corner_temp, carrier)),
            ("supply noise", ("ring noise",), supply_noise,
             lambda done: (folder("supply_noise"), *jitter_codes(done), corner_temp, done["ring noise"][1]["period_s"])),
            ("buffer noise", ("ring noise",), buffer_noise,
             lambda done: (folder("buffer_noise"), *jitter_codes(done), corner_temp, vdd,
                           done["ring noise"][1]["period_s"])),
        ]
    done = run_parts(parts)

    # BLOCK FITS
    fit, fit_error = done["oscillator"]
    stage_s, _ = done["converter timing"]
    edges_s, composed_s, record, composition = done["composition"]
    _, stage_ps, _, stage_coefficient, divider_ps = plant(done)
    (run / "converter_zones.json").write_text(json.dumps(record | {"zone_edges_s": edges_s.tolist()}))
    (run / "oscillator_fit.json").write_text(json.dumps(fit.points()))
    zone_widths = np.diff(np.r_[edges_s, zones.STAGES * composed_s])
    edges = edges_ps(done)

    print(f"channel_band_fit = {fit.channel_band}")
    print(f"band_step_pct = {band_step_percent(fit, corner_temp):.3f}")
    print(f"osc_fit_error_mhz = {fit_error / 1e6:.3f}")
    print(f"converter_stage_ps = {stage_s * 1e12:.3f}")
    print(f"converter_stage_tc_ppm = {stage_coefficient * 1e6:.0f}")
    print(f"converter_stage_composed_ps = {composed_s * 1e12:.3f}")
    print(f"converter_zone_widest_ps = {zone_widths.max() * 1e12:.3f}")
    print(f"empty_zones = {len(record['empty_zones'])}")
    print(f"converter_inl_lsb = {record['inl_lsb']:.3f}")
    print(f"divider_delay_ps = {divider_ps:.2f}")

    # COLD START, AND WAKES ACROSS 60 C BOTH WAYS OVER THE WAKE PHASE
    records, wakes = done["relock"]
    np.savez(run / "relock_records.npz", **records)
    by_phase = {scenarios.WAKE_FB_PS: wakes}
    by_phase |= {phase: done[f"relock {phase:.0f} ps"] for phase in scenarios.WAKE_PHASES_PS if phase != scenarios.WAKE_FB_PS}
    for label, index in (("away", 0), ("back", 1)):
        direction = {f"{phase:.0f} ps": list(results.values())[index] for phase, results in by_phase.items()}
        phase, value, _ = scenarios.worst_relock(direction)
        print(f"relock_{label}_us = {value:.3f}")
        print(f"relock_{label}_phase_ps = {phase.split()[0]}")
    every = {f"{name} at {phase:.0f} ps": result for phase, results in by_phase.items() for name, result in results.items()}
    direction, relock, locked = scenarios.worst_relock(every)
    if not locked:
        print(f"model bench: no lock within {relock:.2f} us of the wake {direction}", file=sys.stderr)
    print(f"relock_at_{scenarios.WAKE_FB_PS:.0f}ps_us = {scenarios.worst_relock(wakes)[1]:.3f}")
    print(f"relock_us = {relock:.3f}")

    # LINEAR LOOP WITH THE GAINS THAT THE LOGIC CALIBRATED
    gains = scenarios.calibrated_gains(records, fit, stage_ps, corner_temp, zone_edges_ps=edges)
    loop = Loop(NOMINAL, gain=gains["loop_gain"])
    print(f"channel_band = {gains['band']}")
    print(f"channel_fine = {gains['fine']}")
    print(f"fine_step_cal_mhz = {float(records['final_fine_step']) / 1e6:.4f}")
    print(f"fine_step_local_mhz = {gains['local_step_hz'] / 1e6:.4f}")
    print(f"converter_gain_error_pct = {100 * gains['gain_error']:.2f}")
    print(f"table_residue_ps = {gains['table_residue_ps']:.4f}")
    print(f"loop_gain = {gains['loop_gain']:.4f}")
    print(f"bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.3f}")
    print(f"peaking_db = {loop.peaking_db():.3f}")

    # WAKES FROM ONE TEMPERATURE END TO THE OTHER
    # A cold start at one end, then a wake at most 60 C on at a time, and the gains after the last wake.
    # A cold start that does not lock leaves the three wake rows unmeasured, while the rows above stand.
    bandwidths, peakings = [], []
    for (start, end), label in zip((TEMP_ENDS, TEMP_ENDS[::-1]), ("cold", "hot")):
        outcome = done[f"wakes from {start:.0f} C"]
        if isinstance(outcome, scenarios.NotLocked):
            print(f"model bench: {outcome}, so the wake rows are not measured", file=sys.stderr)
            bandwidths, peakings = None, None
            break
        wake_records, wake_relocks = outcome
        wake_gains, wake = wake_loop(wake_records, fit, stage_ps, corner_temp, stage_coefficient, end, edges)
        bandwidths.append(wake.bandwidth_hz())
        peakings.append(wake.peaking_db())
        print(f"wake_from_{label}_band = {wake_gains['band']}")
        print(f"wake_from_{label}_fine = {wake_gains['fine']}")
        print(f"wake_from_{label}_fine_step_cal_mhz = {float(wake_records['final_fine_step']) / 1e6:.4f}")
        print(f"wake_from_{label}_fine_step_local_mhz = {wake_gains['local_step_hz'] / 1e6:.4f}")
        print(f"wake_from_{label}_loop_gain = {wake_gains['loop_gain']:.4f}")
        print(f"wake_from_{label}_bandwidth_mhz = {bandwidths[-1] / 1e6:.3f}")
        print(f"wake_from_{label}_peaking_db = {peakings[-1]:.3f}")
        print(f"wake_from_{label}_relock_us = {scenarios.worst_relock(wake_relocks)[1]:.3f}")
    if bandwidths is not None:
        print(f"wake_bandwidth_high_mhz = {max(bandwidths) / 1e6:.3f}")
        print(f"wake_bandwidth_low_mhz = {min(bandwidths) / 1e6:.3f}")
        print(f"wake_peaking_db = {max(peakings):.3f}")

    # SPURS ON THE NEAR-INTEGER CHANNELS
    # A loop that does not lock leaves its row unmeasured, and so failed, while the rows above stand.
    try:
        channel, level, offset = scenarios.worst_spur({name: done[f"spur {name}"] for name in scenarios.SPUR_CHANNELS})
        print(f"spur_channel_n = {scenarios.SPUR_CHANNELS[channel]:.6f}")
        print(f"spur_offset_mhz = {offset / 1e6:.4f}")
        print(f"spur_dbc = {level:.2f}")
    except scenarios.NotLocked as error:
        print(f"model bench: {error}, so spur_dbc is not measured", file=sys.stderr)

    if corner == "tt":
        # JITTER ON THE FRACTIONAL CHANNEL
        ring, record = done["ring noise"]
        sources, supply_record = done["supply noise"]
        buffer, buffer_record = done["buffer noise"]
        jitter_band, jitter_fine = jitter_codes(done)
        sources = {"ring": ring} | sources
        free_running = noise.combined(sources.values())
        budget, grid, densities = noise.jitter_budget(
            sources, loop, carrier, fit.local_fine_step(jitter_band, jitter_fine, corner_temp),
            zone_widths, gains["table_residue_ps"] * 1e-12, gains["gain_error"], round((JITTER_N - 22) * 2**20),
            buffers={"buffer": buffer})
        for name, value in budget.sources.items():
            print(f"jitter_{name.replace(' ', '_').lower()}_ps = {value * 1e12:.4f}")
        for name, source in sources.items():
            print(f"phase_noise_1mhz_{name}_dbc = {float(source.phase_noise_dbc(1e6, carrier)):.2f}")
        print(f"phase_noise_1mhz_dbc = {float(free_running.phase_noise_dbc(1e6, carrier)):.2f}")
        record |= supply_record | buffer_record
        print(f"jitter_ps = {budget.total * 1e12:.4f}")
        record.update({"carrier_hz": carrier, "frequency_hz": grid.tolist(), "loop_gain": gains["loop_gain"],
                       "gain_error": gains["gain_error"], "n_frac": round((JITTER_N - 22) * 2**20),
                       "densities_s2_hz": {name: values.tolist() for name, values in densities.items()},
                       "free_running_s2_hz": free_running.density(grid).tolist()})
        (run / "phase_noise.json").write_text(json.dumps(record))

        # TEMPERATURE RAMP
        ramp = done["ramp"]
        if isinstance(ramp, scenarios.NotLocked):
            print(f"model bench: {ramp}, so ramp_phase_ps and ramp_lol are not measured", file=sys.stderr)
        else:
            phase, events, steps = ramp
            print(f"ramp_band_steps = {steps}")
            print(f"ramp_phase_ps = {phase:.3f}")
            print(f"ramp_lol = {events}")

    # COMPOSITION AGAINST REAL CONVERSIONS
    misses, offset = composition_check(composition, done["composition check"], stage_s)
    print(f"composition_misses = {misses}")
    print(f"composition_edge_offset_ps = {offset:.3f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    run_in_background()
    try:
        main()
    except (BenchError, ConverterError, measure.MeasureError, ZoneError, DividerError, NetlistError, OscillatorError, SensitivityError, NoiseError, LoopError, SpurError, ScenarioError,
            RuntimeError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
