import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path.cwd()

# The Icarus shim reports a sub-step "time reversal" when ngspice rejects a step after an input event.
# It waits for ngspice to catch up and goes on, so that line is no error.
ERROR_LINE = re.compile(r"^\s*error|\berror:|aborted|timestep too small|simulation interrupted|fatal", re.I)
FIGURE_LINE = re.compile(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


# PRIORITY
# The loop's one-thread transient sets the wall time of the whole sign-off run, so every other bench runs
# below it and takes the cores that the loop leaves.
BACKGROUND_NICENESS = 10


def run_in_background():
    """Lowers the priority of this process and of every process that it starts afterwards."""
    os.nice(BACKGROUND_NICENESS)


# RUN FOLDER

def prepare(run):
    """Spice init, the corner's header and cells, and the project's subcircuits, linked into a run folder."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise BenchError(f"{variable} is not set")
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    for name, target in (("header.sp", os.environ["SIGNOFF_HEADER"]), ("cells.sp", os.environ["SIGNOFF_NETLIST"]),
                         ("spice", ROOT / "spice")):
        link = run / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    return run


# SIMULATION

def run_deck(run, deck_text, name):
    """Runs one deck in the run folder, fails on any error line, and returns its printed figures."""
    deck = Path(run) / f"{name}.sp"
    deck.write_text(deck_text)
    log = Path(run) / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    # A deck that pauses on a stop condition and resumes prints one interruption for each pause.
    pauses = text.count("condition met: stop")
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line) and "time reversal" not in line]
    interrupted = [line for line in bad if line.strip() == "run simulation interrupted"]
    if 0 < len(interrupted) <= pauses:
        bad = [line for line in bad if line not in interrupted]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): {bad[:3]}; see {log}")
    values = {}
    for line in result.stdout.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def deck_from(template, params):
    """Text of a deck in benches/decks with some .param values replaced."""
    text = (ROOT / "benches" / "decks" / template).read_text()
    for key, value in params.items():
        pattern = re.compile(rf"(\b{key}\s*=\s*)[^\s}}]+")
        if not pattern.search(text):
            raise BenchError(f"{template} has no parameter {key}")
        text = pattern.sub(lambda match: match.group(1) + str(value), text, count=1)
    return text


def figure(values, name, deck):
    """One finite figure that a deck printed."""
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{deck} printed no {name}")
    return values[name]


def cpu_seconds():
    """User and system time of this bench and every simulation it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
