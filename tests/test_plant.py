import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from adpll.model import harness, plant  # noqa: E402
from adpll.model.harness import check_scenario, run_scenario  # noqa: E402

EDGES = plant.uniform_zone_edges(10.0)


# CONVERTER WORD

def test_word_known_window():
    # 300 ps at 10 ps a stage is 30 stages: one period of 26, position 4, no fine step.
    word = plant.converter_word(300.0, 10.0, EDGES)
    assert (word["sign"], word["ovf"], word["cnt"], word["code"], word["zone"]) == (0, 0, 1, 120, 16)


def test_word_fb_first_is_negative():
    assert plant.converter_word(-47.5, 10.0, EDGES)["code"] == -19
    assert plant.converter_word(47.5, 10.0, EDGES)["code"] == 19


def test_word_follows_zone_edges():
    # Zone 1 widened to 3.5 ps at the expense of zone 2.
    stretched = EDGES[:2] + [6.0] + EDGES[3:]
    assert plant.converter_word(4.0, 10.0, EDGES)["zone"] == 1
    assert plant.converter_word(5.5, 10.0, stretched)["zone"] == 1
    assert plant.converter_word(5.5, 10.0, EDGES)["zone"] == 2


@pytest.mark.parametrize("edges", [EDGES[:51], EDGES[:10] + [EDGES[12]] + EDGES[11:12] + EDGES[12:51],
                                   [edge + 200.0 for edge in EDGES]])
def test_word_rejects_garbled_edges(edges):
    with pytest.raises(ValueError):
        plant.converter_word(100.0, 10.0, edges)


def test_word_rejects_nan_window():
    with pytest.raises(ValueError):
        plant.converter_word(float("nan"), 10.0, EDGES)


def test_words_decode_in_rtl(tmp_path):
    windows = [0.0, 3.0, 47.5, 129.9, 131.0, 259.0, 261.0, 300.0, 1234.5, -47.5, -300.0, 1999.0]
    words = [plant.converter_word(window, 10.0, EDGES) for window in windows]
    lines = ["module tb_words;", "  logic s, o; logic [4:0] c; logic [12:0] p; logic [2:0] f;",
             "  logic signed [12:0] code; logic [5:0] zone; logic saturated;",
             "  tdc_decode d (.sign(s), .ovf(o), .cnt(c), .ph(p), .fl(f), .code(code), .zone(zone),"
             " .saturated(saturated));", "  initial begin"]
    for word in words:
        lines.append(f"    s = {word['sign']}; o = {word['ovf']}; c = {word['cnt']}; p = {word['ph']}; f = {word['fl']};"
                     " #1 $display(\"%0d %0d\", code, zone);")
    lines += ["  end", "endmodule"]
    bench = tmp_path / "tb_words.sv"
    bench.write_text("\n".join(lines) + "\n")
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "w.vvp"), str(bench), str(ROOT / "rtl" / "tdc_decode.sv")],
                   check=True, capture_output=True)
    output = subprocess.run([shutil.which("vvp"), "-n", str(tmp_path / "w.vvp")], check=True, capture_output=True,
                            text=True).stdout.split("\n")
    decoded = [tuple(map(int, line.split())) for line in output if line.strip()]
    assert decoded == [(word["code"], word["zone"]) for word in words]


# OSCILLATOR AND DIVIDER

def constant(hz):
    return lambda band, fine, temp_c: hz


def run_open(test_plant, p_values, cycles):
    windows = []
    for n in range(cycles):
        test_plant.begin_cycle(0, 0)
        windows.append(test_plant.window_ps())
        test_plant.end_cycle(p_values[n % len(p_values)])
    return windows


def test_divider_period_and_load_edge():
    # 5.5 GHz and modulus 22 give FB exactly every REF period, 40 ps late.
    test_plant = plant.Plant(frequency=constant(5.5e9), n_ratio=22.0, divider_delay_ps=40.0)
    windows = run_open(test_plant, [6], 6)
    assert windows[1:] == pytest.approx([40.0] * 5, abs=1e-6)

    # Modulus 23 from the first fall: every FB edge after it comes one period (181.8 ps) later.
    test_plant = plant.Plant(frequency=constant(5.5e9), n_ratio=22.0, divider_delay_ps=40.0)
    windows = run_open(test_plant, [7], 4)
    assert windows[2] - windows[1] == pytest.approx(1e12 / 5.5e9, abs=1e-6)


def test_phase_error_follows_frequency_error():
    fast = plant.Plant(frequency=constant(5.5e9 * 1.001), n_ratio=22.0)
    run_open(fast, [6], 10)
    exact = plant.Plant(frequency=constant(5.5e9), n_ratio=22.0)
    run_open(exact, [6], 10)
    assert exact.phase_error_ps() == pytest.approx(0.0, abs=1e-9)
    # 0.1% fast gains 4 ps a cycle.
    assert fast.phase_error_ps() == pytest.approx(40.0, rel=1e-3)


def pin_edges(test_plant, p_values, cycles):
    """FB pin edges of each call, after begin_cycle and after end_cycle."""
    calls = []
    for n in range(cycles):
        test_plant.begin_cycle(0, 0)
        calls.append(test_plant.fb_pin_edges())
        test_plant.end_cycle(p_values[n % len(p_values)])
        calls.append(test_plant.fb_pin_edges())
    return calls


def test_fb_pin_edges_of_a_known_period():
    # 7.0968 GHz and modulus 22 give FB every 3,100 ps, one or two edges a REF cycle.
    test_plant = plant.Plant(frequency=constant(22 / 3100e-12), n_ratio=22.0, divider_delay_ps=40.0)
    edges = [edge for call in pin_edges(test_plant, [6], 40) for edge in call]
    assert len(edges) == 51
    assert np.diff(edges) == pytest.approx([3100.0] * 50, abs=1e-6)
    assert edges[0] == pytest.approx(3140.0, abs=1e-6)


def test_fb_pin_edges_near_the_fall_come_before_it():
    # FB 3 ps after each falling REF edge, within the 5 ps aperture: the edge is handed over before the
    # fall, lands 1 ps to either side of it, and still loads the P launched at that fall.
    sides = set()
    for seed in range(1, 9):
        test_plant = plant.Plant(frequency=constant(5.5e9), n_ratio=22.0, divider_delay_ps=40.0, seed=seed,
                                 start_phase=-11.2035)
        calls = pin_edges(test_plant, [6], 4)
        for cycle in range(4):
            fall = cycle * 4000.0 + 2000.0
            assert len(calls[2 * cycle]) == 1 and abs(calls[2 * cycle][0] - fall) == pytest.approx(1.0)
            sides.add(calls[2 * cycle][0] > fall)
    assert sides == {False, True}

    # P = 7 from the first fall makes the period after the edge at 2,003 ps 23 oscillator periods.
    test_plant = plant.Plant(frequency=constant(5.5e9), n_ratio=22.0, divider_delay_ps=40.0, start_phase=-11.2035)
    pin_edges(test_plant, [7, 6, 6], 3)
    assert test_plant.fb_times[0] == pytest.approx(2003.0, abs=1e-3)
    assert np.diff(test_plant.fb_times) == pytest.approx([4000.0 * 23 / 22, 4000.0], abs=1e-3)


def test_fb_pin_edges_outside_the_aperture_are_kept():
    test_plant = plant.Plant(frequency=constant(5.5e9), n_ratio=22.0, divider_delay_ps=40.0)
    edges = [edge for call in pin_edges(test_plant, [6], 5) for edge in call]
    assert edges == pytest.approx([4040.0, 8040.0, 12040.0, 16040.0], abs=1e-6)


@pytest.mark.parametrize("aperture", [-1.0, 41.0])
def test_plant_rejects_an_aperture_past_the_divider_delay(aperture):
    with pytest.raises(ValueError):
        plant.Plant(divider_delay_ps=40.0, aperture_ps=aperture)


def test_analytic_curve_near_channel():
    frequency = plant.analytic_frequency
    assert 5.3e9 < frequency(44, 128, 25.0) < 5.6e9
    assert 0.8e6 < frequency(44, 129, 25.0) - frequency(44, 128, 25.0) < 1.0e6
    assert 0.022 < frequency(45, 128, 25.0) / frequency(44, 128, 25.0) - 1 < 0.027
    assert frequency(44, 128, 105.0) < frequency(44, 128, -40.0)
    # A carry into bit 4 is shorter than its neighbours.
    step = [frequency(band + 1, 128, 25.0) - frequency(band, 128, 25.0) for band in (14, 15, 16)]
    assert step[1] < 0.95 * min(step[0], step[2])


def test_scaled_curve_temperature_coefficient():
    # 0.15% a degree slower over 60 C is 9% down, and the scale multiplies the whole curve.
    ratio = plant.scaled_frequency(44, 128, 85.0, temp_coefficient=-1.5e-3) / plant.analytic_frequency(44, 128, 25.0)
    assert ratio == pytest.approx(0.91, rel=1e-9)
    assert plant.scaled_frequency(44, 128, 25.0, scale=0.75) == pytest.approx(0.75 * plant.analytic_frequency(44, 128, 25.0))


def test_fine_bank_temperature_coefficient():
    # The coefficient does nothing at 25 C, and at -1.25e-3 a degree it shrinks the bank's span in
    # period to 0.9 of itself at 105 C.
    assert plant.analytic_frequency(44, 0, 25.0, fine_temp_coefficient=1e-3) == plant.analytic_frequency(44, 0, 25.0)

    def span_ps(temp_c, coefficient):
        return 1e12 / plant.analytic_frequency(44, 0, temp_c, temp_coefficient=0.0, fine_temp_coefficient=coefficient) \
            - 1e12 / plant.analytic_frequency(44, 255, temp_c, temp_coefficient=0.0, fine_temp_coefficient=coefficient)
    assert span_ps(105.0, -1.25e-3) == pytest.approx(0.9 * span_ps(25.0, 0.0), rel=1e-9)


# HARNESS

def test_scenario_checks():
    for bad in [{}, {"cycles": 0}, {"cycles": 10, "n_ratio": 30.0}, {"cycles": 10, "colour": 1},
                {"cycles": 10, "presets": {"TABLE52": 1}}, {"cycles": 10, "pins": [(3, "ref_clk", 1)]}]:
        with pytest.raises((ValueError, TypeError)):
            check_scenario(bad)


def test_harness_holds_preset_lock(tmp_path):
    presets = {"CTRL": 0x39, "BAND": 44, "FINE": 252, "TDC_GAIN": 16900, "NORM": 4800, "PHASE_TARGET": 200}
    records = run_scenario({"cycles": 600, "n_ratio": 22.2, "presets": presets}, tmp_path)
    assert len(records["fine"]) == 600
    settled = records["phase_error"][400:]
    assert np.abs(settled).max() <= 3
    assert np.ptp(records["phase_ps"][400:]) < 10.0


def test_fb_schedule_known_delays():
    # Written at 3,000 ps: an edge at 3,540 ps waits 540 ps, and the next may start 400 ps after it.
    assert harness.fb_schedule([3540.2], 3000, 0) == ([540], 3940)
    assert harness.fb_schedule([4100.0, 5400.0], 3000, 0) == ([1100, 2400], 5800)


def test_fb_schedule_raises_past_edges_at_once():
    # Edges at 2,500 and 2,700 ps, learnt at 3,000 ps, still come before the REF fall at 4,000 ps.
    assert harness.fb_schedule([2500.0, 2700.0], 3000, 0) == ([1, 401], 3801)
    # The pulse before ends at 3,200 ps, so the next one waits for it.
    assert harness.fb_schedule([2900.0], 3000, 3200) == ([200], 3600)


@pytest.mark.parametrize("edges, free", [([float("nan")], 0), ([1900.0], 0), ([3500.0], 4100),
                                         ([3100.0, 3500.0, 3900.0], 0), ([36000.0], 0)])
def test_fb_schedule_rejects_garbled_edges(edges, free):
    # Not a number, an edge from before the REF rise at 2,000 ps, an edge pushed past the fall, three
    # edges for two slots, and a delay beyond 15 bits.
    with pytest.raises(ValueError):
        harness.fb_schedule(edges, 3000, free)


def test_gray_to_binary():
    values = np.arange(256)
    assert np.array_equal(harness.gray_to_binary(values ^ (values >> 1)), values)


def test_harness_counts_fb_edges(tmp_path):
    # Loop open at band 54, fine 128 and modulus 22: FB every 22 oscillator periods, about 3.09 ns.
    presets = {"CTRL": 0x38, "BAND": 54, "FINE": 128}
    records = run_scenario({"cycles": 300, "n_ratio": 22.0, "presets": presets}, tmp_path)
    period_ps = 22 / plant.analytic_frequency(54, 128, 25.0) * 1e12
    steps = np.diff(records["fb_count"][50:]) % 256
    assert set(steps) == {1, 2}
    assert abs(steps.sum() - 249 * 4000.0 / period_ps) <= 1.0


# ZONES SET BY WIDTH

def test_set_zone_edges_hands_the_rest_below():
    edges = plant.set_zone_edges(10.4, {5: 0.0, 20: 0.5})
    widths = np.diff(np.r_[edges, 13 * 10.4])
    assert widths[5] == 0.0 and widths[4] == pytest.approx(5.2)
    assert widths[20] == pytest.approx(0.5) and widths[19] == pytest.approx(2.6 + 2.1)
    assert widths.sum() == pytest.approx(13 * 10.4)


def test_set_zone_edges_run_of_empty_zones():
    widths = np.diff(np.r_[plant.set_zone_edges(10.4, {6: 0.0, 5: 0.0}), 13 * 10.4])
    assert widths[4] == pytest.approx(7.8) and widths[5] == 0.0 and widths[6] == 0.0


@pytest.mark.parametrize("widths", [{52: 0.0}, {3: -0.1}, {3: 2.7}])
def test_set_zone_edges_rejects_garbled(widths):
    with pytest.raises(ValueError):
        plant.set_zone_edges(10.4, widths)


def test_drifting_stage_widens_with_temperature():
    hot = np.diff(np.r_[plant.drifting_stage_edges(10.4, 5, 4e-3, 105.0), 13 * 10.4])
    even = np.diff(np.r_[plant.drifting_stage_edges(10.4, 5, 4e-3, 25.0), 13 * 10.4])
    assert np.allclose(even, 2.6)
    assert hot[20] / hot[0] == pytest.approx(1.32)


# PERIOD WINDOWS

def test_period_word_on_the_third_rise_after_mode_rises():
    model = plant.Plant(stage_delay_ps=10.0)
    model.begin_cycle(47, 128)
    normal = model.reading(True, False)
    # MODE rose on the fall before: the rise opens the window and the word is still the one before
    assert model.reading(True, True) == normal
    period = model.reading(True, True)
    assert period["code"] == 1600
    # the rise after MODE fell reads an ordinary window again
    assert model.reading(True, False)["code"] != 1600


@pytest.mark.parametrize("kind, code, ovf", [("zero", 0, 0), ("saturated", None, 1)])
def test_period_word_that_never_comes(kind, code, ovf):
    model = plant.Plant(stage_delay_ps=10.0, period_word=kind)
    model.reading(True, True)
    word = model.reading(True, True)
    assert word["ovf"] == ovf
    if code is not None:
        assert word["code"] == code


def test_mode_falling_with_a_window_open_fails():
    model = plant.Plant(stage_delay_ps=10.0)
    model.reading(True, True)
    with pytest.raises(ValueError):
        model.reading(True, False)


def test_unknown_period_word_fails():
    with pytest.raises(ValueError):
        plant.Plant(period_word="late")
