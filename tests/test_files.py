import errno
import os
import shutil
from pathlib import Path

import pytest

import sikra.files
from sikra import SikraError
from sikra.cli import main
from sikra.files import write_together
from sikra.netlist import check_cell_name

N = "nfet_g5v0d10v5"


def snapshot(folder):
    """Every file under folder with its bytes, and every folder, so a test sees any change at all."""
    folder = Path(folder)
    if not folder.exists():
        return None
    found = {}
    for path in sorted(folder.rglob("*")):
        found[str(path.relative_to(folder))] = path.read_bytes() if path.is_file() else "folder"
    return found


def failing_writes(monkeypatch, suffix, code):
    """Writes to any file whose name ends in suffix fail with the given errno, after the file is opened."""
    real_open = open

    class Failing:
        def __init__(self, handle):
            self.handle = handle

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            self.handle.close()

        def write(self, data):
            raise OSError(code, os.strerror(code))

        def fileno(self):
            raise OSError(code, os.strerror(code))

    def fake_open(path, *args, **kwargs):
        handle = real_open(path, *args, **kwargs)
        return Failing(handle) if str(path).endswith(suffix) else handle

    monkeypatch.setattr(sikra.files, "open", fake_open, raising=False)


def mirror_args(out, cache, *extra):
    return ["prim", "mirror", "--style", "scct", "--dev", N, "--ratio", "1:2",
            "--out", str(out), "--cache", str(cache), *extra]


def error_line(capsys):
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("sikra: error: "), err
    return err[0]


# write_together

def test_writes_text_and_callables_and_makes_folders(tmp_path):
    gds = tmp_path / "out" / "gds" / "a.gds"
    spice = tmp_path / "out" / "netlist" / "a.spice"
    raw = tmp_path / "out" / "raw.bin"
    paths = write_together({gds: lambda path: Path(path).write_bytes(b"GDS"), spice: "* a\n", raw: b"\x00\x01"})
    assert paths == [gds, spice, raw]
    assert (gds.read_bytes(), spice.read_text(), raw.read_bytes()) == (b"GDS", "* a\n", b"\x00\x01")
    assert sorted(path.name for path in (tmp_path / "out").rglob("*")) == [
        "a.gds", "a.spice", "gds", "netlist", "raw.bin"]


def test_writer_sees_a_name_ending_in_the_final_name(tmp_path):
    given = []
    write_together({tmp_path / "tile.gds": lambda path: (given.append(Path(path)), Path(path).write_text("x"))})
    assert given[0].parent == tmp_path
    assert given[0].name.endswith(".tile.gds") and given[0].name.startswith(".")
    assert not given[0].exists()


def test_replaces_old_files(tmp_path):
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    first.write_text("old a")
    second.write_text("old b")
    write_together({first: "new a", second: "new b"})
    assert (first.read_text(), second.read_text()) == ("new a", "new b")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a.txt", "b.txt"]


def test_new_file_takes_the_usual_mode(tmp_path):
    plain = tmp_path / "plain.txt"
    plain.write_text("x")
    written, = write_together({tmp_path / "set.txt": "x"})
    assert written.stat().st_mode == plain.stat().st_mode


def old_pair(tmp_path):
    out = tmp_path / "out"
    (out / "gds").mkdir(parents=True)
    (out / "netlist").mkdir()
    (out / "gds" / "a.gds").write_bytes(b"old gds")
    (out / "netlist" / "a.spice").write_text("* old netlist\n")
    return out


def test_file_standing_for_the_second_folder_keeps_the_old_pair(tmp_path):
    out = old_pair(tmp_path)
    shutil.rmtree(out / "netlist")
    (out / "netlist").write_text("a file where the folder should be")
    before = snapshot(out)
    with pytest.raises(SikraError, match=f"cannot make folder {out / 'netlist'}: a file stands there"):
        write_together({out / "gds" / "a.gds": lambda path: Path(path).write_bytes(b"new gds"),
                        out / "netlist" / "a.spice": "* new\n"})
    assert snapshot(out) == before


def test_file_standing_for_a_parent_folder_is_named(tmp_path):
    (tmp_path / "block").write_text("x")
    with pytest.raises(SikraError, match=f"{tmp_path / 'block'} is a file, where a folder should be"):
        write_together({tmp_path / "block" / "deeper" / "a.txt": "x"})
    assert (tmp_path / "block").read_text() == "x"


@pytest.mark.parametrize("failing", [0, 1], ids=["first", "second"])
def test_folder_standing_for_a_file_keeps_every_old_file(tmp_path, failing):
    out = old_pair(tmp_path)
    targets = [out / "gds" / "a.gds", out / "netlist" / "a.spice"]
    targets[failing].unlink()
    targets[failing].mkdir()
    (targets[failing] / "inside").write_text("kept")
    before = snapshot(out)
    with pytest.raises(SikraError, match=f"cannot write {targets[failing]}: a folder stands where the file"):
        write_together({targets[0]: lambda path: Path(path).write_bytes(b"new gds"), targets[1]: "* new\n"})
    assert snapshot(out) == before


@pytest.mark.parametrize("code, words", [
    (errno.ENOSPC, "disk full"),
    (errno.EACCES, "permission denied"),
    (errno.EROFS, "read-only file system"),
    (errno.EIO, os.strerror(errno.EIO)),
])
@pytest.mark.parametrize("failing", [0, 1], ids=["first", "second"])
def test_failing_writer_keeps_every_old_file(tmp_path, code, words, failing):
    out = old_pair(tmp_path)
    targets = [out / "gds" / "a.gds", out / "netlist" / "a.spice"]

    def writer(index):
        def write(path):
            if index == failing:
                raise OSError(code, os.strerror(code), str(path))
            Path(path).write_bytes(b"new")
        return write

    before = snapshot(out)
    with pytest.raises(SikraError, match=f"cannot write {targets[failing]}: {words}"):
        write_together({target: writer(index) for index, target in enumerate(targets)})
    assert snapshot(out) == before


def test_disk_full_on_the_netlist_after_the_gds_keeps_the_old_pair(tmp_path, monkeypatch):
    out = old_pair(tmp_path)
    written = []

    def gds_writer(path):
        Path(path).write_bytes(b"new gds")
        written.append(Path(path))

    failing_writes(monkeypatch, ".a.spice", errno.ENOSPC)
    before = snapshot(out)
    with pytest.raises(SikraError, match=f"cannot write {out / 'netlist' / 'a.spice'}: disk full"):
        write_together({out / "gds" / "a.gds": gds_writer, out / "netlist" / "a.spice": "* new\n"})
    assert written and not written[0].exists()
    assert snapshot(out) == before


def test_klayout_style_failure_is_reported(tmp_path):
    def writer(path):
        raise RuntimeError(f"Unable to open file: {path} (errno=28) in Layout.write")

    with pytest.raises(SikraError, match=r"cannot write .*a.gds: Unable to open file"):
        write_together({tmp_path / "a.gds": writer})
    assert snapshot(tmp_path) == {}


def test_writer_that_writes_nothing_fails(tmp_path):
    (tmp_path / "a.gds").write_bytes(b"old")
    with pytest.raises(SikraError, match="its writer left the file empty"):
        write_together({tmp_path / "a.gds": lambda path: None})
    assert snapshot(tmp_path) == {"a.gds": b"old"}


def test_other_errors_pass_through_and_clean_up(tmp_path):
    def writer(path):
        raise ValueError("a bug in the writer")

    with pytest.raises(ValueError, match="a bug in the writer"):
        write_together({tmp_path / "first.txt": "x", tmp_path / "a.gds": writer})
    assert snapshot(tmp_path) == {}


def test_folders_made_for_a_failed_set_are_removed(tmp_path):
    (tmp_path / "netlist").write_text("x")
    with pytest.raises(SikraError, match="a file stands there"):
        write_together({tmp_path / "new" / "gds" / "a.gds": "x", tmp_path / "netlist" / "a.spice": "y"})
    assert snapshot(tmp_path) == {"netlist": b"x"}


@pytest.mark.parametrize("failing", ["a.gds", "a.spice"])
@pytest.mark.parametrize("had_old", [True, False], ids=["old pair", "no old pair"])
def test_failed_move_puts_the_old_files_back(tmp_path, monkeypatch, failing, had_old):
    out = old_pair(tmp_path)
    if not had_old:
        shutil.rmtree(out / "gds")
        shutil.rmtree(out / "netlist")
    real_replace = os.replace

    def replace(source, target):
        if Path(target).name == failing:
            raise OSError(errno.EBUSY, os.strerror(errno.EBUSY))
        return real_replace(source, target)

    monkeypatch.setattr(os, "replace", replace)
    before = snapshot(out)
    with pytest.raises(SikraError, match=f"cannot move the new .*{failing} in place"):
        write_together({out / "gds" / "a.gds": b"new gds", out / "netlist" / "a.spice": "* new\n"})
    assert snapshot(out) == before


def test_one_path_named_twice_is_refused(tmp_path):
    with pytest.raises(SikraError, match="named twice"):
        write_together({tmp_path / "a.txt": "x", tmp_path / "sub" / ".." / "a.txt": "y"})
    assert snapshot(tmp_path) == {}


# cell names

@pytest.mark.parametrize("name, problem", [
    ("", "the cell name is empty"),
    ("a/b", "holds a path separator"),
    ("a\\b", "holds a path separator"),
    ("..", "holds '..'"),
    ("tile..x", "holds '..'"),
    ("a b", "holds ' ', which a GDS cell name"),
    ("tile.gds", "holds '.', which"),
    ("a;b*c", "holds '*', ';', which"),
    ("tile-1", "holds '-'"),
    ("t\u00e9", "holds '\u00e9'"),
    ("1to8", "starts with '1'"),
    ("_tile", "starts with '_'"),
])
def test_bad_cell_name(name, problem):
    with pytest.raises(SikraError, match=problem.replace("*", r"\*")):
        check_cell_name(name)


def test_plain_cell_names_pass():
    for name in ("a", "scct_n_1to8", "Tile_2"):
        assert check_cell_name(name) == name


@pytest.mark.parametrize("name, problem", [
    ("", "the cell name is empty"),
    ("../escape", "'../escape' holds a path separator"),
    ("sub\\tile", "holds a path separator"),
    ("..", "'..' holds '..'"),
    ("my tile", "'my tile' holds ' '"),
    ("scct_N_UNIT", "the name of the tile's unit subcircuit"),
])
@pytest.mark.parametrize("extra", [[], ["--netlist-only"]], ids=["build", "netlist"])
def test_bad_mirror_name_writes_nothing(tmp_path, capsys, name, problem, extra):
    out, cache = tmp_path / "out", tmp_path / "cache"
    assert main(mirror_args(out, cache, f"--name={name}", *extra)) == 2
    assert problem in error_line(capsys)
    assert snapshot(out) is None and snapshot(cache) is None
    assert snapshot(tmp_path.parent / "escape") is None


def test_mirror_name_names_cell_and_files(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(mirror_args(out, tmp_path / "cache", "--name", "my_mirror", "--netlist-only")) == 0
    text = (out / "netlist" / "my_mirror.spice").read_text()
    assert ".subckt my_mirror REF OUT0 OUT1 VSS" in text


@pytest.mark.parametrize("name", [f"{N}_w4_l1_nf2", f"{N}_w1_l2_nf1".upper()])
def test_mirror_name_of_a_device_cell_is_refused(tmp_path, capsys, magic_cache, name):
    out = tmp_path / "out"
    assert main(mirror_args(out, magic_cache, "--name", name)) == 2
    assert f"the tile's device cell {name.lower()} has this name" in error_line(capsys)
    assert snapshot(out) is None


# commands on folders that cannot be written

def test_mirror_netlist_under_a_file(tmp_path, capsys):
    (tmp_path / "out").write_text("x")
    assert main(mirror_args(tmp_path / "out", tmp_path / "cache", "--netlist-only")) == 2
    assert f"cannot make folder {tmp_path / 'out' / 'netlist'}: {tmp_path / 'out'} is a file" in error_line(capsys)
    assert (tmp_path / "out").read_text() == "x"


def test_mirror_build_under_a_file(tmp_path, capsys, magic_cache):
    (tmp_path / "out").write_text("x")
    assert main(mirror_args(tmp_path / "out", magic_cache)) == 2
    assert f"cannot make folder {tmp_path / 'out' / 'gds'}" in error_line(capsys)
    assert snapshot(tmp_path) == {"out": b"x"}


@pytest.fixture(scope="module")
def built_pair(magic_cache, tmp_path_factory):
    """A mirror tile's GDS and netlist built once, as the old pair the failing builds must keep."""
    out = tmp_path_factory.mktemp("pair") / "out"
    assert main(mirror_args(out, magic_cache)) == 0
    return out


def test_mirror_netlist_failing_after_the_gds_keeps_the_old_pair(tmp_path, capsys, monkeypatch, magic_cache,
                                                                 built_pair):
    out = tmp_path / "out"
    shutil.copytree(built_pair, out)
    before = snapshot(out)
    failing_writes(monkeypatch, ".scct_n_1to2.spice", errno.ENOSPC)
    assert main(mirror_args(out, magic_cache, "--dummies", "2")) == 2
    assert f"cannot write {out / 'netlist' / 'scct_n_1to2.spice'}: disk full" in error_line(capsys)
    assert snapshot(out) == before


def test_mirror_netlist_path_taken_by_a_folder_keeps_the_old_gds(tmp_path, capsys, magic_cache, built_pair):
    out = tmp_path / "out"
    shutil.copytree(built_pair, out)
    spice = out / "netlist" / "scct_n_1to2.spice"
    spice.unlink()
    spice.mkdir()
    before = snapshot(out)
    assert main(mirror_args(out, magic_cache, "--dummies", "2")) == 2
    assert f"cannot write {spice}: a folder stands where the file should be" in error_line(capsys)
    assert snapshot(out) == before


def test_mirror_rebuild_replaces_the_pair(tmp_path, capsys, magic_cache, built_pair):
    out = tmp_path / "out"
    shutil.copytree(built_pair, out)
    before = snapshot(out)
    assert main(mirror_args(out, magic_cache, "--dummies", "2")) == 0
    after = snapshot(out)
    assert sorted(after) == sorted(before)
    assert after["gds/scct_n_1to2.gds"] != before["gds/scct_n_1to2.gds"]


def test_cache_under_a_file(tmp_path, capsys, kit):
    (tmp_path / "cache").write_text("x")
    assert main(mirror_args(tmp_path / "out", tmp_path / "cache" / "magic")) == 2
    assert f"{tmp_path / 'cache'} is a file, where a folder should be" in error_line(capsys)
    assert snapshot(tmp_path) == {"cache": b"x"}


def test_build_tiles_under_a_file(tmp_path, capsys, magic_cache):
    (tmp_path / "out").write_text("x")
    assert main(["build", "tiles", "--out", str(tmp_path / "out"), "--cache", str(magic_cache)]) == 2
    assert f"cannot make folder {tmp_path / 'out' / 'gds'}" in error_line(capsys)
    assert snapshot(tmp_path) == {"out": b"x"}


def test_build_cells_under_a_file(tmp_path, capsys, magic_cache):
    (tmp_path / "out").write_text("x")
    assert main(["build", "cells", "--out", str(tmp_path / "out"), "--cache", str(magic_cache)]) == 2
    assert f"cannot make folder {tmp_path / 'out' / 'gds'}" in error_line(capsys)
    assert snapshot(tmp_path) == {"out": b"x"}


def test_build_cells_netlists_all_or_none(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["build", "cells", "--netlist-only", "--out", str(out)]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[0] == str(out / "netlist" / "shifterbank.spice") and len(printed) == 3
    last = Path(printed[-1])
    last.unlink()
    last.mkdir()
    (out / "netlist" / "shifterbank.spice").write_text("* old shifter bank\n")
    before = snapshot(out)
    assert main(["build", "cells", "--netlist-only", "--out", str(out)]) == 2
    assert f"cannot write {last}: a folder stands" in error_line(capsys)
    assert snapshot(out) == before


def test_block_netlist_under_a_file(tmp_path, capsys):
    (tmp_path / "out").write_text("x")
    assert main(["block", "stimchan", "--netlist-only", "--out", str(tmp_path / "out")]) == 2
    assert str(tmp_path / "out") in error_line(capsys)
    assert snapshot(tmp_path) == {"out": b"x"}


def test_render_under_a_file(tmp_path, capsys, built_pair):
    (tmp_path / "pictures").write_text("x")
    png = tmp_path / "pictures" / "tile.png"
    assert main(["render", str(built_pair / "gds" / "scct_n_1to2.gds"), str(png)]) == 2
    assert f"cannot make folder {tmp_path / 'pictures'}: a file stands there" in error_line(capsys)
    assert snapshot(tmp_path) == {"pictures": b"x"}


def test_render_failing_write_keeps_the_old_picture(tmp_path, capsys, monkeypatch, built_pair):
    png = tmp_path / "tile.png"
    png.write_bytes(b"old picture")
    failing_writes(monkeypatch, ".tile.png", errno.ENOSPC)
    assert main(["render", str(built_pair / "gds" / "scct_n_1to2.gds"), str(png)]) == 2
    assert f"cannot write {png}: disk full" in error_line(capsys)
    assert snapshot(tmp_path) == {"tile.png": b"old picture"}


def test_ring_output_under_a_file(tmp_path, capsys, built_pair):
    gds = tmp_path / "tile.gds"
    shutil.copy(built_pair / "gds" / "scct_n_1to2.gds", gds)
    (tmp_path / "rings").write_text("x")
    before = snapshot(tmp_path)
    assert main(["prim", "ring", "--around", str(gds), "--kind", "pwell",
                 "--out", str(tmp_path / "rings" / "tile.gds")]) == 2
    assert f"cannot make folder {tmp_path / 'rings'}: a file stands there" in error_line(capsys)
    assert snapshot(tmp_path) == before


def test_ring_in_place_failing_write_keeps_the_input(tmp_path, capsys, monkeypatch, built_pair):
    gds = tmp_path / "tile.gds"
    shutil.copy(built_pair / "gds" / "scct_n_1to2.gds", gds)
    before = snapshot(tmp_path)
    failing_writes(monkeypatch, ".tile.gds", errno.ENOSPC)
    assert main(["prim", "ring", "--around", str(gds), "--kind", "pwell", "--in-place"]) == 2
    assert f"cannot write {gds}: disk full" in error_line(capsys)
    assert snapshot(tmp_path) == before


def test_unexpected_os_error_is_a_clear_error(tmp_path, capsys, monkeypatch):
    import sikra.render

    def render(*args):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), "somewhere/tile.png")

    monkeypatch.setattr(sikra.render, "render", render)
    assert main(["render", str(tmp_path / "tile.gds"), str(tmp_path / "tile.png")]) == 2
    assert error_line(capsys) == f"sikra: error: somewhere/tile.png: {os.strerror(errno.EACCES)}"
