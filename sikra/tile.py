"""SCCT mirror tiles: a diode-connected bias unit and output branches of repeated units."""

from dataclasses import dataclass

from . import SikraError
from .kit import device
from .magic import unit_device
from .netlist import check_cell_name, tile_netlist
from .placement import BIAS, parse_ratio, place
from .geometry import read_device, write_views
from .tile_layout import TileNets, build_tile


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


def tile_name(dev, counts, joined=False):
    letter = device(dev)["polarity"]
    if is_dac(counts):
        bits = len(counts)
        return f"scct_{letter}dac" + ("" if bits == 4 else str(bits)) + ("_compact" if joined else "")
    if len(counts) == 2 and counts[0] == 1:
        return f"scct_{letter}_1to{counts[1]}"
    return f"scct_{letter}_" + "_".join(str(count) for count in counts)


def mirror_nets(dev, counts, joined=False):
    """Every gate on REF, the bias unit's drain; branch k drains to OUTk, or every branch to OUT when joined.

    A DAC's branch k has its own gate Gk, which the channel switches between the bias line and the rail.
    """
    rail = "VSS" if device(dev)["polarity"] == "n" else "VDD"
    split = is_dac(counts)
    drain = {BIAS: "REF"}
    gate = {BIAS: "REF"}
    for index in range(len(counts)):
        drain[index] = "OUT" if joined else f"OUT{index}"
        gate[index] = f"G{index}" if split else "REF"
    ports = ["REF"]
    if split:
        ports += [f"G{index}" for index in range(len(counts))]
    ports += ["OUT"] if joined else [f"OUT{index}" for index in range(len(counts))]
    return TileNets(drain=drain, gate=gate, rail=rail, ports=ports + [rail])


@dataclass
class Tile:
    name: str
    dev: str
    counts: list
    dummies: int
    rows: int = None
    sizes: Unit = None
    joined: bool = False

    @classmethod
    def from_args(cls, style, dev, ratio, dummies=1, name=None, rows=None, sizes=None, joined=False):
        """joined draws the compact DAC, every branch's drain on OUT; its dummies are one finger at each diffusion
        end, so dummies must be 1."""
        if style not in STYLES:
            raise SikraError(f"unknown style '{style}': this compiler builds {', '.join(STYLES)}")
        device(dev)
        counts = parse_ratio(ratio)
        if sizes is not None and sizes.dev != dev:
            raise SikraError(f"unit {sizes.name} is a {sizes.dev}, not a {dev}")
        if joined and not is_dac(counts):
            raise SikraError(f"--join-outputs draws a compact DAC, and the ratio {ratio} is no binary DAC ratio "
                             "such as 1:2:4:8")
        if joined and dummies != 1:
            raise SikraError(f"a compact DAC has one dummy finger at each diffusion end, not {dummies} dummies")
        if joined and rows not in (None, 2):
            raise SikraError(f"a compact DAC is drawn in two rows, not {rows}")
        name = tile_name(dev, counts, joined) if name is None else check_cell_name(name)
        return cls(name, dev, counts, dummies, rows, sizes, joined)

    @property
    def unit(self):
        return self.sizes or UNITS[self.dev]

    def placement(self):
        if self.joined:
            return place(self.counts, 0, 2)
        return place(self.counts, self.dummies, self.rows)

    def nets(self):
        return mirror_nets(self.dev, self.counts, self.joined)

    def dummy_cards(self, placement, nets):
        if not self.joined:
            return []
        from .tile_compact import dummy_cards
        upper = self.unit.upper
        return dummy_cards(placement, nets, device(self.dev)["model"], upper.finger, upper.l)

    def netlist(self):
        placement, nets = self.placement(), self.nets()
        return tile_netlist(self.name, placement, nets, self.unit, self.dummy_cards(placement, nets))

    def build(self, out, cache):
        """Writes OUT/gds/NAME.gds and OUT/netlist/NAME.spice; returns both paths."""
        placement = self.placement()
        nets = self.nets()
        unit = self.unit
        polarity = device(self.dev)["polarity"]
        netlist_text = tile_netlist(self.name, placement, nets, unit, self.dummy_cards(placement, nets))

        import klayout.db as db
        layout = db.Layout()
        layout.dbu = 0.001
        if self.joined:
            from .tile_compact import build_compact
            build_compact(self.name, placement, nets, unit, polarity, cache, layout)
            return write_views(layout, self.name, netlist_text, out)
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
    tiles += [Tile.from_args("scct", dev, "1:2:4:8") for dev in UNITS]
    return tiles + [Tile.from_args("scct", dev, "1:2:4:8", joined=True) for dev in UNITS]
