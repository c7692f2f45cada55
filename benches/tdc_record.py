#!/usr/bin/env python3
import re
import sys
from pathlib import Path

READING = re.compile(r"sweep (\S+) ([-\d.]+) ps (-?\d+)$")
FIGURE = re.compile(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$")
RULE = "=========  =======  ============  ==========================="


def run_section(folder):
    from adpll import tdc
    title = f"Run {folder.name}"
    lines = [title, "-" * len(title), ""]
    readings = folder / "tdc_readings.txt"
    log = folder / "command.log"
    if not readings.exists():
        lines += ["The bench left no readings, so it stopped before its trains finished.", ""]
    else:
        sweeps, failures = {}, []
        for line in readings.read_text().splitlines():
            found = READING.match(line)
            if found:
                sweeps.setdefault(found.group(1), []).append((float(found.group(2)), int(found.group(3))))
            elif line.startswith("tdc:"):
                failures.append(line)
        lines += [f"- {line}" for line in failures] + ([""] if failures else [])
        if sweeps:
            lines += [RULE, "Devices    Windows  Order errors  Stages missing a fine value", RULE]
            for name, points in sweeps.items():
                missing = " ".join(str(stage) for stage in tdc.missing_fine(points)) or "none"
                lines.append(f"{name:<9}  {len(points):<7}  {tdc.order_errors(points):<12}  {missing}")
            lines += [RULE, ""]
        else:
            lines += ["No sweep reading was logged.", ""]
    figures = [line.strip() for line in log.read_text().splitlines() if FIGURE.match(line)] if log.exists() else []
    if figures:
        lines += ["Figures printed by the bench::", ""] + [f"   {line}" for line in figures] + [""]
    else:
        lines += ["The bench printed no figures.", ""]
    return lines


def main(summary, runs, record, commit):
    lines = ["Converter sweep", "===============", "",
             "Made by ``make tdc-sweep``, which runs ``TDC_SWEEP=full signoff sim signoff/adpll.toml tdc --corner tt``",
             f"at commit {commit}. Every seed and the nominal devices read 104 windows in eighth-stage steps across half",
             "a ring period, one transient each with a conversion every 1.6 ns, on the schematic at both temperature ends.",
             ""]
    text = Path(summary).read_text() if Path(summary).exists() else "no summary log"
    lines += ["Summary", "-------", "", "::", ""] + [f"   {line}" for line in text.splitlines()] + [""]
    folders = sorted(path for path in Path(runs).glob("*") if path.is_dir()) if Path(runs).exists() else []
    if not folders:
        lines += ["No run folder was found, so the sweep did not run.", ""]
    for folder in folders:
        lines += run_section(folder)
    Path(record).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.path.insert(0, str(Path.cwd()))
    if len(sys.argv) != 5:
        sys.exit("usage: tdc_record.py SUMMARY_LOG RUNS_FOLDER RECORD COMMIT")
    main(*sys.argv[1:5])
