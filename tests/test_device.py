import pytest

from sikra import SikraError
from sikra.cli import main
from sikra.kit import device, pdk_root
from sikra.magic import unit_device

NMOS = "nfet_g5v0d10v5"


def untouched(folder):
    return not folder.exists() or not any(folder.iterdir())


def gds_files(folder):
    return sorted(folder.rglob("*.gds"))


def test_unknown_device():
    with pytest.raises(SikraError, match="unknown device 'nfet_nokit': this compiler draws nfet_g5v0d10v5, "
                                         "pfet_g5v0d10v5"):
        device("nfet_nokit")


def test_unknown_device_magic(tmp_path):
    with pytest.raises(SikraError, match="unknown device 'nfet_nokit'"):
        unit_device("nfet_nokit", 4, 1, 2, tmp_path)
    assert untouched(tmp_path)


def test_unknown_device_cli(tmp_path, capsys):
    out = tmp_path / "out"
    args = ["prim", "mirror", "--style", "scct", "--dev", "nfet_nokit", "--ratio", "1:2",
            "--out", str(out), "--cache", str(tmp_path / "cache")]
    assert main(args) == 2
    assert capsys.readouterr().err.startswith("sikra: error: unknown device 'nfet_nokit'")
    assert untouched(out)


def test_pdk_root_unset(kit, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SikraError, match="PDK_ROOT is not set"):
        pdk_root()
    with pytest.raises(SikraError, match="PDK_ROOT is not set"):
        unit_device(NMOS, 4, 1, 2, tmp_path)
    assert gds_files(tmp_path) == []


def test_pdk_root_empty(kit, monkeypatch, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(SikraError, match="PDK_ROOT=.* holds no sky130A folder"):
        unit_device(NMOS, 4, 1, 2, tmp_path / "cache")
    assert gds_files(tmp_path) == []


def test_magic_missing(monkeypatch, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    cache = tmp_path / "cache"
    with pytest.raises(SikraError, match="magic is not on PATH"):
        unit_device(NMOS, 4, 1, 2, cache)
    assert gds_files(cache) == []


def test_cached_device_checks_kit(magic_cache, monkeypatch, tmp_path):
    unit_device(NMOS, 1, 2, 1, magic_cache)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SikraError, match="sky130A"):
        unit_device(NMOS, 1, 2, 1, magic_cache)


def test_magic_error_stops_build(kit, tmp_path, monkeypatch):
    import sikra.magic as magic

    def broken(*args):
        return "sky130::no_such_generator\nquit -noprompt\n"

    monkeypatch.setattr(magic, "draw_script", broken)
    with pytest.raises(SikraError, match="no_such_generator"):
        unit_device(NMOS, 1, 2, 1, tmp_path)
    assert gds_files(tmp_path) == []


@pytest.mark.parametrize("script, message", [
    ("puts stdout finished\n", None),
    ("puts stdout started\nsky130::no_such_generator\nputs stdout finished\n", "no_such_generator"),
])
def test_magic_exits_at_the_end_of_a_script_without_quit(kit, tmp_path, script, message):
    import sikra.magic as magic

    path = tmp_path / "open.tcl"
    path.write_text(script)
    if message is None:
        assert "finished" in magic.run(path, tmp_path)
    else:
        with pytest.raises(SikraError, match=message):
            magic.run(path, tmp_path)


def test_gate_contacts_below_name_their_own_cell():
    from sikra.magic import device_key, draw_script
    assert device_key(NMOS, 1, 2, 2) == "nfet_g5v0d10v5_w1_l2_nf2"
    assert device_key(NMOS, 1, 2, 2, "bottom") == "nfet_g5v0d10v5_w1_l2_nf2_cb"
    script = draw_script(NMOS, 1, 2, 2, "cell", "cell.gds", "bottom")
    assert "dict set p topc 0" in script and "dict set p botc 1" in script
    with pytest.raises(SikraError, match="top or the bottom, not 'left'"):
        device_key(NMOS, 1, 2, 2, "left")
