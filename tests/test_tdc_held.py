import math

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


LEVELS = {True: [VDD / 8, VDD / 4, 3 * VDD / 8], False: [5 * VDD / 8, 3 * VDD / 4, 7 * VDD / 8]}


def constant(delay):
    return (delay, 0.0, 0.0, 0.0, VDD)


def held(delays, delay=0.0, levels=None, thresholds=None, stretch=None):
    nodes, _ = ring(delays)
    if stretch:
        nodes = [([time * stretch for time in times], volts) for times, volts in nodes]
    return tdc.HeldComposition(nodes, {True: constant(delay), False: constant(delay)},
                               thresholds or [VDD / 2] * 13, levels or LEVELS)


def starts_of(composition):
    return tdc.code_starts(tdc.transfer(composition.code, 120e-12, 480e-12))


# HELD COMPOSITION OF A KNOWN RING

def test_equal_stages_give_quarter_zones():
    first, starts = starts_of(held([STAGE] * 13))
    _, widths, stage = tdc.zone_summary(first, starts)
    assert max(abs(width - STAGE / 4) for width in widths) < 0.01e-12
    assert stage == pytest.approx(STAGE, rel=1e-3)
    assert tdc.inl(first, starts) < 0.01


def test_codes_count_stages_from_the_gated_start():
    composition = held([STAGE] * 13)
    assert composition.code(START + 3.9 * STAGE) == 4 * 4 + 3
    assert composition.code(START + 30.1 * STAGE) == 4 * 31 + 0


def test_sampling_delay_shifts_the_transfer():
    plain, late = held([STAGE] * 13), held([STAGE] * 13, delay=5e-12)
    for window in (150e-12, 233e-12, 401e-12):
        assert late.code(window) == plain.code(window + 5e-12)
        assert late.code(window) != plain.code(window)


def test_a_slow_ring_doubles_the_stage():
    first, starts = starts_of(held([2 * STAGE] * 13))
    assert tdc.stage_delay(first, starts) == pytest.approx(2 * STAGE, rel=1e-3)


def test_a_raised_threshold_moves_its_coarse_edge():
    plain = held([STAGE] * 13)
    thresholds = [VDD / 2] * 13
    thresholds[6] = 0.6 * VDD
    moved = held([STAGE] * 13, thresholds=thresholds)
    first, starts = starts_of(plain)
    moved_first, moved_starts = starts_of(moved)
    assert moved_first == first
    assert moved_starts != starts
    assert tdc.inl(moved_first, moved_starts) > tdc.inl(first, starts) + 0.1


def test_levels_together_leave_a_zone_empty():
    levels = {True: [VDD / 4, VDD / 4, 3 * VDD / 8], False: LEVELS[False]}
    first, starts = starts_of(held([STAGE] * 13, levels=levels))
    widths = [width for _, _, width in tdc.zone_widths(first, starts)]
    assert min(widths) < 1e-15
    assert max(widths) == pytest.approx(STAGE / 2, rel=1e-3)


def test_composition_needs_every_part():
    nodes, _ = ring([STAGE] * 13)
    delays = {True: constant(0.0), False: constant(0.0)}
    with pytest.raises(tdc.ConverterError):
        tdc.HeldComposition(nodes[:12], delays, [VDD / 2] * 13, LEVELS)
    with pytest.raises(tdc.ConverterError):
        tdc.HeldComposition(nodes, {True: constant(0.0)}, [VDD / 2] * 13, LEVELS)
    with pytest.raises(tdc.ConverterError):
        tdc.HeldComposition(nodes, delays, [VDD / 2] * 12 + [math.nan], LEVELS)
    with pytest.raises(tdc.ConverterError):
        tdc.HeldComposition(nodes, delays, [VDD / 2] * 13, {True: LEVELS[True][:2], False: LEVELS[False]})
    garbled = list(nodes)
    garbled[4] = (list(reversed(nodes[4][0])), nodes[4][1])
    with pytest.raises(tdc.ConverterError):
        tdc.HeldComposition(garbled, delays, [VDD / 2] * 13, LEVELS)


def test_window_outside_the_ring_fails():
    with pytest.raises(tdc.ConverterError):
        held([STAGE] * 13).code(5e-9)


# FITS TO REAL CONVERSIONS

def held_samples(nodes, windows, delay):
    return [(window, k, tdc._value(*nodes[k], window + delay)) for window in windows for k in range(13)]


def test_sampling_delay_is_recovered_in_each_direction():
    nodes, _ = ring([STAGE] * 13)
    windows = [200e-12 + n * STAGE / 4 for n in range(12)]
    samples = held_samples(nodes, windows, 7e-12)
    fits = tdc.fit_sampling(nodes, samples, close=8e-12, vdd=VDD)
    for rising in (True, False):
        assert tdc.sampling_delay(fits[rising], VDD / 2) == pytest.approx(7e-12, abs=0.05e-12)


def test_sampling_delay_that_follows_the_held_value_is_fitted():
    nodes, _ = ring([STAGE] * 13)
    windows = [200e-12 + n * STAGE / 8 for n in range(24)]
    samples = []
    for window in windows:
        for k in range(13):
            # held value v(window + 5 ps + 4 ps * v / VDD), solved by iteration
            value = tdc._value(*nodes[k], window + 5e-12)
            for _ in range(30):
                value = tdc._value(*nodes[k], window + 5e-12 + 4e-12 * value / VDD)
            samples.append((window, k, value))
    fits = tdc.fit_sampling(nodes, samples, close=8e-12, vdd=VDD)
    for rising in (True, False):
        assert tdc.sampling_delay(fits[rising], 0.2 * VDD) == pytest.approx(5.8e-12, abs=0.1e-12)
        assert tdc.sampling_delay(fits[rising], 0.8 * VDD) == pytest.approx(8.2e-12, abs=0.1e-12)


def steep_fit(slope):
    """Sampling delay of 10 ps at mid-supply that moves by slope in s/V with the held value."""
    return (10e-12 - slope * VDD / 2, slope, 0.0, 0.0, VDD)


def linear_held(crossing, window, slope, rising):
    """Held value on a linear edge through VDD/2 at crossing, sampled 10 ps + slope * (v - VDD/2) after window."""
    edge = (1 if rising else -1) * VDD / (2 * STAGE)
    return VDD / 2 + edge * (window + 10e-12 - crossing) / (1 - edge * slope)


def test_held_value_solves_a_delay_that_moves_faster_than_the_edge():
    nodes, crossings = ring([STAGE] * 13)
    # Node 2 falls at 35 mV/ps, so a delay of 60 ps/V moves the sample twice as far as the edge.
    times, volts = nodes[2]
    fit = steep_fit(60e-12)
    for offset in (-4e-12, -1e-12, 2e-12):
        window = crossings[2] - 10e-12 + offset
        value = tdc.held_value(times, volts, window, fit)
        assert value == pytest.approx(linear_held(crossings[2], window, 60e-12, False), abs=1e-5)
        assert tdc._value(times, volts, window + tdc.sampling_delay(fit, value)) == pytest.approx(value, abs=1e-5)

    # plain iteration swings between two values here
    window = crossings[2] - 11e-12
    value = tdc._value(times, volts, window + 10e-12)
    swing = []
    for _ in range(40):
        value = tdc._value(times, volts, window + tdc.sampling_delay(fit, value))
        swing.append(value)
    assert abs(swing[-1] - swing[-2]) > 0.1
    assert tdc.held_value(times, volts, window, fit) == pytest.approx(linear_held(crossings[2], window, 60e-12, False),
                                                                       abs=1e-5)
    composition = tdc.HeldComposition(nodes, {True: constant(10e-12), False: fit}, [VDD / 2] * 13, LEVELS)
    assert composition.held(window)[2] == pytest.approx(linear_held(crossings[2], window, 60e-12, False), abs=1e-5)


def test_held_value_follows_a_rising_and_a_falling_edge():
    nodes, crossings = ring([STAGE] * 13)
    fit = steep_fit(-20e-12)
    for k, rising in ((1, True), (2, False)):
        times, volts = nodes[k]
        for offset in (-3e-12, 0.0, 3e-12):
            window = crossings[k] - 10e-12 + offset
            value = tdc.held_value(times, volts, window, fit)
            assert value == pytest.approx(linear_held(crossings[k], window, -20e-12, rising), abs=1e-5)
        assert (tdc.held_value(times, volts, window, fit) > VDD / 2) == rising


def test_held_value_outside_the_ring_fails():
    nodes, _ = ring([STAGE] * 13)
    with pytest.raises(tdc.ConverterError):
        tdc.held_value(*nodes[3], 5e-9, steep_fit(60e-12))


def test_sampling_without_a_node_in_transition_fails():
    nodes, _ = ring([STAGE] * 13)
    samples = [(200e-12, k, 0.0 if k % 2 else VDD) for k in range(13)]
    with pytest.raises(tdc.ConverterError):
        tdc.fit_sampling(nodes, samples, close=8e-12, vdd=VDD)


def test_levels_sit_midway_between_readings():
    selections = [(True, 0.05, 0b000), (True, 0.12, 0b001), (True, 0.20, 0b011), (True, 0.30, 0b111),
                  (False, 0.60, 0b111), (False, 0.50, 0b011), (False, 0.45, 0b001), (False, 0.36, 0b000)]
    levels = tdc.fit_levels(selections, 0.35, VDD)
    assert levels[True] == pytest.approx([0.085, 0.16, 0.25])
    assert levels[False] == pytest.approx([0.405, 0.475, 0.55])


def test_levels_do_not_depend_on_reading_order():
    selections = [(True, 0.30, 0b111), (True, 0.05, 0b000), (True, 0.20, 0b011), (True, 0.12, 0b001),
                  (False, 0.36, 0b000), (False, 0.60, 0b111), (False, 0.45, 0b001), (False, 0.50, 0b011)]
    assert tdc.fit_levels(selections, 0.35, VDD) == tdc.fit_levels(sorted(selections), 0.35, VDD)


def test_a_bit_set_or_clear_throughout_sits_between_the_readings_and_the_swing_end():
    selections = [(True, 0.05, 0b001), (True, 0.20, 0b011), (False, 0.6, 0b001), (False, 0.4, 0b001)]
    levels = tdc.fit_levels(selections, 0.35, VDD)
    assert levels[True][0] == pytest.approx(0.025)
    assert levels[True][1] == pytest.approx(0.125)
    assert levels[True][2] == pytest.approx(0.275)
    assert levels[False][0] == pytest.approx(0.375)
    assert levels[False][1:] == pytest.approx([0.6 + 0.1 / 3, 0.6 + 0.2 / 3])


def test_levels_need_readings_in_both_directions():
    with pytest.raises(tdc.ConverterError):
        tdc.fit_levels([(True, 0.05, 0), (True, 0.2, 3)], 0.35, VDD)


def test_selected_node():
    assert tdc.selected_node(0b1_0101_0101_0101) == (0, False)
    assert tdc.selected_node(0b0_0101_0101_0111) == (1, False)
    assert tdc.selected_node(0b1_0101_0101_0100) == (1, True)
    assert tdc.selected_node(0b0_1010_1010_1010) == (0, True)
    with pytest.raises(tdc.ConverterError):
        tdc.selected_node(2**13)


def test_held_nets_from_a_flattened_converter():
    flat = "\n".join([".subckt tdc VDD VSS"]
                     + [f"NXS{k}_NDP DB{k} XS{k}_H VDD VDD pmos_lvt l=20n nfin=1 m=1\n"
                        f"NXS{k}_NDN DB{k} XS{k}_H VSS VSS nmos_lvt l=20n nfin=1 m=1\n"
                        f"NXOPH{k}_NTN DB{k} CAPT XOPH{k}_M VSS nmos_lvt l=20n nfin=1 m=1" for k in range(13)]
                     + [".ends"])
    assert tdc.held_nets(flat) == [f"XS{k}_H" for k in range(13)]
    with pytest.raises(tdc.ConverterError):
        tdc.held_nets(flat.replace("NXS4_NDN DB4 XS4_H", "NXS4_NDN DB4 XS4_G"))


# MISSES AGAINST REAL READINGS

def staircase(window):
    return int(window // 2.5e-12)


def test_readings_on_the_transfer_are_no_misses():
    readings = [(w * 1e-12, staircase(w * 1e-12)) for w in (101.0, 103.3, 110.2)]
    assert tdc.composition_misses(staircase, readings, 2.5e-12) == (0, 0.0, [])


def test_a_reading_next_to_an_edge_is_forgiven_with_its_offset():
    misses, offset, _ = tdc.composition_misses(staircase, [(99.5e-12, 40), (102.2e-12, 41)], 2.5e-12)
    assert misses == 0
    assert offset == pytest.approx(0.5e-12, abs=0.01e-12)
    misses, offset, _ = tdc.composition_misses(staircase, [(100.5e-12, 39), (99.5e-12, 40)], 2.5e-12)
    assert misses == 0
    assert offset == pytest.approx(0.5e-12, abs=0.01e-12)


def test_a_reading_two_codes_off_is_a_miss():
    misses, _, missed = tdc.composition_misses(staircase, [(101.0e-12, 42), (106.0e-12, 42)], 2.5e-12)
    assert misses == 1
    assert missed == [(101.0e-12, 42, 40)]


def test_no_readings_fail():
    with pytest.raises(tdc.ConverterError):
        tdc.composition_misses(staircase, [], 2.5e-12)


# STAGE DELAYS AND WORST POINT

def polarity_ring(rise, fall, nand, periods=4):
    """Nodes whose stage delay is rise for a rising output, fall for a falling one and nand at node 0."""
    crossings, time, node, rising = [], 20e-12, 0, True
    for _ in range(periods * 26):
        delay = nand if node == 0 else rise if rising else fall
        time += delay
        crossings.append((node, time, rising))
        node = (node + 1) % 13
        rising = not rising
    nodes = []
    for k in range(13):
        edges = [(time, rising) for node, time, rising in crossings if node == k]
        times, volts = [0.0], [0.0 if edges[0][1] else VDD]
        for time, rising in edges:
            times += [time - 2e-12, time + 2e-12]
            volts += [0.0 if rising else VDD, VDD if rising else 0.0]
        times.append(times[-1] + 50e-12)
        volts.append(volts[-1])
        nodes.append((times, volts))
    return nodes


def test_stage_delays_by_polarity():
    rise, fall, node0 = tdc.stage_delays(polarity_ring(11e-12, 9e-12, 7e-12), VDD)
    assert rise == pytest.approx(11e-12, abs=0.01e-12)
    assert fall == pytest.approx(9e-12, abs=0.01e-12)
    assert node0 == pytest.approx(7e-12, abs=0.01e-12)
    rise, fall, _ = tdc.stage_delays(polarity_ring(9e-12, 11e-12, 7e-12), VDD)
    assert (rise, fall) == pytest.approx((9e-12, 11e-12), abs=0.01e-12)


def test_stage_delays_stop_at_the_close():
    nodes = polarity_ring(11e-12, 9e-12, 7e-12)
    # After 300 ps every node crosses within 1 ps of the one before, as a gated ring does.
    gated = [([t if t < 300e-12 else 300e-12 + (t - 300e-12) / 20 for t in times], volts) for times, volts in nodes]
    rise, _, _ = tdc.stage_delays(gated, VDD, stop=295e-12)
    assert rise == pytest.approx(11e-12, abs=0.01e-12)
    rise, _, _ = tdc.stage_delays(gated, VDD)
    assert rise < 10e-12


def test_stage_delays_of_a_stopped_ring_fail():
    flat = [([0.0, 1e-9], [0.0, 0.0])] * 13
    with pytest.raises(tdc.ConverterError):
        tdc.stage_delays(flat, VDD)


def test_worst_residual_lies_at_the_slow_stage():
    composition = held([STAGE] * 5 + [1.5 * STAGE] + [STAGE] * 7)
    first, starts = starts_of(composition)
    residuals = tdc.inl_residuals(first, starts)
    _, code, worst = max(residuals, key=lambda point: abs(point[2]))
    assert abs(worst) == pytest.approx(tdc.inl(first, starts))
    assert code % 52 in range(16, 28)


# HISTORY

def test_history_spread_is_the_largest_difference_of_a_window():
    trains = [{300.0: 103, 310.0: 107}, {300.0: 103, 310.0: 109}, {300.0: 101, 310.0: 108}]
    assert tdc.history_spread([300.0, 310.0], trains) == 2
    assert tdc.history_spread([300.0, 310.0], list(reversed(trains))) == 2
    assert tdc.history_spread([300.0], trains[:2]) == 0
    # a window that went through seconds and back still matches
    assert tdc.history_spread([314.2275], [{314.2275: 110}, {314.2275e-12 * 1e12: 111}]) == 1


def test_history_with_a_window_missing_fails():
    with pytest.raises(tdc.ConverterError):
        tdc.history_spread([300.0, 310.0], [{300.0: 103, 310.0: 107}, {300.0: 103}])
    with pytest.raises(tdc.ConverterError):
        tdc.history_spread([300.0], [{300.0: 103}])


def test_levels_in_one_gap_are_spread_in_bit_order():
    selections = [(True, 0.10, 0b000), (True, 0.16, 0b011), (True, 0.30, 0b111),
                  (False, 0.36, 0b000), (False, 0.45, 0b001), (False, 0.60, 0b011)]
    levels = tdc.fit_levels(selections, 0.35, VDD)
    assert levels[True][:2] == pytest.approx([0.12, 0.14])
    assert levels[True][2] == pytest.approx(0.23)
    assert levels[False] == pytest.approx([0.405, 0.525, 0.65])


def test_thresholds_move_only_where_readings_disagree():
    dc = [0.33] * 13
    samples = [(12, 0.342, 0), (12, 0.414, 1), (12, 0.05, 0), (5, 0.30, 0), (5, 0.36, 1), (0, 0.2, 0)]
    fitted = tdc.fit_thresholds(samples, dc)
    assert fitted[12] == pytest.approx(0.378)
    assert fitted[5] == pytest.approx(0.33)
    assert fitted[0] == pytest.approx(0.33)
    assert fitted[:5] + fitted[6:12] == [0.33] * 11
    # readings that contradict each other leave the DC threshold
    assert tdc.fit_thresholds([(3, 0.40, 0), (3, 0.30, 1)], dc)[3] == pytest.approx(0.33)
