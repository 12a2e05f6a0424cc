import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from benchcopy import bench_project, run
from sikra.measure import read_printed
from sikra.ngspice import failures

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """include = "signoff/stimchan.limits.toml"

[library]
cells = []
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "stimchan"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"
post = "python3 -m sikra.measure pulse"
"""

# each run of the bench takes about 900 time points at tt
POINTS = 20000

# code 15 into 10 kOhm and 100 nF: 15 x 3.673 uA through the resistor and into the capacitor from the
# first edge at 10 us to the reading at 509 us
CURRENT = 15 * 3.673e-6
HAND = CURRENT * 10e3 + CURRENT * 499e-6 / 100e-9


def test_pulse_swing_follows_the_electrode_the_block_was_built_with(tmp_path):
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"needs {tool} on PATH")
    project = tmp_path / "project"
    shutil.copytree(ROOT / "sikra", project / "sikra", ignore=shutil.ignore_patterns("__pycache__"))
    bench_project(project, "pulse", CONFIG, "stimchan.limits.toml", POINTS)
    environment = dict(os.environ, PYTHONPATH=str(project), MPLCONFIGDIR=str(tmp_path / "matplotlib"))

    built = run([sys.executable, "-m", "sikra", "block", "stimchan", "--netlist-only", "--load", "rc:10k,100n"],
                project, environment)
    assert built.returncode == 0, built.stderr
    simulated = run([sys.executable, "-m", "sikra", "sim", "stimchan", "--config", "signoff/case.toml",
                     "--corners", "tt", "--schematic", "-j", "2"], project, environment)
    output = simulated.stdout + simulated.stderr
    run_name = "tt_cel_100n_code_15_iref_3.673u_rel_10k"
    folder = project / "build" / "signoff" / "case.sim.pulse" / "spec" / "pulse" / run_name
    log = folder / "run.log"
    if log.is_file() and any("stop" in line for line in failures(log.read_text())):
        pytest.fail(f"the pulse bench reached its bound of {POINTS} points")
    assert simulated.returncode == 0, output
    assert simulated.stdout.startswith("bench settings: IREF 3.673 uA, electrode 10 kOhm in series with 100 nF "
                                       "(as built, from build/netlist/stimchan.bench.toml)\n")
    assert "sikra sim: pulse: 2 of 2 runs done" in simulated.stderr

    figures = read_printed((folder / "post.log").read_text())
    assert figures["phase_swing_cathodic_v"] == pytest.approx(HAND, rel=0.02)
    assert figures["phase_swing_anodic_v"] == pytest.approx(HAND, rel=0.02)
