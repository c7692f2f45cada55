import numpy as np
import pytest

from adpll.model import divider
from adpll.model.divider import DividerError

PERIOD = 1 / 5.5e9
VDD = 0.7


def waves(delay_s, modulus=22, periods=5, start=3, fb_edge="rise", step=0.5e-12):
    times = np.arange(0, (start + periods * modulus + 2) * PERIOD, step)
    clkin = VDD * (np.mod(times, PERIOD) < PERIOD / 2)
    launches = (start + modulus * np.arange(periods + 1)) * PERIOD
    if fb_edge == "fall":
        launches = launches + PERIOD / 2
    fb = np.zeros_like(times)
    for launch in launches:
        fb[(times >= launch + delay_s) & (times < launch + delay_s + PERIOD)] = VDD
    return times, clkin, fb


def test_known_delay_is_read_on_every_edge():
    delay, delays = divider.clkin_to_fb(*waves(23e-12), VDD / 2, 22)
    assert delay == pytest.approx(23e-12, abs=0.5e-12)
    assert len(delays) == 5


def test_a_longer_delay_reads_longer():
    short, _ = divider.clkin_to_fb(*waves(20e-12), VDD / 2, 22)
    long, _ = divider.clkin_to_fb(*waves(40e-12), VDD / 2, 22)
    assert long - short == pytest.approx(20e-12, abs=0.5e-12)


def test_fb_on_the_falling_clock_edge_fails():
    with pytest.raises(DividerError):
        divider.clkin_to_fb(*waves(23e-12, fb_edge="fall"), VDD / 2, 22)


def test_a_wrong_modulus_fails():
    with pytest.raises(DividerError):
        divider.clkin_to_fb(*waves(23e-12, modulus=21), VDD / 2, 22)


def test_a_stuck_fb_fails():
    times, clkin, _ = waves(23e-12)
    with pytest.raises(DividerError):
        divider.clkin_to_fb(times, clkin, np.zeros_like(times), VDD / 2, 22)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text("0 0.1 0 nan\n1e-12 0.2 1e-12\n")
    with pytest.raises(DividerError):
        divider.read_waves(path)


def test_file_is_read_in_its_columns(tmp_path):
    times, clkin, fb = waves(23e-12)
    path = tmp_path / "divider.txt"
    np.savetxt(path, np.c_[times, clkin, times, fb])
    read = divider.read_waves(path)
    delay, _ = divider.clkin_to_fb(*read, VDD / 2, 22)
    assert delay == pytest.approx(23e-12, abs=0.5e-12)
