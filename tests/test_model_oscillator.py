import numpy as np
import pytest

from adpll.model import oscillator
from adpll.model.oscillator import OscillatorError, OscillatorFit


def period_of(band, fine, temp):
    """A ring whose period is linear in both codes and quadratic in temperature."""
    return (200e-12 - 1.0e-12 * band + 0.03e-12 * fine) * (1 + 1.2e-3 * (temp - 25) + 2e-6 * (temp - 25) ** 2)


def synthetic_fit(channel=40, reference=25.0):
    bands = {band: 1 / period_of(band, 128, reference) for band in list(range(32, 49)) + [8, 24, 56]}
    fines = {fine: 1 / period_of(channel, fine, reference) for fine in (0, 64, 112, 127, 128, 144, 192, 255)}
    temperatures = {temp: {band: 1 / period_of(band, 128, temp) for band in (32, 36, 40, 44, 48)} for temp in (-40.0, 105.0)}
    fine_temperatures = {temp: {fine: 1 / period_of(channel, fine, temp) for fine in (64, 192)} for temp in (-40.0, 105.0)}
    return OscillatorFit(reference, channel, bands, fines, temperatures, fine_temperatures)


# SWEEP

def test_code_sources_step_each_bit_at_the_segment_edge():
    text = oscillator.code_sources([(1, 0), (0, 128)], vdd=0.7, settle_s=8e-9, segment_s=1.4e-9)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["VBAND0"] == "VBAND0 BAND0 0 PWL(0 0.7000 9.4000n 0.7000 9.5000n 0.0000)"
    assert lines["VFINE7"] == "VFINE7 FINE7 0 PWL(0 0.0000 9.4000n 0.0000 9.5000n 0.7000)"
    assert lines["VBAND5"] == "VBAND5 BAND5 0 PWL(0 0.0000)"


def test_code_out_of_range_fails():
    with pytest.raises(OscillatorError):
        oscillator.code_sources([(64, 0)], vdd=0.7)


@pytest.mark.parametrize("frequencies", [(5.5e9, 5.6e9), (5.6e9, 5.5e9)])
def test_segment_frequencies_in_order(frequencies):
    settle, segment = 2e-9, 1.4e-9
    times = np.arange(0, settle + 2 * segment, 0.5e-12)
    phase = np.where(times < settle + segment, frequencies[0] * times,
                     frequencies[0] * (settle + segment) + frequencies[1] * (times - settle - segment))
    values = 0.35 + 0.3 * np.sin(2 * np.pi * phase)
    found = oscillator.segment_frequencies(times, values, 0.35, 2, settle_s=settle, segment_s=segment)
    assert found == pytest.approx(frequencies, rel=1e-5)


def test_stopped_ring_fails():
    times = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(OscillatorError):
        oscillator.segment_frequencies(times, np.zeros_like(times), 0.35, 1, settle_s=2e-9)


# FIT

def test_fit_reproduces_unmeasured_codes_and_temperatures():
    fit = synthetic_fit()
    for band, fine, temp in ((38, 100, 25.0), (45, 200, -40.0), (41, 30, 105.0), (42, 128, 60.0)):
        assert fit.frequency(band, fine, temp) == pytest.approx(1 / period_of(band, fine, temp), rel=2e-4)


def test_band_step_is_kept_as_measured():
    fit = synthetic_fit()
    fit.bands[41] *= 1.01
    fit.__post_init__()
    assert fit.frequency(41, 128, 25.0) == pytest.approx(1.01 / period_of(41, 128, 25.0), rel=1e-9)
    assert fit.frequency(42, 128, 25.0) == pytest.approx(1 / period_of(42, 128, 25.0), rel=1e-9)


def test_calibrated_fine_step_uses_codes_64_and_192():
    fit = synthetic_fit()
    expected = (1 / period_of(40, 192, 25) - 1 / period_of(40, 64, 25)) / 128
    assert fit.calibrated_fine_step(40, 25.0) == pytest.approx(expected, rel=1e-9)
    assert expected < 0  # this synthetic ring slows with the fine code


def test_missing_temperature_fails():
    fit = synthetic_fit()
    with pytest.raises(OscillatorError):
        OscillatorFit(25.0, 40, fit.bands, fit.fines, {-40.0: fit.temperatures[-40.0]}, fit.fine_temperatures)


def test_garbled_point_fails():
    fit = synthetic_fit()
    fines = dict(fit.fines)
    fines[64] = float("nan")
    with pytest.raises(OscillatorError):
        OscillatorFit(25.0, 40, fit.bands, fines, fit.temperatures, fit.fine_temperatures)


def test_channel_band_from_the_coarse_line():
    coarse = {band: 1 / period_of(band, 128, 25.0) for band in (8, 24, 40, 56)}
    assert oscillator.channel_band_from(coarse, 1 / period_of(43, 128, 25.0)) == 43


def test_channel_out_of_reach_fails():
    coarse = {band: 1 / period_of(band, 128, 25.0) for band in (8, 24, 40, 56)}
    with pytest.raises(OscillatorError):
        oscillator.channel_band_from(coarse, 20e9)


def test_fine_bank_with_its_own_temperature_factor():
    def period(band, fine, temp):
        fine_share = 0.03e-12 * (fine - 128) * (1 + 4e-3 * (temp - 25))
        return (200e-12 - 1.0e-12 * band + fine_share) * (1 + 1.2e-3 * (temp - 25))

    bands = {band: 1 / period(band, 128, 25.0) for band in list(range(32, 49)) + [8, 56]}
    fines = {fine: 1 / period(40, fine, 25.0) for fine in (0, 64, 128, 192, 255)}
    temperatures = {temp: {band: 1 / period(band, 128, temp) for band in (32, 40, 48)} for temp in (-40.0, 105.0)}
    fine_temperatures = {temp: {fine: 1 / period(40, fine, temp) for fine in (64, 192)} for temp in (-40.0, 105.0)}
    fit = OscillatorFit(25.0, 40, bands, fines, temperatures, fine_temperatures)
    for fine, temp in ((0, -40.0), (255, 105.0), (200, 60.0)):
        assert fit.frequency(40, fine, temp) == pytest.approx(1 / period(40, fine, temp), rel=1e-4)


def test_fit_survives_its_own_points():
    import json
    fit = synthetic_fit()
    again = OscillatorFit.from_points(json.loads(json.dumps(fit.points())))
    assert again.frequency(43, 77, 60.0) == pytest.approx(fit.frequency(43, 77, 60.0), rel=1e-12)


def test_garbled_points_fail():
    points = synthetic_fit().points()
    del points["fines"]
    with pytest.raises(OscillatorError):
        OscillatorFit.from_points(points)
