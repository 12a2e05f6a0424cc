import pytest

from sikra.cli import main


@pytest.mark.parametrize("args, message", [
    (["prim", "mirror", "--style", "scct", "--dev", "nfet_g5v0d10v5", "--ratio", "1:2", "--dummies", "2"],
     "--dummies bear only on the layout"),
    (["prim", "mirror", "--style", "scct", "--dev", "pfet_g5v0d10v5", "--ratio", "1:2:4:8", "--dummies", "0"],
     "--dummies bear only on the layout"),
])
def test_layout_options_are_refused_without_a_layout(tmp_path, capsys, args, message):
    out = tmp_path / "out"
    assert main([*args, "--netlist-only", "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_build_tiles_writes_the_netlists_only(tmp_path, capsys):
    assert main(["build", "tiles", "--netlist-only", "--out", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.rglob("*") if path.is_file())
    assert "scct_ndac.spice" in written and "scct_p_1to8.spice" in written
    assert not any(name.endswith(".gds") for name in written)
    assert len(written) == len(capsys.readouterr().out.split())
