"""Small mixed cells (switches, level shifters, logic) and cells grouped from them: one description, drawn and
netlisted apart."""

import re
from dataclasses import dataclass, replace

from . import SikraError
from .kit import device
from .netlist import check_no_multiplier, fmt

MIN_W = 0.42
MIN_L = 0.5
MAX_FINGER = 8.0
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Fet:
    """One 5 V transistor: terminals by net, total width over nf fingers."""
    name: str
    dev: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int = 1
    # where the layout puts it: the slice, the row of its band, and whether it stands turned upright
    slice: str = ""
    row: int = 0
    upright: bool = False

    @property
    def finger(self):
        return self.w / self.nf

    @property
    def polarity(self):
        return device(self.dev)["polarity"]


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    fets: tuple
    about: str = ""

    def check(self):
        """Raises on anything the netlister or the layout builder cannot take."""
        if not NET.match(self.name):
            raise SikraError(f"cell name '{self.name}' is not a plain identifier")
        if not self.fets:
            raise SikraError(f"cell {self.name} has no transistors")
        if len(set(self.ports)) != len(self.ports):
            raise SikraError(f"cell {self.name} names a port twice")
        names = [fet.name for fet in self.fets]
        if len(set(names)) != len(names):
            raise SikraError(f"cell {self.name} names a transistor twice")
        used = set()
        seen = {}
        for net in list(self.ports) + [net for fet in self.fets for net in (fet.d, fet.g, fet.s, fet.b)]:
            other = seen.setdefault(net.upper(), net)
            if other != net:
                raise SikraError(f"cell {self.name}: nets {other} and {net} differ only in case, "
                                 "which SPICE reads as one net")
        for fet in self.fets:
            device(fet.dev)
            where = f"{self.name}.{fet.name}"
            if not NET.match(fet.name):
                raise SikraError(f"{where}: instance name is not a plain identifier")
            for net in (fet.d, fet.g, fet.s, fet.b):
                if not NET.match(net):
                    raise SikraError(f"{where}: net '{net}' is not a plain identifier")
                used.add(net)
            if not isinstance(fet.nf, int) or fet.nf < 1:
                raise SikraError(f"{where}: nf must be a whole number of fingers, not {fet.nf}")
            if fet.finger < MIN_W - 1e-9 or fet.finger > MAX_FINGER + 1e-9:
                raise SikraError(f"{where}: a finger of {fet.finger:g} um is outside {MIN_W} to {MAX_FINGER} um")
            for size, value in (("W per finger", fet.finger), ("L", fet.l)):
                if abs(value * 100 - round(value * 100)) > 1e-6:
                    raise SikraError(f"{where}: {size} of {value:g} um is off the 0.01 um grid that the "
                                     "device generator draws to")
            if fet.l < MIN_L - 1e-9:
                raise SikraError(f"{where}: L = {fet.l:g} um is below the 5 V device's {MIN_L} um")
            if not isinstance(fet.row, int) or fet.row < 0:
                raise SikraError(f"{where}: row must be a whole number from 0, not {fet.row}")
            if fet.polarity == "n" and fet.b != "VSS":
                raise SikraError(f"{where}: an NMOS body must be VSS, the substrate, not {fet.b}")
            if fet.polarity == "p" and fet.b not in ("VDD", "VLOW"):
                raise SikraError(f"{where}: a PMOS body must be an n-well on VDD or VLOW, not {fet.b}")
        missing = [port for port in self.ports if port not in used]
        if missing:
            raise SikraError(f"cell {self.name}: ports {', '.join(missing)} reach no transistor")
        inner = sorted(used - set(self.ports))
        rails = [net for net in inner if net in ("VDD", "VSS", "VLOW")]
        if rails:
            raise SikraError(f"cell {self.name}: supply {', '.join(rails)} is used but is not a port")
        return self

    def netlist(self):
        return cell_netlist(self)


def grouped(name, ports, parts, about=""):
    """A cell of slices side by side. Each part is (prefix, cell, pins, slice): pins maps every port of the cell to a
    net of the group, the cell's inner nets and transistors take the prefix, and its transistors stand in the slice
    (the prefix where slice is None)."""
    fets = []
    for prefix, cell, pins, slice_name in parts:
        missing = [port for port in cell.ports if port not in pins]
        extra = [pin for pin in pins if pin not in cell.ports]
        if missing or extra:
            raise SikraError(f"group {name}, part {prefix} of {cell.name}: unconnected ports {missing}, "
                             f"unknown pins {extra}")

        def net(inner):
            return pins[inner] if inner in pins else f"{prefix}_{inner}"

        for fet in cell.fets:
            fets.append(replace(fet, name=f"{prefix}_{fet.name}", d=net(fet.d), g=net(fet.g), s=net(fet.s),
                                b=net(fet.b), slice=slice_name or prefix))
    return Cell(name, tuple(ports), tuple(fets), about)


def fet_lines(fet):
    """One instance per finger, as Magic extracts a folded device."""
    model = device(fet.dev)["model"]
    lines = []
    for index in range(fet.nf):
        name = f"X{fet.name}" if fet.nf == 1 else f"X{fet.name}_{index}"
        lines.append(f"{name} {fet.d} {fet.g} {fet.s} {fet.b} {model} w={fmt(fet.finger)} l={fmt(fet.l)}")
    return lines


def cell_netlist(cell):
    cell.check()
    lines = [f"* {cell.name}, written by sikra.cell from the cell description"]
    if cell.about:
        lines.append(f"* {cell.about}")
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for fet in cell.fets:
        lines.extend(fet_lines(fet))
    lines += [f".ends {cell.name}", ""]
    text = "\n".join(lines)
    check_no_multiplier(text)
    return text
