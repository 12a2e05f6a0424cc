"""Tile layout with klayout.db: unit devices from Magic placed in rows, routed on met1 and met2."""

from dataclasses import dataclass

import klayout.db as db

from . import SikraError
from .geometry import moved, snap
from .kit import LAYERS, rule
from .placement import DUMMY
from .ring import draw_ring

VIA = rule("via.1a_a")
TRACK = round(VIA + 2 * rule("m2.5"), 3)
TRACK_PITCH = 0.5
PAD_W = round(VIA + 2 * rule("via.4a"), 3)
PAD_H = round(VIA + 2 * rule("via.5a"), 3)
STRIP = 0.23
RAIL = 0.4
RAIL_GAP = 0.2
CONNECTOR_PITCH = 0.62
RING_CLEARANCE = 0.5
EDGE_CLEARANCE = 0.3
STUB_OFFSET = 0.5
# the dummies at each row end, a gds property on the first row's rail that the rule check reads
DUMMY_PROPERTY = 103
DUMMY_RECORD = "sikra_dummies={}"

if TRACK_PITCH < TRACK + rule("m2.2"):
    raise SikraError("met2 track pitch is below the track width and met2 spacing")
if CONNECTOR_PITCH < PAD_W + rule("m1.2"):
    raise SikraError("met1 connector pitch is below the pad width and met1 spacing")


class Canvas:
    """Shapes of the tile's top cell, drawn in a row's own frame and turned into the tile's frame."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.trans = db.DTrans()

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, box):
        return self.cell.shapes(self.layer(name)).insert(self.trans * box)

    def via1(self, x, y):
        half = VIA / 2
        self.box("via1", db.DBox(x - half, y - half, x + half, y + half))

    def label(self, name, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layer(name)).insert(db.DText(text, db.DTrans(point)))


@dataclass
class UnitFrame:
    """Terminal positions of one unit slot in its row's frame."""
    lower_columns: list
    upper_columns: list
    lower_pad: db.DBox
    upper_pads: list
    width: float
    upper_top: float
    gate_line: db.DBox
    stub_x: tuple


def unit_frame(lower, upper):
    """Lower device at the left, upper device beside it, both with their diffusion's bottom at y = 0."""
    lower_dx = -lower.bbox.left
    lower_dy = -lower.diff.bottom
    upper_dx = lower.bbox.width() - upper.bbox.left
    upper_dy = -upper.diff.bottom
    lower_columns = [moved(box, lower_dx, lower_dy) for box in lower.columns]
    upper_columns = [moved(box, upper_dx, upper_dy) for box in upper.columns]
    lower_pad = moved(lower.pads[0], lower_dx, lower_dy)
    upper_pads = [moved(box, upper_dx, upper_dy) for box in upper.pads]
    if lower.diff.height() > upper.diff.height():
        raise SikraError("the lower device is wider than the upper one: the unit expects the reverse")
    gate_line = db.DBox(lower_pad.center().x - STRIP / 2, upper_pads[0].bottom,
                        upper_pads[-1].right, upper_pads[0].top)
    upper_centre = (upper_columns[0].center().x + upper_columns[-1].center().x) / 2
    # the two rows share the gate channel, so their stubs stand apart
    stubs = (snap(upper_centre - STUB_OFFSET), snap(upper_centre + STUB_OFFSET))
    return UnitFrame(lower_columns, upper_columns, lower_pad, upper_pads,
                     snap(lower.bbox.width() + upper.bbox.width()),
                     upper.diff.height(), gate_line, stubs)


def draw_unit(canvas, frame, x0, kind, drain_y, gate_y, xtrack_y, rail_top, row=0):
    """Wires one unit at slot origin x0; kind is 'active' or 'dummy'."""
    def shifted(box):
        return moved(box, x0, 0)

    lower_rail, lower_x = [shifted(box) for box in frame.lower_columns]
    upper = [shifted(box) for box in frame.upper_columns]
    lower_pad = shifted(frame.lower_pad)
    gate_line = shifted(frame.gate_line)

    # gate line joining both devices
    canvas.box("met1", gate_line)
    strip_x = lower_pad.center().x
    canvas.box("met1", db.DBox(strip_x - STRIP / 2, lower_pad.bottom, strip_x + STRIP / 2, gate_line.top))

    # inner node, lower drain to the upper sources
    canvas.box("met1", db.DBox(lower_x.left, lower_x.bottom, upper[0].right, lower_x.top))

    # lower source to the rail
    canvas.box("met1", db.DBox(lower_rail.left, rail_top - 0.01, lower_rail.right, lower_rail.bottom))

    if kind == DUMMY:
        for column in upper:
            canvas.box("met1", db.DBox(column.left, rail_top - 0.01, column.right, column.bottom))
        canvas.box("met1", db.DBox(lower_rail.left, lower_rail.top - 0.1,
                                   lower_pad.left + 0.3, lower_pad.top))
        return

    sources = upper[0::2]
    drains = upper[1::2]
    if len(sources) > 1:
        left = sources[0].center().x - PAD_W / 2
        right = sources[-1].center().x + PAD_W / 2
        canvas.box("met2", db.DBox(left, xtrack_y - TRACK / 2, right, xtrack_y + TRACK / 2))
        for column in sources:
            via_on_column(canvas, column, xtrack_y)
    for column in drains:
        via_on_column(canvas, column, drain_y)

    # stub from the gate line up to its gate track
    x = x0 + frame.stub_x[row]
    canvas.box("met1", db.DBox(x - PAD_W / 2, gate_line.bottom, x + PAD_W / 2, gate_y + PAD_H / 2))
    canvas.via1(x, gate_y)


def via_on_column(canvas, column, y):
    x = column.center().x
    canvas.box("met1", db.DBox(x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2))
    canvas.via1(x, y)


@dataclass
class TileNets:
    """Nets of a tile: the drain net and gate net of each group, the rail, and the ports in order."""
    drain: dict
    gate: dict
    rail: str
    ports: list


def build_tile(name, placement, nets, lower, upper, polarity, layout=None):
    """Draws a tile from its placement and nets; returns the layout and the port positions."""
    layout = layout or db.Layout()
    layout.dbu = 0.001
    # SPICE reads names in any case
    taken = [cell.name for cell in layout.each_cell() if cell.name.lower() == name.lower()]
    if taken:
        raise SikraError(f"{name}: the tile's device cell {taken[0]} has this name")
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    frame = unit_frame(lower, upper)

    drain_nets = []
    for group in nets.drain.values():
        if group not in drain_nets:
            drain_nets.append(group)
    gate_nets = []
    for group in nets.gate.values():
        if group not in gate_nets:
            gate_nets.append(group)

    tracks_room = frame.upper_top - 2 * EDGE_CLEARANCE
    needed = (len(drain_nets)) * TRACK_PITCH + TRACK
    if needed > tracks_room:
        raise SikraError(f"{name}: {len(drain_nets)} drain tracks and the inner-node track do not fit "
                         f"in the upper device's {frame.upper_top:.2f} um")
    top_track = frame.upper_top - EDGE_CLEARANCE - TRACK / 2
    drain_y = {net: snap(top_track - index * TRACK_PITCH) for index, net in enumerate(drain_nets)}
    xtrack_y = snap(EDGE_CLEARANCE + TRACK / 2)
    if xtrack_y > min(drain_y.values()) - TRACK_PITCH + 1e-6:
        raise SikraError(f"{name}: the inner-node track collides with the drain tracks")
    first_gate = frame.gate_line.top + 0.3 + TRACK / 2
    gate_y = {net: snap(first_gate + index * TRACK_PITCH) for index, net in enumerate(gate_nets)}
    rail_top = -RAIL_GAP
    rail_bottom = rail_top - RAIL

    rows = len(placement.rows)
    columns = len(placement.rows[0])
    core_left = 0.0
    core_right = columns * frame.width

    # the second row is the first turned over about the middle of the gate channel
    axis = snap((min(gate_y.values()) + max(gate_y.values())) / 2)
    row_trans = [db.DTrans()]
    if rows == 2:
        row_trans.append(db.DTrans(db.DTrans.M0, db.DVector(0, 2 * axis)))

    connectors = {}
    nets_in_order = drain_nets + [net for net in gate_nets if net not in drain_nets]
    for index, net in enumerate(nets_in_order):
        connectors[net] = snap(core_left - 0.6 - index * CONNECTOR_PITCH)
    left_end = min(connectors.values()) - PAD_W / 2

    cell_of = {"lower": lower.name, "upper": upper.name}
    lower_dx = -lower.bbox.left
    upper_dx = lower.bbox.width() - upper.bbox.left
    spans = {}
    row_boxes = []
    for row, names in enumerate(placement.rows):
        canvas.trans = row_trans[row]
        row_box = db.DBox()
        local_gate_y = gate_y if row == 0 else {net: snap(2 * axis - y) for net, y in gate_y.items()}
        for column, group in enumerate(names):
            x0 = column * frame.width
            for key, dx, geometry in (("lower", lower_dx, lower), ("upper", upper_dx, upper)):
                place = db.DTrans(db.DVector(x0 + dx, -geometry.diff.bottom))
                inst = top.insert(db.DCellInstArray(layout.cell(cell_of[key]).cell_index(),
                                                    row_trans[row] * place))
                row_box += inst.dbbox()
            kind = DUMMY if group == DUMMY else "active"
            draw_unit(canvas, frame, x0, kind,
                      drain_y.get(nets.drain.get(group), 0), local_gate_y.get(nets.gate.get(group), 0),
                      xtrack_y, rail_top, row)
        row_boxes.append(row_box)

        # tracks of this row and its share of the gate channel
        for net, y in drain_y.items():
            canvas.box("met2", db.DBox(connectors[net] - PAD_W / 2, y - TRACK / 2, core_right, y + TRACK / 2))
            spans.setdefault(net, []).append(canvas.trans * db.DPoint(connectors[net], y))
        if row == 0:
            for net, y in gate_y.items():
                canvas.box("met2", db.DBox(connectors[net] - PAD_W / 2, y - TRACK / 2, core_right,
                                           y + TRACK / 2))
                spans.setdefault(net, []).append(db.DPoint(connectors[net], y))
        canvas.box("met1", db.DBox(left_end, rail_bottom, core_right, rail_top))

    # connectors at the left end join each net's tracks
    canvas.trans = db.DTrans()
    ports = {}
    for net, points in spans.items():
        x = connectors[net]
        ys = [point.y for point in points]
        canvas.box("met1", db.DBox(x - PAD_W / 2, min(ys) - PAD_H / 2, x + PAD_W / 2, max(ys) + PAD_H / 2))
        for y in ys:
            canvas.via1(x, y)
        ports[net] = db.DPoint(x, min(ys))

    # implants and thick-oxide marker merged over each row of devices
    device_box = db.DBox()
    for inst in top.each_inst():
        device_box += inst.dbbox()
    fill_layer = "nsdm" if polarity == "n" else "psdm"
    for row_box in row_boxes:
        top.shapes(canvas.layer(fill_layer)).insert(row_box)
        if polarity == "n":
            top.shapes(canvas.layer("hvntm")).insert(row_box)

    # guard ring, rails joined to it
    content = top.dbbox()
    inner = content.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring_kind = "pwell" if polarity == "n" else "nwell"
    outer = draw_ring(layout, top, inner, ring_kind, label=False)
    for row in range(rows):
        canvas.trans = row_trans[row]
        rail = canvas.box("met1", db.DBox(inner.left - 0.01, rail_bottom, inner.right + 0.01, rail_top))
        if row == 0:
            rail.set_property(DUMMY_PROPERTY, DUMMY_RECORD.format(placement.dummies))
    canvas.trans = db.DTrans()
    top.shapes(canvas.layer("hvi")).insert(device_box)

    label_ports(canvas, name, nets, ports, inner, outer)
    return layout, top


def label_ports(canvas, name, nets, ports, inner, outer):
    """Labels every port on met1 at its point, the rail on the left side of the ring."""
    ports[nets.rail] = db.DPoint((outer.left + inner.left) / 2, (inner.bottom + inner.top) / 2)
    for net in nets.ports:
        if net not in ports:
            raise SikraError(f"{name}: port {net} has no metal in the tile")
        canvas.cell.shapes(canvas.layer("met1_label")).insert(db.DText(net, db.DTrans(ports[net])))
