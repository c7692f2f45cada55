import math

import numpy as np
import pytest

from adpll.model import spur
from adpll.model.spur import SpurError

FREF = 250e6
CARRIER = 5.5e9


def tone_ps(level_dbc, offset_hz, count=32768, start=0.3):
    """Phase record whose sidebands sit level_dbc below the carrier."""
    amplitude_rad = 2 * 10 ** (level_dbc / 20)
    amplitude_ps = amplitude_rad / (2 * math.pi * CARRIER) * 1e12
    return amplitude_ps * np.sin(2 * math.pi * offset_hz * np.arange(count) / FREF + start)


@pytest.mark.parametrize("offset", [FREF * 2**-12 / (1 + 2**-12 / 22), 3.9e6, 977.3e3])
def test_tone_of_known_level_is_found_within_one_db_at_its_frequency(offset):
    level, found = spur.worst_spur(tone_ps(-42.0, offset), FREF, CARRIER)
    assert level == pytest.approx(-42.0, abs=1.0)
    assert found == pytest.approx(offset, abs=FREF / 32768)


def test_ramp_and_offset_are_not_tones():
    record = tone_ps(-50.0, 244e3) + 30.0 + 0.01 * np.arange(32768)
    level, found = spur.worst_spur(record, FREF, CARRIER)
    assert level == pytest.approx(-50.0, abs=1.0)
    assert found == pytest.approx(244e3, abs=FREF / 32768)


@pytest.mark.parametrize("levels", [(-35.0, -45.0), (-45.0, -35.0)])
def test_stronger_of_two_tones_in_either_order(levels):
    record = tone_ps(levels[0], 244e3) + tone_ps(levels[1], 3.9e6)
    level, found = spur.worst_spur(record, FREF, CARRIER)
    assert level == pytest.approx(-35.0, abs=1.0)
    assert found == pytest.approx(244e3 if levels[0] > levels[1] else 3.9e6, rel=0.01)


@pytest.mark.parametrize("results", [{"a": (-40.0, 1e5), "b": (-33.0, 2e5)}, {"b": (-33.0, 2e5), "a": (-40.0, 1e5)}])
def test_worst_channel_in_either_order(results):
    assert spur.worst_of(results) == ("b", -33.0, 2e5)


def test_channel_without_a_figure_fails():
    with pytest.raises(SpurError):
        spur.worst_of({"a": (-40.0, 1e5), "b": (math.nan, 2e5)})
    with pytest.raises(SpurError):
        spur.worst_of({})


@pytest.mark.parametrize("record", [np.zeros(10), np.r_[np.zeros(100), math.nan]])
def test_short_or_garbled_record_fails(record):
    with pytest.raises(SpurError):
        spur.worst_spur(record, FREF, CARRIER)


def test_record_without_tone_fails():
    with pytest.raises(SpurError):
        spur.worst_spur(np.zeros(1000), FREF, CARRIER)
