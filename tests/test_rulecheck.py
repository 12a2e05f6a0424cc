import klayout.db as db
import pytest
from gdsedit import messages, rewrite

from sikra import SikraError
from sikra.cli import main
from sikra.placement import worst
from sikra.tile import Tile, mirror_set
from sikra.tile_layout import DUMMY_PROPERTY
from sikra.rulecheck import (CENTROID_LIMIT, Unit, centroid_failures, check_gds, end_failures, read_gds,
                             read_record, recorded_values)

SET = [(tile.dev, tile.name, ":".join(str(count) for count in tile.counts), tile.joined) for tile in mirror_set()]


def rules(failures):
    return {(failure.rule, failure.message.split(":")[0]) for failure in failures}


def erase(layout, cell, names, box):
    numbers = {"tap": (65, 44), "li": (67, 20), "met1": (68, 20), "licon": (66, 44), "mcon": (67, 44),
               "psdm": (94, 20), "nsdm": (93, 44)}
    cut = db.Region(db.Box(box.to_itype(layout.dbu)))
    for name in names:
        index = layout.find_layer(*numbers[name])
        if index is None:
            continue
        kept = db.Region(cell.shapes(index)) - cut
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


class Moved(Tile):
    """A tile whose placement is edited after the placer, as a layout fault would leave it."""
    edit = None

    def placement(self):
        placement = super().placement()
        type(self).edit(placement)
        return placement


def swap(placement, first, second):
    (r1, c1), (r2, c2) = first, second
    rows = placement.rows
    rows[r1][c1], rows[r2][c2] = rows[r2][c2], rows[r1][c1]


def marked_shapes(layout, cell):
    return [shape for index in layout.layer_indexes() for shape in cell.shapes(index).each()
            if shape.property(DUMMY_PROPERTY) is not None]


def set_record(value):
    """An edit that rewrites the tile's dummy record, or deletes it for None."""
    def edit(layout, cell):
        marked = marked_shapes(layout, cell)
        assert len(marked) == 1
        if value is None:
            marked[0].delete_property(DUMMY_PROPERTY)
        else:
            marked[0].set_property(DUMMY_PROPERTY, value)
    return edit


def drop_end_units(columns, ends=("left", "right"), depth=1):
    """An edit that deletes the device instances of the outer units at the given row ends.

    The units' own metal and the dummy record stay, as a tile whose dummies were lost would keep them.
    """
    def edit(layout, cell):
        boxes = [inst.dbbox() for inst in cell.each_inst()]
        left = min(box.left for box in boxes)
        right = max(box.right for box in boxes)
        pitch = (right - left) / columns
        kept = []
        for inst in cell.each_inst():
            x = inst.dbbox().center().x
            lost = ("left" in ends and x < left + depth * pitch) or ("right" in ends and x > right - depth * pitch)
            if not lost:
                kept.append(inst.cell_inst)
        assert len(kept) < len(boxes)
        cell.clear_insts()
        for array in kept:
            cell.insert(array)
    return edit


def slot_of(placement, name):
    return next((row, column) for row, column, group in placement.slots() if group == name)


def build_moved(tmp_path, magic_cache, dev, ratio, edit, name):
    cls = type(name, (Moved,), {"edit": staticmethod(edit)})
    tile = cls.from_args("scct", dev, ratio, name=name)
    gds, _ = tile.build(tmp_path, magic_cache)
    return gds


@pytest.mark.parametrize("dev, name, ratio, joined", SET, ids=[name for _, name, _, _ in SET])
def test_clean_tile_passes(draw, dev, name, ratio, joined):
    failures, worst = check_gds(draw(dev, ratio, joined))
    assert failures == []
    assert list(worst) == [name]
    assert worst[name][1] < 0.001


@pytest.mark.parametrize("dev", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_lsb_moved_one_pitch_fails(tmp_path, magic_cache, dev):
    def edit(placement):
        row, column = slot_of(placement, 0)
        swap(placement, (row, column), (row, column + 1))

    failures, worst = check_gds(build_moved(tmp_path, magic_cache, dev, "1:2:4:8", edit, "scct_lsb_moved"))
    assert any(failure.message.startswith("OUT0+REF has its centroid") for failure in failures), \
        messages(failures)
    assert {failure.rule for failure in failures} == {"centroid"}
    assert worst["scct_lsb_moved"][1] > CENTROID_LIMIT


def test_row_ending_in_an_active_unit_fails(tmp_path, magic_cache):
    def edit(placement):
        swap(placement, (0, 0), (0, 1))
        swap(placement, (1, placement.columns - 1), (1, placement.columns - 2))

    failures, _ = check_gds(build_moved(tmp_path, magic_cache, "nfet_g5v0d10v5", "1:8", edit, "scct_dummy_in"))
    ends = [failure for failure in failures if failure.rule == "dummy_ends"]
    assert len(ends) == 2, messages(failures)
    assert "row 0 ends on the left" in ends[0].message or "row 0 ends on the left" in ends[1].message


def test_tile_without_dummies_needs_no_dummy_ends(tmp_path, magic_cache):
    tile = Tile.from_args("scct", "nfet_g5v0d10v5", "1:8", dummies=0, name="scct_bare")
    gds, _ = tile.build(tmp_path, magic_cache)
    failures, _ = check_gds(gds)
    assert failures == []


@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_built_tile_records_its_dummies(tmp_path, magic_cache, dummies):
    tile = Tile.from_args("scct", "pfet_g5v0d10v5", "1:2", dummies=dummies, name=f"scct_record_{dummies}")
    gds, _ = tile.build(tmp_path, magic_cache)
    layout = read_gds(gds)
    assert read_record(recorded_values(layout, layout.top_cell())) == (dummies, None)
    failures, _ = check_gds(gds)
    assert failures == []


@pytest.mark.parametrize("dev, ratio", [("nfet_g5v0d10v5", "1:8"), ("pfet_g5v0d10v5", "1:2:4:8"),
                                        ("nfet_g5v0d10v5", "1:1")])
def test_tile_whose_dummies_were_deleted_fails(tmp_path, draw, dev, ratio):
    placement = Tile.from_args("scct", dev, ratio).placement()
    gds = rewrite(draw(dev, ratio), tmp_path / "lost.gds", drop_end_units(placement.columns))
    layout = read_gds(gds)
    assert read_record(recorded_values(layout, layout.top_cell())) == (1, None)

    failures, _ = check_gds(gds)
    assert {failure.rule for failure in failures} == {"dummy_ends"}, messages(failures)
    assert len(failures) == 2 * len(placement.rows), messages(failures)
    assert all(failure.message.endswith("not a dummy") for failure in failures), messages(failures)


def test_tile_that_lost_the_dummies_at_one_end_fails(tmp_path, draw):
    placement = Tile.from_args("scct", "nfet_g5v0d10v5", "1:2:4:8").placement()
    edit = drop_end_units(placement.columns, ends=("left",))
    failures, _ = check_gds(rewrite(draw("nfet_g5v0d10v5", "1:2:4:8"), tmp_path / "left.gds", edit))
    ends = [failure.message.split(" in a unit")[0] for failure in failures if failure.rule == "dummy_ends"]
    assert sorted(ends) == ["row 0 ends on the left", "row 1 ends on the left"], messages(failures)


@pytest.fixture
def two_dummies(tmp_path, magic_cache):
    tile = Tile.from_args("scct", "nfet_g5v0d10v5", "1:2", dummies=2, name="scct_two")
    gds, _ = tile.build(tmp_path, magic_cache)
    return gds, tile.placement().columns


def test_fewer_dummies_than_recorded_fails(tmp_path, two_dummies):
    gds, columns = two_dummies
    assert check_gds(gds)[0] == []
    edit = drop_end_units(columns, ends=("right",))
    failures, _ = check_gds(rewrite(gds, tmp_path / "one_short.gds", edit))
    ends = [str(failure) for failure in failures if failure.rule == "dummy_ends"]
    assert ends == ["scct_two: dummy_ends: row 0 has 1 dummy unit at its right end, and the tile records 2"], \
        messages(failures)


def test_more_dummies_than_recorded_fails(tmp_path, two_dummies):
    gds, _ = two_dummies
    failures, _ = check_gds(rewrite(gds, tmp_path / "one_over.gds", set_record("sikra_dummies=1")))
    assert [str(failure) for failure in failures] == [
        "scct_two: dummy_ends: row 0 has 2 dummy units at its left end, and the tile records 1",
        "scct_two: dummy_ends: row 0 has 2 dummy units at its right end, and the tile records 1",
    ]


@pytest.mark.parametrize("value", ["sikra_dummies=one", "sikra_dummies=", "sikra_dummies=-1", "dummies=1",
                                   "sikra_dummies=1 ", ""])
def test_garbled_dummy_record_fails(tmp_path, draw, capsys, value):
    gds = rewrite(draw("nfet_g5v0d10v5", "1:2"), tmp_path / "garbled.gds", set_record(value))
    failures, _ = check_gds(gds)
    assert [failure.rule for failure in failures] == ["dummy_ends"], messages(failures)
    assert f"the dummy record '{value}' cannot be read" in failures[0].message
    assert main(["check", str(gds)]) == 1
    assert "scct_n_1to2: dummy_ends: the dummy record" in capsys.readouterr().out


def test_missing_dummy_record_fails(tmp_path, draw):
    gds = rewrite(draw("pfet_g5v0d10v5", "1:2:4:8"), tmp_path / "unrecorded.gds", set_record(None))
    failures, _ = check_gds(gds)
    assert [failure.rule for failure in failures] == ["dummy_ends"], messages(failures)
    assert failures[0].message.startswith("the tile records no dummy count")


def test_second_dummy_record_that_disagrees_fails(tmp_path, draw):
    def edit(layout, cell):
        shape = cell.shapes(layout.find_layer(68, 20)).insert(db.Box(0, 0, 100, 100))
        shape.set_property(DUMMY_PROPERTY, "sikra_dummies=2")

    failures, _ = check_gds(rewrite(draw("nfet_g5v0d10v5", "1:2"), tmp_path / "two_records.gds", edit))
    assert [failure.rule for failure in failures] == ["dummy_ends"], messages(failures)
    assert "more than one dummy count" in failures[0].message


def test_record_reading():
    assert read_record(["sikra_dummies=1"]) == (1, None)
    assert read_record(["sikra_dummies=0", "sikra_dummies=0"]) == (0, None)
    assert read_record([])[0] is None
    assert read_record([1])[0] is None
    first = read_record(["sikra_dummies=1", "sikra_dummies=2"])
    second = read_record(["sikra_dummies=2", "sikra_dummies=1"])
    assert first[0] is None and first == second


def row(*kinds):
    return [Unit(db.DBox(index, 0, index + 1, 1), "OUT0", kind == "D") for index, kind in enumerate(kinds)]


def test_row_end_counts_at_the_record():
    assert end_failures("tile", [row("D", "A", "A", "D")], 1) == []
    assert end_failures("tile", [row("D", "D", "A", "D", "D")], 2) == []
    assert end_failures("tile", [row("A", "A")], 0) == []

    short = end_failures("tile", [row("D", "A", "D", "D")], 2)
    assert [failure.message for failure in short] == [
        "row 0 has 1 dummy unit at its left end, and the tile records 2"]
    over = end_failures("tile", [row("D", "D", "A", "D")], 1)
    assert [failure.message for failure in over] == [
        "row 0 has 2 dummy units at its left end, and the tile records 1"]
    bare = end_failures("tile", [row("D", "A", "D"), row("A", "A", "A")], 1)
    assert [failure.message for failure in bare] == [
        "row 1 ends on the left in a unit of OUT0, not a dummy",
        "row 1 ends on the right in a unit of OUT0, not a dummy"]
    unexpected = end_failures("tile", [row("D", "A", "A", "D")], 0)
    assert len(unexpected) == 2


@pytest.mark.parametrize("dev, ratio", [("nfet_g5v0d10v5", "1:2"), ("pfet_g5v0d10v5", "1:2:4:8")])
def test_ring_with_a_gap_fails(tmp_path, draw, dev, ratio):
    def edit(layout, cell):
        box = cell.dbbox()
        middle = box.center().x
        erase(layout, cell, ["tap", "li", "met1", "licon", "mcon"],
              db.DBox(middle - 0.5, box.top - 3, middle + 0.5, box.top + 1))

    failures, _ = check_gds(rewrite(draw(dev, ratio), tmp_path / "gap.gds", edit))
    assert ("guard_ring", "guard ring not closed") in rules(failures), messages(failures)


@pytest.mark.parametrize("dev, ratio", [("nfet_g5v0d10v5", "1:8"), ("pfet_g5v0d10v5", "1:1")])
def test_tile_without_ring_fails(tmp_path, draw, dev, ratio):
    def edit(layout, cell):
        layout.clear_layer(layout.find_layer(65, 44))

    failures, _ = check_gds(rewrite(draw(dev, ratio), tmp_path / "bare.gds", edit))
    assert ("guard_ring", "no guard ring") in rules(failures), messages(failures)


def test_ring_of_the_wrong_tap_type_fails(tmp_path, draw):
    def edit(layout, cell):
        psdm = layout.find_layer(94, 20)
        nsdm = layout.layer(93, 44)
        cell.shapes(nsdm).insert(cell.shapes(psdm))
        cell.shapes(psdm).clear()

    failures, _ = check_gds(rewrite(draw("nfet_g5v0d10v5", "1:2"), tmp_path / "ntap.gds", edit))
    assert any("not a p+ tap" in failure.message for failure in failures), messages(failures)


def test_ring_on_the_wrong_rail_fails(tmp_path, draw):
    def edit(layout, cell):
        label = layout.find_layer(68, 5)
        texts = [shape for shape in cell.shapes(label).each() if shape.text.string == "VSS"]
        assert len(texts) == 1
        texts[0].text = db.Text("VDD", texts[0].text.trans)

    failures, _ = check_gds(rewrite(draw("nfet_g5v0d10v5", "1:2"), tmp_path / "rail.gds", edit))
    assert any("tied to VDD, not VSS" in failure.message for failure in failures), messages(failures)


def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(SikraError, match="no GDS file"):
        check_gds(tmp_path / "none.gds")
    assert main(["check", str(tmp_path / "none.gds")]) == 2


def test_truncated_gds_fails(tmp_path, draw):
    whole = draw("nfet_g5v0d10v5", "1:2").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(SikraError):
        check_gds(cut)
    assert main(["check", str(cut)]) == 2


def test_gds_without_devices_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty_top")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(SikraError, match="no device tile"):
        check_gds(path)


def test_check_exit_status(tmp_path, draw, capsys):
    assert main(["check", str(draw("nfet_g5v0d10v5", "1:2"))]) == 0

    def edit(layout, cell):
        layout.clear_layer(layout.find_layer(65, 44))

    bare = rewrite(draw("nfet_g5v0d10v5", "1:2"), tmp_path / "bare.gds", edit)
    assert main(["check", str(bare)]) == 1
    assert "scct_n_1to2: guard_ring: no guard ring" in capsys.readouterr().out


def test_centroid_limit_edges():
    assert centroid_failures("tile", {"OUT3": CENTROID_LIMIT}) == []
    failures = centroid_failures("tile", {"OUT3": CENTROID_LIMIT + 0.001})
    assert [failure.rule for failure in failures] == ["centroid"]


def test_unequal_centroid_errors_in_both_orders():
    assert worst({"OUT2": 0.2, "OUT3": 0.7}) == ("OUT3", 0.7)
    assert worst({"OUT3": 0.7, "OUT2": 0.2}) == ("OUT3", 0.7)
    both = centroid_failures("tile", {"OUT2": 0.6, "OUT3": 0.9})
    again = centroid_failures("tile", {"OUT3": 0.9, "OUT2": 0.6})
    assert [str(failure) for failure in both] == [str(failure) for failure in again]
