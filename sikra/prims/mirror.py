"""SCCT mirror tiles: a diode-connected bias unit and output branches of repeated units."""

from dataclasses import dataclass

from .. import SikraError
from ..kit import device
from ..magic import unit_device
from ..netlist import check_cell_name, tile_netlist
from ..placement import BIAS, parse_ratio, place
from ..route import TileNets, build_tile, read_device, write_views


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    nf: int

    @property
    def finger(self):
        return self.w / self.nf


@dataclass(frozen=True)
class Unit:
    name: str
    dev: str
    upper: Device
    lower: Device


# sizes from the sizing study, total width over fingers; the upper device's W/L is 16 (NMOS) and
# 24 (PMOS) times the lower device's
UNITS = {
    "nfet_g5v0d10v5": Unit("scct_n_unit", "nfet_g5v0d10v5", Device(8, 1, 2), Device(1, 2, 1)),
    "pfet_g5v0d10v5": Unit("scct_p_unit", "pfet_g5v0d10v5", Device(32, 1, 4), Device(4, 3, 1)),
}

STYLES = ("scct",)


def is_dac(counts):
    """A binary ratio of three or more branches, 1:2:4..., is a DAC switched by its branch gates."""
    return len(counts) >= 3 and counts == [2 ** index for index in range(len(counts))]


def tile_name(dev, counts):
    letter = device(dev)["polarity"]
    if is_dac(counts):
        bits = len(counts)
        return f"scct_{letter}dac" + ("" if bits == 4 else str(bits))
    if len(counts) == 2 and counts[0] == 1:
        return f"scct_{letter}_1to{counts[1]}"
    return f"scct_{letter}_" + "_".join(str(count) for count in counts)


def mirror_nets(dev, counts):
    """Every gate on REF, the bias unit's drain; branch k drains to OUTk.

    A DAC's branch k has its own gate Gk, which the channel switches between the bias line and the rail.
    """
    rail = "VSS" if device(dev)["polarity"] == "n" else "VDD"
    split = is_dac(counts)
    drain = {BIAS: "REF"}
    gate = {BIAS: "REF"}
    for index in range(len(counts)):
        drain[index] = f"OUT{index}"
        gate[index] = f"G{index}" if split else "REF"
    ports = ["REF"]
    if split:
        ports += [f"G{index}" for index in range(len(counts))]
    ports += [f"OUT{index}" for index in range(len(counts))] + [rail]
    return TileNets(drain=drain, gate=gate, rail=rail, ports=ports)


@dataclass
class Tile:
    name: str
    dev: str
    counts: list
    dummies: int
    rows: int = None
    sizes: Unit = None

    @classmethod
    def from_args(cls, style, dev, ratio, dummies=1, name=None, rows=None, sizes=None):
        if style not in STYLES:
            raise SikraError(f"unknown style '{style}': this compiler builds {', '.join(STYLES)}")
        device(dev)
        counts = parse_ratio(ratio)
        if sizes is not None and sizes.dev != dev:
            raise SikraError(f"unit {sizes.name} is a {sizes.dev}, not a {dev}")
        name = tile_name(dev, counts) if name is None else check_cell_name(name)
        return cls(name, dev, counts, dummies, rows, sizes)

    @property
    def unit(self):
        return self.sizes or UNITS[self.dev]

    def placement(self):
        return place(self.counts, self.dummies, self.rows)

    def nets(self):
        return mirror_nets(self.dev, self.counts)

    def netlist(self):
        return tile_netlist(self.name, self.placement(), self.nets(), self.unit)

    def build(self, out, cache):
        """Writes OUT/gds/NAME.gds and OUT/netlist/NAME.spice; returns both paths."""
        placement = self.placement()
        nets = self.nets()
        unit = self.unit
        polarity = device(self.dev)["polarity"]
        netlist_text = tile_netlist(self.name, placement, nets, unit)

        import klayout.db as db
        layout = db.Layout()
        layout.dbu = 0.001
        geometry = {}
        for key in ("upper", "lower"):
            part = getattr(unit, key)
            gds, cell = unit_device(self.dev, part.finger, part.l, part.nf, cache)
            geometry[key] = read_device(gds, cell, layout)
        layout, top = build_tile(self.name, placement, nets, geometry["lower"], geometry["upper"],
                                 polarity, layout)

        return write_views(layout, self.name, netlist_text, out)


def mirror_set():
    """The tile set: 1:1 to 1:8 of each device, then the two 4-bit DACs."""
    tiles = [Tile.from_args("scct", dev, f"1:{n}") for dev in UNITS for n in range(1, 9)]
    return tiles + [Tile.from_args("scct", dev, "1:2:4:8") for dev in UNITS]
