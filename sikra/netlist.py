"""SPICE subcircuits written from the tile description, never from the layout."""

import re

from . import SikraError
from .kit import device
from .placement import DUMMY


def fmt(value):
    return f"{value:g}"


def fingers(prefix, drain, gate, source, body, model, part):
    """One instance per finger, as Magic extracts a folded device; the finger width picks the model bin."""
    lines = []
    for index in range(part.nf):
        name = prefix if part.nf == 1 else f"{prefix}{index}"
        lines.append(f"{name} {drain} {gate} {source} {body} {model} w={fmt(part.finger)} l={fmt(part.l)}")
    return lines


def unit_subckt(unit):
    """The SCCT unit: the upper device on the drain side, the lower one on the rail, one gate.

    Both bodies go to B, the rail, so the upper device's threshold rises with the inner node.
    """
    model = device(unit.dev)["model"]
    return "\n".join([
        f".subckt {unit.name} D G S B",
        *fingers("XU", "D", "G", "X", "B", model, unit.upper),
        *fingers("XL", "X", "G", "S", "B", model, unit.lower),
        f".ends {unit.name}",
    ])


def tile_subckt(name, placement, nets, unit, extra=()):
    """The tile: one unit instance for each active slot, then any extra device cards.

    Dummy units are left out, because their devices are shorted and LVS drops them. A compact DAC's dummy
    fingers are off devices, which LVS counts, so they come as extra cards.
    """
    lines = [f"* port order: {' '.join(nets.ports)}", f".subckt {name} {' '.join(nets.ports)}"]
    index = 0
    for row, column, group in placement.slots():
        if group == DUMMY:
            continue
        drain = nets.drain[group]
        gate = nets.gate[group]
        lines.append(f"X{index} {drain} {gate} {nets.rail} {nets.rail} {unit.name}")
        index += 1
    lines += list(extra)
    lines.append(f".ends {name}")
    return "\n".join(lines)


def check_cell_name(name):
    """Raises unless the name serves as a GDS cell name, a SPICE subcircuit name and a file name alike."""
    if not isinstance(name, str) or not name:
        raise SikraError("the cell name is empty")
    if "/" in name or "\\" in name:
        raise SikraError(f"cell name '{name}' holds a path separator: it names a cell, not a file")
    if ".." in name:
        raise SikraError(f"cell name '{name}' holds '..': it names a cell, not a file")
    bad = sorted({char for char in name if not (char.isascii() and (char.isalnum() or char == "_"))})
    if bad:
        listed = ", ".join(repr(char) for char in bad)
        raise SikraError(f"cell name '{name}' holds {listed}, which a GDS cell name or a SPICE subcircuit name "
                         "should not hold: use letters, digits and _")
    if not name[0].isalpha():
        raise SikraError(f"cell name '{name}' starts with '{name[0]}': a cell name starts with a letter, so "
                         "that no SPICE reader takes it for a number")
    return name


def tile_netlist(name, placement, nets, unit, extra=()):
    check_cell_name(name)
    # SPICE names are case-insensitive, so the tile would hold itself
    if name.lower() == unit.name.lower():
        raise SikraError(f"cell name '{name}' is the name of the tile's unit subcircuit")
    text = "\n".join([f"* {name}, written by sikra.netlist from the tile description",
                      unit_subckt(unit), "", tile_subckt(name, placement, nets, unit, extra), ""])
    check_no_multiplier(text)
    return text


def check_no_multiplier(text):
    """Raises where any instance, continuation lines included, carries an m= multiplier."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and cards:
            cards[-1][1] += " " + stripped[1:]
        else:
            cards.append([number, stripped])
    for number, card in cards:
        if card.lower().startswith("x") and re.search(r"(^|\s)m\s*=", card, re.IGNORECASE):
            raise SikraError(f"netlist line {number} has an m= multiplier: {card}")
