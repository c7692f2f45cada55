import math
import os
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

PERIOD_PS = 4000.0


def write_log(path, cycles, extra="", saturated=()):
    lines = []
    for index in range(cycles):
        lines.append(f"P {2000 + index * PERIOD_PS:.3f} {6 + index % 2} {int(index in saturated)} {115 + index} 0")
        lines.append(f"C {4000 + index * PERIOD_PS:.3f} {122 + index} 45 {10 - index}")
    path.write_text("\n".join(lines) + "\n" + extra)


# LOGIC LOG

def test_log_is_read_with_launch_times(tmp_path):
    path = tmp_path / "logic.log"
    write_log(path, 4, saturated=(2,))
    cycles, launches, words = loop.read_log(path)
    assert cycles[1] == (pytest.approx(8e-9), 123, 45, 9)
    assert words[2] == (pytest.approx(10e-9), 117, 0)
    assert launches[0][0] == pytest.approx(0.0)
    assert [value for _time, value, _saturated in launches] == [6, 7, 6, 7]
    assert [saturated for _time, _value, saturated in launches] == [0, 0, 1, 0]


def test_restarted_train_is_accepted(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text("P 2000.0 6 0 90 0\nC 4000.0 122 45 0\nP 9000.0 6 0 90 0\nC 11000.0 122 45 0\nP 13000.0 6 0 90 0\n")
    cycles, launches, _words = loop.read_log(path)
    assert len(cycles) == 2 and len(launches) == 3


def test_edge_taken_twice_fails(tmp_path):
    path = tmp_path / "logic.log"
    write_log(path, 4, extra="C 16010.000 125 45 7\n")
    with pytest.raises(loop.BenchError):
        loop.read_log(path)


@pytest.mark.parametrize("extra", ["C 16000.0 125 45\n", "X 1 2 3 4\n", "C 16000.0 125 45 seven\n",
                                   "P 18000.0 7\n", "P 18000.0 7 2 90 0\n", "P 18000.0 7 0 90\n",
                                   "P 18000.0 7 0 x 0\n", "P 18000.0 7 0 90 2\n"])
def test_garbled_log_fails(tmp_path, extra):
    path = tmp_path / "logic.log"
    write_log(path, 3, extra=extra)
    with pytest.raises(loop.BenchError):
        loop.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.read_log(tmp_path / "logic.log")


# READINGS

def test_window_edge_is_two_rises_back():
    ref_edges = [2e-9 + index * 4e-9 for index in range(8)]
    # a cycle line logged on the fall after the rise at 18 ns shows the window of the rise at 10 ns
    assert loop.window_edge(ref_edges, 20e-9, 2) == pytest.approx(10e-9)
    assert loop.window_edge(ref_edges, 24e-9, 2) == pytest.approx(14e-9)
    assert loop.window_edge(ref_edges, 20e-9, 1) == pytest.approx(14e-9)
    with pytest.raises(loop.BenchError):
        loop.window_edge(ref_edges, 8e-9, 2)


def test_readings_start_at_the_first_window():
    ref_edges = [2e-9 + index * 4e-9 for index in range(12)]
    cycles = [(4e-9 + index * 4e-9, 120 + index, 44, index) for index in range(11)]
    lines = loop.readings(cycles, ref_edges, 14e-9, 41e-9)
    # the line at 24 ns is the first two rises after the window at 14 ns
    assert lines[0] == (pytest.approx(14e-9), 125, 44, 5)
    assert [line[3] for line in lines] == [5, 6, 7, 8, 9]
    with pytest.raises(loop.BenchError):
        loop.readings(cycles, ref_edges, 60e-9, 80e-9)


def test_held_errors_take_the_last_two_halves_in_order():
    lines = [(index * 4e-9, 128, 44, 0) for index in range(10)]
    lines += [(index * 4e-9, 128, 44, 4) for index in range(10, 26)]
    lines += [(index * 4e-9, 128, 44, -2) for index in range(26, 42)]
    assert loop.held_errors(lines) == (pytest.approx(4.0), pytest.approx(-2.0))
    lines[-16:], lines[-32:-16] = lines[-32:-16], lines[-16:]
    assert loop.held_errors(lines) == (pytest.approx(-2.0), pytest.approx(4.0))
    with pytest.raises(loop.BenchError):
        loop.held_errors(lines[:31])


def test_saturated_readings_count_windows_after_release():
    # launch lines at REF rise minus half a period; the rise at m shows the window of rise m - 1
    launches = [(2e-9 + index * 4e-9 - 2e-9, 6, int(index in (1, 3, 4))) for index in range(8)]
    assert loop.saturated_readings(launches, 10e-9, 30e-9) == 2
    assert loop.saturated_readings(launches, 2e-9, 30e-9) == 3
    assert loop.saturated_readings(launches, 18e-9, 30e-9) == 0
    with pytest.raises(loop.BenchError):
        loop.saturated_readings(launches, 60e-9, 80e-9)


# PERIOD WINDOW

def period_log(arrival=3, before=(1, 3, 2, 2), after=(2, 4, -1, 1)):
    """Words and readings of a run whose MODE is high at the rises at 26 and 30 ns."""
    words = []
    for index in range(14):
        rise = 2e-9 + index * 4e-9
        mode = int(index in (6, 7))
        code = 1680 if index == 5 + arrival else 110
        words.append((rise, code, mode))
    lines = [(2e-9 + (2 + index) * 4e-9, 128, 44, error) for index, error in enumerate(before)]
    lines += [(2e-9 + (8 + index) * 4e-9, 128, 44, error) for index, error in enumerate(after)]
    return words, lines


def test_period_window_arrival_code_and_errors():
    words, lines = period_log()
    arrival, code, before, after, excursion = loop.period_window(words, lines)
    assert (arrival, code) == (3, 1680)
    assert before == pytest.approx(2.0)
    assert after == pytest.approx(1.5)
    # the farthest reading after the window is -1, 3 below the mean before, against 4, 2 above it
    assert excursion == pytest.approx(-3.0)
    _, _, _, _, excursion = loop.period_window(*period_log(after=(2, -1, 6, 1)))
    assert excursion == pytest.approx(4.0)


def test_period_window_one_rise_late_is_seen():
    arrival, _code, *_ = loop.period_window(*period_log(arrival=4))
    assert arrival == 4


@pytest.mark.parametrize("change", ["no_mode", "no_period", "few_after", "few_before"])
def test_period_window_without_a_window_fails(change):
    words, lines = period_log()
    if change == "no_mode":
        words = [(rise, code, 0) for rise, code, _mode in words]
    elif change == "no_period":
        words = [(rise, 110, mode) for rise, _code, mode in words]
    elif change == "few_after":
        lines = lines[:6]
    else:
        lines = lines[2:]
    with pytest.raises(loop.BenchError):
        loop.period_window(words, lines)


# RUN LENGTH

def test_eleven_cycles_are_too_few_for_the_count():
    # the eleventh FB edge of the count falls after the end of an 11-cycle run
    with pytest.raises(loop.BenchError):
        loop.main(11)


# PLAN

def test_plan_puts_fb_the_preset_error_after_the_first_window():
    fb_period = 3.964e-9
    fb_edges = [7.1e-9 + index * fb_period for index in range(3)]
    ref_delay = 25e-12
    ref_start, release = loop.plan_release(fb_edges, fb_period, 18e-9, ref_delay)
    assert ref_start >= 18e-9
    assert release == pytest.approx(ref_start - loop.RELEASE_LEAD)
    window = ref_start + ref_delay + loop.REF_PERIOD
    later = [edge for edge in (fb_edges[-1] + k * fb_period for k in range(10)) if edge > window]
    assert (later[0] - window) * 1e12 == pytest.approx(loop.TARGET_PS + loop.PRESET_ERROR_PS, abs=1e-6)
    assert ref_start - 18e-9 < fb_period


def test_plan_moves_fb_by_the_converter_offset():
    fb_period = 3.964e-9
    fb_edges = [7.1e-9 + index * fb_period for index in range(3)]
    ref_delay = 25e-12
    ref_start, _release = loop.plan_release(fb_edges, fb_period, 18e-9, ref_delay, -35.0)
    window = ref_start + ref_delay + loop.REF_PERIOD
    later = [edge for edge in (fb_edges[-1] + k * fb_period for k in range(10)) if edge > window]
    # a converter that reads 35 ps short needs FB 35 ps later for the same reading
    assert (later[0] - window) * 1e12 == pytest.approx(loop.TARGET_PS + loop.PRESET_ERROR_PS + 35.0, abs=1e-6)


def test_plan_needs_a_period():
    with pytest.raises(loop.BenchError):
        loop.plan_release([], 4e-9, 18e-9, 0)
    with pytest.raises(loop.BenchError):
        loop.plan_release([1e-9], 0.0, 18e-9, 0)


def test_written_plan_reads_the_hold(tmp_path):
    vdd = 0.7
    period = 1 / 5.5e9
    fb_period = loop.N_HELD * period
    rows = []
    step = 2e-12
    for index in range(int(loop.HOLD_STOP / step)):
        time = index * step
        clock = vdd if (time % period) < period / 2 else 0.0
        fb = vdd if (time - 1e-9) % fb_period < 150e-12 and time > 1e-9 else 0.0
        ref_phase = time - loop.REF_START - 20e-12
        ref = vdd if ref_phase > 0 and ref_phase % loop.REF_PERIOD < loop.REF_PERIOD / 2 else 0.0
        rows.append(f"{time:.6e} {clock} {time:.6e} {fb} {time:.6e} {ref}\n")
    (tmp_path / "hold.txt").write_text("".join(rows))
    plan = loop.write_plan(tmp_path, vdd, -35.0)
    assert plan["open_loop_hz"] == pytest.approx(5.5e9, rel=1e-3)
    assert plan["fb_period"] == pytest.approx(fb_period, rel=1e-3)
    assert plan["ref_delay"] == pytest.approx(20e-12, abs=3e-12)
    assert plan["converter_offset_ps"] == -35.0
    text = (tmp_path / "plan.txt").read_text()
    assert text.startswith("*ng_script\n") and "@vref[pulse]" in text and "@vrst[pulse]" in text


def test_plan_fails_on_a_missing_hold(tmp_path):
    with pytest.raises(loop.measure.MeasureError):
        loop.write_plan(tmp_path, 0.7, 0.0)


# RAW FILE

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_last_point_by_name(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, ["time", "v(vbp)", "xdco.s1p"], [(0.0, 0.2, 0.7), (1e-9, 0.24, 0.1)])
    assert loop.read_raw_last(path) == {"time": 1e-9, "v(vbp)": 0.24, "xdco.s1p": 0.1}


def test_raw_file_that_is_short_or_missing_fails(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, ["time", "v(vbp)"], [(0.0, 0.2)], points=2)
    with pytest.raises(loop.BenchError):
        loop.read_raw_last(path)
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(loop.BenchError):
        loop.read_raw_last(path)
    with pytest.raises(loop.BenchError):
        loop.read_raw_last(tmp_path / "none.raw")


# CONVERTER WINDOW

def window_values(**changes):
    values = {"sign": 0.0, "ovf": 0.0, "cnt": 0.0, "ph": 1365.0, "fl": 3.0, "stage_ps": 10.39}
    values.update(changes)
    return values


def test_window_code_decodes_the_printed_word():
    assert loop.window_code(window_values()) == 102
    assert loop.window_code(window_values(cnt=1.0)) == 102 + 104
    assert loop.window_code(window_values(cnt=1.0, ph=5460.0)) == 110


@pytest.mark.parametrize("changes", [{"ph": 1365.5}, {"fl": 8.0}, {"cnt": math.nan}])
def test_garbled_window_word_fails(changes):
    with pytest.raises((loop.BenchError, loop.tdc.ConverterError)):
        loop.window_code(window_values(**changes))


def test_window_word_with_a_bit_missing_fails():
    values = window_values()
    del values["fl"]
    with pytest.raises(loop.BenchError):
        loop.window_code(values)


def test_window_deck_runs_with_its_own_numerics():
    deck = loop.deck_from("tdc_window.sp", {"window_ps": 300})
    assert re.search(r"(?m)^\.options method=trap klu$", deck)
    assert "minbreak" not in deck


# FINISHED RUN

def test_registers_and_logged_figures_of_a_finished_run(tmp_path):
    (tmp_path / "presets.txt").write_text("BAND 47\nFINE 174\nTDC_GAIN 17753\nPHASE_TARGET 924\nINTEGRAL -7592371\n")
    (tmp_path / "dco_b47_f128.log").write_text("Note: x\nfreq_hz = 5.5e+09\n")
    (tmp_path / "dco_b47_f192.log").write_text("freq_hz = 5.6e9\n")
    (tmp_path / "dco_settled_b47_f174.log").write_text("freq_hz = 5.56e9\nfreq_hz = 5.55e9\n")
    band, fine, fine_hz, fine_step, registers = loop.finished_presets(tmp_path)
    assert (band, fine, registers["INTEGRAL"]) == (47, 174, -7592371)
    assert fine_hz == pytest.approx(5.55e9)
    assert fine_step == pytest.approx(0.1e9 / 64)


@pytest.mark.parametrize("text", ["BAND 47\nFINE x\n", "BAND 47\n", "BAND 47 1\n"])
def test_garbled_presets_fail(tmp_path, text):
    (tmp_path / "presets.txt").write_text(text)
    with pytest.raises(loop.BenchError):
        loop.read_registers(tmp_path / "presets.txt")


def test_missing_figure_fails(tmp_path):
    (tmp_path / "deck.log").write_text("freq = 5e9\n")
    with pytest.raises(loop.BenchError):
        loop.logged_figure(tmp_path / "deck.log", "freq_hz")
    with pytest.raises(loop.BenchError):
        loop.logged_figure(tmp_path / "none.log", "freq_hz")


# COUNT AND SIGN

CLOCK_PS = 180.0


def divided_run(moduli, clock_ps=CLOCK_PS, launch_shift=0):
    """Clock and FB edges of a divider that counts moduli, with each P launched 2 ns before its FB edge.

    launch_shift moves every launch that many FB periods later against the edges.
    """
    clock_edges = [index * clock_ps * 1e-12 for index in range(sum(moduli) + 40)]
    fb_edges, position = [clock_edges[5]], 5
    for modulus in moduli:
        position += modulus
        fb_edges.append(clock_edges[position])
    launch_values = moduli[launch_shift:] + moduli[:launch_shift]
    launches = [(edge - 2e-9, modulus - 16, 0) for edge, modulus in zip(fb_edges, launch_values)]
    return SimpleNamespace(fb_edges=fb_edges, clock_edges=clock_edges, launches=launches,
                           first_fb=fb_edges[0])


MODULI = [22, 23, 22, 22, 23, 22, 23, 22, 22, 23]


def test_counts_of_commanded_moduli_have_no_error():
    assert loop.divider_count_errors(divided_run(MODULI)) == 0


def test_clock_at_twice_the_rate_fails_every_count():
    run = divided_run(MODULI)
    run.clock_edges = [edge / 2 for edge in run.clock_edges]
    run.clock_edges += [run.clock_edges[-1] + (index + 1) * CLOCK_PS * 0.5e-12 for index in range(len(run.clock_edges))]
    assert loop.divider_count_errors(run) == 10


def test_modulus_of_the_next_period_is_caught():
    # each period compared with the modulus launched for the period after it
    assert loop.divider_count_errors(divided_run(MODULI, launch_shift=1)) == 8


def test_count_starts_at_the_first_fb_after_release():
    run = divided_run([30] + MODULI)
    run.first_fb = run.fb_edges[1]
    assert loop.divider_count_errors(run) == 0


def test_count_without_launches_or_edges_fails():
    run = divided_run(MODULI)
    run.launches = []
    with pytest.raises(loop.BenchError):
        loop.divider_count_errors(run)
    run = divided_run(MODULI)
    run.fb_edges = run.fb_edges[:8]
    with pytest.raises(loop.measure.MeasureError):
        loop.divider_count_errors(run)


def sign_lines(errors, codes):
    return [(index * 4e-9, code, 44, error) for index, (error, code) in enumerate(zip(errors, codes))]


def test_late_fb_with_rising_code_has_the_right_sign():
    lines = sign_lines([12, 9, 6, 3, 1, 0, -1, 0, 0, 0], [175, 176, 176, 175, 174, 174, 173, 174, 174, 174])
    assert loop.first_correction_sign(lines, 173.6) == 1
    falling = sign_lines([12, 9, 6, 3], [172, 171, 171, 172])
    assert loop.first_correction_sign(falling, 173.6) == -1


def test_early_fb_needs_a_falling_code():
    lines = sign_lines([-12, -9, -6, -3], [172, 171, 171, 172])
    assert loop.first_correction_sign(lines, 173.6) == 1
    assert loop.first_correction_sign(sign_lines([-12, -9, -6], [175, 176, 176]), 173.6) == -1


def test_sign_reads_only_the_first_ten_readings():
    errors = [12] * 10 + [12]
    codes = [176] * 10 + [170]
    assert loop.first_correction_sign(sign_lines(errors, codes), 173.6) == 1


def test_sign_without_a_preset_error_fails():
    with pytest.raises(loop.measure.MeasureError):
        loop.first_correction_sign(sign_lines([1, 0, 0], [174, 174, 174]), 173.6)
    with pytest.raises(loop.measure.MeasureError):
        loop.first_correction_sign([], 173.6)


def locked_loop(readings=10):
    run = divided_run(MODULI)
    errors = [12, 9, 6, 3, 1, 0, -1, 0, 0, 0, 0, 0][:readings]
    run.lines = sign_lines(errors, [175] * readings)
    run.preset_fb_ps, run.open_loop_error = 31.5, 0.2
    return run


def test_locked_figures_from_ten_readings():
    figures = loop.locked_figures(locked_loop(), 173.6, 3.24)
    assert figures["count_errors"] == 0
    assert figures["correction_sign"] == 1
    assert figures["locked_preset_error_ps"] == pytest.approx(12 * 3.24)


def test_locked_run_with_nine_readings_fails():
    with pytest.raises(loop.BenchError):
        loop.locked_figures(locked_loop(9), 173.6, 3.24)


def test_locked_run_pauses_past_the_hold_and_tt_on_it():
    exact = loop.loop_deck(0.7, "logic.vvp", {"vbp": 0.25}, 60e-9)
    past = loop.loop_deck(0.7, "logic.vvp", {"vbp": 0.25}, 60e-9, exact_hold=False)
    assert "\nstop when time = 11.500n\n" in exact and "stop when time >" not in exact
    assert "\nstop when time > 11.500n\n" in past and "stop when time =" not in past


# CORNERS

def corner_environment(tmp_path, corner):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner, SIGNOFF_VDD="0.7")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environment.pop(name, None)
    return environment


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_corner_run_without_its_decks_fails_and_prints_nothing(tmp_path, corner):
    result = subprocess.run([sys.executable, str(Path(loop.__file__))], env=corner_environment(tmp_path, corner),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "loop bench failed" in result.stderr


@pytest.mark.parametrize("option", ["--part=period", "--reuse=build/signoff/loop45"])
def test_parts_of_the_settling_run_away_from_tt_fail(tmp_path, option):
    result = subprocess.run([sys.executable, str(Path(loop.__file__)), option],
                            env=corner_environment(tmp_path, "ss"), capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a reused run or the period run" in result.stderr


def test_behavioural_part_at_tt_fails(tmp_path):
    result = subprocess.run([sys.executable, str(Path(loop.__file__)), "--part=behavioural"],
                            env=corner_environment(tmp_path, "tt"), capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "on transistors" in result.stderr


# BEHAVIOURAL OSCILLATOR

def write_band_logs(folder, frequencies):
    for band, frequency in frequencies.items():
        (folder / f"dco_b{band}_f128.log").write_text(f"ngspice\nfreq_hz = {frequency:.6E}\n")


def test_band_ratio_is_one_band_step(tmp_path):
    write_band_logs(tmp_path, {10: 1.0e9, 12: 1.21e9, 20: 3.0e9})
    assert loop.band_ratio(tmp_path, 11) == pytest.approx(1.1)
    assert loop.band_ratio(tmp_path, 12) == pytest.approx(1.1)


@pytest.mark.parametrize("frequencies", [{10: 1.0e9}, {10: 1.0e9, 11: 0.9e9}, {}])
def test_band_ratio_without_two_rising_bands_fails(tmp_path, frequencies):
    write_band_logs(tmp_path, frequencies)
    with pytest.raises(loop.BenchError):
        loop.band_ratio(tmp_path, 10)


def test_band_ratio_from_a_log_without_its_figure_fails(tmp_path):
    write_band_logs(tmp_path, {10: 1.0e9})
    (tmp_path / "dco_b11_f128.log").write_text("ngspice\nError: timestep too small\n")
    with pytest.raises(loop.BenchError):
        loop.band_ratio(tmp_path, 10)


def test_oscillator_fit_follows_fine_and_band():
    fit = loop.OscillatorFit(58, 191, 5.5e9, 2e6, 1.04)
    assert fit.frequency(58, 191) == pytest.approx(5.5e9)
    assert fit.frequency(59, 193) == pytest.approx((5.5e9 + 4e6) * 1.04)


@pytest.mark.parametrize("values", [(0, 2e6, 1.04), (5.5e9, -2e6, 1.04), (5.5e9, 2e6, 0.98)])
def test_oscillator_fit_refuses_a_falling_or_empty_fit(values):
    with pytest.raises(loop.BenchError):
        loop.OscillatorFit(58, 191, *values)


def source_value(lines, name, voltages):
    """Value of a B-source expression, its node voltages taken from voltages."""
    line = next(line for line in lines if line.startswith(name + " "))
    expression = line.split(" = ", 1)[1]
    expression = re.sub(r"v\((\w+)\)", lambda match: repr(voltages[match[1]]), expression)
    return eval(expression, {"min": min, "max": max, "pow": pow, "tanh": math.tanh, "sin": math.sin, "pi": math.pi})


@pytest.mark.parametrize("band, fine", [(58, 191), (59, 0b10110101), (57, 12)])
def test_behavioural_frequency_reads_the_code_nets(band, fine):
    vdd = 0.665
    fit = loop.OscillatorFit(58, 191, 5.5e9, 2e6, 1.04)
    voltages = {f"band{bit}": vdd * (band >> bit & 1) for bit in range(6)}
    voltages.update({f"fine{bit}": vdd * (fine >> bit & 1) for bit in range(8)})
    gigahertz = source_value(loop.behavioural_oscillator(fit, vdd), "BOSC_FREQ", voltages)
    assert gigahertz * 1e9 == pytest.approx(fit.frequency(band, fine), rel=1e-9)


def test_behavioural_clock_rises_on_whole_cycles():
    lines = loop.behavioural_oscillator(loop.OscillatorFit(58, 191, 5.5e9, 2e6, 1.04), 0.7)
    assert source_value(lines, "BOSC_CLOCK", {"osc_phase": 3.0}) == pytest.approx(0.35)
    assert source_value(lines, "BOSC_CLOCK", {"osc_phase": 3.25}) > 0.69
    assert source_value(lines, "BOSC_CLOCK", {"osc_phase": 3.75}) < 0.01


# BEHAVIOURAL DIVIDER

def test_divider_clock_rises_a_quarter_cycle_around_each_rise():
    lines = loop.behavioural_divider(0.7, 20e-12)
    assert source_value(lines, "BDIV_PHASE", {"osc_phase": 10.0, "osc_freq": 5.0}) == pytest.approx(9.9)
    clock = [source_value(lines, "BDIV_CLOCK", {"div_fbphase": 3.005 + step / 100}) for step in range(100)]
    rises = [step for step in range(1, 100) if clock[step - 1] < 0.35 <= clock[step]]
    assert rises == [25, 75]
    assert source_value(lines, "BDIV_HIGH", {"div_fbphase": 3.75}) < 0.01
    assert source_value(lines, "BDIV_HIGH", {"div_fbphase": 3.25}) > 0.69


def test_fb_follows_the_delayed_phase_only_through_the_gate():
    lines = loop.behavioural_divider(0.7, 20e-12)
    fb = {(gate, hold, phase): source_value(lines, "BDIV_FB", {"div_gate": gate, "div_hold": hold, "div_fbphase": phase})
          for gate in (0, 1) for hold in (0, 1) for phase in (3.0, 3.25, 3.75)}
    assert fb[(1, 0, 3.0)] == pytest.approx(0.35)
    assert fb[(0, 0, 3.25)] == 0 and fb[(0, 1, 3.75)] == pytest.approx(0.7)
    assert fb[(1, 1, 3.25)] == pytest.approx(0.7)


DIVIDER_BENCH = """`timescale 1ps/1fs
module divider_bench;
  reg clock = 0, high = 0;
  reg [3:0] p = 4'd6;
  wire [1:0] out;
  integer index = 0;
  loop_divider dut (.div_in({clock, high}), .p(p), .div_out(out));
  always @(posedge out[1]) $display("G %0d %0d", index, high);
  initial begin
    repeat (150) begin
      high = 0; #10 clock = 1; #10 clock = 0; index = index + 1;
      high = 1; #10 clock = 1; #10 clock = 0; index = index + 1;
      if (index == 140) p = 4'd7;
    end
    $finish;
  end
endmodule
"""


def test_divider_counts_the_modulus_it_took_at_the_period_start(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus is not installed"
    (tmp_path / "bench.sv").write_text(DIVIDER_BENCH)
    source = Path(loop.__file__).resolve().parent / "behavioural" / "loop_divider.sv"
    subprocess.run([iverilog, "-g2012", "-s", "divider_bench", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.sv"),
                    str(source)], check=True)
    output = subprocess.run([vvp, "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True).stdout
    gates = [tuple(map(int, line.split()[1:])) for line in output.splitlines() if line.startswith("G ")]
    starts = [index for index, high in gates if high == 0]
    falls = [index for index, high in gates if high == 1]
    # every count starts on the edge before a rise, and the gate opens again for the fall a cycle and a half later
    assert len(starts) >= 5 and all(index % 2 == 0 for index in starts)
    assert [fall - start for start, fall in zip(starts, falls)] == [3] * len(falls)
    spacings = [later - earlier for earlier, later in zip(starts, starts[1:])]
    # P moves to 7 within the period that starts at index 132 and sets only the next one
    assert spacings == [44] * (spacings.index(46)) + [46] * (len(spacings) - spacings.index(46))
    assert starts[spacings.index(46)] > 140


# BEHAVIOURAL LOOP DECK

def behavioural_deck():
    deck = loop.loop_deck(0.7, "loop_behavioural.vvp", {"vbp": 0.25}, 60e-9)
    return loop.behavioural_loop_deck(deck, loop.OscillatorFit(58, 191, 5.5e9, 2e6, 1.04), 0.7, 20e-12)


def test_behavioural_deck_has_no_transistor_oscillator_or_divider():
    deck = behavioural_deck()
    assert not re.search(r"(?m)^(XDCO|XCLKBUF|XMMD) ", deck)
    assert "XTDC " in deck and "XBIAS " in deck and ".include spice/tdc.sp" in deck
    assert ".include spice/dco.sp" not in deck and ".include spice/mmd.sp" not in deck
    logic = next(line for line in deck.splitlines() if line.startswith("ALOGIC "))
    inputs, outputs = logic.split("] [")
    assert inputs.startswith("ALOGIC [d_fb ") and inputs.endswith(" d_ref d_div_clock d_div_high")
    assert outputs.startswith("q_perr15 ") and outputs.endswith(" q_band0 q_div_gate q_div_hold] logic")
    assert "BDIV_FB fb 0 V" in deck and "BOSC_CLOCK clkout 0 V" in deck
    assert not re.search(r"(?m)^CW\d+ (divclk|outp|outn) ", deck)


def test_behavioural_deck_from_a_deck_without_the_divider_fails():
    deck = loop.loop_deck(0.7, "loop_behavioural.vvp", {"vbp": 0.25}, 60e-9)
    deck = re.sub(r"(?m)^XMMD .*\n", "", deck)
    with pytest.raises(loop.BenchError):
        loop.behavioural_loop_deck(deck, loop.OscillatorFit(58, 191, 5.5e9, 2e6, 1.04), 0.7, 20e-12)


def test_behavioural_state_drops_replaced_and_driven_nodes():
    state = {"xdco.n1": 0.1, "xclkbuf.a": 0.2, "xmmd.q": 0.3, "outp": 0.4, "clkout": 0.5, "fb": 0.6, "div_gate": 1,
             "osc_phase": 12.5, "xtdc.fb_in": 0.7, "vbt": 0.3, "fine0": 0.7}
    assert loop.behavioural_state(state) == {"osc_phase": 12.5, "xtdc.fb_in": 0.7, "vbt": 0.3, "fine0": 0.7}
