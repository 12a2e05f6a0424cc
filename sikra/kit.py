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
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "boundary": (235, 4),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
}

# rule values in um that the compiler draws to, with the rule's name and the kit file that holds it
KLAYOUT_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_TECH = "libs.tech/magic/sky130A.tech"
RULES = {
    "via.1a_a": (0.15, KLAYOUT_DECK, "via1 width, and via.1a_b its greatest length"),
    "via.2": (0.17, KLAYOUT_DECK, "via1 spacing"),
    "via.4a": (0.055, KLAYOUT_DECK, "met1 enclosure of via1"),
    "via.5a": (0.085, KLAYOUT_DECK, "met1 enclosure of via1 on one of two adjacent edges"),
    "m1.2": (0.14, KLAYOUT_DECK, "met1 spacing"),
    "m2.2": (0.14, KLAYOUT_DECK, "met2 spacing"),
    "m2.5": (0.085, KLAYOUT_DECK, "met2 enclosure of via1 on one of two adjacent edges"),
    "via2.1a_a": (0.2, KLAYOUT_DECK, "via2 width, and via2.1a_b its greatest length"),
    "via2.5": (0.085, KLAYOUT_DECK, "met2 enclosure of via2 on two adjacent edges"),
    "m3.1": (0.3, KLAYOUT_DECK, "met3 width"),
    "m3.2": (0.3, KLAYOUT_DECK, "met3 spacing"),
    "m3.4": (0.065, KLAYOUT_DECK, "met3 enclosure of via2"),
    "m3.6": (0.24, KLAYOUT_DECK, "met3 least area"),
    "via3.1_a": (0.2, KLAYOUT_DECK, "via3 width, and via3.1_b its greatest length"),
    "via3.2": (0.2, KLAYOUT_DECK, "via3 spacing"),
    "via3.4": (0.06, KLAYOUT_DECK, "met3 enclosure of via3"),
    "via3.5": (0.09, KLAYOUT_DECK, "met3 enclosure of via3 on two opposite edges"),
    "m4.1": (0.3, KLAYOUT_DECK, "met4 width"),
    "m4.2": (0.3, KLAYOUT_DECK, "met4 spacing"),
    "m4.3": (0.065, KLAYOUT_DECK, "met4 enclosure of via3"),
    "m4.4a": (0.24, KLAYOUT_DECK, "met4 least area"),
    "licon.3": (0.17, KLAYOUT_DECK, "licon width"),
    "licon.2": (0.17, KLAYOUT_DECK, "licon spacing"),
    "ct.1_a": (0.17, KLAYOUT_DECK, "mcon width"),
    "ct.2": (0.19, KLAYOUT_DECK, "mcon spacing"),
    "li.5": (0.08, KLAYOUT_DECK, "li enclosure of licon on two adjacent edges"),
    "licon.7": (0.12, MAGIC_TECH, "tap enclosure of a tap contact in one direction"),
    "difftap.1_c": (0.15, KLAYOUT_DECK, "tap width"),
    "diff/tap.19": (0.33, MAGIC_TECH, "n-well overlap of a 5 V n+ tap"),
    "basePSDM": (0.125, MAGIC_TECH, "cifoutput bloat of psdm and nsdm around tap"),
    "diff/tap.20": (0.76, MAGIC_TECH, "5 V diffusion in an n-well to p+ tap spacing"),
    "nwell.8": (2.0, MAGIC_TECH, "spacing of 5 V n-wells"),
}


def rule(name):
    """The value of a kit rule in um."""
    return RULES[name][0]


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
