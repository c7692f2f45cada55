import math

import pytest

from adpll import tuning

BASE_PERIOD = 400e-12
BIT_PERIOD = 3e-12      # period removed by band bit 0; bit i removes 2**i times this
FINE_PERIOD = 8e-12     # period removed by the top fine code


def ring_frequency(band, fine_top):
    return 1 / (BASE_PERIOD - band * BIT_PERIOD - fine_top * FINE_PERIOD)


def single_bit_runs():
    return ring_frequency(0, 0), [ring_frequency(1 << bit, 0) for bit in range(6)], ring_frequency(0, 1)


# WINDOW FREQUENCY

def test_window_frequency_of_a_steady_clock():
    edges = [1e-9 + index * 200e-12 for index in range(40)]
    assert tuning.window_frequency(edges, 2e-9, 6e-9) == pytest.approx(5e9, rel=1e-9)


def test_window_frequency_ignores_edges_outside():
    early = [index * 100e-12 for index in range(20)]
    late = [2.5e-9 + index * 250e-12 for index in range(20)]
    assert tuning.window_frequency(early + late, 2.4e-9, 8e-9) == pytest.approx(4e9, rel=1e-9)


def test_window_with_too_few_edges_fails():
    with pytest.raises(tuning.TuningError):
        tuning.window_frequency([1e-9, 1.2e-9], 0, 2e-9)


def test_garbled_edges_fail():
    with pytest.raises(tuning.TuningError):
        tuning.window_frequency([1e-9, 1.4e-9, 1.2e-9, 1.6e-9], 0, 2e-9)


# COMPOSITION

def test_composition_of_a_period_linear_ring_is_exact():
    bands = tuning.compose(*single_bit_runs())
    assert len(bands) == 64
    for band in (0, 15, 16, 47, 63):
        assert bands[band][0] == pytest.approx(ring_frequency(band, 0), rel=1e-12)
        assert bands[band][1] == pytest.approx(ring_frequency(band, 1), rel=1e-12)


def test_composition_keeps_unequal_bit_steps():
    base, bits, fine = single_bit_runs()
    bits[5] = 1 / (1 / base - 40 * BIT_PERIOD)   # the top bit is 40 units, not 32
    bands = tuning.compose(base, bits, fine)
    assert bands[32][0] == pytest.approx(1 / (BASE_PERIOD - 40 * BIT_PERIOD), rel=1e-12)
    assert bands[33][0] == pytest.approx(1 / (BASE_PERIOD - 41 * BIT_PERIOD), rel=1e-12)


def test_fine_code_that_lowers_the_frequency_fails():
    base, bits, _ = single_bit_runs()
    with pytest.raises(tuning.TuningError):
        tuning.compose(base, bits, base * 0.99)


@pytest.mark.parametrize("bad", [math.nan, -1.0, 0.0, None])
def test_garbled_frequency_fails(bad):
    base, bits, fine = single_bit_runs()
    bits[2] = bad
    with pytest.raises(tuning.TuningError):
        tuning.compose(base, bits, fine)


# OVERLAP

def test_overlap_is_a_share_of_the_narrower_band():
    bands = [(1.00e9, 1.10e9), (1.09e9, 1.21e9)]
    assert tuning.overlaps(bands) == [pytest.approx(10.0)]


def test_gap_gives_negative_overlap():
    bands = [(1.00e9, 1.10e9), (1.12e9, 1.22e9)]
    assert tuning.overlaps(bands)[0] == pytest.approx(-20.0)


def test_least_overlap_picks_the_first_pair_when_it_is_worst():
    pairs = [(1.00e9, 1.10e9), (1.09e9, 1.19e9), (1.14e9, 1.24e9), (1.20e9, 1.30e9)]
    least, band = tuning.least_overlap(pairs)
    assert least == pytest.approx(10.0)
    assert band == 0
    assert tuning.overlaps(pairs) == [pytest.approx(10.0), pytest.approx(50.0), pytest.approx(40.0)]


def test_least_overlap_picks_the_last_pair_when_it_is_worst():
    pairs = [(1.00e9, 1.10e9), (1.05e9, 1.15e9), (1.10e9, 1.20e9), (1.19e9, 1.29e9)]
    least, band = tuning.least_overlap(pairs)
    assert least == pytest.approx(10.0)
    assert band == 2


def test_band_without_fine_range_fails():
    with pytest.raises(tuning.TuningError):
        tuning.overlaps([(1.0e9, 1.0e9), (1.0e9, 1.1e9)])


# CHECK AGAINST REAL RUNS

def test_composition_error_reports_the_worst_code():
    bands = tuning.compose(*single_bit_runs())
    real = {(15, 255): bands[15][1] * 1.002, (48, 0): bands[48][0] * 0.995}
    error, code = tuning.composition_error(bands, real)
    assert error == pytest.approx(0.005 / 0.995, rel=1e-9)
    assert code == (48, 0)
    real = {(15, 255): bands[15][1] * 1.006, (48, 0): bands[48][0] * 0.999}
    error, code = tuning.composition_error(bands, real)
    assert error == pytest.approx(0.006 / 1.006, rel=1e-9)
    assert code == (15, 255)


def test_real_ends_replace_composed_ones():
    bands = tuning.compose(*single_bit_runs())
    edited = tuning.with_real(bands, {(15, 255): 1.0e9, (16, 0): 2.0e9})
    assert edited[15] == (bands[15][0], 1.0e9)
    assert edited[16] == (2.0e9, bands[16][1])
    assert edited[17] == bands[17]


def test_check_without_real_runs_fails():
    bands = tuning.compose(*single_bit_runs())
    with pytest.raises(tuning.TuningError):
        tuning.composition_error(bands, {})


def test_check_at_a_middle_fine_code_fails():
    bands = tuning.compose(*single_bit_runs())
    with pytest.raises(tuning.TuningError):
        tuning.composition_error(bands, {(15, 128): 3e9})


# CODES FOR A FREQUENCY

def test_codes_for_picks_the_band_centred_on_the_target():
    bands = [(1.00e9, 1.10e9), (1.05e9, 1.16e9), (1.12e9, 1.22e9)]
    band, fine = tuning.codes_for(bands, 1.10e9)
    assert band == 1
    share = (1 / 1.05e9 - 1 / 1.10e9) / (1 / 1.05e9 - 1 / 1.16e9)
    assert fine == round(share * 255)


def test_codes_for_gives_the_band_ends():
    bands = tuning.compose(*single_bit_runs())
    assert tuning.codes_for(bands[:1], bands[0][0]) == (0, 0)
    assert tuning.codes_for(bands[:1], bands[0][1]) == (0, 255)


def test_codes_for_a_frequency_out_of_range_fails():
    bands = [(1.00e9, 1.10e9), (1.05e9, 1.16e9)]
    with pytest.raises(tuning.TuningError):
        tuning.codes_for(bands, 1.2e9)


# MEAN OVER WHOLE CYCLES

def test_cycle_mean_removes_the_ripple_of_whole_cycles():
    period = 150e-12
    times = [index * 1e-12 for index in range(3001)]
    values = [0.24 + 1e-3 * math.sin(2 * math.pi * time / period) for time in times]
    edges = [index * period for index in range(21)]
    assert tuning.cycle_mean(times, values, edges, 0.2e-9, 2.8e-9) == pytest.approx(0.24, abs=1e-7)


def test_cycle_mean_of_a_ramp_is_its_middle():
    times = [index * 1e-12 for index in range(1001)]
    values = [time * 1e9 for time in times]
    edges = [100e-12, 300e-12, 700e-12]
    assert tuning.cycle_mean(times, values, edges, 0, 1e-9) == pytest.approx(0.4, rel=1e-9)


def test_cycle_mean_outside_the_waveform_fails():
    times = [index * 1e-12 for index in range(101)]
    with pytest.raises(tuning.TuningError):
        tuning.cycle_mean(times, [0.0] * 101, [50e-12, 150e-12], 0, 1e-9)


# DUTY CYCLE

def square_edges(duty, period=154e-12, count=20):
    rising = [index * period for index in range(count)]
    falling = [edge + duty * period for edge in rising]
    return rising, falling


def test_duty_cycle_of_a_known_square_wave():
    rising, falling = square_edges(0.4)
    assert tuning.duty_cycle(rising, falling, 0, 3e-9) == pytest.approx(0.4, rel=1e-9)


def test_swapped_edges_give_the_complement():
    rising, falling = square_edges(0.4)
    assert tuning.duty_cycle(falling, rising, 0, 3e-9) == pytest.approx(0.6, rel=1e-9)


def test_missing_falling_edge_fails():
    rising, falling = square_edges(0.5)
    del falling[5]
    with pytest.raises(tuning.TuningError):
        tuning.duty_cycle(rising, falling, 0, 3e-9)
