import shutil
from collections import Counter

import klayout.db as db
import pytest
from gdsedit import read

from sikra import SikraError
from sikra.cli import main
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
