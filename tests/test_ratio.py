import re
from collections import Counter

import pytest

from sikra import SikraError
from sikra.cli import main
from sikra.placement import BIAS, parse_ratio, place

GARBLED = {
    "1:x": "garbled ratio '1:x'",
    "1::2": "garbled ratio '1::2'",
    "0:1": "has a branch of 0 units",
    "-1:2": "garbled ratio '-1:2'",
    "": "empty ratio",
    " \t ": "empty ratio",
}


def untouched(folder):
    return not folder.exists() or not any(folder.iterdir())


def mirror_args(tmp_path, *extra):
    return ["prim", "mirror", "--style", "scct", "--dev", "nfet_g5v0d10v5",
            "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache"), *extra]


@pytest.mark.parametrize("n", range(1, 9))
def test_valid_ratio_units(n):
    counts = parse_ratio(f"1:{n}")
    assert counts == [1, n]
    active = place(counts).active_slots()
    assert len(active) == n + 2
    assert Counter(name for _, _, name in active) == {BIAS: 1, 0: 1, 1: n}


@pytest.mark.parametrize("n", range(1, 9))
def test_valid_ratio_cli(tmp_path, capsys, n):
    assert main(mirror_args(tmp_path, "--ratio", f"1:{n}", "--netlist-only")) == 0
    path = tmp_path / "out" / "netlist" / f"scct_n_1to{n}.spice"
    assert capsys.readouterr().out.split() == [str(path)]
    lines = path.read_text().splitlines()
    assert sum(line.startswith("X") and line.endswith(" scct_n_unit") for line in lines) == n + 2


@pytest.mark.parametrize("text, problem", GARBLED.items(), ids=GARBLED.values())
def test_garbled_ratio(text, problem):
    with pytest.raises(SikraError, match=re.escape(problem)):
        parse_ratio(text)


@pytest.mark.parametrize("extra", [[], ["--netlist-only"]], ids=["build", "netlist"])
@pytest.mark.parametrize("text, problem", GARBLED.items(), ids=GARBLED.values())
def test_garbled_ratio_cli(tmp_path, capsys, text, problem, extra):
    # --ratio=TEXT keeps argparse from reading -1:2 as an option
    assert main(mirror_args(tmp_path, f"--ratio={text}", *extra)) == 2
    lines = capsys.readouterr().err.splitlines()
    assert any(line.startswith("sikra: error:") and problem in line for line in lines)
    assert untouched(tmp_path / "out")
    assert untouched(tmp_path / "cache")


def test_negative_ratio_as_own_argument(tmp_path, capsys):
    assert main(mirror_args(tmp_path, "--ratio", "-1:2")) == 2
    assert capsys.readouterr().err.startswith("sikra: error:")


def test_unplaceable_ratio_cli_writes_nothing(tmp_path, capsys):
    assert main(mirror_args(tmp_path, "--ratio", "1:3:5", "--netlist-only")) == 2
    assert capsys.readouterr().err.startswith("sikra: error: no common-centroid placement")
    assert untouched(tmp_path / "out")
