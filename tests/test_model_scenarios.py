import numpy as np
import pytest

from adpll.model import scenarios
from adpll.model.scenarios import ScenarioError
from adpll.model.spur import SpurError


# RELOCK

def test_relock_counts_cycles_from_the_wake():
    lock = np.zeros(3000)
    lock[1500:] = 1
    assert scenarios.relock_us(lock, 1000, 3000) == (pytest.approx(2.0), True)


def test_lock_before_the_wake_does_not_count():
    lock = np.ones(3000)
    lock[1000:1700] = 0
    assert scenarios.relock_us(lock, 1000, 3000)[0] == pytest.approx(2.8)


def test_no_relock_reads_the_whole_window():
    assert scenarios.relock_us(np.zeros(3000), 1000, 3000) == (pytest.approx(8.0), False)


def test_wake_outside_the_record_fails():
    with pytest.raises(ScenarioError):
        scenarios.relock_us(np.zeros(100), 150, 200)


@pytest.mark.parametrize("results", [{"up": (2.1, True), "down": (2.9, True)}, {"down": (2.9, True), "up": (2.1, True)}])
def test_worst_relock_in_either_order(results):
    assert scenarios.worst_relock(results) == ("down", 2.9, True)


def test_garbled_relock_fails():
    with pytest.raises(ScenarioError):
        scenarios.worst_relock({"up": (float("nan"), True)})
    with pytest.raises(ScenarioError):
        scenarios.worst_relock({})


def test_wake_temperature_stays_in_range():
    assert scenarios.wake_temperatures(25.0) == 85.0
    assert scenarios.wake_temperatures(105.0) == 45.0
    assert scenarios.wake_temperatures(-40.0) == 20.0


# WAKES ACROSS THE RANGE

def test_wake_path_steps_at_most_60_c_either_way():
    assert scenarios.wake_path(-40.0, 105.0) == [20.0, 80.0, 105.0]
    assert scenarios.wake_path(105.0, -40.0) == [45.0, -15.0, -40.0]
    assert scenarios.wake_path(25.0, 85.0) == [85.0]
    assert scenarios.wake_path(25.0, 25.0) == []


def test_wake_path_without_a_step_fails():
    with pytest.raises(ScenarioError):
        scenarios.wake_path(-40.0, 105.0, 0.0)


def test_stage_at_another_temperature_both_ways():
    assert scenarios.stage_at(10.0, 25.0, 1e-3, 105.0) == pytest.approx(10.8)
    assert scenarios.stage_at(10.8, 105.0, 1e-3, 25.0) == pytest.approx(10.0)
    assert scenarios.stage_at(10.0, 25.0, 1e-3, -40.0) == pytest.approx(9.35)


def drift_records(monkeypatch, lock_after):
    """A drift run whose LOCK rises lock_after[k] cycles after the k-th wake, and the scenario it was given."""
    seen = {}

    def run(scenario, workdir):
        seen.update(scenario)
        lock = np.zeros(scenario["cycles"])
        lock[1000:scenario["pins"][0][0]] = 1
        for (up, _, _), delay in zip(scenario["pins"][1::2], lock_after):
            lock[up + delay:up + scenarios.RELOCK_WINDOW_CYCLES] = 1
        return {"lock": lock}

    monkeypatch.setattr(scenarios, "plant_arguments", lambda *arguments: {})
    monkeypatch.setattr(scenarios, "run_scenario", run)
    records, wakes = scenarios.drift_run(None, 10.0, 25.0, 1e-3, 20.0, -40.0, [20.0, 80.0, 105.0], "unused")
    return seen, wakes


def test_drift_run_times_each_wake(monkeypatch):
    scenario, wakes = drift_records(monkeypatch, [500, 700, 250])
    assert list(wakes) == [20.0, 80.0, 105.0]
    assert [round(us, 3) for us, _ in wakes.values()] == [2.0, 2.8, 1.0]
    assert all(locked for _, locked in wakes.values())
    assert [value for _, name, value in scenario["pins"]] == [1, 0] * 3
    assert [temp for _, temp in scenario["temperature"]] == [-40.0, -40.0, 20.0, 20.0, 80.0, 80.0, 105.0]


def test_drift_run_reads_a_missed_wake_as_its_whole_window(monkeypatch):
    _, wakes = drift_records(monkeypatch, [500, scenarios.RELOCK_WINDOW_CYCLES, 250])
    assert wakes[80.0] == (pytest.approx(10.0), False)


def test_drift_run_without_a_cold_lock_fails(monkeypatch):
    monkeypatch.setattr(scenarios, "plant_arguments", lambda *arguments: {})
    monkeypatch.setattr(scenarios, "run_scenario", lambda scenario, workdir: {"lock": np.zeros(scenario["cycles"])})
    with pytest.raises(ScenarioError):
        scenarios.drift_run(None, 10.0, 25.0, 1e-3, 20.0, -40.0, [20.0], "unused")


# RAMP

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ramp_phase_is_the_largest_excursion_either_way(sign):
    phase = np.full(5000, 40.0)
    phase[3000] = 40.0 + sign * 12.0
    phase[3500] = 40.0 - sign * 7.0
    assert scenarios.ramp_phase_ps(phase, 1000, 2000, 5000) == pytest.approx(12.0)


def test_ramp_phase_ignores_the_settling_before_the_ramp():
    phase = np.full(5000, 40.0)
    phase[:500] = 300.0
    assert scenarios.ramp_phase_ps(phase, 1000, 2000, 5000) == pytest.approx(0.0)


def test_ramp_window_outside_the_record_fails():
    with pytest.raises(ScenarioError):
        scenarios.ramp_phase_ps(np.zeros(100), 50, 60, 200)


def test_lol_events_count_rising_edges():
    lol = np.zeros(100)
    lol[20:25] = 1
    lol[60:61] = 1
    assert scenarios.rising_events(lol, 0, 100) == 2
    assert scenarios.rising_events(lol, 22, 100) == 2
    assert scenarios.rising_events(lol, 30, 100) == 1


# GAINS

class LinearRing:
    def local_fine_step(self, band, fine, temp_c):
        return 0.9e6


def test_loop_gain_is_unity_when_calibration_is_exact():
    stage = 10.4
    true_gain = 1e12 / (22 * 250e6) / (stage / 4)
    records = {"final_norm": 250e6 / (0.9e6 * true_gain), "final_gain": true_gain * 1.03,
               "final_table": np.r_[np.full(26, 0.25), np.full(26, -0.25)], "band": [44], "fine": [120]}
    gains = scenarios.calibrated_gains(records, LinearRing(), stage, 25.0)
    assert gains["loop_gain"] == pytest.approx(1.0)
    assert gains["gain_error"] == pytest.approx(0.03)
    assert gains["table_residue_ps"] == pytest.approx(0.25 * stage / 4)


def test_missing_final_state_fails():
    with pytest.raises(ScenarioError):
        scenarios.calibrated_gains({"final_norm": 4.0}, LinearRing(), 10.4, 25.0)


def test_spur_record_out_of_lock_is_a_design_result(monkeypatch):
    start = scenarios.COLD_START_CYCLES + scenarios.SPUR_SETTLE_CYCLES
    cycles = start + scenarios.SPUR_RECORD_CYCLES
    lock = np.ones(cycles)
    lock[start + 100] = 0
    monkeypatch.setattr(scenarios, "plant_arguments", lambda *arguments: {})
    monkeypatch.setattr(scenarios, "run_scenario", lambda scenario, workdir: {"phase_ps": np.zeros(cycles), "lock": lock})
    with pytest.raises(scenarios.NotLocked):
        scenarios.spur_run(None, 10.0, 25.0, 0.0, 23.0, 22 + 2**-10, None)


def test_short_spur_record_is_a_failed_run(monkeypatch):
    monkeypatch.setattr(scenarios, "plant_arguments", lambda *arguments: {})
    monkeypatch.setattr(scenarios, "run_scenario", lambda scenario, workdir: {"phase_ps": np.zeros(10), "lock": np.ones(10)})
    with pytest.raises(ScenarioError) as caught:
        scenarios.spur_run(None, 10.0, 25.0, 0.0, 23.0, 22 + 2**-10, None)
    assert not isinstance(caught.value, scenarios.NotLocked)


# SPUR OVER THE CHANNELS

def spur_outcomes(levels):
    return {name: (level, 1e6 * (k + 1)) for k, (name, level) in enumerate(zip(scenarios.SPUR_CHANNELS, levels))}


@pytest.mark.parametrize("levels", [(-45.0, -38.5, -41.0, -50.0), (-50.0, -41.0, -38.5, -45.0)])
def test_worst_spur_in_either_order(levels):
    channel, level, _ = scenarios.worst_spur(spur_outcomes(levels))
    assert level == -38.5
    assert channel == list(scenarios.SPUR_CHANNELS)[levels.index(-38.5)]


def test_first_channel_out_of_lock_leaves_the_spur_unmeasured():
    outcomes = spur_outcomes((-45.0, -38.5, -41.0, -50.0))
    names = list(scenarios.SPUR_CHANNELS)
    outcomes[names[3]] = scenarios.NotLocked("last")
    outcomes[names[1]] = scenarios.NotLocked("second")
    with pytest.raises(scenarios.NotLocked, match="second"):
        scenarios.worst_spur(outcomes)


def test_missing_or_garbled_spur_fails():
    outcomes = spur_outcomes((-45.0, -38.5, -41.0, -50.0))
    del outcomes[list(scenarios.SPUR_CHANNELS)[2]]
    with pytest.raises(ScenarioError) as caught:
        scenarios.worst_spur(outcomes)
    assert not isinstance(caught.value, scenarios.NotLocked)
    with pytest.raises(SpurError):
        scenarios.worst_spur(spur_outcomes((-45.0, float("nan"), -41.0, -50.0)))
