import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from benchcopy import bench_project, run
from sikra.ngspice import failures

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

CONFIG = """include = "signoff/stimchan.limits.toml"

[library]
cells = []
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "stimchan"

[[bench]]
name = "safety"
deck = "benches/safety.sp"
post = "python3 -m sikra.measure safety"
as_printed = ["overlap_current_ua"]
"""

# the bench takes about 700 time points at tt
POINTS = 20000


def run_safety(tmp_path, fault=None, planted=None, points=POINTS):
    """Copies the project's source, applies the fault patch, builds the channel's netlist from the copy
    and runs the safety bench on it at tt. Returns the bench's output, its post.log and its run folder."""
    for tool in ("signoff", "ngspice", "git"):
        if shutil.which(tool) is None:
            pytest.fail(f"needs {tool} on PATH")
    project = tmp_path / "project"
    shutil.copytree(ROOT / "sikra", project / "sikra", ignore=shutil.ignore_patterns("__pycache__"))
    bench_project(project, "safety", CONFIG, "stimchan.limits.toml", points)

    # git would apply the patch to an enclosing repository if it found one above the copy
    environment = dict(os.environ, PYTHONPATH=str(project), GIT_CEILING_DIRECTORIES=str(tmp_path))
    if fault:
        applied = run(["git", "apply", str(FAULTS / fault)], project, environment)
        assert applied.returncode == 0, applied.stderr
    built = run([sys.executable, "-m", "sikra", "block", "stimchan", "--netlist-only", "--out", "build"], project,
                environment)
    assert built.returncode == 0, built.stdout + built.stderr
    if fault:
        assert planted in (project / "build" / "netlist" / "stimchan.spice").read_text()

    # no time-out: the deck stops at its point bound, which fails the test below
    bench = run(["signoff", "sim", "signoff/case.toml", "safety", "--corner", "tt", "--schematic"], project,
                environment)
    output = bench.stdout + bench.stderr
    folder = project / "build" / "signoff" / "case.sim.safety" / "spec" / "safety" / "tt"
    log = folder / "run.log"
    if not log.is_file():
        pytest.fail(f"the bench left no {log}\n{output}")
    stopped = [line for line in failures(log.read_text()) if "stop" in line or "interrupted" in line]
    if stopped:
        pytest.fail(f"the safety bench reached its bound of {points} points: {stopped[0]}")
    post = folder / "post.log"
    return output, post.read_text() if post.is_file() else "", folder


def test_safety_bench_fails_where_a_state_cannot_be_taken(tmp_path):
    output, _, _ = run_safety(tmp_path, "stuck_latch.patch", "Rstuck CATH5 VSS 1")
    assert "forced state not taken: cath start cath5" in output
    assert "row startup_charge, not measured" in output


def test_safety_bench_sees_a_channel_without_its_detector(tmp_path):
    output, post, folder = run_safety(tmp_path, "no_detector.patch", "Rbad BAD VSS 1")
    found = re.search(r"^startup_charge_cath_nc = (\S+)$", post, re.M)
    assert found, output
    charge = float(found.group(1))
    assert charge < -50
    assert "row startup_charge, missed" in output

    # the same charge from the electrode: OUT starts at VMID, and at the end the 100 nF holds
    # V(OUT) - 30 kOhm x I - VMID
    header, *rows = (folder / "safety.txt").read_text().splitlines()
    last = dict(zip(header.lower().split(), map(float, rows[-1].split())))
    held = 100e-9 * (last["v(out_cath)"] - 30e3 * last["i(vel_cath)"] - 2.5) * 1e9
    assert charge == pytest.approx(held, rel=0.02)


def test_safety_bench_fails_at_its_point_bound(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="reached its bound of 300 points: .*condition met: stop"):
        run_safety(tmp_path, points=300)
