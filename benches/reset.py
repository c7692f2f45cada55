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


def run_case(workdir, ctrl, sources=None):
    """Unknown output bits and checkpoints for one CTRL reset value."""
    sources = rtl_sources() if sources is None else sources
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise RuntimeError("Icarus Verilog is not installed")
    binary = workdir / f"reset_{ctrl:02x}.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "tb_reset", f"-Ptb_reset.CTRL=8'h{ctrl:02x}", "-o", str(binary),
                    str(BENCH), *map(str, sources)], check=True, capture_output=True, text=True)
    output = subprocess.run([vvp, "-n", str(binary)], check=True, capture_output=True, text=True, cwd=workdir,
                            timeout=600).stdout
    (workdir / f"reset_{ctrl:02x}.log").write_text(output)
    values = dict(re.findall(r"^(\w+) = (\d+)\s*$", output, re.MULTILINE))
    if "unknown_outputs" not in values or "checkpoints" not in values:
        raise RuntimeError(f"reset test for CTRL 0x{ctrl:02x} printed no result")
    for line in output.splitlines():
        if line.startswith("unknown "):
            print(f"CTRL 0x{ctrl:02x}: {line}")
    return int(values["unknown_outputs"]), int(values["checkpoints"])


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/reset")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cases = []
    for line in CASES.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            cases.append(int(line.split()[0], 16))
    if not cases:
        raise RuntimeError("no reset cases")
    unknown = checkpoints = 0
    for ctrl in cases:
        bits, points = run_case(workdir, ctrl)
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
