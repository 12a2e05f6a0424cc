"""Process kit access: paths, device names, layers and the rule values the compiler draws to."""

import os
from pathlib import Path

from . import SikraError

KIT = "sky130A"

DEVICES = {
    "nfet_g5v0d10v5": {"polarity": "n", "model": "sky130_fd_pr__nfet_g5v0d10v5"},
    "pfet_g5v0d10v5": {"polarity": "p", "model": "sky130_fd_pr__pfet_g5v0d10v5"},
}

# gds layer and datatype, from the calma section of libs.tech/magic/sky130A.tech
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
}

# rule values in um, named as in libs.tech/klayout/drc/sky130A_mr.drc;
# the hv values come from the periphery rules of the kit's magic deck (sky130A.tech, drc section)
RULES = {
    "difftap.3": 0.27,          # diff or tap spacing
    "hv.difftap.3": 0.30,       # diff or tap spacing inside hvi
    "hv.tap.width": 0.29,       # tap width inside hvi
    "licon.1": 0.17,            # licon size
    "licon.2": 0.17,            # licon spacing
    "licon.7": 0.12,            # tap enclosure of licon
    "li.1": 0.17,               # li width
    "li.3": 0.17,               # li spacing
    "li.5": 0.08,               # li enclosure of licon, two adjacent edges
    "ct.1": 0.17,               # mcon size
    "ct.2": 0.19,               # mcon spacing
    "m1.1": 0.14,               # met1 width
    "m1.2": 0.14,               # met1 spacing
    "m1.5": 0.06,               # met1 enclosure of mcon, two adjacent edges
    "via.1a": 0.15,             # via1 size
    "via.2": 0.17,              # via1 spacing
    "via.4a": 0.055,            # met1 enclosure of via1
    "via.5a": 0.085,            # met1 enclosure of via1, two adjacent edges
    "m2.1": 0.14,               # met2 width
    "m2.2": 0.14,               # met2 spacing
    "m2.4": 0.055,              # met2 enclosure of via1
    "m2.5": 0.085,              # met2 enclosure of via1, two adjacent edges
    "psdm.1": 0.38,             # implant spacing and width
    "nwell.1": 0.84,            # nwell width
    "hv.nwell.enclose_tap": 0.33,  # nwell enclosure of hv n+ tap
    "hvi.enclose_nwell": 0.0,
}


def device(name):
    """The kit entry of a 5 V device, or a clear error for a name the compiler does not draw."""
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise SikraError(f"unknown device '{name}': this compiler draws {known}")
    return DEVICES[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SikraError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise SikraError(f"PDK_ROOT={root} holds no {KIT} folder")
    return path


def magicrc():
    rc = pdk_root() / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rc.is_file():
        raise SikraError(f"the kit has no magic start-up file at {rc}")
    return rc
