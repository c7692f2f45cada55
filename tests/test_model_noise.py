import math

import numpy as np
import pytest

from adpll.model import noise
from adpll.model.linear import NOMINAL, Loop
from adpll.model.noise import NoiseError


# INTEGRATION

def test_flat_density_integrates_to_its_known_jitter():
    grid = noise.log_grid()
    density = np.full_like(grid, 1e-30)  # s^2/Hz over 10 kHz to 100 MHz
    jitter = math.sqrt(noise.integrate(grid, density))
    assert jitter == pytest.approx(1e-15 * math.sqrt(100e6 - 10e3), rel=1e-4)  # 9.9995 ps


def test_one_over_f_squared_integrates_in_closed_form():
    grid = noise.log_grid(points_per_decade=2000)
    jitter_squared = noise.integrate(grid, 1e-18 / grid**2)
    assert jitter_squared == pytest.approx(1e-18 * (1 / 10e3 - 1 / 100e6), rel=1e-3)


def test_band_power_finds_a_tone_inside_and_not_outside():
    count, sample_hz = 1 << 14, 250e6
    bins = np.arange(count)
    inside = 3e-12 * np.sin(2 * np.pi * 512 * bins / count)     # 7.8 MHz
    outside = 3e-12 * np.sin(2 * np.pi * 7000 * bins / count)   # 107 MHz
    assert noise.band_power(inside, sample_hz) == pytest.approx((3e-12) ** 2 / 2, rel=1e-6)
    assert noise.band_power(outside, sample_hz) < 1e-6 * (3e-12) ** 2


@pytest.mark.parametrize("density", [[1.0, math.nan, 1.0], [1.0, -1.0, 1.0]])
def test_garbled_density_fails(density):
    with pytest.raises(NoiseError):
        noise.integrate([1e3, 1e6, 1e9], density)


def test_grid_that_misses_the_band_fails():
    with pytest.raises(NoiseError):
        noise.integrate([1e5, 1e9], [1.0, 1.0])


def test_missing_density_fails():
    with pytest.raises(NoiseError):
        noise.integrate([1e3, 1e9], [])


# OSCILLATOR

def test_constant_sensitivity_gives_known_phase_noise():
    sensitivity = np.full(24, 2e-3)   # s/C
    white = np.full(24, 4e-22)        # A^2/Hz
    result = noise.oscillator_noise(sensitivity, white, np.zeros(24), nodes=6)
    assert result.diffusion == pytest.approx(6 * (2e-3) ** 2 * 4e-22 / 2)
    carrier = 5.5e9
    expected = 10 * math.log10(result.diffusion * carrier**2 / 1e6**2)
    assert result.phase_noise_dbc(1e6, carrier) == pytest.approx(expected, abs=1e-9)


def test_flicker_sees_only_the_mean_of_an_odd_sensitivity():
    phase = np.arange(24) / 24
    odd = 1e-3 * np.sin(2 * np.pi * phase)
    result = noise.oscillator_noise(odd, np.zeros(24), np.full(24, 1e-16), nodes=6)
    assert result.flicker == pytest.approx(0, abs=1e-40)
    shifted = noise.oscillator_noise(odd + 1e-3, np.zeros(24), np.full(24, 1e-16), nodes=6)
    assert shifted.flicker == pytest.approx(6 * (1e-3 * 1e-8) ** 2 / (4 * math.pi**2))


@pytest.mark.parametrize("white", [np.full(23, 1e-22), np.full(24, -1e-22), np.full(24, math.nan)])
def test_garbled_oscillator_inputs_fail(white):
    with pytest.raises(NoiseError):
        noise.oscillator_noise(np.full(24, 1e-3), white, np.zeros(24), nodes=6)


# LOOP SOURCES

def test_equal_zones_give_a_quarter_stage_quantization():
    stage = 10.4e-12
    variance = noise.zone_quantization_variance(np.full(52, stage / 4))
    assert math.sqrt(variance) == pytest.approx(stage / 4 / math.sqrt(12))


def test_wide_zone_raises_quantization_in_either_order():
    widths = np.full(52, 2.6e-12)
    widths[7] = 5.2e-12
    forward = noise.zone_quantization_variance(widths)
    backward = noise.zone_quantization_variance(widths[::-1])
    assert forward == pytest.approx(backward)
    assert forward > noise.zone_quantization_variance(np.full(52, 2.6e-12))


def test_converter_noise_in_band_follows_the_closed_loop():
    loop = Loop(NOMINAL)
    grid = noise.log_grid()
    density = noise.white_at_detector(1e-24, loop, grid)
    assert density[0] == pytest.approx(2e-24 / 250e6, rel=1e-3)
    assert density[-1] < density[0] / 10


def test_mash_residue_of_a_half_fraction():
    # worked by hand from the accumulators: the pattern repeats every four cycles
    residue = noise.mash_residue(1 << 19, 8)
    assert list(residue) == [0.0, -0.5, 0.0, 0.5, 0.0, -0.5, 0.0, 0.5]


def test_mash_residue_rejects_a_fraction_out_of_range():
    with pytest.raises(NoiseError):
        noise.mash_residue(1 << 20, 8)


def test_perfect_cancellation_leaves_no_residue():
    budget, _, _ = noise.jitter_budget(noise.OscillatorNoise(0, 0), Loop(NOMINAL), 5.55e9, 0.9e6,
                                       np.full(52, 2.6e-12), 0.0, 0.0, 209715, cycles=1 << 12)
    assert budget.sources["MASH residue"] == 0
    assert budget.sources["converter"] > 0


# SUPPLY, BIAS AND BUFFER

def test_baseband_source_uses_the_mean_sensitivity_alone():
    phases = np.arange(24) / 24
    sensitivity = 2e-3 + 1e-3 * np.cos(2 * np.pi * phases)   # s/C
    result = noise.baseband_noise(sensitivity, np.full(24, 4e-3), 1e-16, 0.0)  # 4 mS on 1e-16 V^2/Hz
    effective = 2e-3 * 4e-3
    assert result.diffusion == pytest.approx(effective**2 * 1e-16 / 2, rel=1e-9)
    assert result.flicker == 0


def test_baseband_source_with_a_negative_density_fails():
    with pytest.raises(NoiseError):
        noise.baseband_noise(np.ones(24), np.ones(24), -1e-16, 0.0)


def test_combined_sources_add():
    total = noise.combined([noise.OscillatorNoise(1e-20, 2e-30), noise.OscillatorNoise(3e-20, 0.0)])
    assert total.diffusion == pytest.approx(4e-20)
    assert total.flicker == pytest.approx(2e-30)


def test_driven_stage_white_noise_gives_the_per_edge_variance():
    period = 180e-12
    sensitivity = np.zeros(96)
    sensitivity[:12] = 1e3          # 1 ps a fC over an eighth of the period
    white = np.full(96, 1e-22)      # A^2/Hz
    edge = noise.driven_noise([sensitivity], [white], [np.zeros(96)], period)
    variance = period / 8 * 1e3**2 * 1e-22 / 2
    assert edge.white == pytest.approx(2 * variance * period, rel=1e-9)
    assert edge.density(1e6) == pytest.approx(edge.white)


def test_driven_stage_flicker_follows_the_sensitivity_integral():
    period = 180e-12
    sensitivity = np.full(96, 2e3)
    edge = noise.driven_noise([sensitivity], [np.zeros(96)], [np.full(96, 1e-18)], period)
    assert edge.flicker == pytest.approx((period * 2e3 * 1e-9) ** 2, rel=1e-9)
    assert edge.density(1e4) == pytest.approx(edge.flicker / 1e4)


def test_driven_stage_with_unequal_arrays_fails():
    with pytest.raises(NoiseError):
        noise.driven_noise([np.ones(96)], [np.ones(48)], [np.ones(96)], 180e-12)


def test_divider_reads_the_white_part_denser():
    edge = noise.EdgeNoise(white=1e-30, flicker=1e-27)
    divider = noise.at_divider(edge, 1 / 5.5e9, 250e6)
    assert divider.white == pytest.approx(22e-30)
    assert divider.flicker == edge.flicker


def test_budget_shows_each_oscillator_source_and_the_buffer():
    loop = Loop(NOMINAL)
    sources = {"ring": noise.OscillatorNoise(2e-20, 0.0), "head": noise.OscillatorNoise(2e-20, 0.0)}
    buffer = (noise.EdgeNoise(1e-34, 0.0), noise.EdgeNoise(0.0, 0.0))
    budget, _, densities = noise.jitter_budget(sources, loop, 5.55e9, 0.9e6, np.full(52, 2.6e-12), 0.0, 0.0,
                                               209715, cycles=1 << 12, buffers={"buffer": buffer})
    assert budget.sources["ring"] == pytest.approx(budget.sources["head"])
    assert budget.sources["buffer"] == pytest.approx(math.sqrt(1e-34 * (100e6 - 10e3)), rel=1e-3)
    assert {"ring", "head", "buffer", "converter"} <= set(densities)
