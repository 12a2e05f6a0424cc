import klayout.db as db
import pytest

from sikra import SikraError
from sikra.block_layout import (EDGE_MARGIN, Access, Grid, Part, Pin, Placed, assign_accesses, draw_block,
                                part_owners, placement)
from sikra.blocks.stimchan import StimChan
from sikra.kit import LAYERS


def write_gds(path, name, shapes=(), texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for key, box in shapes:
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.DBox(*box))
    for key, text, x, y in texts:
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def test_part_refuses_a_missing_gds(tmp_path):
    with pytest.raises(SikraError, match="not a readable GDS"):
        Part.read(tmp_path / "absent.gds", "absent")


def test_part_refuses_a_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(SikraError, match="not a readable GDS"):
        Part.read(path, "garbled")


def test_part_refuses_a_missing_cell(tmp_path):
    path = write_gds(tmp_path / "one.gds", "one", [("met3", (0, 0, 2, 0.34))])
    with pytest.raises(SikraError, match="holds no cell other"):
        Part.read(path, "other")


def test_part_refuses_a_label_it_cannot_reach(tmp_path):
    path = write_gds(tmp_path / "li.gds", "li", [("met3", (0, 0, 2, 0.34))], [("li_label", "A", 1, 0.17)])
    with pytest.raises(SikraError, match="not on met1, met2 or met3"):
        Part.read(path, "li")


def test_overlapping_parts_are_refused(tmp_path):
    path = write_gds(tmp_path / "cell.gds", "cell", [("met3", (0, 0, 2, 0.34))], [("met3_label", "A", 1, 0.17)])
    part = Part.read(path, "cell")
    placed = [Placed("first", part, placement(part, 0, 0), {"A": "A"}),
              Placed("second", part, placement(part, 1, 0), {"A": "A"})]
    with pytest.raises(SikraError, match="first and second overlap"):
        draw_block("pair", ["A"], placed)


def test_unknown_orientation(tmp_path):
    path = write_gds(tmp_path / "cell.gds", "cell", [("met3", (0, 0, 2, 0.34))])
    with pytest.raises(SikraError, match="unknown orientation"):
        placement(Part.read(path, "cell"), 0, 0, "R45")


def way(column, *also):
    return Access((3, column, 0), [], [(3, item, 0) for item in also])


def test_assignment_backs_up_where_the_first_choice_blocks_a_later_pin():
    # the first pin's first way takes the only way of the second
    first = Pin("cell", "A", "A", [way(1), way(2)])
    second = Pin("cell", "B", "B", [way(1), way(3, 1)])
    third = Pin("cell", "C", "C", [way(3), way(2)])
    assert assign_accesses([first, second, third]) is None
    taken = [pin.accesses[0].node for pin in (first, second, third)]
    assert len(set(taken)) == 3
    assert [len(pin.accesses) for pin in (first, second, third)] == [1, 1, 1]


def test_assignment_names_a_pin_with_no_way():
    first = Pin("cell", "A", "A", [way(1)])
    second = Pin("cell", "B", "B", [way(1)])
    stuck = assign_accesses([first, second])
    assert stuck is not None and stuck.port in ("A", "B")


@pytest.fixture(scope="module")
def channel(magic_cache, tmp_path_factory):
    out = tmp_path_factory.mktemp("channel")
    gds, netlist, _ = StimChan.from_args(4).build(out, magic_cache)
    return out, gds, netlist


def test_channel_layout(channel):
    _, gds, netlist = channel
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "stimchan"

    # every port labelled on metal in the top cell, the supplies twice, and nothing labelled below it
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, (info.layer, info.datatype), shape.text.trans.disp))
        for child in top.called_cells():
            assert not any(shape.is_text() for shape in layout.cell(child).shapes(index).each())
    ports = StimChan.from_args(4).ports()
    assert sorted(text for text, _, _ in labels) == sorted(ports + ["VDD", "VSS"])
    assert {key for _, key, _ in labels} <= {LAYERS["met3_label"], LAYERS["met4_label"]}

    # the outline is the top cell's box, the parts' box with the margin, and every label's wire reaches it
    outline = top.bbox()
    assert next(top.shapes(layout.layer(*LAYERS["boundary"])).each()).bbox() == outline
    parts = db.Box()
    for instance in top.each_inst():
        parts += instance.bbox()
    assert parts.enlarged(round(EDGE_MARGIN * 1000), round(EDGE_MARGIN * 1000)) == outline
    for text, key, point in labels:
        metal = layout.layer(key[0], 20)
        wires = [shape.bbox() for shape in top.shapes(metal).each() if shape.bbox().contains(db.Point(point))]
        assert any(outline.left in (wire.left, wire.right) or outline.right in (wire.left, wire.right)
                   or outline.bottom in (wire.bottom, wire.top) or outline.top in (wire.bottom, wire.top)
                   for wire in wires), text

    box = top.dbbox()
    assert max(box.width(), box.height()) <= 3 * min(box.width(), box.height())
    assert netlist.read_text().count(".subckt stimchan ") == 1


def test_channel_area_against_its_parts_by_hand(channel):
    out, gds, _ = channel

    def size(name):
        layout = db.Layout()
        layout.read(str(out / "gds" / f"{name}.gds"))
        box = layout.top_cell().dbbox()
        return box.width(), box.height()

    # the floorplan's three rows, bottom up, 2 um apart, with the edge margin all round
    rows = [["scct_pdac_compact"], ["scct_ndac_compact", "switchrow"], ["vlowgood", "shifterbank"]]
    width = max(sum(size(name)[0] for name in row) + 2.0 * (len(row) - 1) for row in rows) + 2 * EDGE_MARGIN
    height = sum(max(size(name)[1] for name in row) for row in rows) + 2.0 * 2 + 2 * EDGE_MARGIN
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert box.width() * box.height() == pytest.approx(width * height, rel=0.05)


def one_cell(tmp_path, shapes, texts, pins):
    path = write_gds(tmp_path / "cell.gds", "cell", shapes, texts)
    part = Part.read(path, "cell")
    return [Placed("cell", part, placement(part, 0, 0), pins)]


def port_cell(tmp_path, port):
    """A cell 6 um by 3 um, its corners marked on met1, with one met3 port track in its middle."""
    shapes = [("met1", (0, 0, 0.5, 0.5)), ("met1", (5.5, 2.5, 6, 3)), ("met3", (2, 1.23, 4, 1.57))]
    return one_cell(tmp_path, shapes, [("met3_label", port, 3, 1.4)], {port: port})


def edge_labels(layout):
    """Each label of the top cell with its layer and the wire under it."""
    top = layout.top_cell()
    found = []
    for key in ("met3", "met4"):
        wires = [shape.bbox() for shape in top.shapes(layout.layer(*LAYERS[key])).each()]
        for shape in top.shapes(layout.layer(*LAYERS[f"{key}_label"])).each():
            point = db.Point(shape.text.trans.disp)
            found.append((shape.text_string, key, [wire for wire in wires if wire.contains(point)]))
    return found


def test_edge_pin_touches_the_outline_on_its_side(tmp_path):
    layout, failed = draw_block("one", ["A"], port_cell(tmp_path, "A"), sides={"A": ["top"]})
    assert failed == []
    outline = layout.top_cell().bbox()
    (text, key, wires), = edge_labels(layout)
    assert (text, key) == ("A", "met4")
    assert any(wire.top == outline.top for wire in wires)


def test_supply_gets_pins_on_the_left_and_the_right(tmp_path):
    layout, failed = draw_block("one", ["VDD"], port_cell(tmp_path, "VDD"))
    assert failed == []
    outline = layout.top_cell().bbox()
    found = edge_labels(layout)
    assert [(text, key) for text, key, _ in found] == [("VDD", "met3"), ("VDD", "met3")]
    ends = {(wire.left == outline.left, wire.right == outline.right) for _, _, wires in found for wire in wires}
    assert (True, False) in ends and (False, True) in ends


def test_met3_node_beside_an_inner_track_is_blocked_and_one_on_its_port_track_is_free(tmp_path):
    # port track A on the grid row at y = 0.7, an inner track 0.14 um over the pad of the row at y = 1.4
    shapes = [("met1", (0, 0, 0.5, 0.5)), ("met3", (0, 0.53, 4.2, 0.87)), ("met3", (0, 1.73, 4.2, 2.07))]
    placed = one_cell(tmp_path, shapes, [("met3_label", "A", 2, 0.7)], {"A": "A"})
    outline = placed[0].bbox.enlarged(round(EDGE_MARGIN * 1000), round(EDGE_MARGIN * 1000))
    grid = Grid(outline)
    fixed = part_owners(grid, placed, {"A": 1})
    i = grid.index_x(2100)
    assert fixed[3, i, grid.index_y(700)] == 1
    assert fixed[3, i, grid.index_y(1400)] == -1
    assert fixed[4, i, grid.index_y(1400)] == 0


def test_unroutable_port_is_reported(tmp_path):
    # a met3 strip of no port covers the cell's whole left side, the only side A may take
    placed = one_cell(tmp_path, [("met3", (0, 0, 0.5, 3)), ("met3", (1.5, 0.53, 4.2, 0.87))],
                      [("met3_label", "A", 2, 0.7)], {"A": "A"})
    layout, failed = draw_block("one", ["A"], placed, sides={"A": ["left"]})
    assert failed == ["A"]


def test_unknown_side_is_refused(tmp_path):
    with pytest.raises(SikraError, match="unknown sides north"):
        draw_block("one", ["A"], port_cell(tmp_path, "A"), sides={"A": ["north"]})


def test_render_refuses_a_missing_gds(tmp_path):
    from sikra.cli import main
    assert main(["render", str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")]) == 2
    assert not (tmp_path / "absent.png").exists()


def test_render_draws_a_picture(tmp_path):
    from sikra.render import render
    gds = write_gds(tmp_path / "cell.gds", "cell", [("met3", (0, 0, 2, 0.34))])
    png = render(gds, tmp_path / "cell.png", 60, 40)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
