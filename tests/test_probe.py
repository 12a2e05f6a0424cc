import struct

import klayout.db as db
import pytest
from gdsedit import messages, rewrite

from sikra import SikraError
from sikra.cell import Cell, Fet
from sikra.cli import main
from sikra.cell_layout import build_cell
from sikra.tile import Device, Tile, Unit
from sikra.ring import TAP_WIDTH, draw_ring
from sikra.rulecheck import Connectivity, check_gds

N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "met1": (68, 20), "met1_label": (68, 5),
         "met2": (69, 20), "met3_label": (70, 5), "nsdm": (93, 44), "psdm": (94, 20)}


def ring_box(layout, cell):
    tap = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYER["tap"]))).merged()
    return next(polygon for polygon in tap.each() if polygon.holes()).bbox().to_dtype(layout.dbu)


def replace(layout, cell, source, target, box):
    cut = db.Region(box.to_itype(layout.dbu))
    index = layout.find_layer(*LAYER[source])
    kept = db.Region(cell.shapes(index)) - cut
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    if target is not None:
        cell.shapes(layout.layer(*LAYER[target])).insert(cut)


class Edited(Tile):
    """A tile whose placement is changed after the placer."""
    edit = None

    def placement(self):
        placement = super().placement()
        type(self).edit(placement)
        return placement


def slot_of(placement, name):
    return next((row, column) for row, column, group in placement.slots() if group == name)


def swap(placement, first, second):
    rows = placement.rows
    (r1, c1), (r2, c2) = first, second
    rows[r1][c1], rows[r2][c2] = rows[r2][c2], rows[r1][c1]


def lsb_moved(placement):
    row, column = slot_of(placement, 0)
    swap(placement, (row, column), (row, column + 1))


def lsb_with_bias(placement):
    swap(placement, slot_of(placement, 0), slot_of(placement, "bias"))


def build_edited(out, cache, dev, ratio, edit, name, sizes=None):
    cls = type("EditedTile", (Edited,), {"edit": staticmethod(edit)})
    gds, _ = cls.from_args("scct", dev, ratio, name=name, sizes=sizes).build(out, cache)
    return gds


def drop_structure(data, name):
    """GDS bytes without the structure of the given name, its references left in place."""
    kept, pending, skipping = [], None, False
    offset = 0
    while offset < len(data):
        size, kind = struct.unpack(">HB", data[offset:offset + 3])
        record = data[offset:offset + size]
        offset += size
        if kind == 0x05:
            pending = record
            continue
        if pending is not None and kind == 0x06:
            skipping = record[4:].rstrip(b"\0").decode() == name
            if not skipping:
                kept += [pending, record]
            pending = None
            continue
        if skipping:
            skipping = kind != 0x07
            continue
        kept.append(record)
        if kind == 0x04:
            break
    return b"".join(kept)


def port_nets(gds):
    """The net that each met3 port label lands on, named by every label of that net."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    nets = Connectivity(layout, top)
    found = {}
    for shape in top.shapes(layout.find_layer(*LAYER["met3_label"])).each():
        point = shape.text.trans.disp.to_dtype(layout.dbu)
        found[shape.text.string] = nets.net_at("met3", db.DPoint(point.x, point.y))
    return found


# rule check

def test_mirror_tile_under_its_own_name_is_checked(tmp_path, magic_cache):
    gds = build_edited(tmp_path, magic_cache, N, "1:2:4:8", lsb_moved, "ndac_lsb_moved")
    failures, _ = check_gds(gds)
    assert any(failure.rule == "centroid" for failure in failures), messages(failures)


def test_larger_lower_device_is_not_taken_for_the_unit(tmp_path, magic_cache):
    # a long lower device for matching gives it the larger diffusion of the two
    sizes = Unit("scct_n_long", N, Device(8, 1, 2), Device(4, 8, 1))
    gds = build_edited(tmp_path, magic_cache, N, "1:2:4:8", lsb_moved, "scct_long_lsb_moved", sizes)
    failures, worst = check_gds(gds)
    assert any(failure.rule == "centroid" for failure in failures), (messages(failures), worst)


def test_undefined_structure_fails(tmp_path, draw):
    whole = draw(N, "1:2:4:8").read_bytes()
    for device_cell in ("nfet_g5v0d10v5_w4_l1_nf2", "nfet_g5v0d10v5_w1_l2_nf1"):
        path = tmp_path / f"without_{device_cell}.gds"
        path.write_bytes(drop_structure(whole, device_cell))
        assert main(["check", str(path)]) != 0


def test_flattened_second_top_cell_is_checked(tmp_path, draw):
    layout = db.Layout()
    layout.read(str(draw(N, "1:2")))
    other = db.Layout()
    other.read(str(draw(P, "1:2")))
    flat = layout.create_cell("scct_p_1to2")
    flat.copy_tree(other.top_cell())
    flat.flatten(True)
    flat.shapes(layout.layer(*LAYER["tap"])).clear()
    layout.cleanup()
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert main(["check", str(path)]) != 0


def test_lsb_swapped_with_bias_keeps_the_midpoint(tmp_path, magic_cache):
    gds = build_edited(tmp_path, magic_cache, N, "1:2:4:8", lsb_with_bias, "scct_lsb_bias")
    failures, worst = check_gds(gds)
    assert failures == []
    assert worst["scct_lsb_bias"] == ("OUT0+REF", 0.0)


@pytest.mark.parametrize("dev, right, wrong", [(N, "psdm", "nsdm"), (P, "nsdm", "psdm")])
def test_wrong_implant_on_one_side_of_the_ring_fails(tmp_path, draw, dev, right, wrong):
    def edit(layout, cell):
        box = ring_box(layout, cell)
        side = db.DBox(box.left - 0.3, box.bottom + 0.5, box.left + TAP_WIDTH + 0.2, box.top - 0.5)
        replace(layout, cell, right, wrong, side)

    failures, _ = check_gds(rewrite(draw(dev, "1:2"), tmp_path / "side.gds", edit))
    assert [failure.rule for failure in failures] == ["guard_ring"], messages(failures)
    assert "is not a" in failures[0].message


def test_well_pulled_back_from_one_side_of_the_ring_fails(tmp_path, draw):
    def edit(layout, cell):
        box = ring_box(layout, cell)
        replace(layout, cell, "nwell", None, db.DBox(box.left - 1, box.bottom - 1, box.left + 0.1, box.top + 1))

    failures, _ = check_gds(rewrite(draw(P, "1:2"), tmp_path / "well.gds", edit))
    assert any("not a n+ tap inside the n-well" in failure.message for failure in failures), messages(failures)


@pytest.mark.parametrize("dev, ratio", [(N, "1:2"), (P, "1:2:4:8")])
def test_rail_label_on_unconnected_metal_fails(tmp_path, draw, dev, ratio):
    def edit(layout, cell):
        labels = layout.find_layer(*LAYER["met1_label"])
        rail = next(shape for shape in cell.shapes(labels).each() if shape.text.string in ("VSS", "VDD"))
        box = cell.dbbox()
        spot = db.DPoint(box.left - 3, box.bottom - 3)
        cell.shapes(layout.find_layer(*LAYER["met1"])).insert(db.DBox(spot, spot).enlarged(0.5, 0.5))
        rail.text = db.Text(rail.text.string, db.Trans(spot.to_itype(layout.dbu).to_v()))

    failures, _ = check_gds(rewrite(draw(dev, ratio), tmp_path / "label.gds", edit))
    assert [failure.rule for failure in failures] == ["guard_ring"], messages(failures)
    assert "tied to" in failures[0].message


def test_outer_second_ring_of_the_other_type_passes(tmp_path, draw):
    def edit(layout, cell):
        well = layout.layer(*LAYER["nwell"])
        before = db.Region(cell.shapes(well))
        inner = cell.dbbox().enlarged(3, 3)
        draw_ring(layout, cell, inner, "nwell")
        # keep the outer well a frame, so the inner ring stays in the substrate
        frame = db.Region(cell.shapes(well)) - before - db.Region(inner.enlarged(-0.5, -0.5).to_itype(layout.dbu))
        cell.shapes(well).clear()
        cell.shapes(well).insert(before + frame)

    failures, _ = check_gds(rewrite(draw(N, "1:2"), tmp_path / "double.gds", edit))
    assert failures == []


def test_second_top_cell_without_ring_fails(tmp_path, draw):
    layout = db.Layout()
    layout.read(str(draw(N, "1:2")))
    other = db.Layout()
    other.read(str(draw(P, "1:2")))
    second = layout.create_cell("scct_p_1to2")
    second.copy_tree(other.top_cell())
    second.shapes(layout.layer(*LAYER["tap"])).clear()
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    failures, worst = check_gds(path)
    assert [str(failure) for failure in failures] == ["scct_p_1to2: guard_ring: no guard ring: the tile draws no tap"]
    assert set(worst) == {"scct_n_1to2", "scct_p_1to2"}


@pytest.mark.parametrize("content", [b"", b"not a stream file\n"])
def test_empty_or_text_file_fails(tmp_path, content):
    path = tmp_path / "junk.gds"
    path.write_bytes(content)
    assert main(["check", str(path)]) == 2


# layout builder

def test_cell_with_every_gate_down_draws(tmp_path, magic_cache):
    cell = Cell("diode_long", ("A", "VSS"), (Fet("MD", N, "A", "A", "VSS", "VSS", 2, 1),))
    gds, _ = build_cell(cell, tmp_path, magic_cache)
    assert port_nets(gds) == {"A": "A", "VSS": "VSS"}


@pytest.mark.parametrize("ports, fets", [
    (("A", "a", "G", "VSS"), (Fet("M1", N, "A", "G", "VSS", "VSS", 1, 0.5),
                              Fet("M2", N, "a", "G", "VSS", "VSS", 1, 0.5))),
    (("A", "G", "VSS"), (Fet("M1", N, "A", "G", "vss", "VSS", 1, 0.5),
                         Fet("M2", N, "vss", "G", "VSS", "VSS", 1, 0.5))),
], ids=["ports", "inner_net_and_rail"])
def test_net_names_differing_only_in_case_refused(ports, fets):
    with pytest.raises(SikraError):
        Cell("case_pair", ports, fets).check()


@pytest.mark.parametrize("dev, width, nf", [(N, 0.47, 1), (P, 1.37, 1), (N, 2.74, 2)])
def test_finger_width_drawn_as_written(tmp_path, magic_cache, dev, width, nf):
    # finger widths on the builder's 0.01 um grid but not on a 0.05 um step
    body = "VSS" if dev == N else "VDD"
    cell = Cell("odd_width", ("A", "G", "B", body), (Fet("M", dev, "A", "G", "B", body, width, 0.5, nf),))
    gds, netlist = build_cell(cell, tmp_path, magic_cache)
    layout = db.Layout()
    layout.read(str(gds))
    devices = [item for item in layout.each_cell() if item.name.startswith(dev)]
    assert len(devices) == 1
    diff = db.Region(devices[0].shapes(layout.find_layer(*LAYER["diff"]))).bbox().to_dtype(layout.dbu)
    assert round(diff.height(), 3) == round(width / nf, 3)
    assert f"w={width / nf:g} " in netlist.read_text()


def test_finger_width_off_the_grid_refused(tmp_path, magic_cache):
    cell = Cell("odd_width", ("A", "G", "B", "VSS"), (Fet("M", N, "A", "G", "B", "VSS", 0.425, 0.5),))
    with pytest.raises(SikraError, match="W per finger of 0.425 um is off the 0.01 um grid"):
        build_cell(cell, tmp_path, magic_cache)


@pytest.mark.parametrize("dev, rail", [(N, "VSS"), (P, "VDD")])
def test_gate_down_beside_its_own_drain_keeps_met2_spacing(tmp_path, magic_cache, dev, rail):
    cell = Cell("diode_edge", ("A", "B", "G", rail), (Fet("M1", dev, "A", "A", "B", rail, 2, 0.72),
                                                    Fet("M2", dev, "B", "G", rail, rail, 1, 0.5)))
    gds, _ = build_cell(cell, tmp_path, magic_cache)
    layout = db.Layout()
    layout.read(str(gds))
    met2 = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYER["met2"]))).merged()
    assert met2.space_check(140).is_empty()


@pytest.mark.parametrize("name, ports, fets", [
    ("diode_short", ("A", "VSS"), (Fet("MD", N, "A", "A", "VSS", "VSS", 2, 0.5),)),
    ("shorted_channel", ("A", "G", "VSS"), (Fet("M", N, "A", "G", "A", "VSS", 2, 0.5),)),
    ("body_port", ("A", "G", "B", "VDD", "VLOW"), (Fet("M1", P, "A", "G", "B", "VLOW", 2, 0.5),
                                                 Fet("M2", P, "A", "G", "VDD", "VDD", 2, 0.5))),
    ("mirror_down", ("A", "B", "C", "G", "VSS"), (Fet("M1", N, "A", "A", "VSS", "VSS", 4, 1, 2),
                                                  Fet("M2", N, "B", "A", "VSS", "VSS", 8, 1, 4),
                                                  Fet("M3", N, "C", "G", "B", "VSS", 2, 0.5))),
    ("wide_many", ("A", "G", "B", "VDD"), (Fet("M", P, "A", "G", "B", "VDD", 32, 0.5, 4),
                                           Fet("M2", P, "VDD", "A", "G", "VDD", 0.42, 4))),
])
def test_every_port_on_its_own_net(tmp_path, magic_cache, name, ports, fets):
    gds, _ = build_cell(Cell(name, ports, fets), tmp_path, magic_cache)
    assert port_nets(gds) == {port: port for port in ports}
    failures, _ = check_gds(gds)
    assert failures == []
