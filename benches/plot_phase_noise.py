#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adpll.model import noise  # noqa: E402
from adpll.model.linear import NOMINAL, Loop  # noqa: E402


def dbc(carrier_hz, density_s2_hz):
    phase = (2 * math.pi * carrier_hz) ** 2 * np.asarray(density_s2_hz)
    return 10 * np.log10(np.maximum(phase / 2, 1e-30))


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from one model bench run folder")
    parser.add_argument("run", type=Path, help="run folder of the model bench at tt (phase_noise.json)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True, help="names the run and corner")
    arguments = parser.parse_args()

    record = json.loads((arguments.run / "phase_noise.json").read_text())
    carrier = record["carrier_hz"]
    grid = np.array(record["frequency_hz"])

    # MASH RESIDUE AFTER CANCELLATION
    loop = Loop(NOMINAL, gain=record["loop_gain"])
    count = 1 << 16
    residue = noise.mash_residue(record["n_frac"], count) * record["gain_error"] / carrier
    frequency = np.fft.rfftfreq(count, 1 / loop.fref_hz)[1:]
    power = 2 * np.abs(np.fft.rfft(residue - residue.mean())[1:]) ** 2 / count**2
    mash = power / (loop.fref_hz / count) * np.abs(loop.closed_loop(frequency)) ** 2
    inside = (frequency >= grid[0]) & (frequency <= grid[-1])

    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.semilogx(grid, dbc(carrier, record["free_running_s2_hz"]), "k--", linewidth=0.8, label="oscillator, free running")
    for name, density in record["densities_s2_hz"].items():
        axes.semilogx(grid, dbc(carrier, density), linewidth=1.0, label=f"{name}, in the loop")
    axes.semilogx(frequency[inside], dbc(carrier, mash[inside]), linewidth=0.5, alpha=0.7,
                  label=f"MASH residue, {100 * record['gain_error']:.2f}% gain error")
    total = np.sum([np.array(density) for density in record["densities_s2_hz"].values()], axis=0)
    axes.semilogx(grid, dbc(carrier, total), "k", linewidth=1.5, label="sum of smooth sources")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-190, -70)
    axes.set_title(arguments.title, fontsize=8, wrap=True)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=110)


if __name__ == "__main__":
    main()
