import math

import numpy as np
import pytest

from adpll import tdc

VDD = 0.7
STAGE = 10e-12
START = 40e-12


def ring(delays, count=80):
    """Nodes of a ring whose transition m crosses VDD/2 after the stage delays before it, each linear over its own delay."""
    crossings = [START]
    for m in range(1, count):
        crossings.append(crossings[-1] + delays[m % 13])
    nodes = []
    for k in range(13):
        high = k % 2 == 0 or k == 12
        times, volts = [-100e-12], [VDD if high else 0.0]
        for m in range(k, count, 13):
            delay = delays[m % 13]
            times += [crossings[m] - delay, crossings[m] + delay]
            volts += [VDD if high else 0.0, 0.0 if high else VDD]
            high = not high
        times.append(crossings[-1] + 200e-12)
        volts.append(volts[-1])
        nodes.append((times, volts))
    return nodes, crossings


def ideal_levels():
    rising = tdc.Levels(VDD / 2, [(VDD / 8, 0, 1), (VDD / 4, 0, 1), (3 * VDD / 8, 0, 1)])
    falling = tdc.Levels(VDD / 2, [(5 * VDD / 8, 0, 1), (3 * VDD / 4, 0, 1), (7 * VDD / 8, 0, 1)])
    return {(k, rising_node): rising if rising_node else falling for k in range(13) for rising_node in (True, False)}


def composed(delays, close=0.0, levels=None, offsets=None):
    nodes, _ = ring(delays)
    offsets = offsets or {(k, rising): 0.0 for k in range(13) for rising in (True, False)}
    return tdc.Composition(nodes, close, levels or ideal_levels(), offsets)


def starts_of(composition, start=120e-12, stop=480e-12):
    steps = tdc.transfer(composition.code, start, stop)
    return tdc.code_starts(steps)


def line_inl(centres, readings):
    slope, offset = np.polyfit(centres, readings, 1)
    return float(np.max(np.abs(np.asarray(readings) - slope * np.asarray(centres) - offset)))


# COMPOSITION OF A KNOWN RING

def test_equal_stages_give_quarter_zones_and_no_inl():
    first, starts = starts_of(composed([STAGE] * 13))
    widths = [width for _, _, width in tdc.zone_widths(first, starts)]
    assert max(abs(width - STAGE / 4) for width in widths) < 0.01e-12
    assert tdc.stage_delay(first, starts) == pytest.approx(STAGE, rel=1e-3)
    assert tdc.inl(first, starts) < 0.01


def test_codes_count_stages_from_the_gated_start():
    composition = composed([STAGE] * 13)
    # Window START + 3.6 stages lies in the fourth fine step of position 4, a falling stage.
    assert composition.code(START + 3.9 * STAGE) == 4 * 4 + 3
    assert composition.code(START + 30.1 * STAGE) == 4 * 31 + 0


def test_one_slow_stage_gives_its_known_inl():
    delays = [STAGE] * 13
    delays[5] = 1.3 * STAGE
    first, starts = starts_of(composed(delays))
    zones = {zone: width for _, zone, width in tdc.zone_widths(first, starts)}
    assert zones[21] == pytest.approx(1.3 * STAGE / 4, abs=0.01e-12)
    assert zones[30] == pytest.approx(STAGE / 4, abs=0.01e-12)

    # centres and readings built from the delays alone
    _, crossings = ring(delays)
    centres, readings = [], []
    for m in range(1, len(crossings)):
        for fine in range(4):
            centre = crossings[m - 1] + (fine + 0.5) * (crossings[m] - crossings[m - 1]) / 4
            if 120e-12 < crossings[m - 1] + fine * (crossings[m] - crossings[m - 1]) / 4 and \
                    crossings[m - 1] + (fine + 1) * (crossings[m] - crossings[m - 1]) / 4 < 480e-12:
                centres.append(centre)
                readings.append(4 * m + fine)
    expected = line_inl(centres, readings)
    assert 0.45 < expected < 0.65
    assert tdc.inl(first, starts) == pytest.approx(expected, abs=0.01)


def test_a_table_of_the_zone_errors_removes_the_slow_stage():
    delays = [STAGE] * 13
    delays[5] = 1.3 * STAGE
    first, starts = starts_of(composed(delays))
    edges = tdc.mean_zone_edges(first, starts)
    half = sum(delays)
    lsb = half / 52
    ends = edges[1:] + [half]
    errors = [(k + 0.5) - (a + b) / 2 / lsb for k, (a, b) in enumerate(zip(edges, ends))]
    mean = sum(errors) / 52
    table = [error - mean for error in errors]
    assert tdc.inl(first, starts, table) < 0.05


def test_close_delay_and_sampler_offset_shift_the_transfer():
    plain = composed([STAGE] * 13)
    late = composed([STAGE] * 13, close=5e-12)
    shifted = composed([STAGE] * 13, offsets={(k, r): 5e-12 for k in range(13) for r in (True, False)})
    for window in (150e-12, 233e-12, 401e-12):
        assert late.code(window) == plain.code(window + 5e-12)
        assert shifted.code(window) == plain.code(window + 5e-12)


# CAUGHT ERRORS

def test_a_doubled_stage_is_seen():
    first, starts = starts_of(composed([2 * STAGE] * 13))
    assert tdc.stage_delay(first, starts) == pytest.approx(2 * STAGE, rel=1e-3)


def test_a_swapped_edge_shows_in_the_inl():
    starts = [n * STAGE / 4 for n in range(200)]
    assert tdc.inl(0, starts) < 1e-9
    starts[101] = starts[100] + 1.5 * STAGE / 4
    # Codes 100 and 101 then read 0.25 LSB early at their centres.
    assert tdc.inl(0, starts) == pytest.approx(0.25, abs=0.01)


def test_two_flash_levels_together_skip_a_code():
    levels = ideal_levels()
    levels[(3, True)] = tdc.Levels(VDD / 2, [(VDD / 4, 0, 1), (VDD / 4, 0, 1), (3 * VDD / 8, 0, 1)])
    first, starts = starts_of(composed([STAGE] * 13, levels=levels))
    widths = {code: width for code, _, width in tdc.zone_widths(first, starts)}
    # Node 3 rises at position 29 (codes 116 to 119), so code 117 reads no window and code 116 takes two
    # quarters. Its falling visit at position 42 keeps its quarters.
    assert widths[117] == 0.0
    assert widths[116] == pytest.approx(STAGE / 2, abs=0.01e-12)
    assert widths[4 * 42 + 1] == pytest.approx(STAGE / 4, abs=0.01e-12)


def test_a_stuck_bit_leaves_zones_empty():
    levels = ideal_levels()
    stuck = tdc.Levels(VDD / 2, [(None, 0, 0), (VDD / 4, 0, 1), (3 * VDD / 8, 0, 1)])
    levels.update({(k, True): stuck for k in range(13)})
    first, starts = starts_of(composed([STAGE] * 13, levels=levels))
    assert min(width for _, _, width in tdc.zone_widths(first, starts)) == 0.0


# GARBLED INPUTS

def test_missing_node_or_offset_fails():
    nodes, _ = ring([STAGE] * 13)
    offsets = {(k, r): 0.0 for k in range(13) for r in (True, False)}
    with pytest.raises(tdc.ConverterError):
        tdc.Composition(nodes[:12], 0.0, ideal_levels(), offsets)
    del offsets[(4, False)]
    with pytest.raises(tdc.ConverterError):
        tdc.Composition(nodes, 0.0, ideal_levels(), offsets)


def test_garbled_waveform_fails():
    nodes, _ = ring([STAGE] * 13)
    times, volts = nodes[3]
    nodes[3] = (times, volts[:-1] + [math.nan])
    offsets = {(k, r): 0.0 for k in range(13) for r in (True, False)}
    with pytest.raises(tdc.ConverterError):
        tdc.Composition(nodes, 0.0, ideal_levels(), offsets)
    nodes, _ = ring([STAGE] * 13)
    times, volts = nodes[2]
    nodes[2] = (list(reversed(times)), volts)
    with pytest.raises(tdc.ConverterError):
        tdc.Composition(nodes, 0.0, ideal_levels(), offsets)


def test_window_outside_the_transient_fails():
    with pytest.raises(tdc.ConverterError):
        composed([STAGE] * 13).code(5e-9)


def test_short_transfer_fails():
    with pytest.raises(tdc.ConverterError):
        starts_of(composed([STAGE] * 13), 120e-12, 200e-12)


# LEVELS AND OFFSETS FROM THE BENCHES

def test_levels_from_a_rising_sweep():
    volts = np.linspace(0, VDD, 701)
    digitizer = np.where(volts < 0.33, VDD, 0.0)
    bits = [np.where(volts < level, VDD, 0.0) for level in (0.09, 0.17, 0.26)]
    levels = tdc.levels_from_sweep(volts, digitizer, bits, VDD, rising=True)
    assert levels.threshold == pytest.approx(0.3295, abs=1e-3)
    assert [bit[0] for bit in levels.bits] == pytest.approx([0.0895, 0.1695, 0.2595], abs=1e-3)
    assert levels.fl(0.2) == 0b011
    assert levels.fl(0.05) == 0


def test_levels_from_a_falling_sweep_ignore_the_unselected_half():
    volts = np.linspace(VDD, 0, 701)
    digitizer = np.where(volts < 0.36, VDD, 0.0)
    bits = [np.where((volts > level) | (volts < 0.1), 0.0, VDD) for level in (0.44, 0.53, 0.61)]
    levels = tdc.levels_from_sweep(volts, digitizer, bits, VDD, rising=False)
    assert [bit[0] for bit in levels.bits] == pytest.approx([0.44, 0.53, 0.61], abs=2e-3)
    assert levels.fl(0.5) == 0b001


def test_sweep_without_a_digitizer_switch_fails():
    volts = np.linspace(0, VDD, 101)
    with pytest.raises(tdc.ConverterError):
        tdc.levels_from_sweep(volts, np.full(101, VDD), [np.zeros(101)] * 3, VDD, rising=True)
    with pytest.raises(tdc.ConverterError):
        tdc.levels_from_sweep(volts, np.where(volts < 0.3, VDD, 0.0), [np.zeros(100)] * 3, VDD, rising=True)


def test_sampler_offset_from_a_held_ramp():
    # A rising ramp from 100 ps over 20 ps, held at 0.21 V, was sampled at 106 ps.
    assert tdc.sampler_offset(0.21, 100e-12, 20e-12, VDD, True, 104e-12) == pytest.approx(2e-12)
    assert tdc.sampler_offset(0.21, 100e-12, 20e-12, VDD, False, 104e-12) == pytest.approx(10e-12)
    with pytest.raises(tdc.ConverterError):
        tdc.sampler_offset(0.699, 100e-12, 20e-12, VDD, True, 104e-12)
