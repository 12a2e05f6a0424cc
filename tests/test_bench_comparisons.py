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

# both decks run at the tt corner of the sign-off, 37 C, VDD 5 V and VLOW 1.8 V; in each switch row the parts
# not under test stand open with no voltage across them, as in the bench
SWITCHES_AND_SHIFTER = """second simulation of the switch and shifter figures at tt
.lib "{library}" tt
.include switchrow.spice
.include shifterbank.spice
.temp 37

Vdd vdd 0 5
Vlow vlow 0 1.8
Vmid mid 0 2.5

* closed at VDD/2, a current forced into OUT
Vnd nd 0 2.5
Inon 0 non 0
Xnon 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd 0 vdd nd non non non vdd 0 switchrow
Vpd pd 0 2.5
Ipon 0 pon 0
Xpon 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd pon pd pon pon vdd 0 switchrow
Iton 0 ton 0
Xton 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd vdd 0 ton ton ton mid vdd 0 switchrow

* open, OUT held at the far end of the swing and D left floating from its rail
Vnout nout 0 4.5
Cnoff noff 0 1n
Xnoff 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd noff nout nout nout vdd 0 switchrow
Vpout pout 0 0.5
Cpoff poff 0 10p
Xpoff 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd pout poff pout pout vdd 0 switchrow
.ic v(noff)=0 v(poff)=5

* every shifter of a bank held in one state, the current returned on VSS
Vgood good 0 5
Vbad bad 0 0
Vreth reth 0 0
Xhigh vlow sh0 shb0 vlow sh1 shb1 vlow sh2 shb2 vlow sh3 shb3 vlow sh4 shb4 vlow sh5 shb5 vlow sh6 shb6
+ good bad vdd vlow reth shifterbank
Vretl retl 0 0
Xlow 0 sl0 slb0 0 sl1 slb1 0 sl2 slb2 0 sl3 slb3 0 sl4 slb4 0 sl5 slb5 0 sl6 slb6
+ good bad vdd vlow retl shifterbank

.control
set num_threads = 1
set numdgt = 16
op
let static_high_i = i(vreth)
let static_low_i = i(vretl)
let high_out_v = v(sh0)
let high_hi_out_v = v(sh6)
let low_out_v = v(sl0)
let low_hi_out_v = v(sl6)
print static_high_i static_low_i high_out_v high_hi_out_v low_out_v low_hi_out_v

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
let npol_fill_i = 1n * (v(noff)[last] - v(noff)[0]) / 10m
let ppol_drain_i = 10p * (v(poff)[0] - v(poff)[last]) / 10m
print npol_fill_i ppol_drain_i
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


def test_polarity_switch_leakage_against_a_floating_drain(second):
    # the bench holds D and reads its source; here D drifts for 10 ms from its rail, on 1 nF by about 0.3 mV for
    # npol and on 10 pF by about 0.2 mV for ppol. The source current of the bench is into its + node, so the
    # leakage into DN reads positive and that out of DP negative. The bench sets gmin to 1e-15 S; each D stands
    # at its body's level, so the default gmin here adds nothing.
    values = bench("cell_switches")
    figures = switch_figures(values)
    assert values["npol_leak_i"] == pytest.approx(second["npol_fill_i"], rel=0.05)
    assert -values["ppol_leak_i"] == pytest.approx(second["ppol_drain_i"], rel=0.05)
    assert figures["npol_leak_pa"] == pytest.approx(second["npol_fill_i"] * 1e12, rel=0.05)
    assert figures["ppol_leak_pa"] == pytest.approx(second["ppol_drain_i"] * 1e12, rel=0.05)
    for figure, current in (("npol_leak_pa", "npol_fill_i"), ("ppol_leak_pa", "ppol_drain_i")):
        assert not figures[figure] == pytest.approx(2e12 * second[current], rel=0.05)
        assert not figures[figure] == pytest.approx(0.5e12 * second[current], rel=0.05)


def test_shifter_static_current_against_the_current_on_vss(second):
    # the bench adds the currents from VDD and VLOW of a bank with every shifter in one state, the second
    # simulation reads VSS
    assert second["high_out_v"] > 4.5 and second["high_hi_out_v"] > 4.5
    assert second["low_out_v"] < 0.5 and second["low_hi_out_v"] < 0.5
    figures = shifter_figures(bench("cell_shifter"))
    for state in ("high", "low"):
        returned = second[f"static_{state}_i"] * 1e9
        assert figures[f"static_{state}_na"] == pytest.approx(returned, rel=0.05)
        assert not figures[f"static_{state}_na"] == pytest.approx(2 * returned, rel=0.05)
        assert not figures[f"static_{state}_na"] == pytest.approx(returned / 2, rel=0.05)
    # the two states differ by about 25%, so their figures cannot stand in for each other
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
