import json

import pytest

from adpll import margins

BAND_ROW = "row bandwidth, met on the schematic: 5.697 MHz (at least 3.5, at most 7) at tt"
SPUR_ROW = "row spur, met on the schematic: -40.54 dBc (at most -30) at tt"


def test_margin_of_each_kind_of_limit():
    assert margins.parse_figure("5.697 MHz (at least 3.5, at most 7) at tt").margin == pytest.approx(1.303)
    assert margins.parse_figure("-40.54 dBc (at most -30) at ss; 3 values").margin == pytest.approx(10.54)
    assert margins.parse_figure("3 (at least 1) at ff temp=-40").margin == pytest.approx(2.0)
    missed = margins.parse_figure("28.768 ps (at most 25) at tt")
    assert missed.margin == pytest.approx(-3.768)
    assert missed.where == "tt"


@pytest.mark.parametrize("order", [1, -1])
def test_sim_log_keeps_the_worse_line_in_either_order(tmp_path, order):
    lines = ["row spur, met on the schematic: -40.54 dBc (at most -30) at tt",
             "row spur, met on the schematic: -37.14 dBc (at most -30) at ss"][::order]
    log = tmp_path / "wire2.log"
    log.write_text("\n".join(["signoff 1.6c", *lines, BAND_ROW]) + "\n")
    rows = margins.read_sim_log(log)
    assert rows["spur"].value == pytest.approx(-37.14)
    assert rows["spur"].where == "ss"
    assert rows["bandwidth"].margin == pytest.approx(1.303)


@pytest.mark.parametrize("order", [1, -1])
def test_two_sim_logs_keep_the_worse_line_in_either_order(tmp_path, order):
    first, second = tmp_path / "tt.log", tmp_path / "ss.log"
    first.write_text(SPUR_ROW + "\n" + BAND_ROW + "\n")
    second.write_text("row spur, met on the schematic: -37.14 dBc (at most -30) at ss\n")
    rows = margins.read_sim_log(*[first, second][::order])
    assert rows["spur"].value == pytest.approx(-37.14)
    assert rows["bandwidth"].value == pytest.approx(5.697)


@pytest.mark.parametrize("order", [1, -1])
def test_lines_outside_a_rows_corners_are_left_out(tmp_path, order):
    tt, ss = tmp_path / "tt.log", tmp_path / "ss.log"
    tt.write_text("row loop_held_error, missed on the schematic: 2.188 fine LSB (at least -2, at most 2) at tt\n"
                  "row lock_corners, met on the schematic: 3.324 ps (at most 10) at tt\n")
    ss.write_text("row loop_held_error, not measured: 1 of 1 runs gave no value: at ss wire=2.0, no line\n"
                  "row lock_corners, met on the schematic: 4.354 ps (at most 10) at ss wire=2.0\n")
    corners = {"loop_held_error": ["tt"]}
    rows = margins.read_sim_log(*[tt, ss][::order], corners=corners)
    assert rows["loop_held_error"].value == pytest.approx(2.188)
    assert rows["lock_corners"].value == pytest.approx(4.354)
    assert margins.read_sim_log(tt, ss)["loop_held_error"].value is None


def test_row_corners_from_configs(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text('[[spec]]\nname = "jitter"\ncorners = ["tt"]\n\n[[spec]]\nname = "spur"\n')
    assert margins.row_corners(config) == {"jitter": ["tt"]}
    config.write_text("[[spec]\nname = jitter\n")
    with pytest.raises(margins.MarginError):
        margins.row_corners(config)
    with pytest.raises(OSError):
        margins.row_corners(tmp_path / "absent.toml")


def test_row_line_without_a_corner_fails(tmp_path):
    log = tmp_path / "wire2.log"
    log.write_text("row jitter, met on the schematic: 1.5 ps (at most 5)\n")
    with pytest.raises(margins.MarginError):
        margins.read_sim_log(log, corners={"jitter": ["tt"]})


def test_no_sim_log_fails():
    with pytest.raises(margins.MarginError):
        margins.read_sim_log()


def test_unmeasured_row_is_worse_than_any_figure(tmp_path):
    log = tmp_path / "wire2.log"
    log.write_text(SPUR_ROW + "\nrow spur, not measured: 1 of 1 runs gave no value: at ss\n")
    assert margins.read_sim_log(log)["spur"].value is None


@pytest.mark.parametrize("text", ["row spur, met: fast (at most -30) at tt\n",
                                  "row spur, met: -40 dBc (below -30) at tt\n",
                                  "row spur met -40\n",
                                  "nothing here\n"])
def test_garbled_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "wire2.log"
    log.write_text(text)
    with pytest.raises(margins.MarginError):
        margins.read_sim_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        margins.read_sim_log(tmp_path / "absent.log")


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"status": "open", "items": items}}}))
    return path


def test_report_rows_and_table(tmp_path):
    single = margins.read_report(report(tmp_path, [
        {"name": "spur", "status": "pass", "text": "-38.11 dBc (at most -30) at ss; 3 values from -41.14 to -38.11"},
        {"name": "bandwidth", "status": "pass", "text": "5.864 MHz (at least 3.5, at most 7) at ss"}]))
    log = tmp_path / "wire2.log"
    log.write_text(SPUR_ROW.replace("-40.54", "-34.11") + "\n")
    table = margins.margin_table(single, margins.read_sim_log(log))
    spur = table.split("* - spur")[1]
    assert "8.11" in spur and "4.11" in spur and "-4" in spur
    assert "not run" in table.split("* - bandwidth")[1].split("* -")[0]


def test_report_without_a_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(margins.MarginError):
        margins.read_report(path)


def test_report_row_without_a_figure(tmp_path):
    rows = margins.read_report(report(tmp_path, [
        {"name": "route", "status": "fail", "text": "there is no [[bench]] named flow yet"}]))
    assert rows["route"].value is None
    with pytest.raises(margins.MarginError):
        margins.read_report(report(tmp_path, [{"name": "spur", "status": "pass", "text": "met"}]))
