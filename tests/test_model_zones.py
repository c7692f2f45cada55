import numpy as np
import pytest

from adpll import measure
from adpll.model import noise, plant, zones
from adpll.model.zones import ZoneError

VDD = 0.7


def ring_file(path, ref=1.5e-9, window=500e-12, close=40e-12, rows=2000):
    times = np.linspace(0, 2.3e-9, rows)
    columns = {name: np.zeros(rows) for name in zones.RING_COLUMNS}
    columns["ref"] = VDD * (times > ref)
    columns["fb"] = VDD * (times > ref + window)
    columns["s"] = VDD * (times < ref + window + close)
    for k in range(13):
        columns[f"n{k}"] = VDD / 2 + 0.3 * np.sin(2 * np.pi * (times / 270e-12 + k / 13))
    np.savetxt(path, np.column_stack([column for name in zones.RING_COLUMNS for column in (times, columns[name])]))


def test_ring_timing_reads_ref_fb_and_the_close(tmp_path):
    path = tmp_path / "ring.txt"
    ring_file(path)
    waves = measure.read_wrdata(path, zones.RING_COLUMNS)
    ref, fb, close = zones.ring_timing(waves, VDD, 500e-12)
    step = 2.3e-9 / 1999
    assert ref == pytest.approx(1.5e-9, abs=step)
    assert fb - ref == pytest.approx(500e-12, abs=2 * step)
    assert close == pytest.approx(40e-12, abs=2 * step)
    nodes = zones.ring_nodes(waves, ref)
    assert nodes[0][0][0] == pytest.approx(-ref)


def test_a_window_unlike_the_deck_fails(tmp_path):
    path = tmp_path / "ring.txt"
    ring_file(path, window=300e-12)
    with pytest.raises(ZoneError):
        zones.ring_timing(measure.read_wrdata(path, zones.RING_COLUMNS), VDD, 500e-12)


def test_samplers_that_never_close_fail(tmp_path):
    path = tmp_path / "ring.txt"
    ring_file(path, close=1e-9)
    with pytest.raises(ZoneError):
        zones.ring_timing(measure.read_wrdata(path, zones.RING_COLUMNS), VDD, 500e-12)


def test_garbled_ring_file_fails(tmp_path):
    path = tmp_path / "ring.txt"
    np.savetxt(path, np.ones((200, 10)))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, zones.RING_COLUMNS)


def test_zone_edges_average_each_zone_over_its_visits():
    widths = [(code, code % 52, 2.5e-12) for code in range(100, 204)]
    widths[5] = (105, 105 % 52, 3.5e-12)                  # one visit of zone 1 wider
    edges, stage = zones.zone_edges(widths)
    assert edges[0] == 0 and edges[2] - edges[1] == pytest.approx(3.0e-12)
    assert stage == pytest.approx((51 * 2.5e-12 + 3.0e-12) / 13)


def test_an_unread_zone_has_zero_width_and_the_plant_skips_it():
    widths = [(code, code % 52, 0.0 if code % 52 == 8 else 13 * 10e-12 / 51) for code in range(52, 156)]
    edges, stage = zones.zone_edges(widths)
    assert edges[8] == edges[9]
    assert stage == pytest.approx(10e-12)
    words = [plant.converter_word(w, stage * 1e12, list(edges * 1e12))["zone"] for w in np.arange(0, 130, 0.5)]
    assert 8 not in words and 9 in words
    assert noise.zone_quantization_variance(np.diff(np.r_[edges, 13 * stage])) > 0


def test_a_zone_never_crossed_fails():
    widths = [(code, code % 52, 2.5e-12) for code in range(52, 103)]
    with pytest.raises(ZoneError):
        zones.zone_edges(widths)


def test_falling_edges_of_the_plant_fail():
    edges = [2.5 * k for k in range(52)]
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(ValueError):
        plant.converter_word(100.0, 10.0, edges)
