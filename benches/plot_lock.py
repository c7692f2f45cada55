#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from adpll import measure  # noqa: E402
from loop import FREF_HZ, LATENCY, REF_PERIOD, n_exact, read_log  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Lock transient of one loop bench run folder")
    parser.add_argument("run", type=Path, help="run folder of the loop bench (waves.txt, logic.log, loop.sp)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True, help="names the run and corner")
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args()

    waves = measure.read_wrdata(arguments.run / "waves.txt", ["clkout", "fb", "ref"])
    edges = measure.crossings(*waves["clkout"], arguments.vdd / 2)
    cycles, _ = read_log(arguments.run / "logic.log")
    plan = json.loads((arguments.run / "plan.json").read_text())
    release = plan["release"] * 1e9
    # lines between release and the first reading show the word the logic held in reset
    first_line = (plan["ref_start"] + (LATENCY + 1.25) * REF_PERIOD) * 1e9

    # OSCILLATOR PHASE AGAINST THE IDEAL FRACTIONAL CLOCK
    period = 1 / (FREF_HZ * n_exact())
    stop = edges[-1]
    window = [edge for edge in edges if edge >= stop - 32 / FREF_HZ]
    start_index = edges.index(window[0])
    reference = sum(edge - (index - start_index) * period for index, edge in enumerate(edges) if edge >= window[0])
    reference /= len(window)
    offsets = [(edge - reference - (index - start_index) * period) * 1e12 for index, edge in enumerate(edges)]

    figure, axes = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    axes[0].plot([edge * 1e9 for edge in edges], offsets, linewidth=0.6)
    axes[0].set_ylabel("CLKOUT phase (ps)")
    axes[0].set_ylim(-100, 100)
    axes[0].axvspan(window[0] * 1e9, stop * 1e9, alpha=0.15, label="last 32 REF cycles")
    axes[0].legend(loc="upper right", fontsize=8)

    times = [cycle[0] * 1e9 for cycle in cycles]
    shown = [(time, cycle[3]) for time, cycle in zip(times, cycles) if not release < time < first_line]
    axes[1].step([time for time, _error in shown], [error for _time, error in shown], where="post")
    axes[1].set_ylabel("filter input (fine LSB)")
    axes[2].step(times, [cycle[1] for cycle in cycles], where="post")
    axes[2].set_ylabel("FINE code")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.axvline(release, color="grey", linewidth=0.8, linestyle="--")
    axes[1].text(release, 0, " release", fontsize=8, color="grey")
    figure.suptitle(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
