"""The stimchan channel: the compact NDAC and PDAC, the switch row, the shifter bank and the VLOW-good detector."""

import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import SikraError
from ..block_description import Block
from ..geometry import snap
from ..prims import cells
from ..tile import Tile
from ..settings import Settings, settings_path

# a 6-bit compact NDAC is refused by the tile builder, because its 9 met2 tracks do not fit over the upper
# device's 4 um finger
BITS = range(3, 6)
# parts stand this far apart, which keeps 5 V n-wells of different parts apart (nwell.8); the routing runs over them
GAP = 2.0


def parse_bits(text):
    try:
        bits = int(str(text))
    except ValueError:
        raise SikraError(f"--bits takes a whole number from {BITS.start} to {BITS.stop - 1}, not '{text}'") from None
    if bits not in BITS:
        raise SikraError(f"--bits must be from {BITS.start} to {BITS.stop - 1}, not {bits}")
    return bits


def channel_name(bits):
    """stimchan for 4 bits, else stimchan3, stimchan5, so that no other width replaces the signed-off views."""
    return "stimchan" if bits == 4 else f"stimchan{bits}"


@dataclass
class StimChan:
    bits: int = 4
    settings: Settings = Settings()

    def __post_init__(self):
        self.bits = parse_bits(self.bits)

    @property
    def name(self):
        return channel_name(self.bits)

    @classmethod
    def from_args(cls, bits=4, iref=None, load=None):
        """iref as a number in amperes or text such as 3.673u; load as ("rc", R, C) or text such as
        rc:30k,100n."""
        return cls(bits, Settings.given(iref, load))

    def ratio(self):
        return ":".join(str(2 ** index) for index in range(self.bits))

    def ports(self):
        codes = [f"CODE{index}" for index in range(self.bits)]
        return ["VDD", "VSS", "VLOW", "IREFN", "IREFP", *codes, "CATH", "ANOD", "DISCH", "OUT", "VMID"]

    def description(self):
        block = Block(self.name, self.ports())
        ndac = Tile.from_args("scct", "nfet_g5v0d10v5", self.ratio(), joined=True)
        pdac = Tile.from_args("scct", "pfet_g5v0d10v5", self.ratio(), joined=True)

        # the grouped cells share the block's net names
        def pins(cell):
            return {port: port for port in cell.ports}

        detector = cells.vlowgood()
        shifters = cells.shifterbank(self.bits)
        switches = cells.switchrow(self.bits)
        block.add("detector", detector, **pins(detector))
        block.add("shifters", shifters, **pins(shifters))
        block.add("switches", switches, **pins(switches))

        # each DAC's branch gates from the code switches, its drains to a polarity switch
        ndac_pins = {"REF": "IREFN", "OUT": "DN", "VSS": "VSS"}
        pdac_pins = {"REF": "IREFP", "OUT": "DP", "VDD": "VDD"}
        for index in range(self.bits):
            ndac_pins[f"G{index}"] = f"GN{index}"
            pdac_pins[f"G{index}"] = f"GP{index}"
        block.add("ndac", ndac, **ndac_pins)
        block.add("pdac", pdac, **pdac_pins)
        return block.check()

    def netlist(self):
        return self.description().netlist()

    def parts_built(self, block, out, cache):
        """Builds every tile and cell of the block; returns each read back from its GDS."""
        from ..block_layout import Part
        from ..cell import Cell
        from ..cell_layout import build_cell
        parts = {}
        for part in block.parts():
            if isinstance(part, Cell):
                gds, _ = build_cell(part, out, cache)
            else:
                gds, _ = part.build(out, cache)
            parts[part.name] = Part.read(gds, part.name)
        return parts

    def floorplan(self, block, parts):
        """Rows from the bottom: the PDAC; the NDAC with the switch row beside it; the detector with the shifter bank
        beside it, over the switch row. Returns each instance's lower left corner and orientation."""
        rows = [["pdac"], ["ndac", "switches"], ["detector", "shifters"]]
        parts_of = {instance.name: parts[instance.part.name] for instance in block.instances}

        def size(name):
            box = parts_of[name].bbox
            return box.width() * 0.001, box.height() * 0.001

        places = {}
        y = 0.0
        for row in rows:
            x = 0.0
            for name in row:
                places[name] = (snap(x), snap(y), "R0")
                x += size(name)[0] + GAP
            y += max(size(name)[1] for name in row) + GAP
        return places

    def layout(self, out="build", cache="build/cache/magic"):
        """The channel's layout, every part built first; raises if a net cannot be routed."""
        from ..block_layout import Placed, draw_block, placement
        block = self.description()
        parts = self.parts_built(block, out, cache)
        places = self.floorplan(block, parts)
        placed = []
        for instance in block.instances:
            x, y, orient = places[instance.name]
            part = parts[instance.part.name]
            placed.append(Placed(instance.name, part, placement(part, x, y, orient), instance.pins))
        layout, failed = draw_block(self.name, block.ports, placed)
        if failed:
            raise SikraError(f"{self.name}: nets {', '.join(sorted(failed))} could not be routed")
        return layout

    def build(self, out="build", cache="build/cache/magic", netlist_only=False):
        """Writes OUT/gds/NAME.gds, OUT/netlist/NAME.spice and the bench settings NAME.bench.toml beside the netlist,
        NAME being stimchan, or stimchan3 and so on for other widths; returns the paths written. The parts are
        built and the layout is routed in a scratch folder, and the parts are written with the views as one
        set, so a build that fails leaves OUT as it was."""
        from ..files import write_together
        from ..geometry import write_views
        text = self.netlist()
        bench = self.settings.toml(self.name)
        settings = settings_path(self.name, out)
        if netlist_only:
            netlist = settings.parent / f"{self.name}.spice"
            write_together({netlist: text, settings: bench})
            return netlist, settings
        with tempfile.TemporaryDirectory(prefix="sikra-parts-") as scratch:
            layout = self.layout(scratch, cache)
            parts = [(Path(out) / path.relative_to(scratch), path.read_bytes())
                     for path in sorted(Path(scratch).rglob("*")) if path.is_file()]
        gds, netlist = write_views(layout, self.name, text, out, more=[*parts, (settings, bench)])
        return gds, netlist, settings
