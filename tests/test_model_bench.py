import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402
from adpll.ngspice import BenchError  # noqa: E402


def test_slow_edges_stretch_only_the_named_step():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.02e-9, 0.7), (1.6e-9, 0.7), (1.62e-9, 0.0), (2e-9, 0.0)]
    stretched = bench.slow_edges(points, 0.7, 0.0, 80e-12)
    assert stretched[2] == points[2]
    assert stretched[4] == pytest.approx((1.70e-9, 0.0))
    assert [value for _, value in stretched] == [value for _, value in points]
    rises = bench.slow_edges(points, 0.0, 0.7, 80e-12)
    assert rises[2] == pytest.approx((1.10e-9, 0.7))
    assert rises[4] == points[4]


def test_a_step_stretched_past_the_next_point_fails():
    with pytest.raises(BenchError):
        bench.slow_edges([(0.0, 0.7), (1e-9, 0.7), (1.02e-9, 0.0), (1.05e-9, 0.7)], 0.7, 0.0, 80e-12)
