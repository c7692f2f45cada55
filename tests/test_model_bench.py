import os
import subprocess
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from adpll.model import scenarios
from adpll.ngspice import BenchError, cpu_seconds

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402


def test_check_windows_stay_in_the_lock_range_at_many_zone_phases():
    for stage_ps in (7.0, 10.0, 12.0, 13.5, 14.5):
        windows = bench.check_windows(stage_ps)
        assert len(windows) == 20
        assert windows == sorted(windows)
        assert bench.COMPOSED_FROM_PS < windows[0] and windows[-1] < bench.COMPOSED_TO_PS
        zone = stage_ps / 4
        phases = {int(4 * (window % zone) / zone) for window in windows}
        assert phases == {0, 1, 2, 3}


# PARALLEL PARTS


def add(first, second):
    return first + second


def fails():
    raise BenchError("ngspice failed")


def dies():
    os._exit(3)


def unlocked():
    raise scenarios.NotLocked("the loop was not locked")


def span(seconds):
    start = time.monotonic()
    time.sleep(seconds)
    return start, time.monotonic()


def burns(seconds):
    subprocess.run(["python3", "-c", f"import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass"],
                   check=True)


def test_parts_start_when_what_they_need_is_done():
    parts = [("sum", ("one", "two"), add, lambda done: (done["one"], done["two"])),
             ("one", (), add, lambda done: (0, 1)),
             ("two", ("one",), add, lambda done: (done["one"], 1))]
    assert bench.run_parts(parts) == {"one": 1, "two": 2, "sum": 3}


def test_no_more_than_the_workers_run_at_once():
    done = bench.run_parts([(f"part {k}", (), span, lambda done: (0.4,)) for k in range(7)])
    edges = sorted([(start, 1) for start, _ in done.values()] + [(stop, -1) for _, stop in done.values()])
    running, most = 0, 0
    for _, step in edges:
        running += step
        most = max(most, running)
    assert most == bench.WORKERS == 3


def test_a_failed_part_fails_the_run():
    with pytest.raises(BenchError):
        bench.run_parts([("fit", (), fails, lambda done: ()), ("after", ("fit",), add, lambda done: (1, 2))])


def test_a_dead_worker_fails_the_run():
    with pytest.raises(BrokenProcessPool) as caught:
        bench.run_parts([("scenario", (), dies, lambda done: ())])
    assert isinstance(caught.value, RuntimeError)


def test_a_loop_that_does_not_lock_is_a_result_but_not_an_input():
    done = bench.run_parts([("spur", (), bench.unless_unlocked, lambda done: (unlocked,))])
    assert isinstance(done["spur"], scenarios.NotLocked)
    with pytest.raises(scenarios.ScenarioError):
        bench.run_parts([("spur", (), bench.unless_unlocked, lambda done: (unlocked,)),
                         ("after", ("spur",), add, lambda done: (1, 2))])
    with pytest.raises(scenarios.NotLocked):
        bench.run_parts([("relock", (), unlocked, lambda done: ())])


@pytest.mark.parametrize("parts", [
    [("after", ("missing",), add, lambda done: (1, 2))],
    [("first", ("second",), add, lambda done: (1, 2)), ("second", ("first",), add, lambda done: (1, 2))],
    [("same", (), add, lambda done: (1, 2)), ("same", (), add, lambda done: (1, 2))]])
def test_parts_that_can_never_start_fail(parts):
    with pytest.raises(BenchError):
        bench.run_parts(parts)


def test_cpu_time_counts_the_simulations_of_every_worker():
    before = cpu_seconds()
    bench.run_parts([(f"burn {k}", (), burns, lambda done: (0.3,)) for k in range(2)])
    assert cpu_seconds() - before >= 0.6


# WAKES FROM ONE END TO THE OTHER

class FlatRing:
    def __init__(self, step_hz):
        self.step_hz = step_hz

    def local_fine_step(self, band, fine, temp_c):
        return self.step_hz


def test_wake_loop_takes_the_stage_and_step_at_the_last_wake():
    stage_end = scenarios.stage_at(10.0, -40.0, 1e-3, 105.0)
    true_gain = 1e12 / (22 * 250e6) / (stage_end / 4)
    records = {"final_norm": 250e6 / (1.5e6 * true_gain), "final_gain": true_gain, "final_table": [0.0] * 52,
               "band": [30], "fine": [128]}
    gains, loop = bench.wake_loop(records, FlatRing(1.5e6), 10.0, -40.0, 1e-3, 105.0, None)
    assert gains["loop_gain"] == pytest.approx(1.0)
    stale, stale_loop = bench.wake_loop(records, FlatRing(1.8e6), 10.0, -40.0, 1e-3, 105.0, None)
    assert stale["loop_gain"] == pytest.approx(1.2)
    assert stale_loop.bandwidth_hz() > loop.bandwidth_hz() * 1.15
