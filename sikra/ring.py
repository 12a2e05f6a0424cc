"""Closed guard rings of tap around a tile: p+ on VSS in the substrate, n+ on VDD inside the n-well."""

from pathlib import Path

import klayout.db as db

from . import SikraError
from .files import write_together
from .kit import LAYERS, rule

CUT = rule("licon.3")
CUT_PITCH = 0.51
TAP_WIDTH = round(CUT + 2 * rule("licon.7"), 3)
IMPLANT_OVER_TAP = rule("basePSDM")
NWELL_OVER_TAP = round(rule("diff/tap.19") + 0.1, 3)
HVI_OVER_RING = 0.2

# licon and mcon cuts are stacked, so one square serves both
if rule("licon.3") != rule("ct.1_a"):
    raise SikraError("licon and mcon widths differ: the ring's stacked cuts need them equal")
if CUT_PITCH - CUT < max(rule("licon.2"), rule("ct.2")):
    raise SikraError("the ring's cut pitch leaves less than the licon and mcon spacing")
if (TAP_WIDTH - CUT) / 2 < rule("li.5"):
    raise SikraError("the ring's li does not enclose its cuts by li.5")
if TAP_WIDTH < rule("difftap.1_c"):
    raise SikraError("the ring's tap is narrower than difftap.1_c")

KINDS = {
    "pwell": {"implant": "psdm", "net": "VSS"},
    "nwell": {"implant": "nsdm", "net": "VDD"},
}
SUITS = {"pwell": "NMOS", "nwell": "PMOS"}


def kind_of(kind):
    if kind not in KINDS:
        raise SikraError(f"unknown ring kind '{kind}': use pwell (p+ tap on VSS) or nwell (n+ tap on VDD)")
    return KINDS[kind]


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def _frame(inner, width):
    """Four boxes of a closed frame of the given width outside the inner box."""
    outer = inner.enlarged(width, width)
    return [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _cuts(inner, width):
    """Contact squares along the middle of each side of the frame, clear of the corners."""
    half = CUT / 2
    middle = inner.enlarged(width / 2, width / 2)
    squares = []

    def along(start, stop, fixed, horizontal):
        length = stop - start
        count = int((length - CUT) // CUT_PITCH) + 1
        if count < 1:
            return
        used = (count - 1) * CUT_PITCH + CUT
        first = start + (length - used) / 2
        for index in range(count):
            low = round((first + index * CUT_PITCH) / 0.005) * 0.005
            if horizontal:
                squares.append(db.DBox(low, fixed - half, low + CUT, fixed + half))
            else:
                squares.append(db.DBox(fixed - half, low, fixed + half, low + CUT))

    margin = width / 2 + 0.2
    along(middle.left + margin, middle.right - margin, middle.bottom, True)
    along(middle.left + margin, middle.right - margin, middle.top, True)
    along(middle.bottom + margin, middle.top - margin, middle.left, False)
    along(middle.bottom + margin, middle.top - margin, middle.right, False)
    return squares


def draw_ring(layout, cell, inner, kind, label=True):
    """Draws the ring with its inner tap edge on the inner box and returns the ring's outer box (met1)."""
    spec = kind_of(kind)
    if inner.width() < 1 or inner.height() < 1:
        raise SikraError(f"ring inner box {inner} is too small to enclose a tile")
    for name in ("tap", "li", "met1"):
        for box in _frame(inner, TAP_WIDTH):
            cell.shapes(layer(layout, name)).insert(box)
    implant_inner = inner.enlarged(-IMPLANT_OVER_TAP, -IMPLANT_OVER_TAP)
    for box in _frame(implant_inner, TAP_WIDTH + 2 * IMPLANT_OVER_TAP):
        cell.shapes(layer(layout, spec["implant"])).insert(box)
    for name in ("licon", "mcon"):
        for box in _cuts(inner, TAP_WIDTH):
            cell.shapes(layer(layout, name)).insert(box)
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    if kind == "nwell":
        well = outer.enlarged(NWELL_OVER_TAP, NWELL_OVER_TAP)
        cell.shapes(layer(layout, "nwell")).insert(well)
        cell.shapes(layer(layout, "hvi")).insert(well)
    else:
        cell.shapes(layer(layout, "hvi")).insert(outer.enlarged(HVI_OVER_RING, HVI_OVER_RING))
    if label:
        spot = db.DPoint((outer.left + inner.left) / 2, (inner.bottom + inner.top) / 2)
        cell.shapes(layer(layout, "met1_label")).insert(db.DText(spec["net"], db.DTrans(spot)))
    return outer


def ring_output(path, out=None, in_place=False):
    """Where a ring around the GDS at path is written: out, NAME_ring.gds beside the input, or the input itself."""
    path = Path(path)
    if in_place:
        if out is not None:
            raise SikraError("a ring is written either to an output file or in place, not both")
        return path
    if out is None:
        return path.with_name(f"{path.stem}_ring.gds")
    out = Path(out)
    same = out.resolve() == path.resolve() or (out.exists() and path.exists() and out.samefile(path))
    if same:
        raise SikraError(f"the output {out} is the input itself: the input is rewritten only in place")
    return out


def devices_inside(layout, top):
    """Gates under the top cell by device type: diffusion crossed by poly, NMOS outside n-well, PMOS inside."""
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    gates = region("diff") & region("poly")
    well = region("nwell")
    return {"NMOS": (gates - well).count(), "PMOS": (gates & well).count()}


def gate_count(count):
    return f"{count} gate" + ("" if count == 1 else "s")


def check_devices(layout, top, kind, path):
    """Refuses a ring kind that does not suit every device inside, and a cell with no devices to judge it by."""
    found = {name: count for name, count in devices_inside(layout, top).items() if count}
    where = f"the top cell {top.name} of {path}"
    if not found:
        raise SikraError(f"{where} holds no devices (diffusion crossed by poly), so the {kind} ring cannot be "
                         "checked against them")
    if len(found) > 1:
        counts = " and ".join(gate_count(found[name]) for name in ("NMOS", "PMOS"))
        raise SikraError(f"{where} holds both NMOS and PMOS devices ({counts}): a ring of kind {kind} suits "
                         "one type only, so each type needs a ring of its own")
    (found_type, count), = found.items()
    if found_type != SUITS[kind]:
        other = next(name for name, suited in SUITS.items() if suited == found_type)
        raise SikraError(f"a ring of kind {kind} cannot go around {where}, which holds {found_type} devices "
                         f"({gate_count(count)}): {found_type} devices take the {other} kind")


def ring_gds(path, kind, out=None, clearance=0.5, in_place=False):
    """Adds a ring around everything in the top cell of a GDS file and writes it to ring_output(...).

    The ring's kind must suit the devices inside (see check_devices). The file is written aside and
    renamed, so a failure leaves any old output, and the input, as they were.
    """
    kind_of(kind)
    target = ring_output(path, out, in_place)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise SikraError(f"cannot read {path} as GDS: {exc}") from exc
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise SikraError(f"{path} has {len(tops)} top cells: a ring goes around one")
    top = tops[0]
    if top.bbox().empty():
        raise SikraError(f"the top cell {top.name} of {path} is empty")
    check_devices(layout, top, kind, path)
    inner = top.dbbox().enlarged(clearance, clearance)
    outer = draw_ring(layout, top, inner, kind)
    write_together({target: lambda written: layout.write(str(written))})
    return outer
