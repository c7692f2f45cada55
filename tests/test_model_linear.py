import math

import numpy as np
import pytest

from adpll.model.linear import ACQUISITION, NOMINAL, Gear, Loop, LoopError


# NOMINAL GEAR

@pytest.mark.parametrize("latency, bandwidth_mhz, peaking_db", [(1, 4.89, 0.70), (2, 5.62, 0.74)])
def test_nominal_gear_bandwidth_and_peaking(latency, bandwidth_mhz, peaking_db):
    loop = Loop(NOMINAL, latency=latency)
    assert loop.bandwidth_hz() / 1e6 == pytest.approx(bandwidth_mhz, abs=0.01)
    assert loop.peaking_db() == pytest.approx(peaking_db, abs=0.01)


def test_bandwidth_is_not_the_crossover_estimate():
    crossover_mhz = NOMINAL.kp * 250e6 / (2 * math.pi) / 1e6
    assert abs(Loop(NOMINAL).bandwidth_hz() / 1e6 - crossover_mhz) > 1.5


def test_acquisition_gear_is_wider_and_stable():
    loop = Loop(ACQUISITION)
    assert loop.stable()
    assert loop.bandwidth_hz() > 3 * Loop(NOMINAL).bandwidth_hz()
    assert loop.peaking_db() < 1.0


def test_gain_moves_bandwidth_both_ways():
    low, nominal, high = (Loop(NOMINAL, gain=gain).bandwidth_hz() for gain in (0.9, 1.0, 1.1))
    assert low < nominal < high
    assert Loop(NOMINAL, gain=1.2).bandwidth_hz() / 1e6 == pytest.approx(7.2, abs=0.1)


def test_closed_loop_is_unity_at_low_frequency_and_high_pass_complements_it():
    loop = Loop(NOMINAL)
    frequencies = np.array([1e3, 1e6, 20e6])
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1, abs=1e-4)
    assert np.allclose(loop.closed_loop(frequencies) + loop.error_transfer(frequencies), 1)


def test_poles_agree_with_the_transfer():
    loop = Loop(NOMINAL)
    poles = loop.poles()
    assert len(poles) == 4
    for pole in poles:
        assert abs(1 + loop.open_loop_at(pole)) < 1e-9


# FAILURES

@pytest.mark.parametrize("gain", [0.0, -1.0, math.nan, math.inf])
def test_bad_gain_fails(gain):
    with pytest.raises(LoopError):
        Loop(NOMINAL, gain=gain)


def test_swapped_sign_of_kp_fails():
    with pytest.raises(LoopError):
        Loop(Gear(kp=-3 / 32, ki=2**-10))


def test_unstable_loop_fails():
    loop = Loop(NOMINAL, gain=12.0)
    assert not loop.stable()
    with pytest.raises(LoopError):
        loop.bandwidth_hz()
    with pytest.raises(LoopError):
        loop.peaking_db()


def test_fractional_latency_fails():
    with pytest.raises(LoopError):
        Loop(NOMINAL, latency=1.5)
