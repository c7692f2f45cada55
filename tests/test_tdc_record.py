import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tdc_record", ROOT / "benches" / "tdc_record.py")
tdc_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc_record)


def test_record_counts_each_sweep_and_lists_failures(tmp_path):
    folder = tmp_path / "spec" / "tdc" / "tt_temp_-40.0"
    folder.mkdir(parents=True)
    # nominal reads in order but never 105, fine 1 of position 0; seed1 steps back once
    nominal = [(300 + n, code) for n, code in enumerate([100, 102, 104, 106, 107, 108, 109, 111])]
    seed = [(300.0, 104), (301.0, 103), (302.0, 105)]
    lines = [f"sweep nominal {w:.2f} ps {c}" for w, c in nominal] + [f"sweep seed1 {w:.2f} ps {c}" for w, c in seed]
    lines.append("tdc: seed 1: 301.00 ps read 103, composed 104")
    (folder / "tdc_readings.txt").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text("fl_missing = 1\ncpu_s = 10.0\n")
    (tmp_path / "spec" / "tdc" / "tt_temp_105.0").mkdir()
    record = tmp_path / "record.rst"
    tdc_record.main(str(tmp_path / "missing.log"), str(tmp_path / "spec" / "tdc"), str(record), "1234abc")
    text = record.read_text()
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("nominal", "seed1"))}
    assert rows["nominal"][1:4] == ["8", "0", "0"]
    assert rows["seed1"][1:3] == ["3", "1"]
    assert "- tdc: seed 1: 301.00 ps read 103, composed 104" in text
    assert "fl_missing = 1" in text
    assert "The bench left no readings" in text
    assert "at commit 1234abc" in text


def test_record_without_runs_says_so(tmp_path):
    record = tmp_path / "record.rst"
    tdc_record.main(str(tmp_path / "none.log"), str(tmp_path / "none"), str(record), "1234abc")
    assert "did not run" in record.read_text()
