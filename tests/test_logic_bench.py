import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from adpll import logic_checks as checks  # noqa: E402
from adpll.model import plant  # noqa: E402
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reset)


# RECORD FIGURES

def records_with(**columns):
    return {name: np.asarray(values, dtype=float) for name, values in columns.items()}


def test_first_cycle_and_edges():
    records = records_with(lock=[0, 0, 1, 1, 0, 1, 1])
    assert checks.first_cycle(records, "lock") == 2
    assert checks.first_cycle(records, "lock", 4) == 5
    assert checks.rising_edges(records, "lock") == 2
    assert checks.first_cycle(records_with(lock=[0, 0, 0]), "lock") is None


def test_rms_phase_of_a_sine():
    # A 2 ps sine has an rms of 2 / sqrt(2), whatever its offset.
    phase = 100.0 + 2.0 * np.sin(2 * np.pi * np.arange(400) / 40)
    assert checks.rms_phase_ps(records_with(phase_ps=phase), 0, 400) == pytest.approx(math.sqrt(2.0), rel=1e-3)


def test_phase_drift_sign():
    ramp = records_with(phase_ps=np.arange(100) * 0.5)
    assert checks.phase_drift_ps(ramp, 0, 100) == pytest.approx(37.5)
    assert checks.phase_drift_ps(records_with(phase_ps=-np.arange(100) * 0.5), 0, 100) == pytest.approx(-37.5)


def test_worst_difference_either_order():
    assert checks.worst_difference([1.0, 5.0, 2.0], [1.0, 2.0, 2.5]) == 3.0
    assert checks.worst_difference([1.0, 2.0, 2.5], [1.0, 5.0, 2.0]) == 3.0


@pytest.mark.parametrize("measured,expected", [([1.0, 2.0], [1.0]), ([], []), ([1.0, float("nan")], [1.0, 2.0])])
def test_worst_difference_rejects_garbled(measured, expected):
    with pytest.raises(ValueError):
        checks.worst_difference(measured, expected)


def test_missing_or_garbled_columns():
    with pytest.raises(KeyError):
        checks.first_cycle({}, "lock")
    with pytest.raises(ValueError):
        checks.rms_phase_ps(records_with(phase_ps=[1.0, float("nan"), 2.0]), 0, 3)
    with pytest.raises(ValueError):
        checks.rms_phase_ps(records_with(phase_ps=[1.0, 2.0, 3.0]), 2, 9)


def test_period_reads_and_hold():
    records = records_with(track_phase=[0, 1, 2, 3, 4, 0, 0, 4, 0], integral=[1, 2, 3, 3, 3, 4, 5, 5, 6])
    assert checks.period_reads(records) == [4, 7]
    assert checks.held_around(records, "integral", 3)
    assert not checks.held_around(records, "integral", 7)
    with pytest.raises(ValueError):
        checks.held_around(records, "integral", 8)
    with pytest.raises(KeyError):
        checks.period_reads(records_with(integral=[1, 2]))


def test_period_code_known_answer():
    # 4 ns over a quarter of 10 ps, and 6% fewer codes with the stage 6% slower at 85 C
    assert checks.period_code(10.0, 25.0, 1e-3) == pytest.approx(1600.0)
    assert checks.period_code(10.0, 85.0, 1e-3) == pytest.approx(1600.0 / 1.06)
    with pytest.raises(ValueError):
        checks.period_code(-10.0, 25.0, 1e-3)


def test_true_gain_known_answer():
    # 10 ps a stage is 2.5 ps a fine LSB, so 4 ns holds 1600 of them, 80 a period at N = 20.
    assert checks.true_gain(10.0, 20.0) == pytest.approx(80.0)
    assert checks.true_gain(10.0 * 1.05, 20.0) == pytest.approx(80.0 / 1.05)


def test_true_steps_of_a_linear_curve():
    # 1 MHz a code and 150 MHz a band give 150 codes both ways.
    def linear(band, fine, temp_c):
        return 5e9 + 150e6 * band + 1e6 * fine
    up, down = checks.true_steps(linear, 10, count=2)
    assert up == pytest.approx([150.0, 150.0], abs=1e-6)
    assert down == pytest.approx([150.0, 150.0], abs=1e-6)
    assert checks.true_fine_step(linear, 10) == pytest.approx(1e6)


def test_wake_error_in_ui():
    window = np.full(200, 300.0)
    window[120:] = 300.0 + 9.5 * 1e12 / (22.0 * 250e6)
    window[121] = np.nan
    error = checks.wake_error_ui(records_with(window_ps=window), 100, 120, 22.0)
    assert error == pytest.approx(9.5)


# IN-LOCK BAND STEPS

def linear_band(band, fine, temp_c):
    # 150 fine codes a band, so every step is 150 codes both ways.
    return 5e9 + 150e6 * band + 1e6 * fine


def step_records(bands, integrals, states=None):
    count = len(bands)
    return records_with(band=bands, integral=integrals, temp_c=[25.0] * count,
                        state=states if states is not None else [11] * count)


def test_in_lock_steps_only_in_the_locked_state():
    records = step_records([40, 40, 41, 41, 43, 43, 42], [0.0] * 7, states=[11, 11, 11, 14, 14, 11, 11])
    assert checks.in_lock_steps(records, 11) == [2, 6]
    assert checks.in_lock_steps(records, 14) == [4]


def test_in_lock_steps_rejects_garbled_records():
    with pytest.raises(KeyError):
        checks.in_lock_steps(records_with(band=[1, 2]), 11)
    with pytest.raises(ValueError):
        checks.in_lock_steps(records_with(band=[1, 2, 2], state=[11, 11]), 11)


def test_band_step_landing_known_answers():
    # Up: the integral drops by the step used. Exact, half and doubled steps read 0, -75 and +150.
    for used, expected in ((150.0, 0.0), (75.0, -75.0), (300.0, 150.0)):
        records = step_records([40, 40, 41, 41], [30.0, 30.0, 30.0 - used, 30.0 - used])
        assert checks.band_step_landing(records, 2, linear_band) == pytest.approx(expected, abs=1e-6)
    # Down: the integral rises by the step used.
    records = step_records([41, 41, 40, 40], [-30.0, -30.0, 90.0, 90.0])
    assert checks.band_step_landing(records, 2, linear_band) == pytest.approx(-30.0, abs=1e-6)


def test_band_step_landing_reads_a_swapped_sign():
    # A band step up whose integral rose by the step lands two steps off.
    records = step_records([40, 40, 41, 41], [0.0, 0.0, 150.0, 150.0])
    assert checks.band_step_landing(records, 2, linear_band) == pytest.approx(-300.0, abs=1e-6)


@pytest.mark.parametrize("bands,integrals,cycle", [
    ([40, 40, 40, 40], [0.0, 0.0, -150.0, -150.0], 2),    # no band step there
    ([40, 40, 42, 42], [0.0, 0.0, -300.0, -300.0], 2),    # two bands at once
    ([40, 40, 41, 41], [0.0, float("nan"), -150.0, -150.0], 2),
    ([40, 41, 41, 41], [0.0, -150.0, -150.0, -150.0], 0),
])
def test_band_step_landing_rejects_garbled_input(bands, integrals, cycle):
    with pytest.raises(ValueError):
        checks.band_step_landing(step_records(bands, integrals), cycle, linear_band)


def test_zone_inl_of_one_wide_zone():
    # Zone 0 twice as wide (5 ps) and the rest squeezed. Its centre reads half an LSB early, and zone 1
    # reads early by its own centre at (5 + 2.45 / 2) ps against 1.5 LSB of 2.5 ps.
    stage = 10.0
    edges = [0.0] + [5.0 + (130.0 - 5.0) * k / 51 for k in range(51)]
    inl = plant.zone_inl(edges, stage)
    assert abs(sum(inl)) < 1e-9
    assert inl[0] - inl[1] == pytest.approx((0.5 - 1.0) - (1.5 - (5.0 + 125.0 / 51 / 2) / 2.5), abs=1e-9)
    assert inl[0] > inl[1]


# FILL TABLE ON AN ARC

_logic_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(_logic_spec)
_logic_spec.loader.exec_module(logic_bench)


def fill_records(table, start, count):
    return {"final_fill_table": np.asarray(table, dtype=float), "final_fill_arc_start": np.asarray(start),
            "final_fill_arc_zones": np.asarray(count)}


def test_fill_table_error_on_an_arc_that_wraps():
    # Equal zones have no INL. Entries on the arc 50, 51, 0, 1 read 0.5, 0.5, 0.5 and 1.25 (a constant
    # of 0.6875 over the arc is free), and entry 10 off the arc is ignored.
    edges = plant.uniform_zone_edges(10.0)
    table = [0.0] * 52
    table[50], table[51], table[0], table[1], table[10] = 0.5, 0.5, 0.5, 1.25, 9.0
    assert logic_bench.fill_table_error(fill_records(table, 50, 4), edges, 10.0) == pytest.approx(0.5625)
    table[50], table[1] = 1.25, 0.5
    assert logic_bench.fill_table_error(fill_records(table, 50, 4), edges, 10.0) == pytest.approx(0.5625)


def test_fill_table_error_whole_table_matches_worst_difference():
    edges = plant.random_zone_edges(10.0, 0.3, 5)
    table = [value + 0.125 * (k % 3) for k, value in enumerate(plant.zone_inl(edges, 10.0))]
    table = [value - sum(table) / 52 for value in table]
    expected = checks.worst_difference(table, plant.zone_inl(edges, 10.0))
    assert logic_bench.fill_table_error(fill_records(table, 17, 52), edges, 10.0) == pytest.approx(expected)


@pytest.mark.parametrize("count", [0, 53])
def test_fill_table_error_rejects_a_garbled_arc(count):
    with pytest.raises(ValueError):
        logic_bench.fill_table_error(fill_records([0.0] * 52, 0, count), plant.uniform_zone_edges(10.0), 10.0)


# PLANT ZONES WITH TEMPERATURE

def test_zones_at_scale_with_the_stage():
    edges = plant.random_zone_edges(10.0, 0.3, 5)
    same, stage = logic_bench.zones_at({}, edges, 10.0, 25.0)
    assert stage == pytest.approx(10.0) and same == pytest.approx(edges)
    hot, stage = logic_bench.zones_at({}, edges, 10.0, 85.0)
    assert stage == pytest.approx(10.6)
    assert hot == pytest.approx([edge * 1.06 for edge in edges])
    assert logic_bench.inl_at({}, edges, 10.0, 85.0) == pytest.approx(plant.zone_inl(edges, 10.0))


def test_zones_at_follow_a_drifting_stage():
    # Stage 5 slows by 0.4% a degree, so at 85 C it is 24% slower than the others.
    case = {"plant": {"slow_stage_drift": [5, 4e-3]}}
    edges, stage = logic_bench.zones_at(case, plant.uniform_zone_edges(10.0), 10.0, 85.0)
    expected = plant.slow_stage_edges(10.0, 5, 1.24)[0]
    assert stage == pytest.approx(10.6)
    assert edges == pytest.approx([edge * 1.06 for edge in expected])
    cold = logic_bench.inl_at(case, plant.uniform_zone_edges(10.0), 10.0, 25.0)
    hot = logic_bench.inl_at(case, plant.uniform_zone_edges(10.0), 10.0, 85.0)
    assert np.max(np.abs(cold)) < 1e-9
    assert np.max(np.abs(hot)) > 0.4


# RESET TEST

@pytest.mark.parametrize("fb_period_ps", [0, 4130])
def test_reset_test_passes_on_the_design(tmp_path, fb_period_ps):
    unknown, points = reset.run_case(tmp_path, 0x80, fb_period_ps)
    assert unknown == 0
    assert points > 400


def test_reset_cases_known_and_garbled():
    assert reset.read_cases("# note\n80 0 stopped\n39 4130 running\n") == [(0x80, 0), (0x39, 4130)]
    for garbled in ["80 stopped\n", "80 4130\n", "x0 0 bad hex\n", "80 500 period below 1 ns\n", "# only a note\n"]:
        with pytest.raises(RuntimeError):
            reset.read_cases(garbled)


def test_reset_test_catches_a_register_without_reset(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    source = folder / "sequencer.sv"
    text = source.read_text()
    assert "      band           <= band_reset;\n" in text
    source.write_text(text.replace("      band           <= band_reset;\n", "", 1))
    unknown, _ = reset.run_case(tmp_path, 0x80, sources=sorted(folder.glob("*.sv")))
    assert unknown > 0
