import re

import klayout.db as db
import pytest
from gdsedit import messages, rewrite

import sikra.tile_compact as compact
from sikra import SikraError
from sikra.cli import main
from sikra.kit import LAYERS
from sikra.placement import BIAS
from sikra.tile import Tile
from sikra.rulecheck import CENTROID_LIMIT, Finger, check_gds, diffusion_end_failures, is_lower_pair

NMOS, PMOS = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
MODELS = {NMOS: "sky130_fd_pr__nfet_g5v0d10v5", PMOS: "sky130_fd_pr__pfet_g5v0d10v5"}
RAILS = {NMOS: "VSS", PMOS: "VDD"}


def cards(text, name):
    body = re.search(rf"^\.subckt {name} .*?\n(.*?)^\.ends {name}$", text, re.M | re.S).group(1)
    return [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("dev", [NMOS, PMOS])
@pytest.mark.parametrize("bits", [3, 4, 5])
def test_netlist_counts(dev, bits):
    ratio = ":".join(str(2 ** index) for index in range(bits))
    tile = Tile.from_args("scct", dev, ratio, joined=True)
    text = tile.netlist()
    letter = "n" if dev == NMOS else "p"
    assert tile.name == f"scct_{letter}dac{'' if bits == 4 else bits}_compact"
    rail = RAILS[dev]
    ports = ["REF", *[f"G{index}" for index in range(bits)], "OUT", rail]
    assert f".subckt {tile.name} {' '.join(ports)}" in text
    lines = cards(text, tile.name)
    units = [line for line in lines if line[-1] == f"scct_{letter}_unit"]
    dummies = [line for line in lines if line[5] == MODELS[dev]]
    assert len(lines) == len(units) + len(dummies)
    assert len(units) == 2 ** bits
    assert [line[1:3] for line in units].count(["REF", "REF"]) == 1
    for index in range(bits):
        assert sum(1 for line in units if line[1:3] == ["OUT", f"G{index}"]) == 2 ** index

    # a dummy finger at both ends of each of the three diffusions of each row, every one an off device
    assert len(dummies) == 12
    assert all(line[2:5] == [rail] * 3 for line in dummies)
    assert sorted(line[1] for line in dummies) == ["OUT"] * 10 + ["REF"] * 2
    finger = tile.unit.upper
    assert all(line[6:] == [f"w={finger.finger:g}", f"l={finger.l:g}"] for line in dummies)
    assert not re.search(r"(^|\s)m\s*=", text, re.I | re.M)


@pytest.mark.parametrize("args, message", [
    (["--ratio", "1:8", "--join-outputs"], "no binary DAC ratio"),
    (["--ratio", "1:2:4:8", "--join-outputs", "--dummies", "2"], "one dummy finger at each diffusion end"),
])
def test_refused_calls(tmp_path, capsys, args, message):
    assert main(["prim", "mirror", "--style", "scct", "--dev", NMOS, *args, "--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert not any(tmp_path.rglob("*.gds"))


def test_rows_other_than_two_are_refused():
    with pytest.raises(SikraError, match="two rows, not 1"):
        Tile.from_args("scct", NMOS, "1:2:4:8", rows=1, joined=True)


def test_separate_outputs_keep_the_old_form():
    tile = Tile.from_args("scct", NMOS, "1:2:4:8")
    assert tile.name == "scct_ndac"
    assert "OUT3" in tile.netlist() and not tile.dummy_cards(tile.placement(), tile.nets())


# generator geometry: finger pitch, the column at a diffusion's end, and how far a device's outline reaches past
# its diffusion below the gate contacts and on the far side of them
PITCH = 1.29
END_COLUMN = 0.29
OUTLINE = 0.185
CONTACTS = 0.46
GAP = 0.94
ROWS_APART = 0.3
CONNECTORS = 0.6 + 5 * 0.5 + 0.13
RING = {NMOS: 0.5 + 0.41 + 0.2, PMOS: 0.5 + 0.41 + 0.43}
WIDTHS = {NMOS: (4, 1), PMOS: (8, 4)}


@pytest.mark.parametrize("dev", [NMOS, PMOS])
def test_area_against_the_pitch(draw, dev):
    tile = Tile.from_args("scct", dev, "1:2:4:8", joined=True)
    fingers = tile.unit.upper.nf
    # eight units and six dummy fingers in three diffusions to a row, 0.3 um apart
    width = (8 * fingers + 6) * PITCH + 3 * END_COLUMN + 2 * 0.3 + 2 * OUTLINE + CONNECTORS + 2 * RING[dev]
    upper, lower = WIDTHS[dev]
    row = CONTACTS + lower + GAP + upper + CONTACTS
    height = 2 * row + ROWS_APART + 2 * RING[dev]
    layout = db.Layout()
    layout.read(str(draw(dev, "1:2:4:8", True)))
    box = layout.top_cell().dbbox()
    assert box.width() * box.height() == pytest.approx(width * height, rel=0.05)
    assert box.width() * box.height() < (600 if dev == NMOS else 1800)


def built_with(tmp_path, magic_cache, name, placement_edit):
    class Edited(Tile):
        def placement(self):
            placement = super().placement()
            placement_edit(placement)
            return placement

    gds, _ = Edited.from_args("scct", NMOS, "1:2:4:8", name=name, joined=True).build(tmp_path, magic_cache)
    return gds


def test_eight_lsb_units_in_one_half_fail(tmp_path, magic_cache):
    def edit(placement):
        # the left half holds the 8LSB branch alone; the bias unit and the rest move to the right half
        placement.rows[:] = [[3, 3, 3, 3, BIAS, 2, 1, 2], [3, 3, 3, 3, 0, 2, 1, 2]]

    failures, worst = check_gds(built_with(tmp_path, magic_cache, "scct_lsb8_one_half", edit))
    found = {failure.message.split(" has")[0] for failure in failures}
    assert {"G3", "G3 lower"} <= found, messages(failures)
    assert {failure.rule for failure in failures} == {"centroid"}
    assert worst["scct_lsb8_one_half"][1] > CENTROID_LIMIT


def device_instances(layout, cell):
    return sorted(cell.each_inst(), key=lambda inst: (inst.dbbox().bottom, inst.dbbox().left))


def columns_of(layout, inst):
    index = layout.find_layer(*LAYERS["met1"])
    diff = layout.find_layer(*LAYERS["diff"])
    device = layout.cell(inst.cell_index)
    area = db.Region(device.shapes(diff)).bbox()
    boxes = [shape.bbox() for shape in device.shapes(index).each()
             if shape.bbox().top > area.bottom and shape.bbox().bottom < area.top]
    return sorted(boxes, key=lambda box: box.left), area


def lower_left_upper(layout, cell):
    """The first diffusion of row 0's upper row: the lowest upper device, leftmost."""
    uppers = [inst for inst in cell.each_inst() if "_cb" not in layout.cell(inst.cell_index).name]
    return min(uppers, key=lambda inst: (inst.dbbox().bottom, inst.dbbox().left))


def test_end_dummy_finger_deleted_fails(tmp_path, draw):
    def edit(layout, cell):
        inst = lower_left_upper(layout, cell)
        device = layout.cell(inst.cell_index)
        columns, area = columns_of(layout, inst)
        # everything of the device left of its first drain column goes, and the diffusion starts there
        cut = columns[1].center().x - 145
        keep = db.Box(cut, area.bottom - 10000, area.right + 10000, area.top + 10000)
        for index in layout.layer_indexes():
            shapes = device.shapes(index)
            kept = db.Region(shapes) & db.Region(keep)
            shapes.clear()
            shapes.insert(kept)

    failures, _ = check_gds(rewrite(draw(NMOS, "1:2:4:8", True), tmp_path / "no_dummy.gds", edit))
    ends = [failure for failure in failures if failure.rule == "dummy_ends"]
    assert ends and all("ends on the left in a finger of G" in failure.message for failure in ends), \
        messages(failures)


def test_dummy_with_a_floating_outer_column_fails(tmp_path, draw):
    def edit(layout, cell):
        inst = lower_left_upper(layout, cell)
        columns, _ = columns_of(layout, inst)
        outer = columns[0].transformed(inst.trans)
        via1 = layout.find_layer(*LAYERS["via1"])
        found = [shape for shape in cell.shapes(via1).each() if shape.bbox().inside(outer.enlarged(200, 200))]
        assert found
        for shape in found:
            cell.shapes(via1).erase(shape)

    failures, _ = check_gds(rewrite(draw(NMOS, "1:2:4:8", True), tmp_path / "floating.gds", edit))
    assert any("has its outer column on" in failure.message and "so it is not off" in failure.message
               for failure in failures), messages(failures)


def test_truncated_and_garbled_gds_fail(tmp_path, draw):
    whole = draw(PMOS, "1:2:4:8", True).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 3])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes((byte * 7 + 3) % 256 for byte in whole[:4000]))
    for path in (cut, garbled):
        with pytest.raises(SikraError):
            check_gds(path)
        assert main(["check", str(path)]) == 2


def finger(gate, left, right, x=0.0):
    return Finger(x, 0.0, gate, left, right, 0)


def test_a_lower_pair_is_told_by_the_rail_beside_every_finger():
    rails = {"VSS"}
    assert is_lower_pair([finger("G1", "X1", "VSS"), finger("G3", "VSS", "X2")], rails)
    # a row drawn as one diffusion whose breaks are two rail-gated fingers about a rail column
    joined = [finger("G2", "OUT", "X0"), finger("G2", "X0", "OUT"), finger("VSS", "OUT", "VSS"),
              finger("VSS", "VSS", "REF"), finger("REF", "REF", "X3"), finger("REF", "X3", "REF")]
    assert not is_lower_pair(joined, rails)


def test_both_ends_of_a_diffusion_are_judged():
    rails = {"VSS"}
    good = [finger("VSS", "VSS", "OUT"), finger("G1", "OUT", "X1"), finger("G1", "X1", "OUT"),
            finger("VSS", "OUT", "VSS")]
    assert diffusion_end_failures("t", good, rails) == []
    for bad, side in ((good[1:], "left"), (good[:-1], "right")):
        failures = diffusion_end_failures("t", bad, rails)
        assert len(failures) == 1 and f"ends on the {side} in a finger of G1" in failures[0].message
    floating = [finger("VSS", "$7", "OUT"), *good[1:]]
    failures = diffusion_end_failures("t", floating, rails)
    assert len(failures) == 1 and "outer column on $7" in failures[0].message
    floating = [*good[:-1], finger("VSS", "OUT", "$7")]
    assert "outer column on $7" in diffusion_end_failures("t", floating, rails)[0].message


def test_pairs_keep_mirror_images():
    wanted = [4.015, 10.76, 20.675, 25.845]
    middle = 14.925
    width = 4.87
    centres = compact.pair_centres(wanted, width, 30.22, middle)
    mirrored = compact.pair_centres([2 * middle - value for value in wanted[::-1]], width, 30.22, middle)
    assert mirrored == pytest.approx([2 * middle - value for value in centres[::-1]], abs=1e-9)
    assert all(second - first >= width + compact.PAIR_GAP - 1e-9 for first, second in zip(centres, centres[1:]))
    # too little room for the wide spacing: the least diffusion spacing instead
    tight = compact.pair_centres(wanted, width, 22.0, middle)
    assert tight[3] - tight[2] == pytest.approx(width + compact.DIFF_GAP, abs=0.006)
