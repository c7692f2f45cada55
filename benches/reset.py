import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reset_cases.txt"
BENCH = ROOT / "tests" / "tb" / "tb_reset.sv"


def rtl_sources():
    return sorted((ROOT / "rtl").glob("*.sv"))


def run_case(workdir, ctrl, fb_period_ps=0, sources=None):
    """Unknown output bits and checkpoints for one CTRL reset value and FB period (0 holds FB low)."""
    sources = rtl_sources() if sources is None else sources
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise RuntimeError("Icarus Verilog is not installed")
    name = f"reset_{ctrl:02x}_fb{fb_period_ps}"
    binary = workdir / f"{name}.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "tb_reset", f"-Ptb_reset.CTRL=8'h{ctrl:02x}",
                    f"-Ptb_reset.FB_PERIOD={fb_period_ps}", "-o", str(binary), str(BENCH), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run([vvp, "-n", str(binary)], check=True, capture_output=True, text=True, cwd=workdir,
                            timeout=600).stdout
    (workdir / f"{name}.log").write_text(output)
    values = dict(re.findall(r"^(\w+) = (\d+)\s*$", output, re.MULTILINE))
    if "unknown_outputs" not in values or "checkpoints" not in values:
        raise RuntimeError(f"reset test for CTRL 0x{ctrl:02x}, FB period {fb_period_ps} ps printed no result")
    for line in output.splitlines():
        if line.startswith("unknown "):
            print(f"CTRL 0x{ctrl:02x}, FB period {fb_period_ps} ps: {line}")
    return int(values["unknown_outputs"]), int(values["checkpoints"])


def read_cases(text):
    """(CTRL, FB period in ps) of each line: CTRL in hex, the period in ps (0 holds FB low) and a reason."""
    cases = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            ctrl, fb_period_ps = int(fields[0], 16), int(fields[1])
        except (IndexError, ValueError):
            raise RuntimeError(f"unreadable reset case: {line}") from None
        if not 0 <= ctrl <= 0xFF or not (fb_period_ps == 0 or fb_period_ps >= 1000) or len(fields) < 3:
            raise RuntimeError(f"reset case out of range or without a reason: {line}")
        cases.append((ctrl, fb_period_ps))
    if not cases:
        raise RuntimeError("no reset cases")
    return cases


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/reset")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    unknown = checkpoints = 0
    for ctrl, fb_period_ps in read_cases(CASES.read_text()):
        bits, points = run_case(workdir, ctrl, fb_period_ps)
        unknown += bits
        checkpoints += points
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"checkpoints = {checkpoints}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired, RuntimeError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
