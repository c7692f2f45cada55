import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402

BANDS_LOG = """bands ss temp=-40: band_low_ghz=1.622, band_high_ghz=7.926, band_overlap_pct=29.9
row band_low, met on the schematic: 1.622 GHz (at most 4.25) at ss temp=-40
row band_overlap, met on the schematic: 29.9 % (at least 10) at ss temp=-40
"""


def test_every_row_met_passes():
    figures, rows, works = crossings.judge("bands", BANDS_LOG)
    assert works
    assert figures["band_overlap_pct"] == "29.9"
    assert rows["band_low"][0] == "met"


def test_one_missed_or_unmeasured_row_fails():
    missed = BANDS_LOG.replace("row band_overlap, met", "row band_overlap, missed")
    assert not crossings.judge("bands", missed)[2]
    unmeasured = BANDS_LOG + "row band_high, not measured: 1 of 1 runs gave no value\n"
    assert not crossings.judge("bands", unmeasured)[2]


def test_a_log_without_rows_fails():
    assert not crossings.judge("bands", "bands ss: band_low_ghz=1.622\n")[2]
    assert not crossings.judge("bands", "")[2]


def test_divider_needs_every_modulus_and_no_count_error():
    good = "fb_periods = 40\nmoduli_seen = 16\ncount_errors = 0\n"
    assert crossings.judge("divider", good)[2]
    assert not crossings.judge("divider", good.replace("count_errors = 0", "count_errors = 1"))[2]
    assert not crossings.judge("divider", good.replace("moduli_seen = 16", "moduli_seen = 15"))[2]
    assert not crossings.judge("divider", "fb_periods = 40\n")[2]
