"""The compiler's own layout rules, read from a finished GDS: guard ring, dummy row ends, common centroid."""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import SikraError
from .kit import LAYERS
from .tile_compact import FORM_RECORD
from .placement import centroid_errors, worst
from .tile_layout import DUMMY_PROPERTY, DUMMY_RECORD

CENTROID_LIMIT = 0.5
ROW_TOLERANCE = 0.5
RAILS = {"n": ("VSS",), "p": ("VDD", "VLOW")}
MIRROR_PREFIXES = ("scct_", "hsccm_")
RING_KIND = {"n": "p+ tap outside the n-well", "p": "n+ tap inside the n-well"}
RECORD = re.compile(DUMMY_RECORD.format("([0-9]+)"))


@dataclass(frozen=True)
class Failure:
    cell: str
    rule: str
    message: str

    def __str__(self):
        return f"{self.cell}: {self.rule}: {self.message}"


@dataclass
class Unit:
    """One SCCT unit as drawn: its box in the tile's um, the net of its drain, and whether it is shorted."""
    box: db.DBox
    drain: str
    dummy: bool

    @property
    def centre(self):
        return self.box.center()


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise SikraError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise SikraError(f"{path} cannot be read as GDS: {exc}") from exc
    if layout.cells() == 0:
        raise SikraError(f"{path} holds no cells")
    ghosts = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if ghosts:
        raise SikraError(f"{path} places cells it does not define: {', '.join(ghosts)}")
    return layout


def layer(layout, name):
    return layout.find_layer(*LAYERS[name])


def own_region(layout, cell, name):
    index = layer(layout, name)
    region = db.Region()
    if index is not None:
        region.insert(cell.shapes(index))
    return region.merged()


def is_device(layout, cell):
    """A cell that draws diffusion crossed by poly itself: one device from the generator."""
    diff = own_region(layout, cell, "diff")
    poly = own_region(layout, cell, "poly")
    return not diff.is_empty() and not (diff & poly).is_empty()


def polarity_of(layout, cell):
    diff = own_region(layout, cell, "diff")
    if not (diff - own_region(layout, cell, "psdm")).is_empty():
        if (diff - own_region(layout, cell, "nsdm")).is_empty():
            return "n"
        raise SikraError(f"device {cell.name} has diffusion under neither implant wholly")
    return "p"


def device_tiles(layout):
    """Cells that place generated devices directly: every one is a device tile.

    A top cell that draws devices itself is a flattened tile, which the check cannot judge, so it raises.
    """
    devices = {cell.cell_index() for cell in layout.each_cell() if is_device(layout, cell)}
    flattened = sorted(layout.cell(index).name for index in devices if layout.cell(index).is_top())
    if flattened and len(list(layout.top_cells())) > 1:
        raise SikraError(f"top cells {', '.join(flattened)} draw their devices flat: the rule check needs "
                         "each device as a generated cell")
    tiles = []
    for cell in layout.each_cell():
        if cell.cell_index() in devices:
            continue
        if any(inst.cell_index in devices for inst in cell.each_inst()):
            tiles.append(cell)
    return tiles, devices


class Connectivity:
    """Nets of a tile flattened, from the tap through li and met1 to met3, named by their labels."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        chain = ["tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]
        for name in chain + ["poly"]:
            index = layer(layout, name)
            self.layers[name] = (self.l2n.make_layer(index, name) if index is not None
                                 else self.l2n.make_layer(name))
        for name in chain + ["poly"]:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        # a gate reaches its contact through licon; the diffusion is left out, so that no device joins two nets
        self.l2n.connect(self.layers["poly"], self.layers["licon"])
        for metal, label in (("li", "li_label"), ("met1", "met1_label"), ("met2", "met2_label"),
                             ("met3", "met3_label")):
            index = layer(layout, label)
            if index is not None:
                text = self.l2n.make_text_layer(index, label)
                self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()

    def net_at(self, name, point):
        net = self.l2n.probe_net(self.layers[name], point)
        if net is None:
            return None
        return net.name or net.expanded_name()


def metal_columns(layout, cell):
    """The device's met1 source and drain columns, left to right in its own frame."""
    diff = own_region(layout, cell, "diff").bbox()
    index = layer(layout, "met1")
    columns = []
    for shape in cell.shapes(index).each():
        box = shape.bbox()
        if box.top > diff.bottom and box.bottom < diff.top and box.height() > box.width():
            columns.append(box)
    columns.sort(key=lambda box: box.left)
    return columns


def read_units(layout, tile, devices, nets):
    """Each unit at the place of its upper device, grouped by the net of its drains.

    Every unit of a tile is drawn alike, so the upper devices alone give the same centroid
    offsets as whole units would.
    """
    placed = {}
    for inst in tile.each_inst():
        if inst.cell_index in devices:
            placed.setdefault(inst.cell_index, []).append(inst)
    if not placed:
        raise SikraError(f"{tile.name} places no devices")
    if len(placed) > 2:
        names = ", ".join(layout.cell(index).name for index in placed)
        raise SikraError(f"{tile.name} places {len(placed)} kinds of device ({names}): a unit has two")
    # the lower device has a side on the rail in every unit, so the upper one sorts last
    kinds = sorted(placed, key=lambda index: (-rail_sides(layout, placed[index], nets),
                                              own_region(layout, layout.cell(index), "diff").area()))
    uppers = placed[kinds[-1]]
    if len(kinds) == 2 and len(placed[kinds[0]]) != len(uppers):
        raise SikraError(f"{tile.name} has {len(uppers)} upper and {len(placed[kinds[0]])} lower devices")

    upper_cell = layout.cell(kinds[-1])
    columns = metal_columns(layout, upper_cell)
    if len(columns) < 2:
        raise SikraError(f"{upper_cell.name} shows {len(columns)} met1 columns, not a source and a drain")
    units = []
    for inst in uppers:
        box = inst.dbbox()
        found = []
        for side in (columns[1::2], columns[0::2]):
            names = {nets.net_at("met1", (inst.trans * column.center()).to_dtype(layout.dbu))
                     for column in side}
            if len(names) != 1 or None in names:
                raise SikraError(f"{tile.name}: the device at {box.center()} has its drains or its "
                                 f"sources on {len(names)} nets")
            found.append(names.pop())
        drain, source = found
        # a dummy's drain is tied to its inner node, so the upper device is shorted
        units.append(Unit(box, drain, drain == source))
    return units


def rail_sides(layout, instances, nets):
    """How many of these devices have all their sources or all their drains on a rail."""
    columns = metal_columns(layout, layout.cell(instances[0].cell_index))
    count = 0
    for inst in instances:
        for side in (columns[0::2], columns[1::2]):
            names = {nets.net_at("met1", (inst.trans * column.center()).to_dtype(layout.dbu))
                     for column in side}
            if names and names <= {"VSS", "VDD"}:
                count += 1
                break
    return count


def rows_of(units):
    rows = []
    for unit in sorted(units, key=lambda item: item.centre.y):
        if rows and abs(rows[-1][0].centre.y - unit.centre.y) <= ROW_TOLERANCE:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda item: item.centre.x) for row in rows]


def check_rings(layout, tile, devices, nets):
    """Every device inside a closed tap ring of its own type, tied to a rail of that type; a device may stand inside
    rings of other types too, as long as one of the rings round it serves."""
    tap_index = layer(layout, "tap")
    tap = db.Region() if tap_index is None else \
        db.Region(db.RecursiveShapeIterator(layout, tile, tap_index)).merged()
    if tap.is_empty():
        return [Failure(tile.name, "guard_ring", "no guard ring: the tile draws no tap")]

    def flat_of(name):
        index = layer(layout, name)
        if index is None:
            return db.Region()
        return db.Region(db.RecursiveShapeIterator(layout, tile, index)).merged()

    implants = {"psdm": flat_of("psdm"), "nsdm": flat_of("nsdm")}
    nwell = flat_of("nwell")
    rings = []
    for polygon in tap.each():
        if polygon.holes():
            hole = db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)
            rings.append((polygon, hole))

    verdicts = {}

    def ring_problems(index, polarity):
        """What keeps the ring from serving devices of this polarity: its tap type, its well, its net."""
        if (index, polarity) in verdicts:
            return verdicts[index, polarity]
        problems = []
        polygon = rings[index][0]
        ring = db.Region(polygon)
        implant, other = ("psdm", "nsdm") if polarity == "n" else ("nsdm", "psdm")
        wrong = not (ring - implants[implant]).is_empty() or not (ring & implants[other]).is_empty()
        wrong = wrong or (not (ring & nwell).is_empty() if polarity == "n" else not (ring - nwell).is_empty())
        if wrong:
            problems.append(f"the ring is not a {RING_KIND[polarity]} for {polarity}-channel devices")

        # a trapezoid's centre lies inside the ring, where the probe finds its net
        piece = next(iter(db.Region(polygon).decompose_trapezoids_to_region().each()))
        net = nets.net_at("tap", piece.bbox().center().to_dtype(layout.dbu))
        if net not in RAILS[polarity]:
            named = "no net" if net is None else (f"an unlabelled net ({net})" if net.startswith("$") else net)
            problems.append(f"the ring is tied to {named}, not {' or '.join(RAILS[polarity])}")
        verdicts[index, polarity] = problems
        return problems

    failures = []
    judged = set()
    diff_index = layer(layout, "diff")
    for inst in tile.each_inst():
        if inst.cell_index not in devices:
            continue
        polarity = polarity_of(layout, layout.cell(inst.cell_index))
        area = db.Region(layout.cell(inst.cell_index).shapes(diff_index)).transformed(inst.cplx_trans)
        enclosing = [index for index, (_, hole) in enumerate(rings) if (area - hole).is_empty()]
        if not enclosing:
            where = inst.dbbox().center()
            failures.append(Failure(tile.name, "guard_ring",
                                    f"guard ring not closed: no tap ring encloses the {polarity}-channel "
                                    f"device at ({where.x:.2f}, {where.y:.2f})"))
            continue
        found = {index: ring_problems(index, polarity) for index in enclosing}
        if any(not problems for problems in found.values()):
            continue
        # none of the rings round it serves: the innermost one is reported, once
        index = min(enclosing, key=lambda item: rings[item][1].area())
        if (index, polarity) not in judged:
            judged.add((index, polarity))
            failures += [Failure(tile.name, "guard_ring", problem) for problem in found[index]]
    return failures


def is_mirror(layout, tile, devices, records):
    """A mirror tile by name, by the compact DAC's record among the tile's records, or by form: two kinds of device
    of one type, equal in number, three or more each."""
    if tile.name.startswith(MIRROR_PREFIXES) or FORM_RECORD in records:
        return True
    counts = {}
    for inst in tile.each_inst():
        if inst.cell_index in devices:
            counts[inst.cell_index] = counts.get(inst.cell_index, 0) + 1
    if len(counts) != 2 or len(set(counts.values())) != 1 or min(counts.values()) < 3:
        return False
    return len({polarity_of(layout, layout.cell(index)) for index in counts}) == 1


def check_tile(layout, tile, devices, report):
    """Failures of one tile; report gains a mirror tile's worst centroid error as (group, um).

    The guard rings are checked in every cell that places devices, and the dummy and centroid rules
    in the mirror tiles (scct_ and hsccm_ cells).
    """
    nets = Connectivity(layout, tile)
    failures = check_rings(layout, tile, devices, nets)
    values = recorded_values(layout, tile)
    records = [str(value) for value in values]
    if not is_mirror(layout, tile, devices, records):
        return failures
    polarities = {polarity_of(layout, layout.cell(inst.cell_index))
                  for inst in tile.each_inst() if inst.cell_index in devices}
    if len(polarities) != 1:
        return failures + [Failure(tile.name, "devices", "the mirror tile mixes n- and p-channel devices")]

    if records == [FORM_RECORD]:
        return failures + check_compact(layout, tile, devices, nets, report, polarities.pop())
    units = read_units(layout, tile, devices, nets)
    active = [unit for unit in units if not unit.dummy]
    if not active:
        return failures + [Failure(tile.name, "devices", "every unit is a dummy")]

    recorded, problem = read_record(values)
    if problem:
        failures.append(Failure(tile.name, "dummy_ends", problem))
    else:
        failures.extend(end_failures(tile.name, rows_of(units), recorded))

    core = db.DBox()
    for unit in units:
        core += unit.box
    centre = (core.center().x, core.center().y)
    points, sizes = {}, {}
    for unit in active:
        x, y, n = points.get(unit.drain, (0.0, 0.0, 0))
        points[unit.drain] = (x + unit.centre.x, y + unit.centre.y, n + 1)
    for name, (x, y, n) in points.items():
        points[name] = (x / n, y / n)
        sizes[name] = n
    errors = {name: round(error, 6) for name, error in centroid_errors(points, sizes, centre).items()}
    report.append(worst(errors))
    return failures + centroid_failures(tile.name, errors)


@dataclass
class Finger:
    """One finger of a generated device as drawn in the tile: its gate's centre in um, its gate net, the nets of the
    columns on its two sides, and the device it belongs to."""
    x: float
    y: float
    gate: str
    left: str
    right: str
    device: int


def fingers_of(layout, inst, nets, number):
    """The fingers of one placed device, left to right in the device's own frame."""
    cell = layout.cell(inst.cell_index)
    gates = sorted((polygon.bbox() for polygon in (own_region(layout, cell, "diff")
                                                   & own_region(layout, cell, "poly")).each()),
                   key=lambda box: box.left)
    columns = metal_columns(layout, cell)
    found = []
    for gate in gates:
        left = [column for column in columns if column.right <= gate.left]
        right = [column for column in columns if column.left >= gate.right]
        if not left or not right:
            raise SikraError(f"{cell.name}: the gate at x = {gate.center().x * layout.dbu:.3f} um has no met1 "
                             "column on one of its sides")
        sides = []
        for column in (left[-1], right[0]):
            net = nets.net_at("met1", (inst.trans * column.center()).to_dtype(layout.dbu))
            sides.append(net or "no net")
        centre = (inst.trans * gate.center()).to_dtype(layout.dbu)
        gate_net = nets.net_at("poly", centre) or "no net"
        found.append(Finger(centre.x, centre.y, gate_net, *sides, number))
    return found


def is_lower_pair(fingers, rails):
    """Lower devices have their sources on the rail, so every finger of a lower pair has a side on it."""
    return all({finger.left, finger.right} & rails for finger in fingers)


def diffusion_end_failures(cell, fingers, rails):
    """A failure for each end of a diffusion of upper devices that is not a dummy finger with its gate and its
    outer column on the rail; fingers go left to right in the device's own frame."""
    failures = []
    for end, finger, outer in (("left", fingers[0], fingers[0].left), ("right", fingers[-1], fingers[-1].right)):
        if finger.gate not in rails:
            failures.append(Failure(cell, "dummy_ends",
                                    f"the diffusion at ({finger.x:.2f}, {finger.y:.2f}) ends on the {end} in a "
                                    f"finger of {finger.gate}, not a dummy finger"))
        elif outer not in rails:
            failures.append(Failure(cell, "dummy_ends",
                                    f"the dummy finger at ({finger.x:.2f}, {finger.y:.2f}) has its outer column "
                                    f"on {outer}, not on {' or '.join(sorted(rails))}, so it is not off"))
    return failures


def check_compact(layout, tile, devices, nets, report, polarity):
    """A compact DAC: every upper diffusion between two dummy fingers, the units grouped by their gate nets.

    A device all of whose fingers have a side on the rail is a lower pair. Any other device holds upper devices,
    whose fingers lie between a drain and an inner node, and must begin and end in a dummy finger, with its gate
    and its outer column on the rail.
    """
    rails = set(RAILS[polarity])
    failures = []
    upper, lower = [], []
    area = db.DBox()
    placed = [inst for inst in tile.each_inst() if inst.cell_index in devices]
    for number, inst in enumerate(placed):
        fingers = fingers_of(layout, inst, nets, number)
        if not fingers:
            failures.append(Failure(tile.name, "devices", f"the device at {inst.dbbox().center()} has no gate"))
            continue
        if is_lower_pair(fingers, rails):
            lower.extend(fingers)
            continue
        upper.extend(fingers)
        diff = own_region(layout, layout.cell(inst.cell_index), "diff").bbox().transformed(inst.trans)
        area += diff.to_dtype(layout.dbu)
        failures.extend(diffusion_end_failures(tile.name, fingers, rails))
    active = [finger for finger in upper if finger.gate not in rails]
    if not active:
        return failures + [Failure(tile.name, "devices", "no upper finger has a branch gate")]

    # the bias unit is the one whose gate is its own drain, and it sets the fingers of a unit
    bias = {finger.gate for finger in active if finger.gate in (finger.left, finger.right)}
    if len(bias) != 1:
        named = ", ".join(sorted(bias)) or "none"
        return failures + [Failure(tile.name, "devices", f"gate nets tied to their own drains: {named}, not one "
                                                         "bias unit")]
    per_unit = sum(1 for finger in active if finger.gate in bias)
    centre = (area.center().x, area.center().y)
    errors = {}
    for label, fingers in (("", active), (" lower", [finger for finger in lower if finger.gate not in rails])):
        points, sizes = {}, {}
        for finger in fingers:
            x, y, n = points.get(finger.gate, (0.0, 0.0, 0))
            points[finger.gate] = (x + finger.x, y + finger.y, n + 1)
        for name, (x, y, n) in points.items():
            points[name] = (x / n, y / n)
            sizes[name] = n / per_unit if label == "" else n
        for name, error in centroid_errors(points, sizes, centre).items():
            errors[name + label] = round(error, 6)
    report.append(worst(errors))
    return failures + centroid_failures(tile.name, errors)


def recorded_values(layout, tile):
    """Values of the dummy record on the tile's own shapes, whatever layer they are on."""
    values = []
    for index in layout.layer_indexes():
        for shape in tile.shapes(index).each():
            if shape.prop_id:
                value = shape.property(DUMMY_PROPERTY)
                if value is not None:
                    values.append(value)
    return values


def read_record(values):
    """The dummies at each row end that a tile records, or None and the reason it cannot be told."""
    texts = sorted({str(value) for value in values})
    if not texts:
        return None, (f"the tile records no dummy count (gds property {DUMMY_PROPERTY}), so its row ends "
                      "cannot be judged")
    if len(texts) > 1:
        return None, f"the tile records more than one dummy count: {', '.join(texts)}"
    match = RECORD.fullmatch(texts[0])
    if match is None:
        return None, (f"the dummy record '{texts[0]}' cannot be read: it must be "
                      f"{DUMMY_RECORD.format('N')} with N a whole number")
    return int(match.group(1)), None


def end_failures(cell, rows, recorded):
    """A failure for each row end whose run of dummies is not the recorded count."""
    failures = []
    for number, row in enumerate(rows):
        for end, ordered in (("left", row), ("right", row[::-1])):
            count = next((index for index, unit in enumerate(ordered) if not unit.dummy), len(ordered))
            if count == recorded:
                continue
            if count == 0:
                message = f"row {number} ends on the {end} in a unit of {ordered[0].drain}, not a dummy"
            else:
                units = "unit" if count == 1 else "units"
                message = (f"row {number} has {count} dummy {units} at its {end} end, and the tile "
                           f"records {recorded}")
            failures.append(Failure(cell, "dummy_ends", message))
    return failures


def centroid_failures(cell, errors):
    """A failure for each group (or the single units together) farther than the limit from the centre."""
    return [Failure(cell, "centroid", f"{name} has its centroid {errors[name]:.3f} um from the tile's, "
                                      f"limit {CENTROID_LIMIT} um")
            for name in sorted(errors) if errors[name] > CENTROID_LIMIT]


def check_gds(path):
    """Failures of the compiler's rules in one GDS, and each tile's worst centroid error (None if no units).

    An unreadable file or a GDS with no device tile raises.
    """
    layout = read_gds(path)
    tiles, devices = device_tiles(layout)
    if not tiles:
        raise SikraError(f"{path} holds no device tile: no cell places a generated device")
    failures, worst_errors = [], {}
    for tile in tiles:
        report = []
        failures.extend(check_tile(layout, tile, devices, report))
        worst_errors[tile.name] = report[0] if report else None
    return failures, worst_errors

