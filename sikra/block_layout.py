"""Block layout: built tiles and cells placed as instances, their nets routed on a met3 and met4 grid over them, and
every port of the block brought to its outline.

A tile has no met3: its ports are met2 tracks, reached by a via2 on the track, and its ring, reached by a via1 and
via2 stack, each with a met3 stub to the nearest node. A cell's ports are met3 tracks or columns, reached by a met3
node on the track or by a via3 on it with met4 to the nearest node. No part holds met4.
"""

import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

from . import SikraError
from .kit import LAYERS, rule

DBU = 0.001
PITCH = 0.7
ROUTED = {"met3": 3, "met4": 4}
VIA1 = rule("via.1a_a")
VIA2 = rule("via2.1a_a")
VIA3 = rule("via3.1_a")
PAD1 = round(VIA1 + 2 * rule("via.5a"), 3)
# one met2 pad serves a via2 and the via1 stacked under it
PAD2 = round(VIA2 + 2 * rule("via2.5"), 3)
# wires as wide as the via3 pads, so a pad on a wire leaves no notch
WIRE = {3: round(VIA3 + 2 * rule("via3.5"), 3), 4: round(VIA3 + 2 * rule("m4.3"), 3)}
SPACE = {3: rule("m3.2"), 4: rule("m4.2")}
LEAST_AREA = {3: rule("m3.6"), 4: rule("m4.4a")}
# a node's pad keeps this much beyond the spacing from a part's metal
CLEAR_MARGIN = 0.01
# a via2 dropped on a tile's track keeps this far from the tile's via1 cuts
VIA1_KEEP = 0.3
# an outermost node lies this far inside the outline at least, so its edge wire alone holds the least area
EDGE_REACH = max(round(math.ceil((LEAST_AREA[layer] / WIRE[layer] - WIRE[layer] / 2) / 0.005) * 0.005, 3)
                 for layer in ROUTED.values())
# the outline stands this far beyond the parts, so that an outermost node at its least reach clears their metal
EDGE_MARGIN = round(EDGE_REACH + WIRE[3] / 2 + SPACE[3] + CLEAR_MARGIN, 3)
SIDES = ("left", "right", "bottom", "top")
# a supply gets a pin on each of its sides, any other port one pin on any of its sides
SUPPLY_SIDES = {"VDD": ("left", "right"), "VSS": ("left", "right")}
OUTLINE = "outline"
# a pin with this few ways in is given one of them before routing
ASSIGNED_BELOW = 12
ASSIGN_TRIES = 20000
COST_STEP = 1.0
COST_ACROSS = 1.5
COST_VIA = 4.0

for layer in ROUTED.values():
    if PITCH < WIRE[layer] + SPACE[layer]:
        raise SikraError(f"the routing pitch is below the met{layer} wire and spacing")
    # a part's metal between two free nodes then blocks one of them, so no wire between free nodes meets it
    if PITCH > WIRE[layer] + 2 * SPACE[layer]:
        raise SikraError(f"the routing pitch leaves room for met{layer} between two nodes that clear it")
if WIRE[3] < max(rule("m3.1"), VIA2 + 2 * rule("m3.4")) or WIRE[4] < rule("m4.1"):
    raise SikraError("the routing wires are below the kit's width or do not enclose their vias")
if PITCH < VIA3 + rule("via3.2"):
    raise SikraError("the routing pitch is below the via3 width and spacing")

LABEL_LAYERS = {LAYERS["met1_label"]: "met1", LAYERS["met2_label"]: "met2", LAYERS["met3_label"]: "met3"}


def um(value):
    return int(round(value / DBU))


ORIENTS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


@dataclass
class Part:
    """A built tile or cell read back from its GDS: bounding box, metal, cuts and port labels, in its own frame."""
    name: str
    layout: db.Layout
    bbox: db.Box
    regions: dict
    labels: list

    @classmethod
    def read(cls, gds, name):
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise SikraError(f"{gds}: not a readable GDS ({error})") from None
        top = layout.cell(name)
        if top is None:
            raise SikraError(f"{gds} holds no cell {name}")
        if layout.dbu != DBU:
            raise SikraError(f"{gds} has a database unit of {layout.dbu} um, not {DBU}")
        regions = {}
        for key in ("met1", "met2", "met3", "met4", "via1"):
            index = layout.find_layer(*LAYERS[key])
            regions[key] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        labels = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = LABEL_LAYERS.get((info.layer, info.datatype))
            for shape in top.shapes(index).each():
                if shape.is_text():
                    if key is None:
                        raise SikraError(f"{name}: port {shape.text_string} is labelled on layer "
                                         f"{info.layer}/{info.datatype}, not on met1, met2 or met3")
                    labels.append((shape.text_string, key, shape.text.trans.disp))
        if top.bbox().empty():
            raise SikraError(f"{gds}: cell {name} is empty")
        return cls(name, layout, top.bbox(), regions, labels)

    def kind(self):
        """A tile has no met3; a cell has its tracks on it."""
        return "tile" if self.regions["met3"].is_empty() else "cell"


@dataclass
class Placed:
    name: str
    part: Part
    trans: db.Trans
    pins: dict

    @property
    def bbox(self):
        return self.part.bbox.transformed(self.trans)

    def region(self, key):
        return self.part.regions[key].transformed(self.trans)

    def port_shapes(self, key):
        """The part's merged shapes on one metal, each with the net of the port labelled on it, or None."""
        found = []
        for polygon in self.region(key).each():
            net = None
            for text, label_key, point in self.part.labels:
                if label_key == key and polygon.inside(self.trans * db.Point(point.x, point.y)):
                    net = self.pins.get(text)
            found.append((polygon, net))
        return found


def placement(part, x, y, orient="R0"):
    """The transformation that puts the part's turned bounding box with its lower left corner at (x, y) um."""
    if orient not in ORIENTS:
        raise SikraError(f"unknown orientation '{orient}': use one of {', '.join(ORIENTS)}")
    rot, mirror = ORIENTS[orient]
    turned = part.bbox.transformed(db.Trans(rot, mirror, 0, 0))
    return db.Trans(rot, mirror, um(x) - turned.left, um(y) - turned.bottom)


@dataclass
class Access:
    """One way to reach a pin: the grid node where routing starts, the shapes that join it to the pin, the nodes
    that no other net may take, and the port label it carries as (layer, point), if any."""
    node: tuple
    shapes: list
    reserve: list = field(default_factory=list)
    label: tuple = None


@dataclass
class Pin:
    instance: str
    port: str
    net: str
    accesses: list


class Table:
    """A value for each node of the two routed layers, indexed [layer, i, j]."""

    def __init__(self, nx, ny):
        self.nx, self.ny = nx, ny
        self.values = [0] * (2 * nx * ny)

    def __getitem__(self, key):
        layer, i, j = key
        return self.values[((layer - 3) * self.nx + i) * self.ny + j]

    def __setitem__(self, key, value):
        layer, i, j = key
        self.values[((layer - 3) * self.nx + i) * self.ny + j] = value


class Grid:
    """Nodes (layer, i, j) at multiples of PITCH, layer 3 on met3 and 4 on met4, the outermost ones EDGE_REACH or
    more inside the outline.

    owner holds 0 for a free node, -1 for a blocked one, or the number of the net that holds it; fixed holds
    what the parts' own metal makes of each node, to which a released net's nodes return.
    """

    def __init__(self, outline, fixed=None):
        reach = um(EDGE_REACH)
        self.x0 = -(-(outline.left + reach) // um(PITCH))
        self.y0 = -(-(outline.bottom + reach) // um(PITCH))
        self.nx = (outline.right - reach) // um(PITCH) - self.x0 + 1
        self.ny = (outline.top - reach) // um(PITCH) - self.y0 + 1
        self.fixed = fixed or Table(self.nx, self.ny)
        self.owner = Table(self.nx, self.ny)
        self.owner.values = list(self.fixed.values)
        self.reserved = Table(self.nx, self.ny)

    def point(self, node):
        _, i, j = node
        return (i + self.x0) * um(PITCH), (j + self.y0) * um(PITCH)

    def index_x(self, x):
        return int(round(x / um(PITCH))) - self.x0

    def index_y(self, y):
        return int(round(y / um(PITCH))) - self.y0

    def inside(self, node):
        _, i, j = node
        return 0 <= i < self.nx and 0 <= j < self.ny

    def free_for(self, node, net):
        return self.owner[node] in (0, net) and self.reserved[node] in (0, net)

    def near(self, node, shapes):
        """The nodes other than node whose pads come within spacing of the shapes on their layer."""
        found = set()
        for key, box in shapes:
            layer = ROUTED.get(key)
            if layer is None:
                continue
            reach = um(WIRE[layer] / 2 + SPACE[layer] + CLEAR_MARGIN)
            for x in on_grid(box.left - reach + 1, box.right + reach - 1):
                for y in on_grid(box.bottom - reach + 1, box.top + reach - 1):
                    item = (layer, self.index_x(x), self.index_y(y))
                    if item != node and self.inside(item):
                        found.add(item)
        return sorted(found)


def part_owners(grid, placed, numbers):
    """What the parts' own metal makes of each node: blocked where the node's pad comes within spacing of it,
    except that a pad that joins a shape labelled with a port, and clears all else, is that port's net's."""
    fixed = Table(grid.nx, grid.ny)
    for layer in ROUTED.values():
        shapes = [item for each in placed for item in each.port_shapes(f"met{layer}")]
        if not shapes:
            continue
        gap = um(SPACE[layer] + CLEAR_MARGIN)
        pads = db.Region()
        for i in range(grid.nx):
            for j in range(grid.ny):
                pads.insert(square(*grid.point((layer, i, j)), WIRE[layer]))

        def mark(found, value):
            for pad in found.each():
                center = pad.bbox().center()
                fixed[layer, grid.index_x(center.x), grid.index_y(center.y)] = value

        mark(pads.interacting(db.Region([polygon for polygon, _ in shapes]).sized(gap)), -1)
        for index, (polygon, net) in enumerate(shapes):
            if net is None:
                continue
            others = db.Region([other for number, (other, _) in enumerate(shapes) if number != index])
            landed = pads.overlapping(db.Region(polygon)).not_interacting(others.sized(gap))
            mark(db.Region([pad for pad in landed.each() if joins(pad.bbox(), polygon.bbox())]), numbers[net])
    return fixed


def joins(pad, shape):
    """Whether a pad on a shape joins it with no neck: along x or along y, one spans the other."""
    def spans(a_low, a_high, b_low, b_high):
        return a_low <= b_low and b_high <= a_high or b_low <= a_low and a_high <= b_high
    return spans(pad.left, pad.right, shape.left, shape.right) or spans(pad.bottom, pad.top, shape.bottom, shape.top)


def on_grid(low, high):
    """Multiples of the pitch (dbu) within [low, high]."""
    first = -(-low // um(PITCH))
    last = high // um(PITCH)
    return [index * um(PITCH) for index in range(first, last + 1)]


def square(x, y, size):
    half = um(size / 2)
    return db.Box(x - half, y - half, x + half, y + half)


def bridge(layer, via, node):
    """The layer's metal from a via's pad to a node's pad, run on past the node until it holds the layer's least
    area."""
    half = um(WIRE[layer] / 2)
    low_x, high_x = sorted((via[0], node[0]))
    low_y, high_y = sorted((via[1], node[1]))
    box = db.Box(low_x - half, low_y - half, high_x + half, high_y + half)
    missing = round(LEAST_AREA[layer] / DBU ** 2) - box.area()
    if missing <= 0:
        return box
    if via[1] == node[1] and via[0] != node[0]:
        extra = -(-missing // (box.height() * 5)) * 5
        if node[0] >= via[0]:
            return db.Box(box.left, box.bottom, box.right + extra, box.top)
        return db.Box(box.left - extra, box.bottom, box.right, box.top)
    extra = -(-missing // (box.width() * 5)) * 5
    if node[1] >= via[1]:
        return db.Box(box.left, box.bottom, box.right, box.top + extra)
    return db.Box(box.left, box.bottom - extra, box.right, box.top)


def track_accesses(grid, placed, track):
    """A via2 on a tile's met2 track, joined on met3 to the nearest node."""
    via1 = placed.region("via1")
    found = []
    y_track = track.center().y
    keep = um(VIA1_KEEP + VIA2 / 2)
    reach = um(rule("via2.5") + VIA2 / 2)
    for x in on_grid(track.left + reach, track.right - reach):
        if not via1.interacting(db.Region(db.Box(x - keep, y_track - keep, x + keep, y_track + keep))).is_empty():
            continue
        node = (3, grid.index_x(x), grid.index_y(y_track))
        if not grid.inside(node):
            continue
        # the track itself encloses the cut on met2
        shapes = [("via2", square(x, y_track, VIA2)), ("met3", bridge(3, (x, y_track), grid.point(node)))]
        found.append(Access(node, shapes, grid.near(node, shapes)))
    return found


def ring_accesses(grid, placed, ring):
    """A via1 and via2 stack on the bottom or top side of a tile's ring, clear of the tile's met2, joined on met3
    to the nearest node."""
    ring_box = ring.bbox()
    met2 = placed.region("met2")
    keep = um(PAD2 / 2 + rule("m2.2"))
    found = []
    for y in (ring_box.bottom + um(PAD1 / 2), ring_box.top - um(PAD1 / 2)):
        for x in on_grid(ring_box.left + um(PAD1 / 2), ring_box.right - um(PAD1 / 2)):
            if not (db.Region(square(x, y, PAD1)) - ring).is_empty():
                continue
            if not met2.interacting(db.Region(db.Box(x - keep, y - keep, x + keep, y + keep))).is_empty():
                continue
            node = (3, grid.index_x(x), grid.index_y(y))
            if not grid.inside(node):
                continue
            shapes = [("met1", square(x, y, PAD1)), ("via1", square(x, y, VIA1)), ("met2", square(x, y, PAD2)),
                      ("via2", square(x, y, VIA2)), ("met3", bridge(3, (x, y), grid.point(node)))]
            found.append(Access(node, shapes, grid.near(node, shapes)))
    return found


def cell_track_accesses(grid, number, track):
    """A cell's met3 track or column: every met3 node on it that is its net's, and a via3 on its centre line by
    each grid line along it, joined on met4 to a node on either side.

    A via3 is drawn only where no met3 node of the net stands within via3 spacing of it, so that no via3 of the
    route comes too near.
    """
    box = track.bbox()
    center = box.center()
    found = []
    half = um(WIRE[3] / 2)
    for x in on_grid(box.left - half, box.right + half):
        for y in on_grid(box.bottom - half, box.top + half):
            node = (3, grid.index_x(x), grid.index_y(y))
            if grid.inside(node) and grid.owner[node] == number and box.overlaps(square(x, y, WIRE[3])):
                found.append(Access(node, []))
    # the via keeps via3.5 to the track's ends and via3.4 to its sides, and meets a node on either side of it
    ends = um(VIA3 / 2 + rule("via3.5"))
    sides = um(VIA3 / 2 + rule("via3.4"))
    horizontal = box.width() >= box.height()
    low, high = (box.left + ends, box.right - ends) if horizontal else (box.bottom + ends, box.top - ends)
    if low > high:
        return found
    reach = um(PITCH / 2)
    beside = um(PITCH) - 1
    if horizontal:
        half_x, half_y = ends, sides
        spots = [((min(max(x, low), high), center.y), (grid.index_x(x), grid.index_y(y)))
                 for x in on_grid(low - reach, high + reach) for y in on_grid(center.y - beside, center.y + beside)]
    else:
        half_x, half_y = sides, ends
        spots = [((center.x, min(max(y, low), high)), (grid.index_x(x), grid.index_y(y)))
                 for y in on_grid(low - reach, high + reach) for x in on_grid(center.x - beside, center.x + beside)]
    track_region = db.Region(track)
    keep = um(VIA3 + rule("via3.2")) - 1
    for (x, y), (i, j) in spots:
        node = (4, i, j)
        if not grid.inside(node):
            continue
        if not (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - track_region).is_empty():
            continue
        near = [(3, grid.index_x(x_node), grid.index_y(y_node)) for x_node in on_grid(x - keep, x + keep)
                for y_node in on_grid(y - keep, y + keep)]
        if any(grid.inside(item) and grid.owner[item] == number for item in near):
            continue
        shapes = [("via3", square(x, y, VIA3)), ("met4", bridge(4, (x, y), grid.point(node)))]
        found.append(Access(node, shapes, grid.near(node, shapes)))
    return found


def pin_accesses(grid, placed, numbers):
    """Every port of a placed part with the ways to reach it."""
    pins = []
    part = placed.part
    kind = part.kind()
    seen = set()
    for text, key, point in part.labels:
        if text not in placed.pins:
            raise SikraError(f"{placed.name}: the layout of {part.name} labels {text}, which is no port of it")
        if text in seen:
            continue
        seen.add(text)
        net = placed.pins[text]
        spot = db.Region(db.Box(point, point).enlarged(1, 1)).transformed(placed.trans)
        if key == "met3":
            shapes = placed.region("met3").interacting(spot)
            if shapes.is_empty():
                raise SikraError(f"{placed.name}: label {text} of {part.name} is on no met3")
            accesses = cell_track_accesses(grid, numbers[net], next(shapes.each()))
        elif key == "met1" and kind == "tile":
            tracks = placed.region("met2").interacting(spot)
            if not tracks.is_empty():
                accesses = track_accesses(grid, placed, tracks.bbox())
            else:
                ring = placed.region("met1").interacting(spot)
                if ring.is_empty():
                    raise SikraError(f"{placed.name}: label {text} of {part.name} is on no metal")
                accesses = ring_accesses(grid, placed, ring)
        else:
            raise SikraError(f"{placed.name}: label {text} of {part.name} is on {key}, which the block "
                             "cannot reach")
        pins.append(Pin(placed.name, text, net, accesses))
    missing = sorted(set(placed.pins) - seen)
    if missing:
        raise SikraError(f"{placed.name}: ports {', '.join(missing)} of {part.name} have no label in its layout")
    return pins


def edge_accesses(grid, outline, side, metal):
    """A wire from each outermost node of a side to the outline, met3 on the left and right sides and met4 on the
    bottom and top, where it clears the parts' metal."""
    layer = 3 if side in ("left", "right") else 4
    half = um(WIRE[layer] / 2)
    gap = um(SPACE[layer] + CLEAR_MARGIN)
    if layer == 3:
        i = 0 if side == "left" else grid.nx - 1
        nodes = [(layer, i, j) for j in range(grid.ny)]
    else:
        j = 0 if side == "bottom" else grid.ny - 1
        nodes = [(layer, i, j) for i in range(grid.nx)]
    found = []
    for node in nodes:
        x, y = grid.point(node)
        wire = {"left": db.Box(outline.left, y - half, x + half, y + half),
                "right": db.Box(x - half, y - half, outline.right, y + half),
                "bottom": db.Box(x - half, outline.bottom, x + half, y + half),
                "top": db.Box(x - half, y - half, x + half, outline.top)}[side]
        if metal[layer].interacting(db.Region(wire.enlarged(gap, gap))).is_empty():
            found.append(Access(node, [(f"met{layer}", wire)], label=(f"met{layer}_label", wire.center())))
    return found


def edge_pins(grid, outline, ports, sides, metal):
    """The pins of the ports on the outline: a supply one on each of its sides, any other port one on any of its."""
    unknown = sorted({side for allowed in sides.values() for side in allowed} - set(SIDES))
    if unknown:
        raise SikraError(f"unknown sides {', '.join(unknown)}: use {', '.join(SIDES)}")
    strangers = sorted(set(sides) - set(ports))
    if strangers:
        raise SikraError(f"sides are given for {', '.join(strangers)}, which are no ports")
    by_side = {side: edge_accesses(grid, outline, side, metal) for side in SIDES}
    pins = []
    for port in ports:
        allowed = sides.get(port, SUPPLY_SIDES.get(port, SIDES))
        groups = [[side] for side in allowed] if port in SUPPLY_SIDES else [allowed]
        for group in groups:
            pins.append(Pin(OUTLINE, port, port, [access for side in group for access in by_side[side]]))
    return pins


def route(grid, pins_by_net, order):
    """Routes each net in turn as a tree over the grid; returns the nets' nodes, edges and chosen accesses."""
    results = {}
    failed = []
    for number, net in order:
        pins = pins_by_net[net]
        result = route_net(grid, number, net, pins)
        if result is None:
            failed.append(net)
        else:
            results[net] = result
    return results, failed


def keep(grid, number, node):
    """Keeps a node from other nets; one that two nets keep is kept from all."""
    grid.reserved[node] = number if grid.reserved[node] in (0, number) else -1


def claim(grid, number, access):
    grid.owner[access.node] = number
    for node in access.reserve:
        keep(grid, number, node)


def usable(grid, number, access):
    """The access's node is free for the net, and no other net holds a node near its shapes."""
    if not grid.free_for(access.node, number):
        return False
    return all(grid.owner[node] in (0, number) for node in access.reserve)


def route_net(grid, number, net, pins):
    """Prim-like: the pin with fewest ways in first, then each nearest pin joined to the tree."""
    for pin in pins:
        if not any(usable(grid, number, access) for access in pin.accesses):
            return None
    pins = sorted(pins, key=lambda pin: len(pin.accesses))
    tree = set()
    edges = []
    chosen = []
    if len(pins) == 1:
        access = next(access for access in pins[0].accesses if usable(grid, number, access))
        claim(grid, number, access)
        tree.add(access.node)
        return {"nodes": tree, "edges": edges, "accesses": [access]}

    first, rest = pins[0], pins[1:]
    sources = {access.node: access for access in first.accesses if usable(grid, number, access)}
    pending = list(rest)
    while pending:
        targets = {}
        for index, pin in enumerate(pending):
            for access in pin.accesses:
                if usable(grid, number, access) and access.node not in tree:
                    targets.setdefault(access.node, (index, access))
        if tree:
            # a pin whose access node is already in the tree is joined
            joined = [index for index, pin in enumerate(pending)
                      if any(access.node in tree and usable(grid, number, access) for access in pin.accesses)]
            if joined:
                index = joined[0]
                access = next(access for access in pending[index].accesses if access.node in tree)
                claim(grid, number, access)
                chosen.append(access)
                pending.pop(index)
                continue
        starts = set(tree) if tree else set(sources)
        path = search(grid, number, starts, set(targets))
        if path is None:
            release(grid, number)
            return None
        if not tree:
            start = sources[path[0]]
            claim(grid, number, start)
            chosen.append(start)
        index, access = targets[path[-1]]
        claim(grid, number, access)
        chosen.append(access)
        for node in path:
            grid.owner[node] = number
            tree.add(node)
        edges += list(zip(path, path[1:]))
        pending.pop(index)
    return {"nodes": tree, "edges": edges, "accesses": chosen}


def release(grid, number):
    grid.owner.values = [fixed if value == number else value
                         for value, fixed in zip(grid.owner.values, grid.fixed.values)]
    grid.reserved.values = [0 if value == number else value for value in grid.reserved.values]


def search(grid, number, starts, targets):
    """A* from any start node to any target node; met3 runs in x and met4 in y, either may turn."""
    if not starts or not targets:
        return None
    tx = [node[1] for node in targets]
    ty = [node[2] for node in targets]
    low_x, high_x, low_y, high_y = min(tx), max(tx), min(ty), max(ty)

    def guess(node):
        _, i, j = node
        dx = low_x - i if i < low_x else (i - high_x if i > high_x else 0)
        dy = low_y - j if j < low_y else (j - high_y if j > high_y else 0)
        return (dx + dy) * COST_STEP

    best = {}
    came = {}
    heap = []
    for node in starts:
        best[node] = 0.0
        heapq.heappush(heap, (guess(node), 0.0, node))
    while heap:
        _, cost, node = heapq.heappop(heap)
        if cost > best.get(node, float("inf")):
            continue
        if node in targets:
            path = [node]
            while path[-1] in came:
                path.append(came[path[-1]])
            return path[::-1]
        layer, i, j = node
        steps = []
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            along = (di != 0) if layer == 3 else (dj != 0)
            steps.append(((layer, i + di, j + dj), COST_STEP if along else COST_ACROSS))
        steps.append(((7 - layer, i, j), COST_VIA))
        for other, step in steps:
            if not grid.inside(other) or not grid.free_for(other, number):
                continue
            total = cost + step
            if total < best.get(other, float("inf")):
                best[other] = total
                came[other] = node
                heapq.heappush(heap, (total + guess(other), total, other))
    return None


def draw_net(grid, result, shapes):
    """A pad on every routed node, wires between them, a via3 where the route changes layer, and the accesses'
    own shapes."""
    for access in result["accesses"]:
        shapes.extend(access.shapes)
    for node in result["nodes"]:
        x, y = grid.point(node)
        shapes.append((f"met{node[0]}", square(x, y, WIRE[node[0]])))
    for a, b in result["edges"]:
        ax, ay = grid.point(a)
        bx, by = grid.point(b)
        if a[0] != b[0]:
            shapes.append(("via3", square(ax, ay, VIA3)))
            continue
        half = um(WIRE[a[0]] / 2)
        shapes.append((f"met{a[0]}", db.Box(min(ax, bx) - half, min(ay, by) - half,
                                            max(ax, bx) + half, max(ay, by) + half)))


def copy_part(layout, part):
    """The part's cells copied into the block's layout, without their port labels: the block labels its own."""
    target = layout.create_cell(part.name)
    target.copy_tree(part.layout.cell(part.name))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LABEL_LAYERS:
            continue
        for cell_index in target.called_cells() + [target.cell_index()]:
            shapes = layout.cell(cell_index).shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)
    return target


def keep_apart(pins):
    """Makes two accesses of different pins whose shapes come within spacing each keep the other's node, so that
    no two of them are taken at once."""
    items = sorted(((box, ROUTED[key], index, access) for index, pin in enumerate(pins) for access in pin.accesses
                    for key, box in access.shapes if key in ROUTED), key=lambda item: item[0].left)
    for place, (box, layer, index, access) in enumerate(items):
        grown = box.enlarged(um(SPACE[layer] + CLEAR_MARGIN), um(SPACE[layer] + CLEAR_MARGIN))
        for other_box, other_layer, other_index, other in items[place + 1:]:
            if other_box.left >= grown.right:
                break
            if other_layer == layer and other_index != index and grown.overlaps(other_box) and not clash(access, other):
                access.reserve.append(other.node)
                other.reserve.append(access.node)


def clash(access, other):
    """Whether either access's node lies by the other's shapes."""
    return access.node == other.node or access.node in other.reserve or other.node in access.reserve


def assign_accesses(pins):
    """Gives each pin of a part that has few ways in exactly one, so the part's pins never take each other's.

    A depth-first search, pins with the fewest ways first, each trying first the way that leaves the others
    most. Returns a pin that cannot be given a way, or None.
    """
    few = sorted((pin for pin in pins if len(pin.accesses) <= ASSIGNED_BELOW), key=lambda pin: len(pin.accesses))
    budget = [ASSIGN_TRIES]

    def place(index, taken):
        if index == len(few):
            return {}
        pin = few[index]
        options = [item for item in pin.accesses if not any(clash(item, other) for other in taken)]
        others = few[index + 1:]
        options.sort(key=lambda item: sum(1 for other in others for rival in other.accesses if clash(rival, item)))
        for item in options:
            budget[0] -= 1
            if budget[0] < 0:
                return None
            rest = place(index + 1, taken + [item])
            if rest is not None:
                rest[id(pin)] = item
                return rest
        return None

    chosen = place(0, [])
    if chosen is None:
        return next((pin for pin in few if not pin.accesses), few[0] if few else None)
    for pin in few:
        pin.accesses = [chosen[id(pin)]]
    return None


def fresh_grid(outline, fixed, pins, numbers):
    """A grid with the parts' metal marked, and the way into each pin that has one taken for its net."""
    grid = Grid(outline, fixed)
    for pin in pins:
        if len(pin.accesses) == 1:
            claim(grid, numbers[pin.net], pin.accesses[0])
    return grid


def wirelength(pins):
    xs, ys = [], []
    for pin in pins:
        if pin.instance == OUTLINE:
            continue
        for access in pin.accesses[:1]:
            xs.append(access.node[1])
            ys.append(access.node[2])
    return (max(xs) - min(xs) + max(ys) - min(ys)) if xs else 0


def draw_block(name, ports, placed, sides=None, attempts=12):
    """Lays out placed parts, routes their nets and brings every port to the outline, which is the parts'
    bounding box with EDGE_MARGIN around it; returns the layout and a list of the nets that could not be routed
    (empty when every net is routed).

    sides maps a port to the sides of the outline its pin may take (default: any); VDD and VSS get a pin on
    each of theirs, by default the left and the right.
    """
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)

    # parts must not overlap
    for index, item in enumerate(placed):
        for other in placed[index + 1:]:
            if item.bbox.overlaps(other.bbox):
                raise SikraError(f"{name}: instances {item.name} and {other.name} overlap")

    outline = db.Box()
    for item in placed:
        outline += item.bbox
    outline = outline.enlarged(um(EDGE_MARGIN), um(EDGE_MARGIN))

    all_nets = sorted({net for item in placed for net in item.pins.values()})
    numbers = {net: index + 1 for index, net in enumerate(all_nets)}
    grid = Grid(outline)
    fixed = part_owners(grid, placed, numbers)
    grid = Grid(outline, fixed)
    pins = []
    for item in placed:
        pins += pin_accesses(grid, item, numbers)
    keep_apart(pins)
    for item in placed:
        stuck = assign_accesses([pin for pin in pins if pin.instance == item.name])
        if stuck is not None:
            raise SikraError(f"{name}: port {stuck.port} of {stuck.instance} cannot be reached from outside "
                             "its part")
    missing = [port for port in ports if port not in numbers]
    if missing:
        raise SikraError(f"{name}: ports {', '.join(missing)} reach no pin")
    metal = {layer: db.Region() for layer in ROUTED.values()}
    for item in placed:
        for layer in ROUTED.values():
            metal[layer] += item.region(f"met{layer}")
    pins += edge_pins(grid, outline, ports, sides or {}, metal)
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)

    nets = sorted(by_net, key=lambda net: (wirelength(by_net[net]), net))
    failed = nets
    results = {}
    for _ in range(attempts):
        grid = fresh_grid(outline, fixed, pins, numbers)
        results, failed = route(grid, by_net, [(numbers[net], net) for net in nets])
        if not failed:
            break
        nets = failed + [net for net in nets if net not in failed]

    parts = {}
    for item in placed:
        if item.part.name not in parts:
            parts[item.part.name] = copy_part(layout, item.part)
        top.insert(db.CellInstArray(parts[item.part.name].cell_index(), item.trans))
    shapes = []
    for result in results.values():
        draw_net(grid, result, shapes)
    for key, box in shapes:
        top.shapes(layout.layer(*LAYERS[key])).insert(box)
    for net, result in results.items():
        for access in result["accesses"]:
            if access.label is not None:
                key, point = access.label
                top.shapes(layout.layer(*LAYERS[key])).insert(db.Text(net, db.Trans(point.x, point.y)))
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(outline)
    return layout, failed
