"""Layout of a small mixed cell: its devices in one row, a ring for each body, nets on met3 tracks."""

from dataclasses import dataclass, field

import klayout.db as db

from . import SikraError
from .kit import LAYERS, rule
from .magic import unit_device
from .ring import NWELL_OVER_TAP, TAP_WIDTH, draw_ring
from .geometry import read_device, snap, write_views

VIA1 = rule("via.1a_a")
VIA2 = rule("via2.1a_a")
VIA1_PAD = round(VIA1 + 2 * rule("via.5a"), 3)
VIA2_PAD = round(VIA2 + 2 * rule("via2.5"), 3)
TRACK = round(max(VIA2 + 2 * rule("m3.4"), rule("m3.1")) + 0.01, 3)
TRACK_PITCH = 0.65
TRACK_GAP = 0.5
STUB = VIA1_PAD
RING_CLEARANCE = 0.3
BAND_CLEARANCE = 0.45
# gaps between rings, n-wells included; a well's own overlap of its tap counts toward diff/tap.20
WELL_TO_PTAP = round(rule("diff/tap.20") - NWELL_OVER_TAP + 0.05, 3)
GROUP_GAP = {("pwell", "nwell"): WELL_TO_PTAP, ("nwell", "pwell"): WELL_TO_PTAP,
             ("nwell", "nwell"): rule("nwell.8")}
CONNECTOR_PITCH = 0.8
MIN_TRACK = 1.0
# a gate stub beside a source or drain stub, and two via2 pads side by side on one track of the same net
STUB_ROOM = round(max(VIA1_PAD / 2 + VIA2_PAD / 2, VIA2_PAD) + rule("m2.2") + 0.02, 3)

if TRACK_PITCH < TRACK + rule("m3.2"):
    raise SikraError("met3 track pitch is below the met3 width and spacing")
if CONNECTOR_PITCH < VIA2_PAD + rule("m2.2"):
    raise SikraError("met2 connector pitch is below the via2 pad and met2 spacing")


@dataclass
class Terminal:
    """A place where a net is reached: a via1 on met1 at (x, y), leaving down (source or drain) or up (gate)."""
    net: str
    x: float
    y: float
    side: str


@dataclass
class Group:
    kind: str
    net: str
    fets: list = field(default_factory=list)
    box: db.DBox = None
    ring: db.DBox = None


def groups_of(cell):
    """NMOS devices in the substrate and PMOS devices in one n-well for each body net.

    A VLOW well goes left of the NMOS devices and the VDD well right of them, so the NMOS ring keeps
    the two wells apart.
    """
    order = []
    groups = {}
    for fet in cell.fets:
        key = ("pwell", "VSS") if fet.polarity == "n" else ("nwell", fet.b)
        if key not in groups:
            groups[key] = Group(*key)
            order.append(key)
        groups[key].fets.append(fet)
    order.sort(key=lambda key: {"VLOW": 0, "VSS": 1}.get(key[1], 2))
    return [groups[key] for key in order]


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, name, box):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box)

    def square(self, name, x, y, size):
        half = size / 2
        self.box(name, db.DBox(x - half, y - half, x + half, y + half))

    def label(self, name, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(db.DText(text, db.DTrans(db.DPoint(x, y))))

    def via1(self, x, y):
        self.square("met1", x, y, VIA1_PAD)
        self.square("via1", x, y, VIA1)
        self.square("met2", x, y, VIA1_PAD)

    def via2(self, x, y):
        self.square("met2", x, y, VIA2_PAD)
        self.square("via2", x, y, VIA2)
        self.box("met3", db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))


def place_devices(cell, layout, cache, drawing):
    """Places every group's devices side by side, diffusion bottoms at y = 0; returns groups and terminals."""
    groups = groups_of(cell)
    terminals = []
    x = 0.0
    previous = None
    for group in groups:
        if previous is not None:
            margin = TAP_WIDTH + RING_CLEARANCE + (NWELL_OVER_TAP if previous.kind == "nwell" else 0)
            margin += TAP_WIDTH + RING_CLEARANCE + (NWELL_OVER_TAP if group.kind == "nwell" else 0)
            x = snap(previous.box.right + margin + GROUP_GAP[previous.kind, group.kind])
        box = db.DBox()
        for fet in group.fets:
            gds, name = unit_device(fet.dev, fet.finger, fet.l, fet.nf, cache)
            geometry = read_device(gds, name, layout)
            dx = snap(x - geometry.bbox.left)
            dy = -geometry.diff.bottom
            inst = drawing.top.insert(db.DCellInstArray(layout.cell(name).cell_index(),
                                                        db.DTrans(db.DVector(dx, dy))))
            box += inst.dbbox()
            terminals.extend(device_terminals(fet, geometry, dx, dy, drawing))
            x = snap(x + geometry.bbox.width())
        group.box = box
        previous = group
    return groups, terminals


def device_terminals(fet, geometry, dx, dy, drawing):
    """Vias on each source and drain column's foot and on the gate line, with the met1 they need."""
    found = []
    columns = [db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy) for box in geometry.columns]
    pads = [db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy) for box in geometry.pads]
    if len(columns) != fet.nf + 1:
        raise SikraError(f"{fet.name}: the generator drew {len(columns)} columns for {fet.nf} fingers")
    for index, column in enumerate(columns):
        net = fet.s if index % 2 == 0 else fet.d
        x = column.center().x
        y = snap(column.bottom + VIA1_PAD / 2)
        found.append(Terminal(net, x, y, "down"))

    # gate line over every finger's pad, widened where the via lands
    drawing.box("met1", db.DBox(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top))
    first = pads[0]
    x = first.center().x
    y = snap(first.bottom + VIA1_PAD / 2)
    drawing.box("met1", db.DBox(first.left, first.bottom, first.right, y + VIA1_PAD / 2))
    # a gate stub may pass down between the source and drain stubs where the gate is long enough
    room = min(abs(column.center().x - x) for column in columns)
    side = "either" if room >= STUB_ROOM else "up"
    found.append(Terminal(fet.g, x, y, side))
    return found


def pack(spans):
    """Left-edge packing of track spans into rows; spans maps a net to (left, right)."""
    rows = []
    placed = {}
    for net in sorted(spans, key=lambda item: (spans[item][0], item)):
        left, right = spans[net]
        for index, end in enumerate(rows):
            if left > end + TRACK_GAP:
                rows[index] = right
                placed[net] = index
                break
        else:
            rows.append(right)
            placed[net] = len(rows) - 1
    return placed, len(rows)


def widened_ports(spans, rows, ports, cell_box):
    """Port tracks stretched along their row over the rings' width, up to their neighbours.

    A block reaches a port by a met2 strip dropped onto its track, so a longer track gives it more places.
    Two ports side by side share the room between them.
    """
    widened = dict(spans)
    by_row = {}
    for net, row in rows.items():
        by_row.setdefault(row, []).append(net)
    for nets in by_row.values():
        nets.sort(key=lambda net: spans[net][0])
        for index, net in enumerate(nets):
            if net not in ports:
                continue
            left, right = spans[net]
            low, high = cell_box.left, cell_box.right
            if index > 0:
                other = nets[index - 1]
                edge = spans[other][1]
                low = (edge + left) / 2 + TRACK_GAP / 2 if other in ports else edge + TRACK_GAP
            if index + 1 < len(nets):
                other = nets[index + 1]
                edge = spans[other][0]
                high = (right + edge) / 2 - TRACK_GAP / 2 if other in ports else edge - TRACK_GAP
            low, high = max(low, cell_box.left), min(high, cell_box.right)
            widened[net] = (snap(min(left, low)), snap(max(right, high)))
    return widened


def build_cell(cell, out, cache):
    """Writes OUT/gds/NAME.gds and OUT/netlist/NAME.spice for a cell description; returns both paths."""
    cell.check()
    netlist_text = cell.netlist()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    drawing = Drawing(layout, top)
    groups, terminals = place_devices(cell, layout, cache, drawing)

    # rings, one for each body
    device_terminals_only = list(terminals)
    for group in groups:
        inner = group.box.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        group.ring = draw_ring(layout, top, inner, group.kind, label=False)
        fill = "nsdm" if group.kind == "pwell" else "psdm"
        drawing.box(fill, group.box)
        drawing.box("hvi", group.box)
        if group.kind == "pwell":
            drawing.box("hvntm", group.box)
        # the ring reaches its net from its lower left corner
        terminals.append(Terminal(group.net, snap(inner.left - TAP_WIDTH / 2),
                                  snap(inner.bottom - TAP_WIDTH / 2), "down"))

    cell_box = db.DBox()
    for group in groups:
        extra = NWELL_OVER_TAP if group.kind == "nwell" else 0
        cell_box += group.ring.enlarged(extra, extra)
    # one thick-oxide marker over every ring, so no two markers stand closer than their spacing
    drawing.box("hvi", cell_box)

    # gates go down too where their net has sources or drains and the gate leaves room
    sources = {terminal.net for terminal in terminals if terminal.side == "down"}
    for terminal in terminals:
        if terminal.side == "either":
            terminal.side = "down" if terminal.net in sources else "up"

    # two bands of met3 tracks: sources and drains below, gates above
    # a band with no terminal of its own still starts next to the row
    lowest = min(terminal.y for terminal in device_terminals_only)
    highest = max([terminal.y for terminal in device_terminals_only if terminal.side == "up"] or [lowest])
    bands = {"down": {}, "up": {}}
    for terminal in terminals:
        left, right = bands[terminal.side].get(terminal.net, (terminal.x, terminal.x))
        bands[terminal.side][terminal.net] = (min(left, terminal.x), max(right, terminal.x))

    both = [net for net in bands["down"] if net in bands["up"]]
    both.sort(key=lambda net: (net not in cell.ports, net))
    connector_x = {net: snap(cell_box.left - 0.6 - index * CONNECTOR_PITCH) for index, net in enumerate(both)}
    track_y = {}
    for side, sign, start in (("down", -1, lowest - VIA1_PAD / 2 - BAND_CLEARANCE - TRACK / 2),
                              ("up", 1, highest + VIA1_PAD / 2 + BAND_CLEARANCE + TRACK / 2)):
        spans = {}
        for net, (left, right) in bands[side].items():
            if net in connector_x:
                left = connector_x[net]
            if right - left < MIN_TRACK:
                right = left + MIN_TRACK
            spans[net] = (left - TRACK / 2, right + TRACK / 2)
        rows, _ = pack(spans)
        spans = widened_ports(spans, rows, cell.ports, cell_box)
        for net, row in rows.items():
            y = snap(start + sign * row * TRACK_PITCH)
            track_y[side, net] = y
            left, right = spans[net]
            drawing.box("met3", db.DBox(left, y - TRACK / 2, right, y + TRACK / 2))

    # stubs from each terminal to its track
    for terminal in terminals:
        y = track_y[terminal.side, terminal.net]
        drawing.via1(terminal.x, terminal.y)
        low, high = sorted((terminal.y, y))
        drawing.box("met2", db.DBox(terminal.x - STUB / 2, low, terminal.x + STUB / 2, high))
        drawing.via2(terminal.x, y)

    # connectors join a net's two tracks outside the rings
    for net, x in connector_x.items():
        low, high = track_y["down", net], track_y["up", net]
        drawing.box("met2", db.DBox(x - STUB / 2, low, x + STUB / 2, high))
        drawing.via2(x, low)
        drawing.via2(x, high)

    # port labels on their tracks
    for port in cell.ports:
        side = "down" if ("down", port) in track_y else "up"
        if (side, port) not in track_y:
            raise SikraError(f"{cell.name}: port {port} has no track")
        left = min(terminal.x for terminal in terminals if terminal.net == port and terminal.side == side)
        if port in connector_x:
            left = connector_x[port]
        drawing.label("met3_label", port, left, track_y[side, port])

    return write_views(layout, cell.name, netlist_text, out)
