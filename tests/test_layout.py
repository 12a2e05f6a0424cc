from collections import Counter

import klayout.db as db
import pytest
from gdsedit import read

from sikra import SikraError
from sikra.cell import Cell, Fet
from sikra.cell_layout import bands_of, build_cell
from sikra.prims.cells import shifterbank, switchrow, vlowgood
from sikra.rulecheck import check_gds

N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
PORTS = ("IN", "OUT", "OUTB", "GOOD", "BAD", "VDD", "VLOW", "VSS")
FETS = (
    Fet("MNI", N, "INB", "IN", "VSS", "VSS", 0.42, 0.5),
    Fet("MPI", P, "INB", "IN", "VLOW", "VLOW", 0.84, 0.5),
    Fet("MN1", N, "OUTB", "IN", "X1", "VSS", 2, 0.5),
    Fet("MG1", N, "X1", "GOOD", "VSS", "VSS", 2, 0.5),
    Fet("MN2", N, "OUT", "INB", "X2", "VSS", 2, 0.5, row=1),
    Fet("MG2", N, "X2", "GOOD", "VSS", "VSS", 2, 0.5, row=1),
    Fet("MF", N, "OUT", "BAD", "VSS", "VSS", 1, 0.5, row=1),
    Fet("MP1", P, "OUTB", "OUT", "VDD", "VDD", 0.84, 1, 2),
    Fet("MP2", P, "OUT", "OUTB", "VDD", "VDD", 0.42, 1),
)
CELL = Cell("layout_case", PORTS, FETS)
LABEL = (70, 5)
TAP = (65, 44)


@pytest.fixture(scope="module")
def built(magic_cache, tmp_path_factory):
    return build_cell(CELL, tmp_path_factory.mktemp("cell"), magic_cache)


@pytest.fixture(scope="module")
def bank(magic_cache, tmp_path_factory):
    return build_cell(shifterbank(3), tmp_path_factory.mktemp("bank"), magic_cache)


def labels(layout):
    return [shape.text.string for shape in layout.top_cell().shapes(layout.find_layer(*LABEL)).each()
            if shape.is_text()]


def test_bands_keep_the_wells_apart():
    assert [(band.kind, band.rail) for band in bands_of(CELL)] == [
        ("nwell", "VLOW"), ("pwell", "VSS"), ("nwell", "VDD")]


def test_every_port_labelled_once_on_met3(built):
    gds, spice = built
    assert Counter(labels(read(gds))) == Counter(PORTS)
    assert spice.read_text() == CELL.netlist()


def test_one_ring_for_each_band(built):
    layout = read(built[0])
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*TAP))).merged()
    assert sorted(polygon.holes() for polygon in tap.each()) == [1, 1, 1]


def test_rule_check_passes(built):
    failures, worst = check_gds(built[0])
    assert failures == []
    assert worst == {"layout_case": None}


def test_rule_check_finds_a_device_outside_its_ring(built, tmp_path):
    layout = read(built[0])
    top = layout.top_cell()
    wells = db.Region(top.shapes(layout.find_layer(64, 20))).merged()
    vlow_well = min(wells.each(), key=lambda polygon: polygon.bbox().bottom).bbox()
    tap = layout.find_layer(*TAP)
    kept = db.Region(top.shapes(tap)) - db.Region(vlow_well)
    top.shapes(tap).clear()
    top.shapes(tap).insert(kept)
    path = tmp_path / "open.gds"
    layout.write(str(path))
    failures, _ = check_gds(path)
    assert [failure.rule for failure in failures] == ["guard_ring"]
    assert "p-channel device" in failures[0].message


def test_grouped_cell_shares_one_ring_for_each_band(bank):
    layout = read(bank[0])
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*TAP))).merged()
    assert sorted(polygon.holes() for polygon in tap.each()) == [1, 1, 1]
    assert check_gds(bank[0])[0] == []


def test_slice_moved_out_of_its_rings_fails(bank, tmp_path):
    # the slices of the bank are alike and centred on their one VLOW device, the lowest row
    layout = read(bank[0])
    top = layout.top_cell()
    lowest = min(inst.bbox().center().y for inst in top.each_inst())
    centres = sorted(inst.bbox().center().x for inst in top.each_inst() if inst.bbox().center().y == lowest)
    pitch = centres[1] - centres[0]
    moved = [inst for inst in top.each_inst() if inst.bbox().center().x < centres[0] + pitch / 2]
    assert len(moved) == len(shifterbank(3).fets) // 6
    for inst in moved:
        inst.transform(db.Trans(db.Vector(0, -30000)))
    path = tmp_path / "moved.gds"
    layout.write(str(path))
    failures, _ = check_gds(path)
    assert len(failures) == len(moved)
    assert all(failure.rule == "guard_ring" and "no tap ring encloses" in failure.message for failure in failures)


@pytest.mark.parametrize("make", [switchrow, vlowgood], ids=["switchrow", "vlowgood"])
def test_grouped_cells_pass_the_rule_check(magic_cache, tmp_path, make):
    cell = make()
    gds, spice = build_cell(cell, tmp_path, magic_cache)
    assert check_gds(gds)[0] == []
    assert Counter(labels(read(gds))) == Counter(cell.ports)
    assert spice.read_text() == cell.netlist()


def test_upright_device_of_two_fingers_refused(tmp_path, magic_cache):
    cell = Cell("upright_pair", ("A", "G", "VDD"), (Fet("M", P, "A", "G", "VDD", "VDD", 0.84, 2, 2, upright=True),))
    with pytest.raises(SikraError, match="upright device is drawn with one finger"):
        build_cell(cell, tmp_path / "out", magic_cache)
    assert not (tmp_path / "out").exists()


def test_short_upright_device_refused(tmp_path, magic_cache):
    cell = Cell("upright_short", ("A", "G", "VDD"), (Fet("M", P, "A", "G", "VDD", "VDD", 2, 0.5, upright=True),))
    with pytest.raises(SikraError, match="gate contact must span a track, and at L = 0.5 um"):
        build_cell(cell, tmp_path / "out", magic_cache)
    assert not (tmp_path / "out").exists()


def test_ring_alone_reaches_its_port(tmp_path, magic_cache):
    # the VLOW well holds a device with no terminal on VLOW, so only the ring joins the port
    cell = Cell("ring_only", ("A", "G", "B", "VDD", "VLOW"), (Fet("M1", P, "A", "G", "B", "VLOW", 2, 0.5),
                                                            Fet("M2", P, "A", "G", "VDD", "VDD", 2, 0.5)))
    gds, _ = build_cell(cell, tmp_path, magic_cache)
    assert Counter(labels(read(gds))) == Counter(cell.ports)
    assert check_gds(gds)[0] == []


@pytest.mark.parametrize("fet, message", [
    (Fet("MP", P, "OUT", "IN", "VDD", "OUT", 1, 0.5), "PMOS body"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VDD", 1, 0.5), "NMOS body"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VSS", 0.3, 0.5), "finger of 0.3 um"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VSS", 1, 0.35), "below"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VSS", 1, 0.5, 0), "whole number of fingers"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VSS", 1, 0.5, row=-1), "row must be a whole number"),
])
def test_bad_cell_draws_nothing(tmp_path, magic_cache, fet, message):
    cell = Cell("bad_case", ("IN", "OUT", "VDD", "VSS"),
                (Fet("MA", N, "OUT", "IN", "VSS", "VSS", 1, 0.5), Fet("MB", P, "OUT", "IN", "VDD", "VDD", 1, 0.5),
                 fet))
    with pytest.raises(SikraError, match=message):
        build_cell(cell, tmp_path / "out", magic_cache)
    assert not (tmp_path / "out").exists()


def test_unused_port_refused():
    cell = Cell("unused", ("IN", "OUT", "SPARE", "VSS"), (Fet("MA", N, "OUT", "IN", "VSS", "VSS", 1, 0.5),))
    with pytest.raises(SikraError, match="SPARE reach no transistor"):
        cell.check()
