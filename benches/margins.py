#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from adpll import margins  # noqa: E402

HEAD = """Margins at doubled wire load
============================

Nothing analog is drawn on ASAP7, so a doubled wire load on every local net stands in for layout. We run every bench that
has corners again with the wire load doubled (``wire = 2``) and compare each row with the whole check at
``wire = 1``. A margin is the distance from the figure to its nearer limit, in the row's unit, so a negative
margin is a missed row. Each figure is the worst over the row's corners, as signoff reports it, and says where
it was taken.

This file is written by ``make wire2x`` (``benches/margins.py``). Wire 1 is ``signoff run`` of ``make test`` at
commit {single}, and wire 2 is ``signoff sim`` of every bench with corners, with ``--at wire=2``, {double}. The
logic bench and the reset test run the RTL alone and have no wire load.

At each wire load the loop's gains follow from the oscillator at that load. The model bench fits the oscillator
from its own runs at the corner and wire load, and the logic's cold start calibrates the fine step on that fit,
so loop_gain, bandwidth and peaking use the calibrated step. The loop bench presets its codes and its fine step
from the oscillator's deck at the same load.

"""


def main(report, output, single_commit, double_runs, *logs):
    single = margins.read_report(report)
    corners = margins.row_corners(ROOT / "signoff" / "adpll.limits.toml", ROOT / "signoff" / "adpll.toml")
    double = margins.read_sim_log(*logs, corners=corners)
    Path(output).write_text(HEAD.format(single=single_commit, double=double_runs)
                            + margins.margin_table(single, double))


if __name__ == "__main__":
    if len(sys.argv) < 6:
        sys.exit("usage: margins.py REPORT_JSON OUTPUT_RST WIRE1_COMMIT WIRE2_RUNS WIRE2_LOG [WIRE2_LOG ...]")
    try:
        main(*sys.argv[1:])
    except (OSError, margins.MarginError) as error:
        sys.exit(f"margins: {error}")
