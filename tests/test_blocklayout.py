import klayout.db as db
import pytest

from sikra import SikraError
from sikra.block_layout import Access, Part, Pin, Placed, assign_accesses, draw_block, placement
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
    return Access((2, column, 0), [], [(2, item, 0) for item in also])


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


def test_channel_layout(tmp_path, magic_cache):
    gds, netlist, _ = StimChan.from_args(4).build(tmp_path, magic_cache)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "stimchan"

    # every port labelled on metal in the top cell, and nothing labelled below it
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (info.layer, info.datatype)
        for child in top.called_cells():
            assert not any(shape.is_text() for shape in layout.cell(child).shapes(index).each())
    ports = StimChan.from_args(4).ports()
    assert sorted(labels) == sorted(ports)
    assert set(labels.values()) <= {LAYERS["met2_label"], LAYERS["met3_label"]}

    box = top.dbbox()
    assert max(box.width(), box.height()) <= 3 * min(box.width(), box.height())
    assert netlist.read_text().count(".subckt stimchan ") == 1


def test_render_refuses_a_missing_gds(tmp_path):
    from sikra.cli import main
    assert main(["render", str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")]) == 2
    assert not (tmp_path / "absent.png").exists()


def test_render_draws_a_picture(tmp_path):
    from sikra.render import render
    gds = write_gds(tmp_path / "cell.gds", "cell", [("met3", (0, 0, 2, 0.34))])
    png = render(gds, tmp_path / "cell.png", 60, 40)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
