"""The stimchan channel: NDAC and PDAC tiles, code and polarity switches, discharge gate, shifters, detector, interlock."""

import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import SikraError
from ..block_description import Block
from ..prims import cells
from ..tile import Tile
from ..settings import Settings, settings_path

# a 6-bit compact NDAC is refused by the tile builder, because its 9 met2 tracks do not fit over the upper
# device's 4 um finger
BITS = range(3, 6)
# gaps between parts, for the n-well spacing and routing tracks
GAP_X = 3.5
GAP_Y = 4.2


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
        shifter, shifter_hi = cells.shifter(), cells.shifter_hi()
        supplies = {"GOOD": "GOOD", "BAD": "BAD", "VDD": "VDD", "VLOW": "VLOW", "VSS": "VSS"}

        # inputs through the shifters, the detector holding them safe
        block.add("detector", cells.vlowgood(), VLOW="VLOW", GOOD="GOOD", BAD="BAD", VDD="VDD", VSS="VSS")
        for index in range(self.bits):
            block.add(f"shift_code{index}", shifter, IN=f"CODE{index}", OUT=f"C{index}", OUTB=f"CB{index}",
                      **supplies)
        block.add("shift_cath", shifter, IN="CATH", OUT="CATH5", OUTB="CATHB5", **supplies)
        block.add("shift_anod", shifter, IN="ANOD", OUT="ANOD5", OUTB="ANODB5", **supplies)
        block.add("shift_disch", shifter_hi, IN="DISCH", OUT="DISCH5", OUTB="DISCHB5", **supplies)

        # DACs and their code switches
        ndac_pins = {"REF": "IREFN", "OUT": "DN", "VSS": "VSS"}
        pdac_pins = {"REF": "IREFP", "OUT": "DP", "VDD": "VDD"}
        for index in range(self.bits):
            ndac_pins[f"G{index}"] = f"GN{index}"
            pdac_pins[f"G{index}"] = f"GP{index}"
            block.add(f"nsw{index}", cells.nswitch(), BIAS="IREFN", G=f"GN{index}", EN=f"C{index}",
                      ENB=f"CB{index}", VSS="VSS")
            block.add(f"psw{index}", cells.pswitch(), BIAS="IREFP", G=f"GP{index}", EN=f"C{index}",
                      ENB=f"CB{index}", VDD="VDD")
        block.add("ndac", ndac, **ndac_pins)
        block.add("pdac", pdac, **pdac_pins)

        # polarity, interlock and discharge at the OUT end
        block.add("interlock", cells.interlock(), CATH="CATH5", CATHB="CATHB5", ANOD="ANOD5",
                  ANODB="ANODB5", NG="NG", PG="PG", VDD="VDD", VSS="VSS")
        block.add("npol", cells.npol(), D="DN", OUT="OUT", G="NG", VSS="VSS")
        block.add("ppol", cells.ppol(), D="DP", OUT="OUT", G="PG", VDD="VDD")
        block.add("discharge", cells.tgate(), A="OUT", B="VMID", EN="DISCH5", ENB="DISCHB5", VDD="VDD",
                  VSS="VSS")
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
        """Rows from the bottom: NDAC and detector; PDAC with the DISCH shifter, the discharge gate and the interlock
        stacked beside it; the code switches with the polarity switches; three code shifters; the other code
        shifters with the CATH and ANOD shifters. A tuple in a row is a stack, bottom up. Returns each instance's
        lower left corner and orientation."""
        codes = [f"shift_code{index}" for index in range(self.bits)]
        rows = [
            ["ndac", "detector"],
            ["pdac", ("shift_disch", "discharge", "interlock")],
            [name for index in range(self.bits) for name in (f"psw{index}", f"nsw{index}")] + ["npol", "ppol"],
            codes[:3],
            [*codes[3:], "shift_cath", "shift_anod"],
        ]
        parts_of = {instance.name: parts[instance.part.name] for instance in block.instances}

        def size(name):
            box = parts_of[name].bbox
            return box.width() * 0.001, box.height() * 0.001

        places = {}
        y = 0.0
        for row in rows:
            x = 0.0
            height = 0.0
            for entry in row:
                stack = entry if isinstance(entry, tuple) else (entry,)
                level = y
                for name in stack:
                    places[name] = (x, level, "R0")
                    level += size(name)[1] + GAP_Y
                x += max(size(name)[0] for name in stack) + GAP_X
                height = max(height, level - GAP_Y - y)
            y += height + GAP_Y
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
