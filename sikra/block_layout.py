"""Block layout: built tiles and cells placed as instances, their ports reached from outside, nets routed on a
met2 and met3 grid.

A cell built by sikra.cell_layout has its ports on met3 tracks, and a port is reached by a met2 strip from the track
to the cell's top or bottom edge. A tile's ports are met2 tracks under free met3, so the grid runs over a tile
on met3 and drops a via2 onto the track. A tile's ring is reached by a via1 and a met2 strip, as a cell's track.
"""

import heapq
from dataclasses import dataclass, field

import math

import klayout.db as db

from . import SikraError
from .kit import LAYERS, rule

DBU = 0.001
PITCH = 0.7
VIA2 = rule("via2.1a_a")
VIA1 = rule("via.1a_a")
PAD2 = round(VIA2 + 2 * rule("via2.5"), 3)
PAD3 = round(VIA2 + 2 * rule("m3.4"), 3)
# wires as wide as the via pads, so a pad on a wire leaves no notch
WIRE = {2: PAD2, 3: PAD3}
PAD1 = round(VIA1 + 2 * rule("via.5a"), 3)
SPACE = {2: rule("m2.2"), 3: rule("m3.2")}
# a node's pad must clear a part's own metal of that layer
CLEAR = {2: round(PAD2 / 2 + SPACE[2] + 0.01, 3), 3: round(PAD3 / 2 + SPACE[3] + 0.01, 3)}
# a via2 dropped on a tile's track keeps this far from the tile's via1 cuts
VIA1_KEEP = 0.3
STRIP_STEP = 0.05
# a strip this close to its node's column clears a strip or pad in the next column; farther off, that
# column is kept for the pin
JOG_FREE = round((PITCH - PAD2 / 2 - SPACE[2] - WIRE[2] / 2) / 2 - 0.005, 3)
# a pin with this few ways in is given one of them before routing
ASSIGNED_BELOW = 12
ASSIGN_TRIES = 20000
# short met3 pieces are lengthened to the kit's least met3 area
MET3_MIN_AREA = 0.24
COST_STEP = 1.0
COST_ACROSS = 1.5
COST_VIA = 4.0

for layer in (2, 3):
    if PITCH < max(PAD2 if layer == 2 else PAD3, WIRE[layer]) + SPACE[layer]:
        raise SikraError(f"the routing pitch is below the met{layer} pad and spacing")

LABEL_LAYERS = {LAYERS["met1_label"]: "met1", LAYERS["met2_label"]: "met2", LAYERS["met3_label"]: "met3"}


def um(value):
    return int(round(value / DBU))


def ibox(box):
    return db.Box(um(box.left), um(box.bottom), um(box.right), um(box.top))


def dbox(box):
    return db.DBox(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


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
        for key in ("met1", "met2", "met3", "via1", "via2"):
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


def placement(part, x, y, orient="R0"):
    """The transformation that puts the part's turned bounding box with its lower left corner at (x, y) um."""
    if orient not in ORIENTS:
        raise SikraError(f"unknown orientation '{orient}': use one of {', '.join(ORIENTS)}")
    rot, mirror = ORIENTS[orient]
    turned = part.bbox.transformed(db.Trans(rot, mirror, 0, 0))
    return db.Trans(rot, mirror, um(x) - turned.left, um(y) - turned.bottom)


@dataclass
class Access:
    """One way to reach a pin: the grid node where routing starts, the shapes that join it to the pin, and the
    nodes that no other net may take."""
    node: tuple
    shapes: list
    reserve: list = field(default_factory=list)


@dataclass
class Pin:
    instance: str
    port: str
    net: str
    accesses: list


class Table:
    """A value for each node of two layers, indexed [layer, i, j] with layer 0 for met2 and 1 for met3."""

    def __init__(self, nx, ny):
        self.nx, self.ny = nx, ny
        self.values = [0] * (2 * nx * ny)

    def __getitem__(self, key):
        layer, i, j = key
        return self.values[(layer * self.nx + i) * self.ny + j]

    def __setitem__(self, key, value):
        layer, i, j = key
        self.values[(layer * self.nx + i) * self.ny + j] = value

    def replace(self, old, new):
        self.values = [new if value == old else value for value in self.values]


class Grid:
    """Nodes (layer, i, j) at (i, j) x PITCH; layer 2 is met2, layer 3 met3."""

    def __init__(self, box):
        self.x0 = math.floor(box.left / um(PITCH))
        self.y0 = math.floor(box.bottom / um(PITCH))
        self.nx = math.ceil(box.right / um(PITCH)) - self.x0 + 1
        self.ny = math.ceil(box.top / um(PITCH)) - self.y0 + 1
        # 0 free, -1 blocked, otherwise the owning net's number
        self.owner = Table(self.nx, self.ny)
        self.reserved = Table(self.nx, self.ny)

    def point(self, node):
        _, i, j = node
        return (i + self.x0) * um(PITCH), (j + self.y0) * um(PITCH)

    def index_x(self, x):
        return x // um(PITCH) - self.x0

    def index_y(self, y):
        return y // um(PITCH) - self.y0

    def inside(self, node):
        layer, i, j = node
        return 0 <= i < self.nx and 0 <= j < self.ny

    def block(self, layer, box, clear):
        """Blocks every node of the layer whose pad would come within the layer's spacing of box."""
        grow = um(clear)
        low_i = max(0, -(-(box.left - grow) // um(PITCH)) - self.x0)
        high_i = min(self.nx - 1, (box.right + grow) // um(PITCH) - self.x0)
        low_j = max(0, -(-(box.bottom - grow) // um(PITCH)) - self.y0)
        high_j = min(self.ny - 1, (box.top + grow) // um(PITCH) - self.y0)
        if low_i <= high_i and low_j <= high_j:
            for i in range(low_i, high_i + 1):
                for j in range(low_j, high_j + 1):
                    self.owner[layer - 2, i, j] = -1

    def free_for(self, node, net):
        layer, i, j = node
        owner = self.owner[layer - 2, i, j]
        reserved = self.reserved[layer - 2, i, j]
        return owner in (0, net) and reserved in (0, net)


def grid_xs(grid, left, right):
    """Grid x positions (dbu) within [left, right]."""
    first = -(-left // um(PITCH))
    last = right // um(PITCH)
    return [index * um(PITCH) for index in range(first, last + 1)]


def strip_accesses(grid, placed, land, land_layer, outer):
    """Met2 strips from a landing box on met3 (via2) or met1 (via1) out of the part, toward its nearer edge.

    land is the pin's shape, in block dbu; outer is the part's bounding box. A strip clears every met2 of the
    part, or starts on one of the pin's own cuts and clears everything else. It may stand off the grid and then
    jogs to its node on met2, and the column beyond the jog is kept from other nets.
    """
    met2 = placed.region("met2")
    cut_layer = "via2" if land_layer == "met3" else "via1"
    own_cuts = placed.region(cut_layer).interacting(db.Region(land))
    half_pad = um(PAD2 / 2) if land_layer == "met3" else um(PAD1 / 2)
    keep = um(PAD2 / 2 + SPACE[2])
    half_wire = um(WIRE[2] / 2)
    y_land = land.center().y
    upward = y_land > outer.center().y
    if upward:
        y_node = -(-(outer.top + um(CLEAR[3])) // um(PITCH)) * um(PITCH)
    else:
        y_node = ((outer.bottom - um(CLEAR[3])) // um(PITCH)) * um(PITCH)

    def clear(x, beyond):
        """No met2 near a strip at x; from past the landing pad only, where the strip starts on a cut."""
        start = half_pad + um(SPACE[2]) if beyond else -half_pad - um(SPACE[2])
        if upward:
            strip = db.Box(x - keep, y_land + start, x + keep, outer.top)
        else:
            strip = db.Box(x - keep, outer.bottom, x + keep, y_land - start)
        return met2.interacting(db.Region(strip)).is_empty()

    spots = []
    # on a cut of the pin's own, past the stub that reaches it
    for cut in own_cuts.each():
        x = cut.bbox().center().x
        if clear(x, True):
            spots.append((x, True))
    # anywhere on the track clear of all met2
    x = land.left + half_pad
    while x <= land.right - half_pad:
        if clear(x, False):
            spots.append((x, False))
        x += um(STRIP_STEP)

    best = {}
    for x, on_cut in spots:
        x_node = int(round(x / um(PITCH))) * um(PITCH)
        node = (2, grid.index_x(x_node), grid.index_y(y_node))
        if grid.inside(node) and abs(x - x_node) < abs(best.get(node, (None, 10 ** 9, False))[1] - x_node):
            best[node] = (node, x, on_cut)
    found = []
    step = 1 if upward else -1
    for node, x, on_cut in best.values():
        x_node, _ = grid.point(node)
        side = 1 if x > x_node else -1
        beside = abs(x - x_node) > um(JOG_FREE)
        # the first row of nodes outside the part, or the second, the strip passing the first
        for rows in (0, 1):
            end = (2, node[1], node[2] + step * rows)
            if not grid.inside(end):
                continue
            y_end = grid.point(end)[1]
            low, high = sorted((y_land, y_end))
            shapes = [("met2", db.Box(x - half_wire, low - half_wire, x + half_wire, high + half_wire)),
                      ("met2", db.Box(min(x, x_node) - half_wire, y_end - half_wire,
                                      max(x, x_node) + half_wire, y_end + half_wire))]
            if not on_cut:
                shapes += via2_shapes(x, y_land) if land_layer == "met3" else via1_shapes(x, y_land)
            # every free node the strip or its jog passes is kept for the pin
            columns = [node[1]] + ([node[1] + side] if beside else [])
            j_land = grid.index_y(y_land)
            reserve = []
            for j in range(min(j_land, end[2]) - 1, max(j_land, end[2]) + 2):
                for i in columns:
                    item = (2, i, j)
                    if item == end or not grid.inside(item) or grid.owner[0, i, j] != 0:
                        continue
                    x_item, y_item = grid.point(item)
                    reach = um(PAD2 + SPACE[2])
                    if low - reach < y_item < high + reach and abs(x_item - x) < reach + um(PAD2 / 2):
                        reserve.append(item)
            found.append(Access(end, shapes, reserve))
    return found


def via2_shapes(x, y):
    return [("met2", square(x, y, PAD2)), ("via2", square(x, y, VIA2)), ("met3", square(x, y, PAD3))]


def via1_shapes(x, y):
    return [("met1", square(x, y, PAD1)), ("via1", square(x, y, VIA1)), ("met2", square(x, y, PAD1))]


def square(x, y, size):
    half = um(size / 2)
    return db.Box(x - half, y - half, x + half, y + half)


def track_accesses(grid, placed, track):
    """A via2 on a tile's met2 track, joined on met3 to the nearest grid node over the tile."""
    via1 = placed.region("via1")
    found = []
    y_track = track.center().y
    j = int(round(y_track / um(PITCH))) - grid.y0
    y_node = (j + grid.y0) * um(PITCH)
    keep = um(VIA1_KEEP + VIA2 / 2)
    reach = um(rule("via2.5") + VIA2 / 2)
    for x in grid_xs(grid, track.left + reach, track.right - reach):
        if not via1.interacting(db.Region(db.Box(x - keep, y_track - keep, x + keep, y_track + keep))).is_empty():
            continue
        node = (3, grid.index_x(x), j)
        if not grid.inside(node):
            continue
        half = um(WIRE[3] / 2)
        low, high = sorted((y_track, y_node))
        # long enough for the least met3 area even where the route leaves sideways
        least = um(MET3_MIN_AREA / WIRE[3])
        if high - low + 2 * half < least:
            high = low + -(-(least - 2 * half) // 5) * 5
        # the track itself encloses the cut on met2
        shapes = [("via2", square(x, y_track, VIA2)), ("met3", square(x, y_track, PAD3)),
                  ("met3", db.Box(x - half, low - half, x + half, high + half))]
        reserve = [(3, node[1], j - 1), (3, node[1], j + 1)]
        reserve = [item for item in reserve if grid.inside(item)]
        found.append(Access(node, shapes, reserve))
    return found


def pin_accesses(grid, placed):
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
        spot = db.Region(db.Box(point, point).enlarged(1, 1)).transformed(placed.trans)
        outer = placed.bbox
        if key == "met3":
            shapes = placed.region("met3").interacting(spot)
            if shapes.is_empty():
                raise SikraError(f"{placed.name}: label {text} of {part.name} is on no met3")
            accesses = strip_accesses(grid, placed, shapes.bbox(), "met3", outer)
        elif key == "met1" and kind == "tile":
            tracks = placed.region("met2").interacting(spot)
            if not tracks.is_empty():
                accesses = track_accesses(grid, placed, tracks.bbox())
            else:
                ring = placed.region("met1").interacting(spot)
                if ring.is_empty():
                    raise SikraError(f"{placed.name}: label {text} of {part.name} is on no metal")
                accesses = ring_accesses(grid, placed, ring, outer)
        else:
            raise SikraError(f"{placed.name}: label {text} of {part.name} is on {key}, which the block "
                             "cannot reach")
        pins.append(Pin(placed.name, text, placed.pins[text], accesses))
    missing = sorted(set(placed.pins) - seen)
    if missing:
        raise SikraError(f"{placed.name}: ports {', '.join(missing)} of {part.name} have no label in its layout")
    return pins


def ring_accesses(grid, placed, ring, outer):
    """Via1 on the bottom or top side of a tile's ring, a met2 strip out of the tile."""
    ring_box = ring.bbox()
    found = []
    for side in ("bottom", "top"):
        band = um(PAD1)
        if side == "bottom":
            probe = db.Box(ring_box.left, ring_box.bottom, ring_box.right, ring_box.bottom + band)
        else:
            probe = db.Box(ring_box.left, ring_box.top - band, ring_box.right, ring_box.top)
        side_metal = ring & db.Region(probe)
        if side_metal.is_empty():
            continue
        box = side_metal.bbox()
        y = box.center().y
        land = db.Box(box.left + band, y - band // 2, box.right - band, y + band // 2)
        found += strip_accesses(grid, placed, land, "met1", outer)
    return found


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


def claim(grid, number, access):
    layer, i, j = access.node
    grid.owner[layer - 2, i, j] = number
    for node in access.reserve:
        grid.reserved[node[0] - 2, node[1], node[2]] = number


def usable(grid, number, access):
    if not grid.free_for(access.node, number):
        return False
    return all(grid.free_for(node, number) for node in access.reserve)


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
            grid.owner[node[0] - 2, node[1], node[2]] = number
            tree.add(node)
        edges += list(zip(path, path[1:]))
        pending.pop(index)
    return {"nodes": tree, "edges": edges, "accesses": chosen}


def release(grid, number):
    grid.owner.replace(number, 0)
    grid.reserved.replace(number, 0)


def search(grid, number, starts, targets):
    """A* from any start node to any target node; met2 runs in y and met3 in x, either may turn."""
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
            along = (dj != 0) if layer == 2 else (di != 0)
            steps.append(((layer, i + di, j + dj), COST_STEP if along else COST_ACROSS))
        steps.append(((5 - layer, i, j), COST_VIA))
        for other, step in steps:
            olayer, oi, oj = other
            if not (0 <= oi < grid.nx and 0 <= oj < grid.ny):
                continue
            # a via's far layer is the only new node; the near one is already the net's
            if not grid.free_for(other, number):
                continue
            total = cost + step
            if total < best.get(other, float("inf")):
                best[other] = total
                came[other] = node
                heapq.heappush(heap, (total + guess(other), total, other))
    return None


def draw_net(grid, result, shapes):
    """Wires between routed nodes, a via2 where the route changes layer, and the accesses' own shapes."""
    for access in result["accesses"]:
        shapes.extend(access.shapes)
    for node in result["nodes"]:
        layer = node[0]
        x, y = grid.point(node)
        half = um(WIRE[layer] / 2)
        shapes.append((f"met{layer}", db.Box(x - half, y - half, x + half, y + half)))
    for a, b in result["edges"]:
        ax, ay = grid.point(a)
        bx, by = grid.point(b)
        if a[0] != b[0]:
            shapes.extend(via2_shapes(ax, ay))
            continue
        half = um(WIRE[a[0]] / 2)
        shapes.append((f"met{a[0]}", db.Box(min(ax, bx) - half, min(ay, by) - half,
                                            max(ax, bx) + half, max(ay, by) + half)))


def label_point(grid, result):
    """Where a port's label goes: the first access node."""
    node = result["accesses"][0].node
    return node[0], grid.point(node)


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


def footprint(access):
    return {access.node, *access.reserve}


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
        options = [item for item in pin.accesses if not footprint(item) & taken]
        others = few[index + 1:]
        options.sort(key=lambda item: sum(1 for other in others for rival in other.accesses
                                          if footprint(rival) & footprint(item)))
        for item in options:
            budget[0] -= 1
            if budget[0] < 0:
                return None
            rest = place(index + 1, taken | footprint(item))
            if rest is not None:
                rest[id(pin)] = item
                return rest
        return None

    chosen = place(0, set())
    if chosen is None:
        return next((pin for pin in few if not pin.accesses), few[0] if few else None)
    for pin in few:
        pin.accesses = [chosen[id(pin)]]
    return None


def fresh_grid(area, placed, pins=(), numbers=None):
    """A grid with the parts blocked, and the ways into each pin that has few of them kept for its net."""
    grid = Grid(area)
    for item in placed:
        grid.block(2, item.bbox, CLEAR[2])
        if item.part.kind() == "cell":
            grid.block(3, item.bbox, CLEAR[3])
    for pin in pins:
        if len(pin.accesses) != 1:
            continue
        number = numbers[pin.net]
        for access in pin.accesses:
            for layer, i, j in [access.node] + access.reserve:
                if grid.owner[layer - 2, i, j] == 0 and grid.reserved[layer - 2, i, j] == 0:
                    grid.reserved[layer - 2, i, j] = number
    return grid


def wirelength(pins):
    xs, ys = [], []
    for pin in pins:
        for access in pin.accesses[:1]:
            xs.append(access.node[1])
            ys.append(access.node[2])
    return (max(xs) - min(xs) + max(ys) - min(ys)) if xs else 0


def draw_block(name, ports, placed, attempts=12):
    """Lays out placed parts and routes their nets; returns the layout and a list of what failed (empty when
    every net is routed)."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)

    # parts must not overlap
    for index, item in enumerate(placed):
        for other in placed[index + 1:]:
            if item.bbox.overlaps(other.bbox):
                raise SikraError(f"{name}: instances {item.name} and {other.name} overlap")

    area = db.Box()
    for item in placed:
        area += item.bbox
    area = area.enlarged(um(3), um(3))

    grid = fresh_grid(area, placed)
    pins = []
    for item in placed:
        pins += pin_accesses(grid, item)
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    for item in placed:
        stuck = assign_accesses([pin for pin in pins if pin.instance == item.name])
        if stuck is not None:
            raise SikraError(f"{name}: port {stuck.port} of {stuck.instance} cannot be reached from outside "
                             "its part")
    missing = [port for port in ports if port not in by_net]
    if missing:
        raise SikraError(f"{name}: ports {', '.join(missing)} reach no pin")

    nets = sorted(by_net, key=lambda net: (wirelength(by_net[net]), net))
    numbers = {net: index + 1 for index, net in enumerate(sorted(by_net))}
    failed = nets
    results = {}
    for _ in range(attempts):
        grid = fresh_grid(area, placed, pins, numbers)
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
    for net, result in results.items():
        draw_net(grid, result, shapes)
    for key, box in shapes:
        top.shapes(layout.layer(*LAYERS[key])).insert(box)
    for port in ports:
        if port not in results:
            continue
        layer, (x, y) = label_point(grid, results[port])
        top.shapes(layout.layer(*LAYERS[f"met{layer}_label"])).insert(db.Text(port, db.Trans(x, y)))
    return layout, failed
