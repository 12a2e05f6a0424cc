import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sikra.cli import main

ROOT = Path(__file__).resolve().parents[1]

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

# each case is a change that the test makes to a copy of the channel's netlist
STUCK_LATCH = """* deliberate test bug: CATH5 is tied to VSS through 1 ohm, so the bench cannot force it high
Rstuck CATH5 VSS 1
.ends stimchan"""

NO_DETECTOR = """* deliberate test bug: the VLOW-good detector is taken out, GOOD held high and BAD low
Rgood GOOD VDD 1
Rbad BAD VSS 1"""


def run_safety(tmp_path, old, new):
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("needs signoff and ngspice on PATH")
    assert main(["block", "stimchan", "--netlist-only", "--out", str(tmp_path / "build")]) == 0
    netlist = tmp_path / "build" / "netlist" / "stimchan.spice"
    text = netlist.read_text()
    assert text.count(old) == 1
    netlist.write_text(text.replace(old, new))
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "safety.sp", tmp_path / "benches")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "case.toml").write_text(CONFIG)
    shutil.copy(ROOT / "signoff" / "stimchan.limits.toml", tmp_path / "signoff")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run(["signoff", "sim", "signoff/case.toml", "safety", "--corner", "tt", "--schematic"],
                         cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=600)
    folder = tmp_path / "build" / "signoff" / "case.sim.safety" / "spec" / "safety" / "tt"
    post = folder / "post.log"
    return run.stdout + run.stderr, post.read_text() if post.is_file() else "", folder


def test_safety_bench_fails_where_a_state_cannot_be_taken(tmp_path):
    output, _, _ = run_safety(tmp_path, ".ends stimchan", STUCK_LATCH)
    assert "forced state not taken: cath start cath5" in output
    assert "row startup_charge, not measured" in output


def test_safety_bench_sees_a_channel_without_its_detector(tmp_path):
    output, post, folder = run_safety(tmp_path, "Xdetector VLOW GOOD BAD VDD VSS vlowgood", NO_DETECTOR)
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
