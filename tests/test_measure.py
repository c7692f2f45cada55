import math

import pytest

from adpll import measure

PERIOD = 1 / 5.55e9


def clock_edges(count, period=PERIOD, start=1e-9, phase=lambda index: 0.0):
    return [start + index * period + phase(index) for index in range(count)]


# PHASE ERROR

def test_constant_phase_offset_gives_zero_rms():
    edges = clock_edges(700, phase=lambda index: 30e-12)
    assert measure.phase_error_rms(edges, 5.55e9, edges[0], edges[-1]) == pytest.approx(0, abs=1e-18)


def test_sinusoidal_phase_gives_amplitude_over_root_two():
    amplitude = 4e-12
    edges = clock_edges(2220, phase=lambda index: amplitude * math.sin(2 * math.pi * index / 111))
    rms = measure.phase_error_rms(edges, 5.55e9, edges[0], edges[-1])
    assert rms == pytest.approx(amplitude / math.sqrt(2), rel=1e-3)


def test_frequency_error_gives_ramp_rms():
    count = 711
    step = 0.01e-12
    edges = clock_edges(count, period=PERIOD + step)
    rms = measure.phase_error_rms(edges, 5.55e9, edges[0], edges[-1])
    assert rms == pytest.approx(step * math.sqrt((count**2 - 1) / 12), rel=1e-6)


def test_phase_error_window_selects_edges():
    edges = clock_edges(100, phase=lambda index: 50e-12 if index < 50 else 0.0)
    late = measure.phase_error_rms(edges, 5.55e9, edges[50], edges[-1])
    both = measure.phase_error_rms(edges, 5.55e9, edges[0], edges[-1])
    assert late == pytest.approx(0, abs=1e-18)
    assert both == pytest.approx(25e-12, rel=1e-6)


def test_missed_edge_shows_as_phase_step():
    edges = clock_edges(400)
    del edges[200]
    assert measure.phase_error_rms(edges, 5.55e9, edges[0], edges[-1]) > 0.4 * PERIOD


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_error_rms(clock_edges(5), 5.55e9, 0, 1e-9)


def test_edges_that_stop_early_fail():
    edges = clock_edges(400)
    with pytest.raises(measure.MeasureError):
        measure.phase_error_rms(edges[:200], 5.55e9, edges[0], edges[-1])


# CROSSINGS

def test_crossings_pick_the_asked_edge():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 0, 1, 1, 1, 0, 0]
    assert measure.crossings(times, values, 0.5, rising=True) == [1.5]
    assert measure.crossings(times, values, 0.5, rising=False) == [4.5]


def test_bus_value_is_lsb_first():
    times = [0, 1]
    waves = {"b0": (times, [0.7, 0.7]), "b1": (times, [0, 0]), "b2": (times, [0.7, 0.7])}
    assert measure.bus_value(waves, ["b0", "b1", "b2"], 0.5, 0.35) == 5
    assert measure.bus_value(waves, ["b2", "b1", "b0"], 0.5, 0.35) == 5
    waves["b0"] = (times, [0, 0])
    assert measure.bus_value(waves, ["b0", "b1", "b2"], 0.5, 0.35) == 4
    assert measure.bus_value(waves, ["b2", "b1", "b0"], 0.5, 0.35) == 1


# DIVIDER COUNTS

def divided(moduli, drop=None):
    clocks = clock_edges(sum(moduli) + 40)
    fb = [clocks[0]]
    position = 0
    for index, modulus in enumerate(moduli):
        position += modulus - 1 if index == drop else modulus
        fb.append(clocks[position])
    return fb, clocks


def test_counts_match_commanded_moduli():
    moduli = [22, 23, 21, 24, 22, 20, 23, 22, 25, 21]
    fb, clocks = divided(moduli)
    assert measure.count_errors(fb, clocks, moduli) == 0


def test_one_dropped_modulus_is_caught():
    moduli = [22, 23, 21, 24, 22, 20, 23, 22, 25, 21]
    fb, clocks = divided(moduli, drop=4)
    assert measure.count_errors(fb, clocks, moduli) == 1


def test_counts_need_enough_fb_edges():
    with pytest.raises(measure.MeasureError):
        measure.count_errors([0.0, 1.0], [0.5], [22, 22])


# CORRECTION SIGN

def test_late_fb_needs_higher_code():
    assert measure.correction_sign([40, 30, 12, -2], [131, 133, 132, 129], 128) == 1
    assert measure.correction_sign([40, 30, 12, -2], [125, 123, 124, 129], 128) == -1


def test_early_fb_needs_lower_code():
    assert measure.correction_sign([-40, -30, -12, 2], [125, 123, 124, 129], 128) == 1
    assert measure.correction_sign([-40, -30, -12, 2], [131, 133, 132, 129], 128) == -1


def test_unmoved_code_is_wrong_sign():
    assert measure.correction_sign([40, 30], [128, 128], 128) == -1


def test_no_preset_error_fails():
    with pytest.raises(measure.MeasureError):
        measure.correction_sign([0, 1], [128, 128], 128)


# WAVEFORM FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.0 0.1 0.0 0.7\n 1e-12 0.2 1e-12 0.6\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert waves["a"] == ([0.0, 1e-12], [0.1, 0.2])
    assert waves["b"][1] == [0.7, 0.6]


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


@pytest.mark.parametrize("text", [" 0.0 0.1 0.0\n 1e-12 0.2 1e-12 0.6\n",
                                  " 0.0 nan 0.0 0.7\n 1e-12 0.2 1e-12 0.6\n",
                                  " 0.0 0.1 0.0 x\n 1e-12 0.2 1e-12 0.6\n",
                                  " 1e-12 0.1 1e-12 0.7\n 0 0.2 0 0.6\n",
                                  ""])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


# PHASE RESPONSE

def test_phase_response_scales_readings_and_finds_fb():
    readings = [(10e-9, 128, 44, 12), (14e-9, 130, 44, -3)]
    fb_edges = [10.33e-9, 14.2e-9, 18.3e-9]
    response = measure.phase_response(readings, fb_edges, 300e-12, 2.6e-12)
    assert response[0] == (10e-9, pytest.approx(31.2e-12), pytest.approx(30e-12))
    assert response[1] == (14e-9, pytest.approx(-7.8e-12), pytest.approx(-100e-12))


def test_phase_response_needs_fb_near_each_window():
    with pytest.raises(measure.MeasureError):
        measure.phase_response([(10e-9, 128, 44, 1)], [20e-9], 300e-12, 2.6e-12)
    with pytest.raises(measure.MeasureError):
        measure.phase_response([], [10e-9], 300e-12, 2.6e-12)
    with pytest.raises(measure.MeasureError):
        measure.phase_response([(10e-9, 128, 44, 1)], [10.3e-9], 300e-12, 0.0)


def test_correction_sign_against_a_fractional_preset():
    # a code of 128 is below a preset of 128.3, so it does not oppose a late FB
    assert measure.correction_sign([12, 8, 3], [131, 130, 129], 128.3, 2) == 1
    assert measure.correction_sign([12, 8, 3], [131, 128, 129], 128.3, 2) == -1
    # inside the deadband the code is not judged
    assert measure.correction_sign([12, 8, 1], [131, 130, 128], 128.3, 2) == 1
