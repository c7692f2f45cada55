import math

import numpy as np
import pytest

from adpll.model.agreement import (AgreementError, ComposedConverter, model_response,
                                   reset_residue, step_error_pct)
from adpll.model.linear import NOMINAL

FREF = 250e6
N = 22 + 209715 / 2**20
STEP = 0.9e6


class LinearRing:
    """Frequency linear in the fine code, exact at fine 128 for the channel."""

    def __init__(self, step=STEP):
        self.step = step

    def frequency(self, band, fine, temp_c):
        return N * FREF + (fine - 128) * self.step


def presets(**changes):
    values = {"band": 44, "fine": 128, "fine_step_hz": STEP, "stage_ps": 10.4, "n_ratio": 22.2,
              "preset_error_ps": 30.0, "temp_c": 25.0}
    values.update(changes)
    return values


# START FROM RESET

def test_reset_residue_holds_the_reset_modulus_for_two_windows():
    residue = reset_residue(209715, 10)
    f = 209715 / 2**20
    assert residue[:5] == pytest.approx([0.0, -f, -2 * f, -3 * f, 1 - 4 * f])


def test_reset_residue_steps_by_whole_periods_less_the_fraction():
    for n_frac in (1, 209715, 3 << 18, 2**20 - 1):
        residue = reset_residue(n_frac, 400)
        steps = np.diff(residue) + n_frac / 2**20
        assert steps == pytest.approx(np.round(steps), abs=1e-9)
        # the owed period is paid back, so the residue stays within the MASH's range after the start
        assert residue[3:].min() > -1 - 1e-9 and residue[3:].max() <= 1 + 1e-9


def test_reset_residue_pays_a_whole_owed_period_with_the_first_modulus():
    residue = reset_residue(3 << 18, 6)
    assert residue[:4] == pytest.approx([0.0, -0.75, -1.5, -0.25])


def test_reset_residue_rejects_a_fraction_out_of_range():
    with pytest.raises(AgreementError):
        reset_residue(2**20, 8)


# RESPONSE

def test_response_holds_for_the_latency_then_corrects_by_kp():
    response = model_response(LinearRing(), presets())
    lsb = 10.4 / 4
    assert response[:3] == pytest.approx([30.0] * 3, abs=lsb / 2 + 0.01)
    # the first correction moves the phase by (Kp + Ki) of the reading, within one code held for a cycle
    code_ps = STEP / FREF / (N * FREF) * 1e12
    expected = response[2] - (NOMINAL.kp + NOMINAL.ki) * response[0]
    assert response[3] == pytest.approx(expected, abs=code_ps + lsb)


def test_response_settles_towards_zero_without_overshooting_past_half():
    response = model_response(LinearRing(), presets(), cycles=60)
    assert abs(response[-10:]).max() < 4.0
    assert response.min() > -15.0


def test_a_negative_preset_error_gives_the_mirror_response():
    late = model_response(LinearRing(), presets(preset_error_ps=30.0))
    early = model_response(LinearRing(), presets(preset_error_ps=-30.0))
    assert early[:10] == pytest.approx(-late[:10], abs=10.4 / 4 + 0.01)


def test_a_fine_step_calibrated_twice_too_large_slows_the_response():
    true_gain = model_response(LinearRing(), presets())
    half_gain = model_response(LinearRing(), presets(fine_step_hz=2 * STEP))
    assert half_gain[4] > true_gain[4] + 0.8


@pytest.mark.parametrize("name", ["band", "stage_ps", "preset_error_ps"])
def test_missing_preset_fails(name):
    values = presets()
    del values[name]
    with pytest.raises(AgreementError):
        model_response(LinearRing(), values)


def test_garbled_preset_fails():
    with pytest.raises(AgreementError):
        model_response(LinearRing(), presets(fine_step_hz="fast"))


# CONVERTER COMPOSITION

class StubComposition:
    """Reads every window offset_s long in LSB of lsb_s, with windows in s, and keeps them."""

    def __init__(self, lsb_s=2.5e-12, offset_s=0.0):
        self.lsb_s, self.offset_s, self.windows_s = lsb_s, offset_s, []

    def code(self, window):
        self.windows_s.append(window)
        return math.floor((window + self.offset_s) / self.lsb_s + 0.5)


def test_composition_is_read_with_windows_in_ps():
    converter = ComposedConverter(StubComposition(lsb_s=2.6e-12, offset_s=-35e-12))
    assert converter.code(300.0) == 102
    assert converter.code(365.0) == 127
    assert converter.composition.windows_s == pytest.approx([300e-12, 365e-12])


def test_window_that_is_not_finite_fails():
    with pytest.raises(AgreementError):
        ComposedConverter(StubComposition()).code(math.nan)


def transfer_presets(**changes):
    # 300 ps is exactly 120 LSB of 2.5 ps, so an ideal converter reads the target on a whole code.
    values = presets(stage_ps=10.0, preset_fb_ps=30.0, target_ps=300.0, target_lsb=120.0)
    values.update(changes)
    return values


def test_ideal_composition_gives_the_ideal_model_rounded_as_logged():
    ideal = model_response(LinearRing(), transfer_presets())
    through = model_response(LinearRing(), transfer_presets(), converter=ComposedConverter(StubComposition()))
    assert through == pytest.approx(np.floor(ideal / 2.5 + 0.5) * 2.5, abs=1e-9)


def test_a_converter_reading_short_shifts_the_first_reading_and_the_lock():
    short = StubComposition(offset_s=-10e-12)
    response = model_response(LinearRing(), transfer_presets(), cycles=60, converter=ComposedConverter(short))
    assert response[0] == pytest.approx(20.0)
    assert abs(response[-10:]).max() < 4.0
    # the loop settles where the converter reads the target, so FB ends 10 ps late on the waveform
    settled = np.array(short.windows_s[-10:]) * 1e12 - 300.0
    assert abs(np.median(settled) - 10.0) < 4.0


@pytest.mark.parametrize("name", ["preset_fb_ps", "target_ps", "target_lsb"])
def test_composed_model_without_its_presets_fails(name):
    values = transfer_presets()
    del values[name]
    with pytest.raises(AgreementError):
        model_response(LinearRing(), values, converter=ComposedConverter(StubComposition()))


# MEASURE

def test_step_error_of_a_ten_percent_larger_response():
    transistor = 30 * 0.9 ** np.arange(25)
    assert step_error_pct(1.1 * transistor, transistor) == pytest.approx(10.0)


def test_step_error_is_relative_to_the_transistor_run():
    transistor = 30 * 0.9 ** np.arange(25)
    assert step_error_pct(transistor, 2 * transistor) == pytest.approx(50.0)
    assert step_error_pct(2 * transistor, transistor) == pytest.approx(100.0)


def test_swapped_sign_reads_two_hundred_percent():
    transistor = 30 * 0.9 ** np.arange(25)
    assert step_error_pct(-transistor, transistor) == pytest.approx(200.0)


def test_only_the_first_25_cycles_count():
    transistor = np.r_[30 * 0.9 ** np.arange(25), np.full(20, 100.0)]
    assert step_error_pct(transistor[:25], transistor) == pytest.approx(0.0)


@pytest.mark.parametrize("model", [np.zeros(24), np.r_[np.zeros(24), math.nan]])
def test_short_or_garbled_response_fails(model):
    with pytest.raises(AgreementError):
        step_error_pct(model, np.ones(25))


def test_zero_transistor_response_fails():
    with pytest.raises(AgreementError):
        step_error_pct(np.ones(25), np.zeros(25))
