import math

import pytest

from adpll import tdc, tdc_runs
from adpll.ngspice import BenchError

VDD = 0.7


def word_levels(code):
    """Output levels of a REF-first word of code fine LSB below the counter's first increment."""
    position, fine = divmod(code, 4)
    ones = fine if position % 2 else 3 - fine
    if position <= 13:
        at_rest = (2**13 - 1) & ~(2**position - 1)
    else:
        at_rest = 2**(position - 13) - 1
    ph = at_rest ^ tdc.ODD_NODES
    levels = {"sign": 0.0, "ovf": 0.0}
    levels.update({f"cnt{k}": 0.0 for k in range(5)})
    levels.update({f"ph{k}": VDD * ((ph >> k) & 1) for k in range(13)})
    levels.update({f"fl{k}": VDD * (k < ones) for k in range(3)})
    return levels


def train_waves(refs_ns, windows_ps, codes, end_ns, close_ps=120.0, capture_ns=1.0, held=None):
    """Waveforms of a train: S falls close_ps after each FB edge and each word appears capture_ns after it."""
    times = [n * 1e-12 for n in range(int(end_ns * 1000) + 1)]
    fbs = [ref + window / 1000 for ref, window in zip(refs_ns, windows_ps)]
    waves = {}
    s = []
    for time in times:
        closed = any(fb + close_ps / 1000 <= time * 1e9 < fb + 1.2 for fb in fbs)
        s.append(0.0 if closed else VDD)
    waves["x1.s"] = (times, s)
    for name in tdc_runs.OUTPUTS:
        column = []
        for time in times:
            done = [n for n, fb in enumerate(fbs) if time * 1e9 >= fb + capture_ns]
            column.append(word_levels(codes[done[-1]])[name] if done else 0.0)
        waves[name] = (times, column)
    for net, values in (held or {}).items():
        column = []
        for time in times:
            started = [n for n, fb in enumerate(fbs) if time * 1e9 >= fb + close_ps / 1000]
            column.append(values[started[-1]] if started else 0.0)
        waves[f"x1.{net.lower()}"] = (times, column)
    return waves


def test_each_word_belongs_to_its_own_window():
    refs, windows, codes = [1.5, 3.1, 4.7], [300.0, 310.0, 320.0], [20, 33, 46]
    held = {f"XS{k}_H": [0.1 * k / 13, 0.2, 0.3 + k / 100] for k in range(13)}
    waves = train_waves(refs, windows, codes, 6.3, held=held)
    conversions = tdc_runs.read_conversions(waves, refs, windows, 6.3, VDD, list(held))
    assert [conversion.code for conversion in conversions] == codes
    assert [conversion.window for conversion in conversions] == pytest.approx([300e-12, 310e-12, 320e-12])
    assert [conversion.close for conversion in conversions] == pytest.approx([120e-12] * 3, abs=1.5e-12)
    assert conversions[2].held[5] == pytest.approx(0.35)
    assert conversions[0].held[13 - 1] == pytest.approx(0.1 * 12 / 13)


def test_a_sampler_that_never_closes_fails():
    refs, windows, codes = [1.5, 3.1], [300.0, 310.0], [20, 33]
    waves = train_waves(refs, windows, codes, 4.7)
    times, s = waves["x1.s"]
    waves["x1.s"] = (times, [VDD] * len(s))
    with pytest.raises(BenchError):
        tdc_runs.read_conversions(waves, refs, windows, 4.7, VDD)


def test_digitizer_thresholds_from_a_sweep():
    volts = [n * 0.001 for n in range(701)]
    waves = {f"db{k}": (volts, [VDD if v < 0.30 + k * 0.005 else 0.0 for v in volts]) for k in range(13)}
    thresholds = tdc_runs.thresholds_from_sweep(waves, VDD)
    assert thresholds == pytest.approx([0.30 + k * 0.005 for k in range(13)], abs=0.0011)


def test_digitizer_that_never_switches_fails():
    volts = [n * 0.001 for n in range(701)]
    waves = {f"db{k}": (volts, [VDD if v < 0.33 else 0.0 for v in volts]) for k in range(13)}
    waves["db7"] = (volts, [VDD] * len(volts))
    with pytest.raises(BenchError):
        tdc_runs.thresholds_from_sweep(waves, VDD)
    del waves["db7"]
    with pytest.raises(BenchError):
        tdc_runs.thresholds_from_sweep(waves, VDD)


def test_calibration_windows_step_a_quarter_stage_about_the_centre():
    windows = tdc_runs.calibration_windows(300.0, 10.0)
    assert len(windows) == 10
    assert windows[1] - windows[0] == pytest.approx(2.5)
    assert sum(windows) / 10 == pytest.approx(300.0)


class Staircase:
    def code(self, window):
        return int(window // 2.5e-12)


def test_check_works_in_picoseconds():
    assert tdc_runs.check(Staircase(), [(101.0, 40), (99.5, 40)], 2.5) == (0, pytest.approx(0.5, abs=0.01))
    misses, _, missed = tdc_runs.check_details(Staircase(), [(101.0, 42)], 2.5)
    assert misses == 1
    assert missed[0] == (pytest.approx(101.0), 42, 40)


# IDLE STATE

RAW = """Title: tdc idle operating point
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vbt)\tvoltage
\t2\tv(x1.hr)\tvoltage
\t3\tn.x1.nxbr_nt#t\tvoltage
\t4\tvdd#branch\tcurrent
Values:
 0\t1.99e-08
\t0.2571
\t0.6950
\t0.1
\t-1e-06

 1\t2.0e-08
\t0.2570
\t0.6951
\t0.1
\t-1e-06

"""


def test_last_point_reads_the_last_voltages_alone(tmp_path):
    path = tmp_path / "idle.raw"
    path.write_text(RAW)
    assert tdc_runs.last_point(path) == {"vbt": 0.2570, "x1.hr": 0.6951}


def test_a_cut_rawfile_fails(tmp_path):
    path = tmp_path / "idle.raw"
    path.write_text(RAW[:RAW.rindex("0.1")])
    with pytest.raises(BenchError):
        tdc_runs.last_point(path)
    path.write_text("Title: tdc idle operating point\n")
    with pytest.raises(BenchError):
        tdc_runs.last_point(path)


def test_initial_conditions_leave_the_sources_alone():
    state = {f"x1.n{k}": 0.7 * (k % 2) for k in range(10)}
    state.update({"vdd": 0.7, "ENBI": 0.0, "vbt": 0.257})
    lines = tdc_runs.initial_conditions(state)
    text = " ".join(lines)
    assert all(line.startswith(".ic ") for line in lines)
    assert "v(vbt)=0.257" in text and "v(x1.n1)=0.7" in text and "v(x1.n0)=0" in text
    assert "v(vdd)" not in text and "v(ENBI)" not in text
    assert text.count("v(") == 11


# STIMULUS

def test_pulse_train_corner_sits_after_the_last_edge():
    assert tdc_runs.pulse_train("REFI", [0.8], 0.8, 3.0, corner_ns=2.999) == (
        "VREFI REFI 0 PWL(0.0000n {vdd} 0.8000n {vdd} 0.8150n {0} 1.6000n {0} 1.6150n {vdd} "
        "2.9990n {vdd} 3.0000n {vdd})")
    assert "2.9990n" not in tdc_runs.pulse_train("REFI", [0.8], 0.8, 3.0)
    with pytest.raises(BenchError):
        tdc_runs.pulse_train("REFI", [0.8], 0.8, 3.0, corner_ns=1.6)
    with pytest.raises(BenchError):
        tdc_runs.pulse_train("REFI", [0.8], 0.8, 3.0, corner_ns=3.0)


class DeckWritten(Exception):
    pass


def test_train_ends_1_ps_after_a_reference_corner(tmp_path, monkeypatch):
    decks = []

    def keep(run, text, name):
        decks.append(text)
        raise DeckWritten

    monkeypatch.setattr(tdc_runs, "run_deck", keep)
    with pytest.raises(DeckWritten):
        tdc_runs.train(tmp_path, "t", "spice/tdc.sp", 0.257, VDD, [300.0, 396.7], 1.6, start={"vbt": 0.257})
    assert ".param tend=4.7960n" in decks[0]
    sources = {line.split()[0]: line for line in (tmp_path / "t_stimulus.sp").read_text().splitlines()
               if line.startswith("V")}
    assert "4.7950n {vdd} 5.7960n {vdd})" in sources["VREFI"]
    assert "4.7950n" not in sources["VFBI"] and "4.7950n" not in sources["VENBI"]


# PERIOD SEQUENCE

def counted_levels(code):
    """Output levels of a REF-first word of any code, with the counter's periods."""
    levels = word_levels(code % 104)
    levels.update({f"cnt{k}": VDD * ((code // 104 >> k) & 1) for k in range(5)})
    return levels


def period_waves(words, resets_ns, mode_ns, end_ns=17.0):
    """Waveforms of a period sequence: each (time, code) word from its time on, RSTB low for 0.3 ns before each
    reset end, and MODE high between the two times of mode_ns."""
    times = [n * 1e-11 for n in range(int(end_ns * 100) + 1)]
    waves = {}
    for name in tdc_runs.OUTPUTS:
        column = []
        for time in times:
            shown = [code for start, code in words if time * 1e9 >= start]
            column.append(counted_levels(shown[-1])[name] if shown else 0.0)
        waves[name] = (times, column)
    waves["x1.rstb"] = (times, [0.0 if any(end - 0.3 <= time * 1e9 < end for end in resets_ns) else VDD
                                for time in times])
    waves["mode"] = (times, [VDD if mode_ns[0] <= time * 1e9 < mode_ns[1] else 0.0 for time in times])
    return waves


def test_period_readings_codes_and_margins():
    refs, changes = [0.8, 4.8, 8.8, 12.8, 16.8], [2.8, 10.8]
    # the window of rise 0 is read from 2.0 ns, the period from 9.9 ns, the next window from 14.0 ns
    words = [(2.0, 110), (9.9, 1600), (14.0, 112)]
    waves = period_waves(words, [2.5, 10.4, 14.5], changes)
    codes, margins = tdc_runs.period_readings(waves, refs, changes, 300.0, VDD)
    assert codes == [110, 110, 1600, 112]
    assert margins == pytest.approx([300.0, 400.0], abs=15.0)
    assert tdc_runs.period_edge(codes) == 3


def test_period_readings_reset_after_the_fall_is_negative():
    refs, changes = [0.8, 4.8, 8.8, 12.8, 16.8], [2.8, 10.8]
    waves = period_waves([(2.0, 110), (9.9, 1600)], [2.9, 10.4], changes)
    _, margins = tdc_runs.period_readings(waves, refs, changes, 300.0, VDD)
    assert margins[0] == pytest.approx(-100.0, abs=15.0)
    assert margins[1] > 0


def test_period_readings_mode_settling_from_mid_supply():
    refs, changes = [0.8, 4.8, 8.8, 12.8, 16.8], [2.8, 10.8]
    waves = period_waves([(2.0, 110), (9.9, 1600)], [2.5, 10.4], changes)
    times, mode = waves["mode"]
    waves["mode"] = (times, [VDD / 2 + 0.001] + mode[1:])
    codes, _ = tdc_runs.period_readings(waves, refs, changes, 300.0, VDD)
    assert tdc_runs.period_edge(codes) == 3


def test_period_edge_late_or_missing():
    assert tdc_runs.period_edge([110, 110, 110, 1600]) == 4
    assert tdc_runs.period_edge([110, 110, 0, 110]) == 0
    assert tdc_runs.period_edge([110, 4000, 110, 110]) == 0


def test_period_readings_without_a_reset_or_mode_fail():
    refs, changes = [0.8, 4.8, 8.8, 12.8, 16.8], [2.8, 10.8]
    waves = period_waves([(2.0, 110), (9.9, 1600)], [2.5], changes)
    with pytest.raises(BenchError):
        tdc_runs.period_readings(waves, refs, changes, 300.0, VDD)
    waves = period_waves([(2.0, 110), (9.9, 1600)], [2.5, 10.4], [2.8, 30.0])
    with pytest.raises(BenchError):
        tdc_runs.period_readings(waves, refs, changes, 300.0, VDD)


def reset_waves(refs_ns, windows_ps, readout_ns, end_ns, clock_ns=0.06, reset_ns=0.45):
    """RSTB, CKR and CKF of a train: each reset ends readout_ns after the later edge, each clock rises clock_ns
    after its own edge and stays high for 0.5 ns."""
    times = [n * 1e-12 for n in range(int(end_ns * 1000) + 1)]
    lasts = [ref + max(window, 0.0) / 1000 for ref, window in zip(refs_ns, windows_ps)]
    fbs = [ref + window / 1000 for ref, window in zip(refs_ns, windows_ps)]

    def pulses(starts, width):
        return [VDD if any(start <= time * 1e9 < start + width for start in starts) else 0.0 for time in times]
    resets = pulses([last + readout_ns - reset_ns for last in lasts], reset_ns)
    return {"x1.rstb": (times, [VDD - value for value in resets]),
            "x1.ckr": (times, pulses([ref + clock_ns for ref in refs_ns], 0.5)),
            "x1.ckf": (times, pulses([fb + clock_ns for fb in fbs], 0.5))}


def test_a_window_clocked_during_the_reset_before_it_is_found():
    # the reset ends 1.85 ns after a 500 ps window's FB, so 2.2 ns apart the next clock comes 90 ps too soon
    refs, windows = [0.8, 3.0, 5.2], [500.0, 500.0, 300.0]
    overlaps = tdc_runs.reset_overlaps(reset_waves(refs, windows, 1.85, 7.5), refs, windows, VDD)
    assert [window for window, _ in overlaps] == [500.0, 300.0]
    assert [late for _, late in overlaps] == pytest.approx([90.0, 90.0], abs=1.5)


def test_conversions_far_enough_apart_pass():
    refs, windows = [0.8, 3.4, 6.0], [500.0, 500.0, 300.0]
    assert tdc_runs.reset_overlaps(reset_waves(refs, windows, 1.85, 8.3), refs, windows, VDD) == []
    refs = [0.8, 3.0, 5.2]
    assert tdc_runs.reset_overlaps(reset_waves(refs, [300.0, 300.0, 140.0], 1.85, 7.5), refs,
                                   [300.0, 300.0, 140.0], VDD) == []


def test_an_fb_first_window_is_clocked_by_fb():
    refs, windows = [0.8, 3.2], [500.0, -200.0]
    overlaps = tdc_runs.reset_overlaps(reset_waves(refs, windows, 1.85, 5.5), refs, windows, VDD)
    assert overlaps == [(-200.0, pytest.approx(90.0, abs=1.5))]


def test_a_reset_that_never_ends_or_is_missing_fails():
    refs, windows = [0.8, 3.4], [500.0, 300.0]
    waves = reset_waves(refs, windows, 1.85, 5.7)
    times, rstb = waves["x1.rstb"]
    stuck = next(n for n, value in enumerate(rstb) if value < VDD / 2)
    waves["x1.rstb"] = (times, rstb[:stuck] + [0.0] * (len(rstb) - stuck))
    assert tdc_runs.reset_overlaps(waves, refs, windows, VDD) == [(300.0, math.inf)]
    del waves["x1.rstb"]
    with pytest.raises(BenchError):
        tdc_runs.reset_overlaps(waves, refs, windows, VDD)
    waves = reset_waves(refs, windows, 1.85, 5.7)
    waves["x1.ckr"] = (waves["x1.ckr"][0], [0.0] * len(waves["x1.ckr"][0]))
    waves["x1.ckf"] = waves["x1.ckr"]
    with pytest.raises(BenchError):
        tdc_runs.reset_overlaps(waves, refs, windows, VDD)


def test_the_ring_s_first_stage_is_left_out_of_the_zones():
    # codes 1 to 3 read while node 0's NAND starts from rest, then 3.4 ps a code
    widths = [11.5e-12, 7.9e-12, 5.6e-12] + [3.4e-12] * 100
    starts = [130.4e-12]
    for width in widths:
        starts.append(starts[-1] + width)
    first, kept = tdc_runs.running_codes(1, starts)
    assert first == 4
    assert kept[0] == pytest.approx(155.4e-12)
    assert max(width for _, _, width in tdc.zone_widths(first, kept)) == pytest.approx(3.4e-12)
    assert tdc_runs.running_codes(4, starts) == (4, starts)
    assert tdc_runs.running_codes(18, starts) == (18, starts)


def test_a_transfer_too_short_after_the_first_stage_fails():
    starts = [130e-12 + 3.4e-12 * n for n in range(55)]
    assert tdc_runs.running_codes(4, starts)[0] == 4
    with pytest.raises(tdc.ConverterError):
        tdc_runs.running_codes(1, starts)
