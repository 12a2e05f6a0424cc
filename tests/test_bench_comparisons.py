import os
import re
import shutil
from pathlib import Path

import pytest

from benchcopy import bench_project, run as run_command
from sikra.cli import main
from sikra.measure import detector_figures, read_printed, shifter_figures, switch_figures
from sikra.ngspice import bounded, failures, run

# the longest analysis is the 10 ms transient in 10 us steps, about 1000 points
POINTS = 20000

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# both decks run at the tt corner of the sign-off, 37 C, VDD 5 V and VLOW 1.8 V
SWITCHES_AND_SHIFTER = """second simulation of the switch and shifter figures at tt
.lib "{library}" tt
.include npol.spice
.include ppol.spice
.include tgate.spice
.include shifter.spice
.temp 37

Vdd vdd 0 5
Vlow vlow 0 1.8
Vmid mid 0 2.5

* closed at VDD/2, a current forced into OUT (A for the discharge gate)
Vnd nd 0 2.5
Inon 0 non 0
Xnon nd non vdd 0 npol
Vpd pd 0 2.5
Ipon 0 pon 0
Xpon pd pon 0 vdd ppol
Iton 0 ton 0
Xton ton mid vdd 0 vdd 0 tgate

* open, OUT left floating on 10 pF from the bench's level
Cnoff noff 0 10p
Xnoff 0 noff 0 0 npol
Cpoff poff 0 10p
Xpoff vdd poff vdd vdd ppol
.ic v(noff)=4.5 v(poff)=0.5

* held in each state, the current returned on VSS
Vgood good 0 5
Vbad bad 0 0
Vreth reth 0 0
Xhigh vlow sh shb good bad vdd vlow reth shifter
Vretl retl 0 0
Xlow 0 sl slb good bad vdd vlow retl shifter

.control
set num_threads = 1
set numdgt = 16
op
let static_high_i = i(vreth)
let static_low_i = i(vretl)
let high_out_v = v(sh)
let low_out_v = v(sl)
print static_high_i static_low_i high_out_v low_out_v

dc Inon -10u 10u 20u
let npol_slope = (v(non)[1] - v(non)[0]) / 20u
print npol_slope
dc Ipon -10u 10u 20u
let ppol_slope = (v(pon)[1] - v(pon)[0]) / 20u
print ppol_slope
dc Iton -10u 10u 20u
let tgate_slope = (v(ton)[1] - v(ton)[0]) / 20u
print tgate_slope

tran 10u 10m
let last = length(v(noff)) - 1
let npol_drain_i = 10p * (v(noff)[0] - v(noff)[last]) / 10m
let ppol_fill_i = 10p * (v(poff)[last] - v(poff)[0]) / 10m
print npol_drain_i ppol_fill_i
.endc
.end
"""

# the detector bench sets gmin to 1e-15 S, and the default 1 pS would add about 50 pA to this current
DETECTOR = """second simulation of the detector current at tt
.lib "{library}" tt
.include vlowgood.spice
.temp 37
.option gmin=1e-15

Vdd vdd 0 5
Vlow vlow 0 1.8
Vret ret 0 0
X1 vlow good bad vdd ret vlowgood

.control
set num_threads = 1
set numdgt = 16
op
let return_i = i(vret)
let good_v = v(good)
print return_i good_v
.endc
.end
"""


def simulate(tmp_path, deck):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("needs ngspice on PATH and PDK_ROOT set")
    assert main(["build", "cells", "--netlist-only", "--out", str(tmp_path)]) == 0
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    folder = tmp_path / "netlist"
    (folder / "second.sp").write_text(bounded(deck.format(library=library), POINTS))
    output = run(folder, "second.sp")
    return read_printed("\n".join(line for line in output.splitlines() if re.match(r"^[a-z_]+ = ", line)))


def bench(name):
    return read_printed((CASES / f"{name}_tt.txt").read_text())


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("second"), SWITCHES_AND_SHIFTER)


# each comparison holds within 5%, so half or twice the figure fails, and so does the other sense

@pytest.mark.parametrize("figure, slope", [("npol_ron_mid_ohm", "npol_slope"), ("ppol_ron_mid_ohm", "ppol_slope"),
                                           ("tgate_ron_mid_ohm", "tgate_slope")])
def test_on_resistance_against_the_slope_of_a_current_sweep(second, figure, slope):
    # the bench steps the voltage by 10 mV, the second simulation forces 10 uA either way
    measured = switch_figures(bench("cell_switches"))[figure]
    assert measured == pytest.approx(second[slope], rel=0.05)
    assert not measured == pytest.approx(2 * second[slope], rel=0.05)
    assert not measured == pytest.approx(second[slope] / 2, rel=0.05)


def test_polarity_switch_leakage_against_a_floating_output(second):
    # the bench holds OUT and reads its source; here OUT drifts on 10 pF for 10 ms, by about 40 mV,
    # and the source current of the bench is into its + node, so leakage out of OUT reads negative
    values = bench("cell_switches")
    figures = switch_figures(values)
    assert -values["npol_leak_i"] == pytest.approx(second["npol_drain_i"], rel=0.05)
    assert values["ppol_leak_i"] == pytest.approx(second["ppol_fill_i"], rel=0.05)
    assert figures["npol_leak_pa"] == pytest.approx(second["npol_drain_i"] * 1e12, rel=0.05)
    assert figures["ppol_leak_pa"] == pytest.approx(second["ppol_fill_i"] * 1e12, rel=0.05)
    for figure, current in (("npol_leak_pa", "npol_drain_i"), ("ppol_leak_pa", "ppol_fill_i")):
        assert not figures[figure] == pytest.approx(2e12 * second[current], rel=0.05)
        assert not figures[figure] == pytest.approx(0.5e12 * second[current], rel=0.05)


def test_shifter_static_current_against_the_current_on_vss(second):
    # the bench adds the currents from VDD and VLOW, the second simulation reads VSS
    assert second["high_out_v"] > 4.5
    assert second["low_out_v"] < 0.5
    figures = shifter_figures(bench("cell_shifter"))
    for state in ("high", "low"):
        returned = second[f"static_{state}_i"] * 1e9
        assert figures[f"static_{state}_na"] == pytest.approx(returned, rel=0.05)
        assert not figures[f"static_{state}_na"] == pytest.approx(2 * returned, rel=0.05)
        assert not figures[f"static_{state}_na"] == pytest.approx(returned / 2, rel=0.05)
    # the two states differ by more than 40%, so their figures cannot stand in for each other
    assert not figures["static_high_na"] == pytest.approx(second["static_low_i"] * 1e9, rel=0.05)
    assert not figures["static_low_na"] == pytest.approx(second["static_high_i"] * 1e9, rel=0.05)


def test_detector_current_against_an_operating_point(tmp_path):
    # the bench averages the supply current from 20 ms to 25 ms of a transient, the second simulation
    # takes the operating point and reads VSS
    second = simulate(tmp_path, DETECTOR)
    assert second["good_v"] > 4.5
    figures = detector_figures(bench("cell_vlowgood"))
    returned = second["return_i"] * 1e9
    assert figures["idd_good_na"] == pytest.approx(returned, rel=0.05)
    assert figures["power_good_uw"] == pytest.approx(returned * 5.0 / 1e3, rel=0.05)
    assert not figures["idd_good_na"] == pytest.approx(2 * returned, rel=0.05)
    assert not figures["idd_good_na"] == pytest.approx(returned / 2, rel=0.05)


# the reference is read from the deck, so a run at another IREF is measured against that IREF

TILE_CONFIG = """include = "signoff/tiles.limits.toml"

[library]
cells = ["scct_n_1to8"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "ratio_n"
deck = "benches/ratio_n.sp"
post = "python3 -m sikra.measure ratio 8"
"""


def test_ratio_bench_follows_the_reference_it_is_given(tmp_path):
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("needs signoff and ngspice on PATH")
    out = tmp_path / "build"
    assert main(["prim", "mirror", "--style", "scct", "--dev", "nfet_g5v0d10v5", "--ratio", "1:8",
                 "--netlist-only", "--out", str(out)]) == 0
    bench_project(tmp_path, "ratio_n", TILE_CONFIG, "tiles.limits.toml", POINTS)
    # no time-out: the deck stops at its point bound, which fails the test below
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    bench = run_command(["signoff", "sim", "signoff/case.toml", "ratio_n", "--corner", "tt", "--schematic",
                         "--at", "iref=3.673u,2u", "-j", "2"], tmp_path, environment)
    output = bench.stdout + bench.stderr
    folders = {"3.673u": "tt_iref_3.673u", "2u": "tt_iref_2u"}
    for iref, folder in folders.items():
        run_folder = tmp_path / "build" / "signoff" / "case.sim.ratio_n" / "spec" / "ratio_n" / folder
        assert (run_folder / "run.log").is_file(), output
        assert not failures((run_folder / "run.log").read_text()), output
        assert (run_folder / "post.log").is_file(), output
        values = read_printed((run_folder / "run.log").read_text())
        figures = read_printed((run_folder / "post.log").read_text())
        assert values["iref"] == pytest.approx(float(iref.rstrip("u")) * 1e-6)
        assert values["iout"] == pytest.approx(8 * values["iref"], rel=0.02)
        assert abs(figures["error_pct"]) < 2, output
    assert "row ratio_n, met" in output
    assert "missed" not in output
