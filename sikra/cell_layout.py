"""Cell layout: devices in bands by well and tap type, one ring to a band, each circuit a slice across the bands.

Devices stand in rows with their diffusions aligned at the top. Sources and drains are reached on horizontal met2
tracks over the devices, gates on met2 tracks over the gate contacts, and a net that spans rows, or is a port,
runs on a vertical met3 column that drops a via2 onto its tracks. Ports are labelled on their met3 columns.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import SikraError
from .geometry import read_device, snap, write_views
from .kit import LAYERS, rule
from .magic import unit_device
from .ring import NWELL_OVER_TAP, TAP_WIDTH, draw_ring

VIA1 = rule("via.1a_a")
VIA2 = rule("via2.1a_a")
PAD_W = round(VIA1 + 2 * rule("via.4a"), 3)
PAD_H = round(VIA1 + 2 * rule("via.5a"), 3)
PAD2 = round(VIA2 + 2 * rule("via2.5"), 3)
PAD3 = round(max(VIA2 + 2 * rule("m3.4"), rule("m3.1")), 3)
TRACK = PAD_H
TRACK_PITCH = 0.5
TRACK_GAP = 0.16
# the highest source and drain track sits this far under the diffusion's top, so that its via2 pads clear the
# gate track on the gate contacts, which the generator draws at least GATE_ABOVE over the diffusion
SD_TOP = 0.185
GATE_ABOVE = 0.16
COLUMN_PITCH = 0.65
# least met3 column, for the kit's least met3 area
COLUMN_LEAST = 0.8
DEVICE_GAP = 0.3
UPRIGHT_GAP = 0.5
FOOTPRINT_MARGIN = 0.05
ROW_GAP = 0.25
RING_CLEARANCE = 0.3
# a well's own overlap of its tap counts toward diff/tap.20
WELL_TO_PTAP = round(rule("diff/tap.20") - NWELL_OVER_TAP + 0.05, 3)
BAND_GAP = {("pwell", "nwell"): WELL_TO_PTAP, ("nwell", "pwell"): WELL_TO_PTAP, ("nwell", "nwell"): rule("nwell.8")}
BAND_ORDER = {"VLOW": 0, "VSS": 1, "VDD": 2}

if TRACK_PITCH < (PAD2 + TRACK) / 2 + rule("m2.2"):
    raise SikraError("met2 track pitch is below a via2 pad beside a track and the met2 spacing")
if COLUMN_PITCH < PAD3 + rule("m3.2"):
    raise SikraError("met3 column pitch is below the column width and met3 spacing")
if SD_TOP + GATE_ABOVE < PAD2 / 2 + rule("m2.2") - 1e-9:
    raise SikraError("the highest source and drain track comes within met2 spacing of the gate track")


@dataclass
class Device:
    """A transistor as drawn: its generated geometry turned upright or not, then moved to (dx, dy)."""
    fet: object
    geometry: object
    turn: db.DTrans
    dx: float = 0.0
    dy: float = 0.0

    def box(self, box):
        return box.transformed(self.turn).moved(db.DVector(self.dx, self.dy))

    @property
    def diff(self):
        return self.box(self.geometry.diff)

    @property
    def bbox(self):
        return self.box(self.geometry.bbox)

    def footprint(self):
        """Diffusion and met1 of the device, with room for the poly beyond them."""
        found = self.diff
        for box in self.geometry.columns + self.geometry.pads:
            found += self.box(box)
        return found.enlarged(FOOTPRINT_MARGIN, FOOTPRINT_MARGIN)


@dataclass
class Terminal:
    """Where a net meets a device: met1 in the row's frame, the zone of tracks it reaches and how.

    reach is "column" (a source or drain column, drawn longer down to a lower track), "gate" (the gate line, a
    stub up to a higher track), "up" and "down" (the end of an upright device, drawn longer that way) or "strip"
    (an upright device's gate, reached within its length only).
    """
    net: str
    zone: str
    shape: db.DBox
    reach: str
    x: float = None

    def reaches(self, y):
        half = PAD_H / 2
        if self.reach == "strip":
            return self.shape.bottom + half - 1e-9 <= y <= self.shape.top - half + 1e-9
        if self.reach in ("column", "down"):
            return y + half <= self.shape.top + 1e-9
        return y - half >= self.shape.bottom - 1e-9

    def shapes(self, y):
        """met1 that joins the terminal to a via1 at (x, y)."""
        half = PAD_H / 2
        x, shape = self.x, self.shape
        pad = db.DBox(x - PAD_W / 2, y - half, x + PAD_W / 2, y + half)
        if self.reach in ("column", "down"):
            return [pad, db.DBox(shape.left, min(shape.bottom, y - half), shape.right, shape.top)]
        if self.reach == "strip":
            return [pad]
        if self.reach == "up":
            return [pad, db.DBox(shape.left, shape.bottom, shape.right, max(shape.top, y + half))]
        # the lowest gate track sits on the gate line, widened above it for the via's enclosure
        return [pad, db.DBox(x - PAD_W / 2, shape.bottom, x + PAD_W / 2, max(shape.bottom + PAD_H, y + half))]


@dataclass
class Row:
    band: object
    number: int
    devices: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    offset: float = 0.0


@dataclass
class Band:
    kind: str
    rail: str
    rows: list = field(default_factory=list)
    inner: db.DBox = None
    outer: db.DBox = None


@dataclass
class Column:
    """A net's met3 column: the zones it spans, by index, and its x."""
    net: str
    low: int
    high: int
    x: float = None

    def reserved(self):
        """Zones the column may reach: one more each way where it is drawn longer for the least met3 area."""
        more = 1 if self.low == self.high else 0
        return self.low - more, self.high + more

    def meets(self, other):
        """Whether the two could come within met3 spacing at one x: their zones overlap or touch, because tracks
        of neighbouring zones stand only a track pitch apart."""
        low, high = self.reserved()
        other_low, other_high = other.reserved()
        return low <= other_high + 1 and other_low <= high + 1


def bands_of(cell):
    """NMOS devices in the substrate under one p+ ring, PMOS devices in one n-well for each body net; a VLOW well
    goes below the NMOS band and the VDD well above it, so the two wells never meet."""
    found = {}
    for fet in cell.fets:
        found.setdefault(band_key(fet), Band(*band_key(fet)))
    return sorted(found.values(), key=lambda band: BAND_ORDER.get(band.rail, 3))


def turned(fet, geometry):
    if not fet.upright:
        return db.DTrans()
    if fet.nf != 1:
        raise SikraError(f"{fet.name}: an upright device is drawn with one finger, not {fet.nf}")
    # its gate is reached on the source and drain tracks, which its contact must span
    if geometry.pads[0].width() < PAD_H + TRACK_PITCH:
        raise SikraError(f"{fet.name}: an upright device's gate contact must span a track, and at L = {fet.l:g} um "
                         f"it is {geometry.pads[0].width():.2f} um long, under {PAD_H + TRACK_PITCH:.2f} um")
    # turned a quarter left, its source at the bottom end, its drain at the top and its gate on the left
    return db.DTrans(db.DTrans.R90)


def device_terminals(device):
    """The device's terminals in its row's frame, with the met1 of its gate line drawn on the way."""
    fet, geometry = device.fet, device.geometry
    columns = [device.box(box) for box in geometry.columns]
    pads = [device.box(box) for box in geometry.pads]
    if len(columns) != fet.nf + 1:
        raise SikraError(f"{fet.name}: the generator drew {len(columns)} columns for {fet.nf} fingers")
    if fet.upright:
        ends = sorted(columns, key=lambda box: box.bottom)
        return [Terminal(fet.s, "sd", ends[0], "down", ends[0].center().x),
                Terminal(fet.d, "gate", ends[1], "up", ends[1].center().x),
                Terminal(fet.g, "sd", pads[0], "strip", pads[0].center().x)], []
    found = [Terminal(fet.s if index % 2 == 0 else fet.d, "sd", column, "column", column.center().x)
             for index, column in enumerate(columns)]
    line = db.DBox(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    found.append(Terminal(fet.g, "gate", line, "gate"))
    return found, [line]


def place_rows(cell, bands, cache, layout):
    """Reads every device and places the slices side by side; returns the rows bottom up and the met1 drawn."""
    rows = []
    for band in bands:
        numbers = sorted({fet.row for fet in cell.fets if band_key(fet) == (band.kind, band.rail)})
        band.rows = [Row(band, number) for number in numbers]
        rows += band.rows
    row_of = {(row.band.kind, row.band.rail, row.number): row for row in rows}

    slices = list(dict.fromkeys(fet.slice for fet in cell.fets))
    devices = {}
    for fet in cell.fets:
        gds, name = unit_device(fet.dev, fet.finger, fet.l, fet.nf, cache)
        geometry = read_device(gds, name, layout)
        devices[fet.name] = Device(fet, geometry, turned(fet, geometry))

    def gap(left, right):
        return UPRIGHT_GAP if left.fet.upright or right.fet.upright else DEVICE_GAP

    # each slice as wide as its widest row, its devices centred in it
    x = 0.0
    lines = []
    for name in slices:
        by_row = {}
        for fet in cell.fets:
            if fet.slice == name:
                by_row.setdefault((*band_key(fet), fet.row), []).append(devices[fet.name])
        widths = {}
        for key, placed in by_row.items():
            width = sum(device.footprint().width() for device in placed)
            width += sum(gap(left, right) for left, right in zip(placed, placed[1:]))
            widths[key] = width
        slice_width = max(widths.values())
        for key, placed in by_row.items():
            cursor = x + (slice_width - widths[key]) / 2
            for index, device in enumerate(placed):
                if index:
                    cursor += gap(placed[index - 1], device)
                box = device.footprint()
                device.dx = snap(cursor - box.left)
                device.dy = snap(-device.diff.top)
                cursor += box.width()
                row = row_of[key]
                row.devices.append(device)
                terminals, drawn = device_terminals(device)
                row.terminals += terminals
                lines += [(row, line) for line in drawn]
        x = snap(x + slice_width + DEVICE_GAP)
    return rows, lines


def band_key(fet):
    return ("pwell", "VSS") if fet.polarity == "n" else ("nwell", fet.b)


def zones_of(rows):
    """Zone index of each (row, zone): the source and drain tracks of a row, then its gate tracks, bottom up."""
    return {(id(row), zone): 2 * index + (zone == "gate") for index, row in enumerate(rows) for zone in ("sd", "gate")}


def zone_nets(bands):
    """The terminals of each net in each zone, keyed by (row id, zone). A band's rail with no terminal in the band
    still runs in its first row, so that the ring reaches its port."""
    found = {}
    for band in bands:
        for row in band.rows:
            for zone in ("sd", "gate"):
                found[id(row), zone] = {}
            for terminal in row.terminals:
                found[id(row), terminal.zone].setdefault(terminal.net, []).append(terminal)
        if not any(band.rail in found[id(row), zone] for row in band.rows for zone in ("sd", "gate")):
            found[id(band.rows[0]), "sd"][band.rail] = []
    return found


def choose_columns(cell, bands, nets, index, left, right):
    """A met3 column for every net that has terminals in two zones or more, and for every port."""
    zones = {}
    xs = {}
    for key, by_net in nets.items():
        for net, terminals in by_net.items():
            zones.setdefault(net, set()).add(index[key])
            xs.setdefault(net, []).extend(terminal.shape.center().x for terminal in terminals)
    rails = {band.rail for band in bands}
    columns = []
    for net, found in zones.items():
        if len(found) > 1 or net in cell.ports:
            columns.append(Column(net, min(found), max(found)))
    missing = [port for port in cell.ports if port not in zones]
    if missing:
        raise SikraError(f"{cell.name}: ports {', '.join(missing)} reach no terminal")

    # nets of one slice first, near their own terminals; the rails and the long nets take what is left
    def spread(column):
        return max(xs[column.net], default=left) - min(xs[column.net], default=left)

    placed = []
    for column in sorted(columns, key=lambda item: (item.net in rails, spread(item), item.net)):
        home = sum(xs[column.net]) / len(xs[column.net]) if xs[column.net] else left
        # beyond the devices only where they leave no room, which widens the cell
        reach = COLUMN_PITCH * len(columns)
        steps = int((right - left + 2 * reach) / 0.05)
        candidates = sorted((snap(left - reach + step * 0.05) for step in range(steps + 1)),
                            key=lambda x: (not left <= x <= right, abs(x - home), x))
        for x in candidates:
            if all(abs(x - other.x) >= COLUMN_PITCH - 1e-9 for other in placed if column.meets(other)):
                column.x = x
                break
        else:
            raise SikraError(f"{cell.name}: no room for the met3 column of {column.net}")
        placed.append(column)
    return {column.net: column for column in placed}


def sd_track(number):
    return -SD_TOP - number * TRACK_PITCH


def gate_track(row, number):
    base = min((terminal.shape.bottom for terminal in row.terminals if terminal.reach == "gate"), default=GATE_ABOVE)
    return snap(base + PAD_H / 2 + number * TRACK_PITCH)


def assign_tracks(cell, rows, nets_of, columns, index, rails_span):
    """Each net's segment in each zone of each row, packed into tracks; returns the segments as
    {(row id, zone, net): (left, right, track y in the row's frame)}."""
    segments = {}
    for row in rows:
        for zone in ("sd", "gate"):
            nets = nets_of[id(row), zone]
            rail = row.band.rail
            column_at = {net: column for net, column in columns.items()
                         if column.low <= index[id(row), zone] <= column.high}
            spans = {}
            for net, terminals in nets.items():
                column = column_at.get(net)
                for terminal in terminals:
                    if terminal.reach == "gate":
                        target = column.x if column else terminal.shape.center().x
                        terminal.x = snap(min(max(target, terminal.shape.left + PAD_W / 2),
                                              terminal.shape.right - PAD_W / 2))
                edges = [(terminal.x - PAD_W / 2, terminal.x + PAD_W / 2) for terminal in terminals]
                if column:
                    edges.append((column.x - PAD2 / 2, column.x + PAD2 / 2))
                if net == rail:
                    edges.append(rails_span)
                if len(edges) < 2 and not column and net != rail:
                    continue
                spans[net] = (min(edge[0] for edge in edges), max(edge[1] for edge in edges))
            placed = pack(cell.name, row, zone, spans, nets)
            for net, number in placed.items():
                y = sd_track(number) if zone == "sd" else gate_track(row, number)
                segments[id(row), zone, net] = (*spans[net], snap(y))
    return segments


def pack(name, row, zone, spans, nets):
    """Left-edge packing into tracks that every terminal of the net can reach."""
    ends = []
    placed = {}
    for net in sorted(spans, key=lambda item: (spans[item][0], item)):
        left, right = spans[net]
        number = 0
        while True:
            if number == len(ends):
                ends.append(None)
            y = sd_track(number) if zone == "sd" else gate_track(row, number)
            free = ends[number] is None or left > ends[number] + TRACK_GAP
            if free and all(terminal.reaches(y) for terminal in nets.get(net, [])):
                ends[number] = right
                placed[net] = number
                break
            number += 1
            if number > 60:
                raise SikraError(f"{name}: no track of row {row.number} of the {row.band.rail} band reaches every "
                                 f"terminal of {net}")
    while ends and ends[-1] is None:
        ends.pop()
    return placed


def row_extent(row, segments):
    """Lowest and highest point of the row's devices and metal in its own frame."""
    low = min(device.bbox.bottom for device in row.devices)
    high = max(device.bbox.top for device in row.devices)
    for (row_id, zone, net), (left, right, y) in segments.items():
        if row_id == id(row):
            low, high = min(low, y - PAD2 / 2), max(high, y + PAD2 / 2)
    return low, high


def build_cell(cell, out, cache):
    """Writes OUT/gds/NAME.gds and OUT/netlist/NAME.spice for a cell description; returns both paths."""
    cell.check()
    netlist_text = cell.netlist()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)

    def draw(name, box):
        top.shapes(layout.layer(*LAYERS[name])).insert(box)

    bands = bands_of(cell)
    rows, lines = place_rows(cell, bands, cache, layout)
    index = zones_of(rows)
    boxes = [device.bbox for row in rows for device in row.devices]
    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    nets = zone_nets(bands)
    columns = choose_columns(cell, bands, nets, index, left + PAD3 / 2, right - PAD3 / 2)
    left = min([left] + [column.x - PAD2 / 2 for column in columns.values()])
    right = max([right] + [column.x + PAD2 / 2 for column in columns.values()])

    # rails run across the band to the ring's sides, which stand this far out
    ring_left = snap(left - RING_CLEARANCE - TAP_WIDTH / 2)
    ring_right = snap(right + RING_CLEARANCE + TAP_WIDTH / 2)
    segments = assign_tracks(cell, rows, nets, columns, index, (ring_left - PAD_W / 2, ring_right + PAD_W / 2))

    # rows bottom up, bands apart by their well and tap spacing
    y = 0.0
    previous = None
    for band in bands:
        if previous is not None:
            y += BAND_GAP[previous.kind, band.kind]
        y += (NWELL_OVER_TAP if band.kind == "nwell" else 0) + TAP_WIDTH + RING_CLEARANCE
        first = True
        for row in band.rows:
            low, high = row_extent(row, segments)
            if not first:
                y += ROW_GAP
            row.offset = snap(y - low)
            y = row.offset + high
            first = False
        bottom = band.rows[0].offset + row_extent(band.rows[0], segments)[0]
        band.inner = db.DBox(ring_left + TAP_WIDTH / 2, bottom - RING_CLEARANCE, ring_right - TAP_WIDTH / 2,
                             y + RING_CLEARANCE)
        y += RING_CLEARANCE + TAP_WIDTH + (NWELL_OVER_TAP if band.kind == "nwell" else 0)
        previous = band

    # devices, their terminals' met1 and the tracks
    zone_y = {}
    for row in rows:
        shift = db.DVector(0, row.offset)
        for device in row.devices:
            device.dy += row.offset
            top.insert(db.DCellInstArray(layout.cell(device.geometry.name).cell_index(),
                                         db.DTrans(db.DVector(device.dx, device.dy)) * device.turn))
        for line_row, line in lines:
            if line_row is row:
                draw("met1", line.moved(shift))
        for zone in ("sd", "gate"):
            zone_y[index[id(row), zone]] = {}
        for (row_id, zone, net), (low, high, track) in segments.items():
            if row_id != id(row):
                continue
            y = track + row.offset
            zone_y[index[id(row), zone]][net] = y
            for terminal in row.terminals:
                if terminal.zone == zone and terminal.net == net:
                    for box in terminal.shapes(track):
                        draw("met1", box.moved(shift))
                    via1(draw, terminal.x, y)
            draw("met2", db.DBox(low, y - TRACK / 2, high, y + TRACK / 2))
            if net == row.band.rail:
                for x in (ring_left, ring_right):
                    via1(draw, x, y)

    # met3 columns, each with a via2 on every track of its net that it crosses
    labels = {}
    for net, column in columns.items():
        ys = [zone_y[zone][net] for zone in range(column.low, column.high + 1) if net in zone_y.get(zone, {})]
        if not ys:
            raise SikraError(f"{cell.name}: the met3 column of {net} lands on no track")
        for y in ys:
            draw("met2", db.DBox(column.x - PAD2 / 2, y - PAD2 / 2, column.x + PAD2 / 2, y + PAD2 / 2))
            draw("via2", db.DBox(column.x - VIA2 / 2, y - VIA2 / 2, column.x + VIA2 / 2, y + VIA2 / 2))
        low, high = min(ys) - PAD3 / 2, max(ys) + PAD3 / 2
        if high - low < COLUMN_LEAST:
            middle = (low + high) / 2
            low, high = snap(middle - COLUMN_LEAST / 2), snap(middle + COLUMN_LEAST / 2)
        draw("met3", db.DBox(column.x - PAD3 / 2, low, column.x + PAD3 / 2, high))
        labels[net] = db.DPoint(column.x, (low + high) / 2)

    # a ring and implant for each band, one thick-oxide marker over them all
    cell_box = db.DBox()
    for band in bands:
        devices = db.DBox()
        for row in band.rows:
            for device in row.devices:
                devices += device.bbox
        band.outer = draw_ring(layout, top, band.inner, band.kind, label=False)
        draw("nsdm" if band.kind == "pwell" else "psdm", devices)
        if band.kind == "pwell":
            draw("hvntm", devices)
        extra = NWELL_OVER_TAP if band.kind == "nwell" else 0
        cell_box += band.outer.enlarged(extra, extra)
    draw("hvi", cell_box)

    for port in cell.ports:
        top.shapes(layout.layer(*LAYERS["met3_label"])).insert(db.DText(port, db.DTrans(labels[port])))
    return write_views(layout, cell.name, netlist_text, out)


def via1(draw, x, y):
    draw("met1", db.DBox(x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2))
    draw("via1", db.DBox(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
    draw("met2", db.DBox(x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2))
