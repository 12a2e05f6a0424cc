"""Compact DAC: the upper devices of the units in multi-finger rows that share drain columns, the lower devices in
pairs on a shared rail column, a dummy finger at every end of an upper-row diffusion, one guard ring."""

from dataclasses import dataclass

import klayout.db as db

from . import SikraError
from .kit import rule
from .magic import unit_device
from .placement import BIAS, DUMMY
from .ring import TAP_WIDTH, draw_ring
from .geometry import moved, read_device, snap
from .tile_layout import DUMMY_PROPERTY, PAD_H, PAD_W, RING_CLEARANCE, TRACK, Canvas, label_ports

# Magic's diff/tap.15a for 5 V diffusion; the KLayout deck asks 0.27 um
DIFF_GAP = 0.30
# lower pairs stand this far apart where the row is long enough, so that no lower device has a neighbour's gate
# within 2 um of its own diffusion, as the devices at the ends of the sub-row have none
PAIR_GAP = 1.875
MET1_SPACE = rule("m1.2")
JOG = 0.23
LANE = PAD_W
GAP_SPACE = 0.16
TRACK_EDGE = 0.2
TRACK_PITCH = 0.5
LEAST_TRACK_PITCH = round(TRACK + rule("m2.2"), 3)
CONNECTOR_PITCH = 0.5
CONNECTOR_OFFSET = 0.6
# between the gate contacts of the two rows, which face each other: npc.2 asks 0.27 um
ROW_CLEARANCE = 0.3
FORM_RECORD = "sikra_form=compact"

if CONNECTOR_PITCH < PAD_W + MET1_SPACE:
    raise SikraError("met1 connector pitch is below the pad width and met1 spacing")


@dataclass
class Run:
    """Slots on one diffusion of an upper row, between its two dummy fingers."""
    row: int
    columns: list
    groups: list
    drain: str


def islands(placement):
    """Slots that stand on a diffusion of their own: the bias unit, whose drain is the reference, and the slot that
    a half turn about the centre takes it to, so that the rows stay point images of each other."""
    rows = len(placement.rows)
    columns = placement.columns
    found = set()
    for row, column, group in placement.slots():
        if group == BIAS:
            found.add((row, column))
            found.add((rows - 1 - row, columns - 1 - column))
    if not found:
        raise SikraError("the placement has no bias unit")
    return found


def runs_of(placement, nets):
    """Each upper-row diffusion in order, row by row and left to right."""
    alone = islands(placement)
    pieces = []
    for row, names in enumerate(placement.rows):
        if DUMMY in names:
            raise SikraError("a compact DAC is placed without dummy units: its dummies are fingers")
        current = []
        for column, group in enumerate(names):
            if (row, column) in alone:
                pieces += [(row, current), (row, [(column, group)])]
                current = []
            else:
                current.append((column, group))
        pieces.append((row, current))
    runs = []
    for row, piece in pieces:
        if not piece:
            continue
        drains = {nets.drain[group] for _, group in piece}
        if len(drains) != 1:
            raise SikraError(f"units of drains {', '.join(sorted(drains))} share a diffusion")
        runs.append(Run(row, [column for column, _ in piece], [group for _, group in piece], drains.pop()))
    return runs


def pairs_of(placement):
    """The lower devices of each row in pairs of neighbouring slots."""
    if placement.columns % 2:
        raise SikraError(f"rows of {placement.columns} slots: the lower devices stand in pairs")
    return [(row, column, column + 1) for row in range(len(placement.rows))
            for column in range(0, placement.columns, 2)]


def dummy_cards(placement, nets, model, finger, length):
    """One off device for each dummy finger: drain on the run's drain net, gate, source and body on the rail."""
    cards = []
    for run in runs_of(placement, nets):
        for _ in range(2):
            rail = nets.rail
            cards.append(f"XD{len(cards)} {run.drain} {rail} {rail} {rail} {model} w={finger:g} l={length:g}")
    return cards


def check_unit(unit):
    if unit.upper.nf % 2:
        raise SikraError(f"{unit.name}: the upper device has {unit.upper.nf} fingers, and a compact row needs an "
                         "even count so that each unit ends on its drain")
    if unit.lower.nf != 1:
        raise SikraError(f"{unit.name}: the lower device has {unit.lower.nf} fingers, and a compact row pairs "
                         "single-finger lower devices")


class Met1:
    """The met1 of one row by net, in dbu, to keep the nets apart."""

    def __init__(self, dbu):
        self.dbu = dbu
        self.nets = {}

    def add(self, net, box):
        self.nets.setdefault(net, db.Region()).insert(box.to_itype(self.dbu))

    def clashes(self, net, boxes):
        """Nets whose met1 comes within the spacing of these boxes."""
        mine = db.Region()
        for box in boxes:
            mine.insert(box.to_itype(self.dbu))
        grown = mine.sized(int(round(MET1_SPACE / self.dbu)) - 1)
        return sorted(other for other, region in self.nets.items()
                      if other != net and not (region & grown).is_empty())


@dataclass
class RowFrame:
    """Heights of a row in its own frame: the lower diffusion from 0, the jogs, the upper diffusion."""
    lower_top: float
    level_a: float
    level_b: float
    upper_bottom: float
    upper_top: float
    top: float


def row_frame(lower, upper):
    lower_top = lower.diff.height()
    level_a = snap(lower_top + GAP_SPACE + JOG / 2)
    level_b = snap(level_a + JOG + GAP_SPACE)
    upper_bottom = snap(level_b + JOG / 2 + GAP_SPACE)
    upper_top = upper_bottom + upper.diff.height()
    top = upper_bottom - upper.diff.bottom + upper.bbox.top
    return RowFrame(lower_top, level_a, level_b, upper_bottom, upper_top, top)


def track_heights(name, frame, nets_over):
    """Track centres over the upper diffusion, bottom up, for the nets in order."""
    room = frame.upper_top - frame.upper_bottom - 2 * TRACK_EDGE - TRACK
    count = len(nets_over)
    pitch = TRACK_PITCH if count < 2 else min(TRACK_PITCH, room / (count - 1))
    if pitch < LEAST_TRACK_PITCH - 1e-9:
        raise SikraError(f"{name}: {count} met2 tracks do not fit over the upper device's "
                         f"{frame.upper_top - frame.upper_bottom:.2f} um")
    pitch = max(LEAST_TRACK_PITCH, snap(pitch - 0.0025))
    used = (count - 1) * pitch
    first = (frame.upper_bottom + frame.upper_top) / 2 - used / 2
    return {net: snap(first + index * pitch) for index, net in enumerate(nets_over)}


@dataclass
class Slot:
    """One unit as drawn in its row's frame."""
    group: object
    gate: str
    inner: str
    fingers: list
    pads: list
    x_columns: list
    lower_x: db.DBox = None
    lower_finger: float = None
    lower_pad: db.DBox = None

    @property
    def x_centre(self):
        return sum(column.center().x for column in self.x_columns) / len(self.x_columns)


def build_compact(name, placement, nets, unit, polarity, cache, layout):
    """Draws the compact DAC in a new top cell of layout; returns the top cell."""
    check_unit(unit)
    dev = unit.dev
    taken = [cell.name for cell in layout.each_cell() if cell.name.lower() == name.lower()]
    if taken:
        raise SikraError(f"{name}: the tile's device cell {taken[0]} has this name")

    runs = runs_of(placement, nets)
    geometry = {}
    for run in runs:
        count = len(run.groups) * unit.upper.nf + 2
        if count not in geometry:
            gds, cell = unit_device(dev, unit.upper.finger, unit.upper.l, count, cache)
            found = read_device(gds, cell, layout)
            if len(found.columns) != count + 1 or len(found.pads) != count:
                raise SikraError(f"{found.name} shows {len(found.columns)} columns and {len(found.pads)} gate "
                                 f"pads for {count} fingers")
            geometry[count] = found
    gds, cell = unit_device(dev, unit.lower.finger, unit.lower.l, 2, cache, contacts="bottom")
    lower = read_device(gds, cell, layout)
    if len(lower.columns) != 3 or len(lower.pads) != 2 or any(pad.top > lower.diff.bottom for pad in lower.pads):
        raise SikraError(f"{lower.name} is not a pair of fingers with their gate contacts below")

    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    frame = row_frame(lower, next(iter(geometry.values())))
    gate_nets = [net for net in dict.fromkeys(nets.gate.values()) if net != nets.rail]
    drain_nets = [net for net in dict.fromkeys(nets.drain.values()) if net not in gate_nets]
    track_y = track_heights(name, frame, [nets.rail, *drain_nets, *gate_nets])
    lower_rail_y = snap(frame.lower_top / 2)
    axis = snap(frame.top + ROW_CLEARANCE / 2)
    rows = len(placement.rows)
    row_trans = [db.DTrans(), db.DTrans(db.DTrans.M0, db.DVector(0, 2 * axis))][:rows]

    row_right = None
    for row in range(rows):
        canvas.trans = row_trans[row]
        met1 = Met1(layout.dbu)
        row_runs = [run for run in runs if run.row == row]
        slots, extent = draw_upper(canvas, top, row_runs, geometry, unit, frame, nets, track_y, met1)
        draw_lower(canvas, top, row, placement, slots, extent, lower, nets, lower_rail_y, met1)
        for key in sorted(slots):
            draw_wiring(canvas, slots[key], frame, track_y, met1)
        row_right = extent.right if row_right is None else max(row_right, extent.right)

    # one fill of implant and thick-oxide marker over every device
    device_box = db.DBox()
    for inst in top.each_inst():
        device_box += inst.dbbox()
    canvas.trans = db.DTrans()
    canvas.box("nsdm" if polarity == "n" else "psdm", device_box)
    if polarity == "n":
        canvas.box("hvntm", device_box)

    # tracks to the connectors at the left end, which join the rows
    connectors = {net: snap(device_box.left - CONNECTOR_OFFSET - index * CONNECTOR_PITCH)
                  for index, net in enumerate([*drain_nets, *gate_nets])}
    ports = {}
    for net, x in connectors.items():
        ys = []
        for row in range(rows):
            canvas.trans = row_trans[row]
            y = track_y[net]
            canvas.box("met2", db.DBox(x - PAD_W / 2, y - TRACK / 2, row_right, y + TRACK / 2))
            canvas.box("met1", db.DBox(x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2))
            canvas.via1(x, y)
            ys.append((row_trans[row] * db.DPoint(x, y)).y)
        canvas.trans = db.DTrans()
        canvas.box("met1", db.DBox(x - PAD_W / 2, min(ys) - PAD_H / 2, x + PAD_W / 2, max(ys) + PAD_H / 2))
        ports[net] = db.DPoint(x, min(ys))

    # ring, with the rail tracks of every row run out to it
    inner = top.dbbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = draw_ring(layout, top, inner, "pwell" if polarity == "n" else "nwell", label=False)
    ends = (snap(inner.left - TAP_WIDTH / 2), snap(inner.right + TAP_WIDTH / 2))
    record = None
    for row in range(rows):
        canvas.trans = row_trans[row]
        for y in (track_y[nets.rail], lower_rail_y):
            shape = canvas.box("met2", db.DBox(ends[0] - PAD_W / 2, y - TRACK / 2, ends[1] + PAD_W / 2,
                                               y + TRACK / 2))
            record = record or shape
            for x in ends:
                canvas.via1(x, y)
    record.set_property(DUMMY_PROPERTY, FORM_RECORD)
    canvas.trans = db.DTrans()
    top.shapes(canvas.layer("hvi")).insert(device_box)

    label_ports(canvas, name, nets, ports, inner, outer)
    return top


def place_device(canvas, top, geometry, x, y):
    """An instance of a generated device with its own origin at (x, y) of the row frame."""
    layout = top.layout()
    return top.insert(db.DCellInstArray(layout.cell(geometry.name).cell_index(),
                                        canvas.trans * db.DTrans(db.DVector(x, y))))


def via_pad(canvas, met1, net, x, y):
    box = db.DBox(x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)
    canvas.box("met1", box)
    met1.add(net, box)
    canvas.via1(x, y)


def draw_upper(canvas, top, runs, geometry, unit, frame, nets, track_y, met1):
    """The upper diffusions of one row, left to right; returns its units by slot column and the row's extent."""
    per_unit = unit.upper.nf
    cursor = 0.0
    slots = {}
    extent = db.DBox()
    for run in runs:
        upper = geometry[len(run.groups) * per_unit + 2]
        dx = snap(cursor - upper.diff.left)
        dy = frame.upper_bottom - upper.diff.bottom
        place_device(canvas, top, upper, dx, dy)
        columns = [moved(box, dx, dy) for box in upper.columns]
        pads = [moved(box, dx, dy) for box in upper.pads]
        cursor = dx + upper.diff.right + DIFF_GAP
        extent += moved(upper.diff, dx, dy)

        # the rail at both ends, then D X D ... for each unit
        column_nets = [nets.rail] * len(columns)
        pad_nets = [nets.rail] * len(pads)
        for index, (column, group) in enumerate(zip(run.columns, run.groups)):
            first = 1 + index * per_unit
            inner = f"X{column}"
            for offset in range(per_unit + 1):
                column_nets[first + offset] = run.drain if offset % 2 == 0 else inner
            for offset in range(per_unit):
                pad_nets[first + offset] = nets.gate[group]
            slots[column] = Slot(group, nets.gate[group], inner,
                                 [pads[first + offset].center().x for offset in range(per_unit)],
                                 pads[first:first + per_unit],
                                 [columns[first + offset] for offset in range(1, per_unit, 2)])
        for column, net in zip(columns, column_nets):
            met1.add(net, column)
        for pad, net in zip(pads, pad_nets):
            met1.add(net, pad)

        # drains to their track
        for column, net in zip(columns, column_nets):
            if net == run.drain:
                via_pad(canvas, met1, net, column.center().x, track_y[net])

        # dummy fingers: gate and outer column on the rail track
        rail_y = track_y[nets.rail]
        for pad, outer in ((pads[0], columns[0]), (pads[-1], columns[-1])):
            x = snap(pad.center().x)
            lane = db.DBox(x - LANE / 2, rail_y - PAD_H / 2, x + LANE / 2, pad.top)
            canvas.box("met1", lane)
            met1.add(nets.rail, lane)
            canvas.via1(x, rail_y)
            via_pad(canvas, met1, nets.rail, outer.center().x, rail_y)
    return slots, extent


def pair_centres(wanted, width, room, middle):
    """Pair centres as near the wanted ones as the pairs' spacing allows.

    The pairs stand PAIR_GAP apart if they fit in the room that way, else the least diffusion spacing apart.
    Pairs that would stand too close are moved as one block, evenly spaced about the mean of their wanted
    centres, so that a row and its mirror image come out alike.
    """
    count = len(wanted)
    gap = PAIR_GAP if count * width + (count - 1) * PAIR_GAP <= room else DIFF_GAP
    pitch = width + gap
    order = sorted(range(len(wanted)), key=lambda index: wanted[index])
    blocks = [[index] for index in order]

    def first(block):
        return sum(wanted[index] for index in block) / len(block) - (len(block) - 1) * pitch / 2

    merged = True
    while merged:
        merged = False
        for number in range(len(blocks) - 1):
            left, right = blocks[number], blocks[number + 1]
            if first(left) + len(left) * pitch > first(right) + 1e-9:
                blocks[number:number + 2] = [left + right]
                merged = True
                break
    centres = {}
    for block in blocks:
        for position, index in enumerate(block):
            centres[index] = first(block) + position * pitch

    # rounded away from the middle alike on both sides, so that mirror images stay mirror images
    def rounded(value):
        offset = value - middle
        return middle + (1 if offset >= 0 else -1) * snap(abs(offset))

    return [rounded(centres[index]) for index in range(len(wanted))]


def draw_lower(canvas, top, row, placement, slots, extent, lower, nets, rail_y, met1):
    """The lower pairs of one row under their units, each pair's rail column on the row's lower rail track."""
    pairs = [(first, second) for pair_row, first, second in pairs_of(placement) if pair_row == row]
    wanted = [(slots[first].x_centre + slots[second].x_centre) / 2 for first, second in pairs]
    middle = lower.columns[1].center().x
    centres = pair_centres(wanted, lower.diff.width(), extent.width(), snap(extent.center().x))
    dy = -lower.diff.bottom
    for (first, second), centre in zip(pairs, centres):
        dx = snap(centre - middle)
        place_device(canvas, top, lower, dx, dy)
        columns = [moved(box, dx, dy) for box in lower.columns]
        pads = [moved(box, dx, dy) for box in lower.pads]
        for slot, column, pad in ((slots[first], columns[0], pads[0]), (slots[second], columns[2], pads[1])):
            slot.lower_x = column
            slot.lower_finger = snap(pad.center().x)
            slot.lower_pad = pad
            met1.add(slot.inner, column)
            met1.add(slot.gate, pad)
        met1.add(nets.rail, columns[1])
        via_pad(canvas, met1, nets.rail, columns[1].center().x, rail_y)


def inner_shapes(slot, frame, level):
    """The unit's inner node: its X columns down to the level, joined there, and down to its lower device's drain."""
    width = slot.lower_x.width()
    shapes = [db.DBox(column.left, level - JOG / 2, column.right, column.bottom + 0.01) for column in slot.x_columns]
    xs = [column.center().x for column in slot.x_columns] + [slot.lower_x.center().x]
    shapes.append(db.DBox(min(xs) - width / 2, level - JOG / 2, max(xs) + width / 2, level + JOG / 2))
    shapes.append(db.DBox(slot.lower_x.left, slot.lower_x.top - 0.01, slot.lower_x.right, level))
    return shapes


def gate_shapes(slot, x, level, track_y):
    """The unit's gate: a bar over its upper gate contacts, a lane down over the upper finger at x to the level, a
    jog there and a lane over the lower finger to its contact, with a pad for the via onto the branch's track."""
    bar = db.DBox(slot.pads[0].left, slot.pads[0].bottom, slot.pads[-1].right, slot.pads[0].top)
    lower_x = slot.lower_finger
    y = track_y[slot.gate]
    return [bar,
            db.DBox(x - LANE / 2, level - JOG / 2, x + LANE / 2, bar.top),
            db.DBox(min(x, lower_x) - LANE / 2, level - JOG / 2, max(x, lower_x) + LANE / 2, level + JOG / 2),
            db.DBox(lower_x - LANE / 2, slot.lower_pad.bottom, lower_x + LANE / 2, level),
            db.DBox(x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)]


def draw_wiring(canvas, slot, frame, track_y, met1):
    """Joins the unit's two devices: the inner node on one of the two levels of the gap and the gate on the other,
    the gate's lane over whichever upper finger keeps clear of every other net."""
    tried = []
    for inner_level, gate_level in ((frame.level_b, frame.level_a), (frame.level_a, frame.level_b)):
        inner = inner_shapes(slot, frame, inner_level)
        clash = met1.clashes(slot.inner, inner)
        if clash:
            tried.append(f"inner node at {inner_level:.3f} ({', '.join(clash)})")
            continue
        for x in sorted(slot.fingers, key=lambda item: (abs(item - slot.lower_finger), item)):
            x = snap(x)
            gate = gate_shapes(slot, x, gate_level, track_y)
            clash = met1.clashes(slot.gate, gate)
            reach = int(round(MET1_SPACE / met1.dbu)) - 1
            grown = db.Region([box.to_itype(met1.dbu) for box in gate]).sized(reach)
            if not (grown & db.Region([box.to_itype(met1.dbu) for box in inner])).is_empty():
                clash.append(slot.inner)
            if clash:
                tried.append(f"lane {x:.3f} at {gate_level:.3f} ({', '.join(clash)})")
                continue
            for net, shapes in ((slot.inner, inner), (slot.gate, gate)):
                for box in shapes:
                    canvas.box("met1", box)
                    met1.add(net, box)
            canvas.via1(x, track_y[slot.gate])
            return
    raise SikraError(f"the unit at {slot.x_centre:.2f} um cannot join its devices: {'; '.join(tried)}")
