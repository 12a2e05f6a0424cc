"""ngspice in batch mode, every run bounded by counts of iterations and points, never by time."""

import os
import re
import subprocess
from pathlib import Path

from . import SikraError

# ngspice raises any Newton limit under 100 to 100, so these are the limits in force
OPTIONS = ".option itl1=100 itl2=100 itl4=100"

# accepted points of one analysis; ngspice reports the stop even on an analysis's last point, so an
# analysis that reaches the count fails
POINTS = 20000

STOP = re.compile(r"^\s*stop\s+after\s+\d+\s*$", re.I | re.M)
FAILURES = ("simulation interrupted", "simulation(s) aborted", "condition met: stop", "singular matrix",
            "no convergence", "timestep too small")


def bounded(text, points=POINTS):
    """The deck with the iteration limits ahead of its control section and a point bound first inside it.

    ngspice stops an analysis that reaches N points, and run() then fails it.
    """
    if not isinstance(points, int) or points < 1:
        raise SikraError(f"the point bound must be a whole number of at least 1, not {points!r}")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise SikraError(f"a deck takes a point bound only with exactly one .control section, not {len(starts)}")
    if STOP.search(text):
        raise SikraError("the deck already holds a stop command")
    start = starts[0]
    lines[start:start + 1] = [OPTIONS, lines[start], f"stop after {points}"]
    return "\n".join(lines) + "\n"


def failures(output):
    """Lines of ngspice's output that void a run: errors, a bound that was hit, a solve that failed."""
    found = []
    for line in output.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(text in lowered for text in FAILURES):
            found.append(line.strip())
    return found


def run(folder, deck_name, log=None):
    """Runs a bounded deck in its folder and returns ngspice's output; a failed or interrupted run raises.

    No time limit is set. Every analysis stops at its point bound, and every point at its Newton limit. A
    rejected time step shrinks the next, and ngspice ends the run once the step falls below its minimum.
    stdin is closed, so ngspice cannot wait for input.
    """
    folder = Path(folder)
    deck = folder / deck_name
    if not deck.is_file():
        raise SikraError(f"no deck at {deck}")
    if not STOP.search(deck.read_text()):
        raise SikraError(f"{deck} has no point bound (stop after N); write it through sikra.ngspice.bounded")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                 stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise SikraError("ngspice is not on PATH") from None
    output = process.stdout + process.stderr
    where = deck
    if log is not None:
        Path(log).write_text(output)
        where = f"{deck}, see {log}"

    if process.returncode != 0:
        raise SikraError(f"ngspice failed on {where} (exit {process.returncode})")
    found = failures(output)
    if found:
        raise SikraError(f"ngspice reported '{found[0]}' on {where}")
    return output
