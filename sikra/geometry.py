"""Geometry shared by the tile and cell builders: the snap grid, generated devices read back, views written."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import SikraError
from .files import write_together
from .kit import LAYERS
from .netlist import check_cell_name


def snap(value):
    return round(value / 0.005) * 0.005


@dataclass
class DeviceGeometry:
    """Where a generated device has its diffusion, source and drain columns and gate pads, in its own um."""
    name: str
    bbox: db.DBox
    diff: db.DBox
    columns: list
    pads: list


def read_device(gds, cell_name, layout):
    """Copies a generated device into the layout and reads its terminals from the met1 it drew."""
    source = db.Layout()
    source.read(str(gds))
    cell = source.cell(cell_name)
    if cell is None:
        raise SikraError(f"{gds} holds no cell {cell_name}")
    boundary = source.find_layer(235, 4)
    if boundary is not None:
        source.clear_layer(boundary)
    target = layout.cell(cell_name)
    if target is None:
        target = layout.create_cell(cell_name)
        target.copy_tree(cell)
    diff_index = source.find_layer(*LAYERS["diff"])
    met1_index = source.find_layer(*LAYERS["met1"])
    if diff_index is None or met1_index is None:
        raise SikraError(f"{cell_name} in {gds} has no diffusion or no met1")
    diffs = [shape.dbox for shape in cell.shapes(diff_index).each()]
    if len(diffs) != 1:
        raise SikraError(f"{cell_name} has {len(diffs)} diffusion shapes, not one")
    diff = diffs[0]
    columns, pads = [], []
    for shape in cell.shapes(met1_index).each():
        box = shape.dbox
        if box.bottom >= diff.top or box.top <= diff.bottom:
            pads.append(box)
        elif box.top > diff.bottom and box.bottom < diff.top:
            columns.append(box)
    columns.sort(key=lambda box: box.left)
    pads.sort(key=lambda box: box.left)
    if len(columns) < 2 or not pads:
        raise SikraError(f"{cell_name} shows {len(columns)} columns and {len(pads)} gate pads on met1")
    return DeviceGeometry(cell_name, cell.dbbox(), diff, columns, pads)


def write_views(layout, name, netlist_text, out, more=()):
    """Writes OUT/gds/NAME.gds and OUT/netlist/NAME.spice, and any (path, text) pairs of more, as one set.

    Nothing is moved in place until every file is written, so a failure leaves the old files as they were.
    """
    check_cell_name(name)
    out = Path(out)
    gds_path = out / "gds" / f"{name}.gds"
    spice_path = out / "netlist" / f"{name}.spice"
    files = {gds_path: lambda path: layout.write(str(path), db.SaveLayoutOptions()), spice_path: netlist_text}
    for path, text in more:
        if Path(path) in files:
            raise SikraError(f"{path} is one of the views of {name}")
        files[Path(path)] = text
    write_together(files)
    return gds_path, spice_path


def moved(box, dx, dy):
    return db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)
