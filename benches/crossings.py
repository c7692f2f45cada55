#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from adpll.ngspice import BenchError, cpu_seconds, deck_from, figure, prepare, run_deck  # noqa: E402

CONFIG = "signoff/adpll.toml"
OUT = Path("build/crossings")
NICENESS = 10
WORKERS = 2

# The cscale crossings keep the corner's own supply and temperature.
CROSSINGS = [
    ("ss_cold", "ss", ["temp=-40"]),
    ("ff_hot_low", "ff", ["temp=105", "vdd=0.665"]),
    ("ss_cscale", "ss", ["temp=105", "cscale=0.9"]),
    ("ff_cscale", "ff", ["temp=-40", "cscale=1.1"]),
]
BENCHES = ["bands", "power", "divider", "tdc_gain"]

DIVIDER_HZ = 6.5e9
MODULI = 16
ROW_LINE = re.compile(r"^row (\w+), (\S+)(.*)$")
FIGURES_LINE = re.compile(r"^(\w+) \S+ [^:]*: (.*=.*)$")


# DIVIDER DECK

def divider(run, power_run):
    """mmd_count.sp at 6.5 GHz on the header and cells that signoff wrote for the power bench."""
    os.environ["SIGNOFF_HEADER"] = str((power_run / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((power_run / "cells.spice").resolve())
    prepare(run)
    values = run_deck(run, deck_from("mmd_count.sp", {"fclk": f"{DIVIDER_HZ / 1e9:g}g"}), "mmd_count")
    for name in ("fb_periods", "moduli_seen", "count_errors", "fb_period_ps", "clkin_to_fb_ps", "supply_ua"):
        print(f"{name} = {figure(values, name, 'mmd_count.sp'):g}")
    print(f"cpu_s = {cpu_seconds():.0f}")


# RUNS

def command(name, corner, settings, bench):
    folder = OUT / name / bench
    if bench == "divider":
        return ["nice", "-n", str(NICENESS), "python3", "benches/crossings.py", "--divider", str(folder),
                str(OUT / name / "power")]
    line = ["nice", "-n", str(NICENESS), "signoff", "sim", CONFIG, bench, "--corner", corner]
    for setting in settings:
        line += ["--at", setting]
    return line + ["-j", "1", "--out", str(folder)]


def run(line, log):
    """Runs one command, its output to log, and returns its exit code and CPU seconds with its children."""
    with open(log, "w") as out:
        process = subprocess.Popen(line, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def judge(bench, text):
    """Figures and row verdicts that one run printed, and whether it passed."""
    figures, rows = {}, {}
    for line in text.splitlines():
        found = ROW_LINE.match(line)
        if found:
            rows[found.group(1)] = (found.group(2), found.group(3).strip(" :"))
            continue
        found = FIGURES_LINE.match(line)
        if found and found.group(1) == bench:
            for pair in found.group(2).split(", "):
                key, _, value = pair.partition("=")
                figures[key.strip()] = value.strip()
        elif bench == "divider" and " = " in line:
            key, _, value = line.partition(" = ")
            figures[key.strip()] = value.strip()
    if bench == "divider":
        works = (figures.get("count_errors") == "0" and figures.get("moduli_seen") == str(MODULI))
    else:
        works = bool(rows) and all(verdict == "met" for verdict, _ in rows.values())
    return figures, rows, works


def crossing(name, corner, settings):
    (OUT / name).mkdir(parents=True, exist_ok=True)
    results = []
    for bench in BENCHES:
        line = command(name, corner, settings, bench)
        log = OUT / name / f"{bench}.log"
        if bench == "divider":
            power_runs = sorted((OUT / name / "power" / "spec" / "power").glob("*/header.spice"))
            if not power_runs:
                results.append((bench, line, None, 0.0, {}, {}, False))
                continue
            line[-1] = str(power_runs[0].parent)
        code, cpu = run(line, log)
        figures, rows, works = judge(bench, log.read_text())
        results.append((bench, line, code, cpu, figures, rows, works and code == 0))
    return name, corner, settings, results


def report(outcomes):
    lines = []
    for name, corner, settings, results in outcomes:
        lines.append(f"== {name}: {corner} " + " ".join(settings))
        for bench, line, code, cpu, figures, rows, works in results:
            state = "pass" if works else "FAIL"
            exit_text = "not run, no power run folder" if code is None else f"exit {code}"
            lines.append(f"{bench}: {state}, {exit_text}, {cpu:.0f} CPU-s")
            lines.append("  " + " ".join(line[3:]))
            for row, (verdict, text) in rows.items():
                lines.append(f"  row {row}: {verdict} {text}")
            if figures:
                lines.append("  " + ", ".join(f"{key}={value}" for key, value in figures.items()))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--divider", nargs=2, metavar=("RUN", "POWER_RUN"))
    parser.add_argument("--only", help="crossing names, with commas between them")
    args = parser.parse_args()
    if args.divider:
        try:
            divider(Path(args.divider[0]), Path(args.divider[1]))
        except BenchError as error:
            print(f"divider: {error}", file=sys.stderr)
            sys.exit(1)
        return

    chosen = [entry for entry in CROSSINGS if not args.only or entry[0] in args.only.split(",")]
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(lambda entry: crossing(*entry), chosen))
    text = report(outcomes)
    (OUT / "results.txt").write_text(text)
    print(text, end="")
    if not all(works for *_, results in outcomes for *_, works in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
