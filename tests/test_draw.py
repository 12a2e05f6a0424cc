import shutil
from collections import Counter

import klayout.db as db
import pytest
from gdsedit import read

from sikra import SikraError
from sikra.cli import main
from sikra.kit import LAYERS
from sikra.cell_layout import build_cell
from sikra.prims.cells import shifter
from sikra.ring import ring_gds

TILES = [
    ("nfet_g5v0d10v5", "1:2", "scct_n_1to2", "VSS"),
    ("pfet_g5v0d10v5", "1:8", "scct_p_1to8", "VDD"),
]


def shapes(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    assert index is not None, f"no shapes on {number}/{datatype}"
    return layout.top_cell().begin_shapes_rec(index)


def region(layout, number, datatype):
    return db.Region(shapes(layout, number, datatype))


@pytest.mark.parametrize("dev, ratio, name, rail", TILES)
def test_tile_cell_and_labels(draw, dev, ratio, name, rail):
    layout = read(draw(dev, ratio))
    assert [cell.name for cell in layout.top_cells()] == [name]
    labels = [item.shape().text.string for item in shapes(layout, 68, 5).each() if item.shape().is_text()]
    assert Counter(labels) == {"REF": 1, "OUT0": 1, "OUT1": 1, rail: 1}


@pytest.mark.parametrize("dev, ratio, name, rail", TILES)
def test_tap_ring_encloses_diffusion(draw, dev, ratio, name, rail):
    layout = read(draw(dev, ratio))
    tap = list(region(layout, 65, 44).merged().each())
    assert sum(polygon.holes() for polygon in tap) == 1
    ring = next(polygon for polygon in tap if polygon.holes())
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    diffusion = region(layout, 65, 20)
    assert not diffusion.is_empty()
    assert (diffusion - hole).is_empty()


def test_nwell_covers_ring(draw):
    layout = read(draw("pfet_g5v0d10v5", "1:8"))
    assert (region(layout, 65, 44) - region(layout, 64, 20)).is_empty()


def test_ring_missing_file(tmp_path):
    with pytest.raises(SikraError, match="cannot read .* as GDS"):
        ring_gds(tmp_path / "missing.gds", "pwell")


def test_ring_truncated_file(draw, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(draw("nfet_g5v0d10v5", "1:2").read_bytes()[:100])
    with pytest.raises(SikraError, match="cannot read .* as GDS"):
        ring_gds(truncated, "pwell")


def test_ring_unknown_kind(draw, tmp_path):
    copy = tmp_path / "tile.gds"
    shutil.copy(draw("nfet_g5v0d10v5", "1:2"), copy)
    before = copy.read_bytes()
    with pytest.raises(SikraError, match="unknown ring kind 'deepnwell'"):
        ring_gds(copy, "deepnwell")
    assert copy.read_bytes() == before


def copied(draw, dev, ratio, folder):
    copy = folder / "tile.gds"
    shutil.copy(draw(dev, ratio), copy)
    return copy


def ring_count(gds):
    layout = read(gds)
    return sum(polygon.holes() for polygon in region(layout, 65, 44).merged().each())


def test_ring_writes_beside_the_input_by_default(draw, tmp_path, capsys):
    gds = copied(draw, "nfet_g5v0d10v5", "1:2", tmp_path)
    before = gds.read_bytes()
    assert main(["prim", "ring", "--around", str(gds), "--kind", "pwell"]) == 0
    out = tmp_path / "tile_ring.gds"
    assert capsys.readouterr().out.startswith(f"{out}: ring outer box")
    assert gds.read_bytes() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tile.gds", "tile_ring.gds"]
    assert (ring_count(gds), ring_count(out)) == (1, 2)


def test_ring_function_writes_beside_the_input_by_default(draw, tmp_path):
    gds = copied(draw, "pfet_g5v0d10v5", "1:8", tmp_path)
    before = gds.read_bytes()
    ring_gds(gds, "nwell")
    assert gds.read_bytes() == before
    assert ring_count(tmp_path / "tile_ring.gds") == 2


def test_ring_to_a_named_output(draw, tmp_path, capsys):
    gds = copied(draw, "nfet_g5v0d10v5", "1:2", tmp_path)
    out = tmp_path / "rings" / "outer.gds"
    assert main(["prim", "ring", "--around", str(gds), "--kind", "pwell", "--out", str(out)]) == 0
    assert capsys.readouterr().out.startswith(f"{out}: ring outer box")
    assert ring_count(out) == 2 and ring_count(gds) == 1


def test_ring_in_place(draw, tmp_path, capsys):
    gds = copied(draw, "nfet_g5v0d10v5", "1:2", tmp_path)
    assert main(["prim", "ring", "--around", str(gds), "--kind", "pwell", "--in-place"]) == 0
    assert capsys.readouterr().out.startswith(f"{gds}: ring outer box")
    assert [path.name for path in tmp_path.iterdir()] == ["tile.gds"]
    assert ring_count(gds) == 2


@pytest.mark.parametrize("extra, message", [
    (["--in-place", "--out", "other.gds"], "--in-place and --out exclude each other"),
    (["--out", "{gds}"], "is the input itself: use --in-place"),
    (["--out", "{folder}/./tile.gds"], "is the input itself: use --in-place"),
])
def test_ring_refuses_to_rewrite_the_input_unasked(draw, tmp_path, capsys, extra, message):
    gds = copied(draw, "nfet_g5v0d10v5", "1:2", tmp_path)
    before = gds.read_bytes()
    extra = [item.format(gds=gds, folder=tmp_path) for item in extra]
    assert main(["prim", "ring", "--around", str(gds), "--kind", "pwell", *extra]) == 2
    assert message in capsys.readouterr().err
    assert gds.read_bytes() == before
    assert [path.name for path in tmp_path.iterdir()] == ["tile.gds"]


def test_ring_function_refuses_the_input_as_output(draw, tmp_path):
    gds = copied(draw, "nfet_g5v0d10v5", "1:2", tmp_path)
    with pytest.raises(SikraError, match="is the input itself"):
        ring_gds(gds, "pwell", gds)
    with pytest.raises(SikraError, match="either to an output file or in place"):
        ring_gds(gds, "pwell", tmp_path / "other.gds", in_place=True)


@pytest.mark.parametrize("dev, ratio, kind, found, suited", [
    ("nfet_g5v0d10v5", "1:2", "nwell", "NMOS", "pwell"),
    ("pfet_g5v0d10v5", "1:8", "pwell", "PMOS", "nwell"),
])
def test_ring_kind_must_suit_the_devices(draw, tmp_path, capsys, dev, ratio, kind, found, suited):
    gds = copied(draw, dev, ratio, tmp_path)
    old_output = tmp_path / "tile_ring.gds"
    old_output.write_bytes(b"an earlier ring")
    before = gds.read_bytes()
    assert main(["prim", "ring", "--around", str(gds), "--kind", kind]) == 2
    message = capsys.readouterr().err
    assert f"a ring of kind {kind} cannot go around the top cell" in message
    assert f"which holds {found} devices" in message and f"take the {suited} kind" in message
    assert gds.read_bytes() == before
    assert old_output.read_bytes() == b"an earlier ring"


def synthetic(path, nmos=0, pmos=0, tap=False, apart=False):
    """A top cell of bare boxes: NMOS gates outside any n-well, PMOS gates inside one."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def box(name, left, bottom, right, top_edge):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top_edge))

    for index in range(nmos + pmos):
        x = 4.0 * index
        box("diff", x, 0, x + 2, 1)
        if apart:
            box("poly", x, 2, x + 2, 3)
        else:
            box("poly", x + 0.75, -0.5, x + 1.25, 1.5)
        if index >= nmos:
            box("nwell", x - 1, -1, x + 3, 2)
    if tap:
        box("tap", -2, -2, -1, 3)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("nmos, pmos", [(2, 1), (1, 2)])
@pytest.mark.parametrize("kind", ["pwell", "nwell"])
def test_ring_refuses_a_cell_of_both_types(tmp_path, nmos, pmos, kind):
    gds = synthetic(tmp_path / "mixed.gds", nmos=nmos, pmos=pmos)
    before = gds.read_bytes()
    with pytest.raises(SikraError, match=f"holds both NMOS and PMOS devices \\({nmos} gates? and {pmos} gates?\\): "
                                         f"a ring of kind {kind} suits one type only"):
        ring_gds(gds, kind)
    assert gds.read_bytes() == before
    assert not (tmp_path / "mixed_ring.gds").exists()


@pytest.mark.parametrize("kind", ["pwell", "nwell"])
def test_ring_refuses_the_drawn_level_shifter(magic_cache, tmp_path, kind):
    gds, _ = build_cell(shifter(), tmp_path / "out", magic_cache)
    with pytest.raises(SikraError, match="holds both NMOS and PMOS devices"):
        ring_gds(gds, kind, tmp_path / "ring.gds")
    assert not (tmp_path / "ring.gds").exists()


@pytest.mark.parametrize("shapes", [{"tap": True}, {"nmos": 1, "apart": True}, {"pmos": 1, "apart": True}],
                         ids=["tap only", "nmos diffusion without poly", "pmos diffusion without poly"])
@pytest.mark.parametrize("kind", ["pwell", "nwell"])
def test_ring_refuses_a_cell_without_devices(tmp_path, shapes, kind):
    gds = synthetic(tmp_path / "bare.gds", **shapes)
    with pytest.raises(SikraError, match=f"holds no devices .*the {kind} ring cannot be checked"):
        ring_gds(gds, kind)
    assert [path.name for path in tmp_path.iterdir()] == ["bare.gds"]


@pytest.mark.parametrize("nmos, pmos, kind", [(1, 0, "pwell"), (0, 1, "nwell"), (3, 0, "pwell"), (0, 3, "nwell")])
def test_ring_accepts_the_suited_kind(tmp_path, nmos, pmos, kind):
    gds = synthetic(tmp_path / "one.gds", nmos=nmos, pmos=pmos)
    ring_gds(gds, kind)
    assert ring_count(tmp_path / "one_ring.gds") == 1


@pytest.mark.parametrize("nmos, pmos, kind, found", [(1, 0, "nwell", "NMOS devices \\(1 gate\\)"),
                                                     (0, 2, "pwell", "PMOS devices \\(2 gates\\)")])
def test_ring_refuses_the_other_kind_of_a_bare_device(tmp_path, nmos, pmos, kind, found):
    gds = synthetic(tmp_path / "one.gds", nmos=nmos, pmos=pmos)
    with pytest.raises(SikraError, match=f"which holds {found}"):
        ring_gds(gds, kind)
    assert not (tmp_path / "one_ring.gds").exists()
