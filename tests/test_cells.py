import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from sikra import SikraError
from sikra.cell import Cell, Fet
from sikra.measure import SHIFTER_DELAYS, read_printed
from sikra.ngspice import bounded, run
from sikra.prims.cells import cell_set

BENCHES = Path(__file__).resolve().parent.parent / "benches"

PORTS = {
    "shifter": "IN OUT OUTB GOOD BAD VDD VLOW VSS",
    "shifter_hi": "IN OUT OUTB GOOD BAD VDD VLOW VSS",
    "vlowgood": "VLOW GOOD BAD VDD VSS",
    "interlock": "CATH CATHB ANOD ANODB NG PG VDD VSS",
    "nswitch": "BIAS G EN ENB VSS",
    "pswitch": "BIAS G EN ENB VDD",
    "npol": "D OUT G VSS",
    "ppol": "D OUT G VDD",
    "tgate": "A B EN ENB VDD VSS",
}
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "VSS", "sky130_fd_pr__pfet_g5v0d10v5": ("VDD", "VLOW")}


def cells():
    return {cell.name: cell for cell in cell_set()}


def test_every_cell_is_listed():
    assert sorted(cells()) == sorted(PORTS)


@pytest.mark.parametrize("name", sorted(PORTS))
def test_netlist_ports_and_instances(name):
    text = cells()[name].netlist()
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == f".subckt {name} {PORTS[name]}"
    assert lines[-1] == f".ends {name}"
    for line in lines[1:-1]:
        words = line.split()
        assert words[0].startswith("X")
        assert words[5] in MODELS
        assert words[4] in MODELS[words[5]]
        assert [word.split("=")[0] for word in words[6:]] == ["w", "l"]
        width = float(words[6].split("=")[1])
        assert 0.42 <= width <= 8
        assert float(words[7].split("=")[1]) >= 0.5
    assert not re.search(r"(^|\s)m\s*=", text, re.I | re.M)


def test_shifter_variants_differ_only_in_the_forced_node():
    low, high = cells()["shifter"], cells()["shifter_hi"]
    forced = {fet.name: fet for fet in low.fets}["MF"]
    assert (forced.d, forced.g) == ("OUT", "BAD")
    assert {fet.name: fet for fet in high.fets}["MF"].d == "OUTB"
    assert [fet for fet in low.fets if fet.name != "MF"] == [fet for fet in high.fets if fet.name != "MF"]


def test_shifter_inverter_sits_on_vlow():
    fets = {fet.name: fet for fet in cells()["shifter"].fets}
    assert (fets["MPI"].s, fets["MPI"].b) == ("VLOW", "VLOW")
    assert all(fet.b == "VDD" for fet in fets.values() if fet.polarity == "p" and fet.name != "MPI")


def small_cell(**changes):
    fet = replace(Fet("M1", "nfet_g5v0d10v5", "D", "G", "VSS", "VSS", 1, 0.5), **changes)
    ports = tuple(dict.fromkeys(net for net in (fet.d, fet.g, fet.s, fet.b)))
    return Cell("probe", ports, (fet,))


def test_plain_cell_passes():
    small_cell().check()


@pytest.mark.parametrize("changes, message", [
    ({"b": "VDD"}, "NMOS body must be VSS"),
    ({"dev": "pfet_g5v0d10v5", "b": "VSS", "s": "VDD"}, "PMOS body must be an n-well on VDD or VLOW"),
    ({"dev": "pfet_g5v0d10v5", "b": "X", "s": "VDD"}, "PMOS body must be an n-well"),
    ({"w": 0.4}, "a finger of 0.4 um"),
    ({"w": 0.8, "nf": 2}, "a finger of 0.4 um"),
    ({"w": 9}, "a finger of 9 um"),
    ({"l": 0.4}, "L = 0.4 um"),
    ({"dev": "nokit_fet"}, "unknown device 'nokit_fet'"),
])
def test_bad_cell_refused(changes, message):
    with pytest.raises(SikraError, match=re.escape(message)):
        small_cell(**changes).check()


def test_unused_port_refused():
    cell = small_cell()
    with pytest.raises(SikraError, match="ports SPARE reach no transistor"):
        Cell(cell.name, cell.ports + ("SPARE",), cell.fets).check()


def delay_lines():
    """The shifter bench's mid-level sources and its delay block, copied as they stand."""
    text = (BENCHES / "cell_shifter.sp").read_text()
    sources = [line for line in text.splitlines() if line.startswith("Vmid")]
    block = text[text.index("* delays"):text.index(".endc")].split("\n\n")[0].splitlines()[1:]
    if len(sources) != 2 or not any(line.startswith("meas tran") for line in block):
        raise AssertionError("the shifter bench has no delay block to copy")
    return sources, block


def test_shifter_delay_measures_known_edges(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("needs ngspice on PATH")
    sources, block = delay_lines()

    # IN crosses 0.9 V at 1.001 us and 3.001 us; OUT crosses 2.5 V 10 ns and 4 ns later, OUTH 7 ns and 3 ns
    deck = [
        "delay block of the shifter bench on ideal edges",
        ".param vdd=5 vlow=1.8",
        "Vin in 0 pwl 0 0 1u 0 1.002u 1.8 3u 1.8 3.002u 0",
        "Vout out 0 pwl 0 0 1.010u 0 1.012u 5 3.004u 5 3.006u 0",
        "Vouth outh 0 pwl 0 0 1.007u 0 1.009u 5 3.003u 5 3.005u 0",
        *sources,
        ".control",
        "set num_threads=1",
        "tran 0.1n 5u",
        *block,
        ".endc",
        ".end",
    ]

    # 5 us in steps of 0.1 ns takes about 50000 points
    (tmp_path / "delay.sp").write_text(bounded("\n".join(deck), 60000))
    output = run(tmp_path, "delay.sp")
    printed = read_printed(output)
    found = {figure: printed[name] * 1e9 for figure, name in SHIFTER_DELAYS.items() if name in printed}
    expected = {"delay_rise_ns": 10, "delay_fall_ns": 4, "hi_delay_rise_ns": 7, "hi_delay_fall_ns": 3}
    assert set(found) == set(expected), output
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.05), name
