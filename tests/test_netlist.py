import re
from collections import Counter

import pytest

from sikra import SikraError
from sikra.netlist import check_no_multiplier
from sikra.tile import Tile

MODELS = {"nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5", "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5"}
RAILS = {"nfet_g5v0d10v5": "VSS", "pfet_g5v0d10v5": "VDD"}


def subckts(text):
    """Ports and body lines, split into words, of each subcircuit by name."""
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+)(.*?)\n(.*?)^\.ends \1$", text, re.M | re.S):
        found[name] = (ports.split(), [line.split() for line in body.splitlines() if line.strip()])
    return found


@pytest.mark.parametrize("dev", sorted(MODELS))
@pytest.mark.parametrize("n", range(1, 9))
def test_tile_netlist(n, dev):
    tile = Tile.from_args("scct", dev, f"1:{n}")
    text = tile.netlist()
    circuits = subckts(text)
    rail = RAILS[dev]

    ports, units = circuits[tile.name]
    assert ports == ["REF", "OUT0", "OUT1", rail]
    assert len(units) == n + 2
    assert all(words[0].startswith("X") and words[3:] == [rail, rail, tile.unit.name] for words in units)
    assert Counter(words[1] for words in units) == {"REF": 1, "OUT0": 1, "OUT1": n}
    assert [words[1:3] for words in units if words[1] == "REF"] == [["REF", "REF"]]

    unit_ports, devices = circuits[tile.unit.name]
    assert unit_ports == ["D", "G", "S", "B"]
    unit = tile.unit
    assert [words[5] for words in devices] == [MODELS[dev]] * (unit.upper.nf + unit.lower.nf)
    assert all(words[0].startswith("X") for words in devices)
    # one instance per finger, as the extraction has it
    widths = sorted(words[6] for words in devices)
    assert widths == sorted([f"w={unit.upper.finger:g}"] * unit.upper.nf + [f"w={unit.lower.finger:g}"])
    assert not any(word.startswith("nf=") for words in devices for word in words)

    assert not any(re.search(r"(^|\s)m\s*=", line, re.I) for line in text.splitlines())


@pytest.mark.parametrize("text", ["X1 a b c sub m=2", "X1 a b c sub M = 2"])
def test_multiplier_refused(text):
    with pytest.raises(SikraError, match="line 1 has an m= multiplier"):
        check_no_multiplier(text)


def test_plain_instance_passes():
    check_no_multiplier("XU D G X B model w=8 l=1 nf=2")


def test_multiplier_on_continuation_line():
    with pytest.raises(SikraError):
        check_no_multiplier("X1 a b c sub\n+ m=2")


@pytest.mark.parametrize("dev", sorted(MODELS))
@pytest.mark.parametrize("bits, name", [(3, "dac3"), (4, "dac"), (5, "dac5")])
def test_dac_netlist(dev, bits, name):
    ratio = ":".join(str(2 ** index) for index in range(bits))
    tile = Tile.from_args("scct", dev, ratio)
    assert tile.name == f"scct_{dev[0]}{name}"
    rail = RAILS[dev]
    ports, units = subckts(tile.netlist())[tile.name]
    gates = [f"G{index}" for index in range(bits)]
    drains = [f"OUT{index}" for index in range(bits)]
    assert ports == ["REF"] + gates + drains + [rail]
    assert len(units) == 2 ** bits
    assert Counter((words[1], words[2]) for words in units) == {
        ("REF", "REF"): 1, **{(f"OUT{index}", f"G{index}"): 2 ** index for index in range(bits)}}


@pytest.mark.parametrize("ratio", ["1:2", "1:2:3", "1:4:8", "1:2:4:4"])
def test_other_ratios_share_the_gate(ratio):
    tile = Tile.from_args("scct", "nfet_g5v0d10v5", ratio)
    ports, units = subckts(tile.netlist())[tile.name]
    assert not any(port.startswith("G") for port in ports)
    assert {words[2] for words in units} == {"REF"}
