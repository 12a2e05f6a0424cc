import re
import shutil
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from sikra import SikraError
from sikra.cell import Cell, Fet
from sikra.measure import SHIFTER_DELAYS, read_printed
from sikra.ngspice import bounded, run
from sikra.prims.cells import (cell_set, interlock, npol, nswitch, ppol, pswitch, shifter, shifter_hi,
                               shifterbank, switchrow, tgate, vlowgood)

BENCHES = Path(__file__).resolve().parent.parent / "benches"

PORTS = {
    "shifterbank": "CODE0 C0 CB0 CODE1 C1 CB1 CODE2 C2 CB2 CODE3 C3 CB3 CATH CATH5 CATHB5 ANOD ANOD5 ANODB5 "
                   "DISCH DISCH5 DISCHB5 GOOD BAD VDD VLOW VSS",
    "switchrow": "IREFN IREFP GN0 GN1 GN2 GN3 GP0 GP1 GP2 GP3 C0 CB0 C1 CB1 C2 CB2 C3 CB3 CATH5 CATHB5 ANOD5 ANODB5 "
                 "DISCH5 DISCHB5 DN DP OUT VMID VDD VSS",
    "vlowgood": "VLOW GOOD BAD VDD VSS",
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
    low, high = shifter(), shifter_hi()
    forced = {fet.name: fet for fet in low.fets}["MF"]
    assert (forced.d, forced.g) == ("OUT", "BAD")
    assert {fet.name: fet for fet in high.fets}["MF"].d == "OUTB"
    assert [fet for fet in low.fets if fet.name != "MF"] == [fet for fet in high.fets if fet.name != "MF"]


def test_shifter_inverter_sits_on_vlow():
    fets = {fet.name: fet for fet in shifter().fets}
    assert (fets["MPI"].s, fets["MPI"].b) == ("VLOW", "VLOW")
    assert all(fet.b == "VDD" for fet in fets.values() if fet.polarity == "p" and fet.name != "MPI")


# the grouped cells against the cells they replace, with each part's pins as the channel wires them

def switchrow_parts(bits):
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    parts = []
    for index in range(bits):
        code = {"EN": f"C{index}", "ENB": f"CB{index}"}
        parts.append((nswitch(), {"BIAS": "IREFN", "G": f"GN{index}", **code, "VSS": "VSS"}))
        parts.append((pswitch(), {"BIAS": "IREFP", "G": f"GP{index}", **code, "VDD": "VDD"}))
    parts += [
        (npol(), {"D": "DN", "OUT": "OUT", "G": "NG", "VSS": "VSS"}),
        (ppol(), {"D": "DP", "OUT": "OUT", "G": "PG", "VDD": "VDD"}),
        (tgate(), {"A": "OUT", "B": "VMID", "EN": "DISCH5", "ENB": "DISCHB5", **supplies}),
        (interlock(), {"CATH": "CATH5", "CATHB": "CATHB5", "ANOD": "ANOD5", "ANODB": "ANODB5", "NG": "NG",
                       "PG": "PG", **supplies}),
    ]
    ports = ["IREFN", "IREFP", *[f"GN{index}" for index in range(bits)], *[f"GP{index}" for index in range(bits)],
             *[net for index in range(bits) for net in (f"C{index}", f"CB{index}")],
             "CATH5", "CATHB5", "ANOD5", "ANODB5", "DISCH5", "DISCHB5", "DN", "DP", "OUT", "VMID", "VDD", "VSS"]
    return ports, parts


def shifterbank_parts(bits):
    supplies = {net: net for net in ("GOOD", "BAD", "VDD", "VLOW", "VSS")}
    slices = [(f"CODE{index}", f"C{index}", f"CB{index}", shifter()) for index in range(bits)]
    slices += [("CATH", "CATH5", "CATHB5", shifter()), ("ANOD", "ANOD5", "ANODB5", shifter()),
               ("DISCH", "DISCH5", "DISCHB5", shifter_hi())]
    parts = [(cell, {"IN": net, "OUT": out, "OUTB": outb, **supplies}) for net, out, outb, cell in slices]
    ports = [net for net, out, outb, _ in slices for net in (net, out, outb)] + list(supplies)
    return ports, parts


def devices(text):
    """(model, w, l, d, g, s, b) of every instance line of a netlist, one for each finger."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            sizes = dict(word.split("=") for word in words[6:])
            found.append((words[5], float(sizes["w"]), float(sizes["l"]), *words[1:5]))
    return found


def ports_of(text):
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))


def expected_devices(parts):
    """The parts' own devices with their ports on the group's nets; an inner net keeps its name under the part's
    number, so that no two parts share one."""
    found = []
    for number, (cell, pins) in enumerate(parts):
        for model, w, l, *nets in devices(cell.netlist()):
            found.append((model, w, l, *[pins.get(net, f"{number}:{net}") for net in nets]))
    return found


def canonical(groups, ports):
    """Each list of devices with its inner nets named by what they connect to, refined until the names stop
    splitting; two lists that come out equal are the same circuit, whatever their inner nets are called."""
    names = [{net: net if net in ports else "" for device in group for net in device[3:]} for group in groups]
    while True:
        signatures = []
        for group, name in zip(groups, names):
            seen = {net: [] for net in name}
            for device in group:
                for role, net in enumerate(device[3:]):
                    others = tuple(name[other] for other in device[3:])
                    seen[net].append((device[:3], role, others))
            signatures.append({net: (name[net], tuple(sorted(seen[net]))) for net in name})
        table = {signature: str(number) for number, signature in
                 enumerate(sorted({signature for found in signatures for signature in found.values()}, key=repr))}
        refined = [{net: net if net in ports else table[found[net]] for net in found} for found in signatures]
        if all(len(set(new.values())) == len(set(old.values())) for new, old in zip(refined, names)):
            return [Counter((*device[:3], *[name[net] for net in device[3:]]) for device in group)
                    for group, name in zip(groups, refined)]
        names = refined


@pytest.mark.parametrize("bits", [3, 4, 5])
@pytest.mark.parametrize("make, parts_of", [(switchrow, switchrow_parts), (shifterbank, shifterbank_parts)],
                         ids=["switchrow", "shifterbank"])
def test_grouped_cell_holds_exactly_the_devices_of_its_parts(make, parts_of, bits):
    text = make(bits).netlist()
    ports, parts = parts_of(bits)
    assert ports_of(text) == ports
    grouped, expected = canonical([devices(text), expected_devices(parts)], set(ports))
    assert sum(grouped.values()) == sum(expected.values())
    assert grouped == expected


def test_vlowgood_is_the_detector_as_it_was():
    assert devices(cells()["vlowgood"].netlist()) == devices(vlowgood().netlist())


@pytest.mark.parametrize("change", ["size", "fingers", "pin", "inner"])
def test_device_comparison_sees_a_changed_part(change):
    ports, parts = switchrow_parts(3)
    cell, pins = parts[0]
    fets = list(cell.fets)
    if change == "size":
        fets[0] = replace(fets[0], w=fets[0].w + 1)
    elif change == "fingers":
        fets[0] = replace(fets[0], w=2 * fets[0].w, nf=2)
    elif change == "pin":
        pins = {**pins, "EN": "C1"}
    else:
        # the nswitch's tie-down drains a net of its own instead of G
        fets[1] = replace(fets[1], d="X")
    parts[0] = (Cell(cell.name, cell.ports, tuple(fets)), pins)
    grouped, expected = canonical([devices(switchrow(3).netlist()), expected_devices(parts)], set(ports))
    assert grouped != expected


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
