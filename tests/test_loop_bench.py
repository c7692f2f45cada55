import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

PERIOD_PS = 4000.0


def write_log(path, cycles, extra=""):
    lines = []
    for index in range(cycles):
        lines.append(f"P {2000 + index * PERIOD_PS:.3f} {6 + index % 2}")
        lines.append(f"C {4000 + index * PERIOD_PS:.3f} {122 + index} 45 {10 - index}")
    path.write_text("\n".join(lines) + "\n" + extra)


def test_log_is_read_with_launch_times(tmp_path):
    path = tmp_path / "logic.log"
    write_log(path, 4)
    cycles, launches = loop.read_log(path)
    assert cycles[1] == (pytest.approx(8e-9), 123, 45, 9)
    assert launches[0][0] == pytest.approx(0.0)
    assert [value for _time, value in launches] == [6, 7, 6, 7]


def test_edge_taken_twice_fails(tmp_path):
    path = tmp_path / "logic.log"
    write_log(path, 4, extra="C 16010.000 125 45 7\n")
    with pytest.raises(loop.BenchError):
        loop.read_log(path)


@pytest.mark.parametrize("extra", ["C 16000.0 125 45\n", "X 1 2 3 4\n", "C 16000.0 125 45 seven\n"])
def test_garbled_log_fails(tmp_path, extra):
    path = tmp_path / "logic.log"
    write_log(path, 3, extra=extra)
    with pytest.raises(loop.BenchError):
        loop.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.read_log(tmp_path / "logic.log")


def test_window_edge_is_the_edge_before_the_reading():
    ref_edges = [2e-9 + index * 4e-9 for index in range(6)]
    # a cycle line logged on the fall after the edge at 14 ns shows the window of the edge at 10 ns
    assert loop.window_edge(ref_edges, 16e-9) == pytest.approx(10e-9)
    assert loop.window_edge(ref_edges, 20e-9) == pytest.approx(14e-9)


def test_first_active_skips_reset_and_zero_readings():
    cycles = [(4e-9, 122, 45, 0), (8e-9, 122, 45, 0), (12e-9, 122, 45, 0), (16e-9, 126, 45, 10)]
    assert loop.first_active(cycles, 5e-9) == 3
    with pytest.raises(loop.BenchError):
        loop.first_active(cycles[:3], 5e-9)
