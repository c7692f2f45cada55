#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    """Composed band ends and real runs from the bands.txt that the bands bench leaves in its run folder."""
    composed, real = [], []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "real" and len(fields) == 4:
                real.append((int(fields[1]), int(fields[2]), float(fields[3])))
            elif len(fields) == 3:
                composed.append((int(fields[0]), float(fields[1]), float(fields[2])))
            else:
                raise ValueError(line)
        except ValueError:
            raise SystemExit(f"{path}:{number}: unparsed line {line!r}")
    if len(composed) != 64 or not real:
        raise SystemExit(f"{path}: {len(composed)} bands and {len(real)} real runs")
    return composed, real


def main():
    parser = argparse.ArgumentParser(description="Band tuning ranges from bands bench run folders")
    parser.add_argument("runs", type=Path, nargs="+", help="run folders of the bands bench, each with bands.txt")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--title", required=True, help="names the runs and the corner")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(7, 4))
    for offset, (run, colour) in enumerate(zip(arguments.runs, ["tab:blue", "tab:red", "tab:green"])):
        composed, real = read_table(run / "bands.txt")
        shift = 0.2 * offset
        axes.vlines([band + shift for band, _, _ in composed], [low / 1e9 for _, low, _ in composed],
                    [high / 1e9 for _, _, high in composed], colors=colour, linewidth=1.5, label=f"{run.name} composed")
        axes.plot([band + shift for band, _, _ in real], [frequency / 1e9 for _, _, frequency in real], "x",
                  color=colour, markersize=4, label=f"{run.name} real runs")
    for limit in (4.25, 6.5):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("BAND code (fine 0 to 255 as a bar)")
    axes.set_ylabel("CLKOUT frequency (GHz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.text(0.99, 0.01, "benches/plot_tuning.py", ha="right", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
