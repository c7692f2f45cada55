import numpy as np
import pytest

from adpll.model import sensitivity
from adpll.model.sensitivity import SensitivityError

PERIOD = 180e-12


def kicked_edges(times, shifts, count=140):
    edges = np.arange(count) * PERIOD + 1e-12
    for time, shift in zip(times, shifts):
        edges[edges > time] += shift
    return edges


# KICKS

def test_kick_shifts_recover_known_delays_and_phases():
    times = sensitivity.kick_times(24, PERIOD, 3 * PERIOD)
    truth = 0.4e-12 * np.sin(2 * np.pi * np.arange(24) / 24) - 0.1e-12
    edges = kicked_edges(times, truth)
    phases, shifts = sensitivity.kick_shifts(edges, times, PERIOD)
    assert shifts == pytest.approx(truth, abs=1e-16)
    expected = [(time - edges[edges < time][-1]) / PERIOD for time in times]
    assert phases == pytest.approx(expected, abs=1e-9)
    assert (phases[1] - phases[0]) % 1 == pytest.approx(1 / 24, abs=0.01)


def test_a_kick_that_advances_reads_negative():
    times = sensitivity.kick_times(20, PERIOD, 3 * PERIOD)
    _, shifts = sensitivity.kick_shifts(kicked_edges(times, [-0.3e-12] * 20), times, PERIOD)
    assert np.all(shifts < 0)


def test_too_few_kicks_fail():
    with pytest.raises(SensitivityError):
        sensitivity.kick_times(10, PERIOD, 0.0)


def test_kick_with_no_edges_after_it_fails():
    times = sensitivity.kick_times(20, PERIOD, 3 * PERIOD)
    with pytest.raises(SensitivityError):
        sensitivity.kick_shifts(kicked_edges(times, [0.0] * 20, count=40), times, PERIOD)


def test_kick_source_carries_the_charge():
    text = sensitivity.kick_source([1e-9], charge_c=5e-15, width_s=4e-12)
    values = text.split("PWL(")[1].rstrip(")\n").split()
    peak = float(values[5])
    assert peak * 4e-12 / 2 == pytest.approx(5e-15)
    assert text.startswith("IKICK 0 OUTP")


def test_fourier_fit_is_exact_for_a_low_harmonic():
    phases = np.arange(24) / 24
    values = 1 + np.cos(2 * np.pi * phases) - 0.5 * np.sin(4 * np.pi * phases)
    coefficients = sensitivity.fourier_fit(phases, values)
    assert sensitivity.fourier_eval(coefficients, [0.1, 0.7]) == pytest.approx(
        1 + np.cos(2 * np.pi * np.array([0.1, 0.7])) - 0.5 * np.sin(4 * np.pi * np.array([0.1, 0.7])))


# DEVICE NOISE

def test_white_and_flicker_recovered():
    frequency = np.geomspace(1e3, 1e10, 29)
    white, flicker = sensitivity.white_and_flicker(frequency, 2e-22 + 3e-17 / frequency)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)


def test_noise_file_is_squared_from_root_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"{f:.6e} {2e-11:.6e}\n" for f in np.geomspace(1e3, 1e9, 10)))
    _, density = sensitivity.read_noise(path)
    assert density == pytest.approx(np.full(10, 4e-22))


@pytest.mark.parametrize("text", ["", "1e3 nan\n" * 10, "1e3 1e-11 5\n" * 10])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(SensitivityError):
        sensitivity.read_noise(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(SensitivityError):
        sensitivity.read_noise(tmp_path / "absent.txt")
