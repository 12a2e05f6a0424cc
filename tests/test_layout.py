from collections import Counter

import klayout.db as db
import pytest
from gdsedit import read

from sikra import SikraError
from sikra.cell import Cell, Fet
from sikra.cell_layout import build_cell, groups_of
from sikra.rulecheck import check_gds

N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
PORTS = ("IN", "OUT", "OUTB", "GOOD", "BAD", "VDD", "VLOW", "VSS")
FETS = (
    Fet("MNI", N, "INB", "IN", "VSS", "VSS", 0.42, 0.5),
    Fet("MPI", P, "INB", "IN", "VLOW", "VLOW", 0.84, 0.5),
    Fet("MN1", N, "OUTB", "IN", "X1", "VSS", 2, 0.5),
    Fet("MG1", N, "X1", "GOOD", "VSS", "VSS", 2, 0.5),
    Fet("MN2", N, "OUT", "INB", "X2", "VSS", 2, 0.5),
    Fet("MG2", N, "X2", "GOOD", "VSS", "VSS", 2, 0.5),
    Fet("MF", N, "OUT", "BAD", "VSS", "VSS", 1, 0.5),
    Fet("MP1", P, "OUTB", "OUT", "VDD", "VDD", 0.84, 1, 2),
    Fet("MP2", P, "OUT", "OUTB", "VDD", "VDD", 0.42, 1),
)
CELL = Cell("layout_case", PORTS, FETS)


@pytest.fixture(scope="module")
def built(magic_cache, tmp_path_factory):
    return build_cell(CELL, tmp_path_factory.mktemp("cell"), magic_cache)


def test_groups_keep_the_wells_apart():
    assert [(group.kind, group.net) for group in groups_of(CELL)] == [
        ("nwell", "VLOW"), ("pwell", "VSS"), ("nwell", "VDD")]


def test_every_port_labelled_once_on_met3(built):
    gds, spice = built
    layout = read(gds)
    labels = [shape.text.string for shape in layout.top_cell().shapes(layout.find_layer(70, 5)).each()
              if shape.is_text()]
    assert Counter(labels) == Counter(PORTS)
    assert spice.read_text() == CELL.netlist()


def test_one_ring_for_each_body(built):
    layout = read(built[0])
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(65, 44))).merged()
    assert sorted(polygon.holes() for polygon in tap.each()) == [1, 1, 1]


def test_rule_check_passes(built):
    failures, worst = check_gds(built[0])
    assert failures == []
    assert worst == {"layout_case": None}


def test_rule_check_finds_a_device_outside_its_ring(built, tmp_path):
    layout = read(built[0])
    top = layout.top_cell()
    wells = db.Region(top.shapes(layout.find_layer(64, 20))).merged()
    vlow_well = min(wells.each(), key=lambda polygon: polygon.bbox().left).bbox()
    tap = layout.find_layer(65, 44)
    kept = db.Region(top.shapes(tap)) - db.Region(vlow_well)
    top.shapes(tap).clear()
    top.shapes(tap).insert(kept)
    path = tmp_path / "open.gds"
    layout.write(str(path))
    failures, _ = check_gds(path)
    assert [failure.rule for failure in failures] == ["guard_ring"]
    assert "p-channel device" in failures[0].message


@pytest.mark.parametrize("fet, message", [
    (Fet("MP", P, "OUT", "IN", "VDD", "OUT", 1, 0.5), "PMOS body"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VDD", 1, 0.5), "NMOS body"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VSS", 0.3, 0.5), "finger of 0.3 um"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VSS", 1, 0.35), "below"),
    (Fet("MN", N, "OUT", "IN", "VSS", "VSS", 1, 0.5, 0), "whole number of fingers"),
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
