import os
import subprocess
import sys

from adpll.ngspice import BACKGROUND_NICENESS, ROOT


def test_a_background_bench_and_its_children_run_below_the_loop():
    script = ("import os, subprocess; from adpll.ngspice import run_in_background; run_in_background(); "
              "print(os.nice(0), subprocess.run(['nice'], capture_output=True, text=True).stdout.strip())")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT, check=True)
    own, child = (int(word) for word in done.stdout.split())
    assert own == child == min(19, os.nice(0) + BACKGROUND_NICENESS)
