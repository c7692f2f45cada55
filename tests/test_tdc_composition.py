import bisect

import numpy as np
import pytest

from adpll import tdc

STAGE = 10e-12
START = 40e-12


def converter(delays, count=80):
    """Code of any window on a converter whose stage m lasts delays[m % 13], split in four equal zones."""
    edges = [START]
    for m in range(1, count):
        stage = delays[m % 13]
        edges += [edges[-1] + stage * (fine + 1) / 4 for fine in range(4)]
    return lambda window: bisect.bisect_right(edges, window), edges


def starts_of(delays, start=120e-12, stop=480e-12):
    code_of, _ = converter(delays)
    return tdc.code_starts(tdc.transfer(code_of, start, stop))


def line_inl(centres, readings):
    slope, offset = np.polyfit(centres, readings, 1)
    return float(np.max(np.abs(np.asarray(readings) - slope * np.asarray(centres) - offset)))


# TRANSFER OF A KNOWN CONVERTER

def test_equal_stages_give_quarter_zones_and_no_inl():
    first, starts = starts_of([STAGE] * 13)
    widths = [width for _, _, width in tdc.zone_widths(first, starts)]
    assert max(abs(width - STAGE / 4) for width in widths) < 0.01e-12
    assert tdc.stage_delay(first, starts) == pytest.approx(STAGE, rel=1e-3)
    assert tdc.inl(first, starts) < 0.01


def test_one_slow_stage_gives_its_known_inl():
    delays = [STAGE] * 13
    delays[5] = 1.3 * STAGE
    first, starts = starts_of(delays)
    code_of, edges = converter(delays)
    widths = {code: width for code, _, width in tdc.zone_widths(first, starts)}
    slow = next(code for code in widths if code % 52 in range(4 * 5 - 3, 4 * 5 + 1) and widths[code] > 0.3 * STAGE)
    assert widths[slow] == pytest.approx(1.3 * STAGE / 4, abs=0.01e-12)

    # centres and readings built from the zone edges alone
    centres, readings = [], []
    for code in range(1, len(edges)):
        if 120e-12 < edges[code - 1] and edges[code] < 480e-12:
            centres.append((edges[code - 1] + edges[code]) / 2)
            readings.append(code)
    expected = line_inl(centres, readings)
    assert 0.45 < expected < 0.65
    assert tdc.inl(first, starts) == pytest.approx(expected, abs=0.01)


def test_a_table_of_the_zone_errors_removes_the_slow_stage():
    delays = [STAGE] * 13
    delays[5] = 1.3 * STAGE
    first, starts = starts_of(delays)
    edges = tdc.mean_zone_edges(first, starts)
    half = sum(delays)
    lsb = half / 52
    ends = edges[1:] + [half]
    errors = [(k + 0.5) - (a + b) / 2 / lsb for k, (a, b) in enumerate(zip(edges, ends))]
    mean = sum(errors) / 52
    table = [error - mean for error in errors]
    assert tdc.inl(first, starts, table) < 0.05


def alternating_starts(share, start=120e-12, stop=480e-12):
    """Code starts of a converter whose stages alternate between (1 + share) and (1 - share) stage delays."""
    edges, time, stage = [], START, 0
    while time < stop + STAGE:
        delay = STAGE * (1 + share * (-1) ** stage)
        edges += [time + delay * fine / 4 for fine in range(4)]
        time += delay
        stage += 1
    return tdc.code_starts(tdc.transfer(lambda window: bisect.bisect_right(edges, window), start, stop))


def zone_table(first, starts):
    """Table of each zone's mean error from its mean width, as the logic learns it."""
    edges = tdc.mean_zone_edges(first, starts)
    half = sum(tdc.mean_zone_widths(first, starts))
    lsb = half / 52
    ends = edges[1:] + [half]
    errors = [(k + 0.5) - (a + b) / 2 / lsb for k, (a, b) in enumerate(zip(edges, ends))]
    return [error - sum(errors) / 52 for error in errors]


def test_a_table_cannot_reach_an_error_that_follows_the_node_direction():
    # Stages of 1.2 and 0.8 delays put zone centres up to 1.5 * 0.2 LSB off the line, with the sign
    # flipping between the two halves of the ring period.
    first, starts = alternating_starts(0.2)
    assert tdc.inl(first, starts) == pytest.approx(0.3, abs=0.02)
    assert tdc.table_floor(first, starts) == pytest.approx(0.3, abs=0.02)
    assert tdc.inl(first, starts, zone_table(first, starts)) > 0.28


def test_a_table_reaches_a_slow_stage():
    delays = [STAGE] * 13
    delays[5] = 1.3 * STAGE
    first, starts = starts_of(delays)
    assert tdc.inl(first, starts) > 0.45
    assert tdc.table_floor(first, starts) < 0.1
    assert tdc.inl(first, starts, zone_table(first, starts)) < 0.05


def test_table_floor_of_a_stronger_alternation_doubles():
    assert tdc.table_floor(*alternating_starts(0.2)) < 0.32
    assert tdc.table_floor(*alternating_starts(0.4)) == pytest.approx(0.6, abs=0.03)


def test_table_floor_needs_a_zone_read_twice():
    starts = [n * STAGE / 4 for n in range(53)]
    assert tdc.table_floor(0, starts + [53 * STAGE / 4]) < 1e-9
    with pytest.raises(tdc.ConverterError):
        tdc.table_floor(0, starts)


# CAUGHT ERRORS

def test_a_doubled_stage_is_seen():
    first, starts = starts_of([2 * STAGE] * 13)
    assert tdc.stage_delay(first, starts) == pytest.approx(2 * STAGE, rel=1e-3)


def test_a_swapped_edge_shows_in_the_inl():
    starts = [n * STAGE / 4 for n in range(200)]
    assert tdc.inl(0, starts) < 1e-9
    starts[101] = starts[100] + 1.5 * STAGE / 4
    # Codes 100 and 101 then read 0.25 LSB early at their centres.
    assert tdc.inl(0, starts) == pytest.approx(0.25, abs=0.01)


def test_an_empty_zone_has_no_width():
    code_of, edges = converter([STAGE] * 13)
    skipped = 60
    def skipping(window):
        code = code_of(window)
        return code + 1 if code >= skipped else code
    first, starts = tdc.code_starts(tdc.transfer(skipping, 120e-12, 480e-12))
    widths = {code: width for code, _, width in tdc.zone_widths(first, starts)}
    assert widths[skipped] == 0


def test_short_transfer_fails():
    with pytest.raises(tdc.ConverterError):
        starts_of([STAGE] * 13, 120e-12, 200e-12)


def test_bad_range_fails():
    code_of, _ = converter([STAGE] * 13)
    with pytest.raises(tdc.ConverterError):
        tdc.transfer(code_of, 480e-12, 120e-12)
