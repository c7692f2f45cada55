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


# DRIVEN OUTPUTS

def test_output_shifts_recover_known_delays_against_a_moving_ring():
    times = sensitivity.kick_times(28, PERIOD, 8 * PERIOD, spacing_periods=3)
    ring = kicked_edges([times[5]], [3e-12], count=200)   # a ring kick moves the output with it
    output = ring + 30e-12
    truth = 0.2e-12 * np.cos(2 * np.pi * np.arange(28) / 28)
    for time, shift in zip(times, truth):
        output[np.argmax(output > time)] += shift
    phases, shifts = sensitivity.output_shifts(ring, output, times, PERIOD)
    assert shifts == pytest.approx(truth, abs=1e-16)
    assert (phases[1] - phases[0]) % 1 == pytest.approx(1 / 28, abs=0.01)


def test_output_shifts_with_no_quiet_edges_fail():
    times = sensitivity.kick_times(28, PERIOD, 1.5 * PERIOD, spacing_periods=2)
    ring = np.arange(100) * PERIOD + 1e-12
    with pytest.raises(SensitivityError):
        sensitivity.output_shifts(ring, ring + 30e-12, times, PERIOD)


def test_output_shifts_with_a_dead_output_fail():
    times = sensitivity.kick_times(28, PERIOD, 8 * PERIOD, spacing_periods=2)
    ring = np.arange(100) * PERIOD + 1e-12
    with pytest.raises(SensitivityError):
        sensitivity.output_shifts(ring, ring[:12] + 30e-12, times, PERIOD)


def test_interleaved_kicks_walk_a_period_each():
    times = sensitivity.kick_times(40, PERIOD, 0.0)
    shared = sensitivity.interleaved(times, ("TOP", "BOT"))
    assert len(shared["TOP"]) == len(shared["BOT"]) == 20
    assert shared["BOT"][0] == times[1]
    with pytest.raises(SensitivityError):
        sensitivity.interleaved(times, ("A", "B", "C"))


def test_kick_source_names_its_node():
    assert sensitivity.kick_source([1e-9], node="TOP").startswith("IKICKTOP 0 TOP PWL(")


def test_gain_is_output_over_input_noise(tmp_path):
    path = tmp_path / "head_noise.txt"
    frequency = np.geomspace(1e3, 1e9, 9)
    np.savetxt(path, np.c_[frequency, np.full(9, 4e-12), frequency, np.full(9, 1e-9)])
    _, density, gain = sensitivity.read_gain(path)
    assert density == pytest.approx(np.full(9, 16e-24))
    assert gain == pytest.approx(np.full(9, 16e-6))    # 4 mS


def test_garbled_gain_file_fails(tmp_path):
    path = tmp_path / "head_noise.txt"
    path.write_text("1e3 4e-12 1e3\n")
    with pytest.raises(SensitivityError):
        sensitivity.read_gain(path)


def test_probe_file_needs_every_node(tmp_path):
    path = tmp_path / "probe.txt"
    np.savetxt(path, np.ones((200, 2 * len(sensitivity.PROBE_NODES) - 2)))
    with pytest.raises(SensitivityError):
        sensitivity.read_probe(path)


def test_within_keeps_the_band_and_fails_when_short():
    frequency = np.geomspace(1e3, 1e10, 29)
    kept, _ = sensitivity.within(frequency, frequency, 1e3, 1e8)
    assert kept[-1] <= 1e8 and len(kept) == 21
    with pytest.raises(SensitivityError):
        sensitivity.within(frequency, frequency, 1e9, 2e9)


def test_output_shifts_follow_a_drifting_delay():
    times = sensitivity.kick_times(28, PERIOD, 8 * PERIOD, spacing_periods=3)
    ring = np.arange(200) * PERIOD + 1e-12
    output = ring + 30e-12 + 40e-15 * ring / ring[-1]      # 40 fs of drift over the run
    truth = np.where(np.arange(28) % 4 == 0, 0.1e-12, 0.0)
    for time, shift in zip(times, truth):
        output[np.argmax(output > time)] += shift
    _, shifts = sensitivity.output_shifts(ring, output, times, PERIOD)
    assert shifts == pytest.approx(truth, abs=10e-15)
