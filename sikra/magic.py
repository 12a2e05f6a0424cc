"""Magic in batch: draws unit devices with the kit's generators and caches them by their parameters."""

import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

from . import SikraError
from .files import make_folder, reason
from .kit import device, magicrc, pdk_root

GENERATOR_DEFAULTS = {
    "guard": 0,
    "topc": 1,
    "botc": 0,
    "full_metal": 1,
    "viasrc": 100,
    "viadrn": 100,
    "viagate": 100,
}


def magic_exe():
    exe = shutil.which("magic")
    if exe is None:
        raise SikraError("magic is not on PATH: install Magic 8.3 with the sky130A set-up")
    return exe


# where the gate contacts go: above the diffusion, or below it
CONTACTS = {"top": {"topc": 1, "botc": 0}, "bottom": {"topc": 0, "botc": 1}}


def contacts_of(contacts):
    if contacts not in CONTACTS:
        raise SikraError(f"gate contacts go on the top or the bottom, not '{contacts}'")
    return CONTACTS[contacts]


def device_key(dev, w, l, nf, contacts="top"):
    """Cell name of one generated device, made from its parameters only."""
    def fmt(value):
        return f"{value:g}".replace(".", "p")
    side = "" if contacts_of(contacts) == CONTACTS["top"] else "_cb"
    return f"{dev}_w{fmt(w)}_l{fmt(l)}_nf{nf}{side}"


def draw_script(dev, w, l, nf, cell, gds, contacts="top"):
    """Tcl that draws one device with the kit's generator and writes it as GDS."""
    model = device(dev)["model"]
    params = dict(GENERATOR_DEFAULTS, w=w, l=l, nf=nf, **contacts_of(contacts))
    lines = [
        "drc off",
        "snap internal",
        f"set p [sky130::{model}_defaults]",
    ]
    for key, value in params.items():
        lines.append(f"dict set p {key} {value}")
    lines += [
        f"load {cell} -silent",
        "box 0 0 0 0",
        f"if {{[catch {{sky130::{model}_draw $p}} message]}} {{puts stderr \"sikra: generator failed: $message\"; exit 3}}",
        "select top cell",
        "expand",
        "property FIXED_BBOX [box values]",
        f"if {{[catch {{gds write {gds}}} message]}} {{puts stderr \"sikra: gds write failed: $message\"; exit 4}}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def run(script_path, folder):
    """Runs a Tcl script in Magic's batch mode; a failure raises with Magic's own message."""
    exe = magic_exe()
    script_path = Path(script_path).resolve()
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script_path)]

    # no time limit is set: the script is a list of commands with no loop of its own, and with stdin
    # closed Magic exits at end of input, after the last command or the first one that fails
    proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (Path(folder) / (Path(script_path).stem + ".out")).write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("sikra:") or line.startswith("Error")]
    if proc.returncode != 0 or errors:
        detail = "\n".join(errors) or log[-2000:]
        raise SikraError(f"magic failed on {script_path} (exit {proc.returncode}):\n{detail}")
    return log


def unit_device(dev, w, l, nf, cache, contacts="top"):
    """GDS of one generated device, drawn once for each set of parameters; w is the finger width."""
    if nf < 1 or w <= 0 or l <= 0:
        raise SikraError(f"device {dev} needs w > 0, l > 0 and nf >= 1, not w={w} l={l} nf={nf}")
    device(dev)
    rc = magicrc()
    cell = device_key(dev, w, l, nf, contacts)
    generator = dict(GENERATOR_DEFAULTS, **contacts_of(contacts))
    params = {"dev": dev, "w": w, "l": l, "nf": nf, "generator": generator,
              "kit": str(pdk_root().resolve()), "magicrc": str(rc.resolve())}
    digest = hashlib.sha1(json.dumps(params, sort_keys=True).encode()).hexdigest()[:10]
    folder = Path(cache) / f"{cell}-{digest}"
    gds = folder / f"{cell}.gds"
    if gds.is_file() and gds.stat().st_size > 0:
        return gds, cell
    make_folder(folder)
    partial = folder / f"{cell}.part.gds"
    script = folder / "draw.tcl"
    try:
        script.write_text(draw_script(dev, w, l, nf, cell, partial.name, contacts))
    except OSError as error:
        raise SikraError(f"cannot write {script} in the device cache: {reason(error)}") from error
    run(script, folder)
    if not partial.is_file() or partial.stat().st_size == 0:
        raise SikraError(f"magic wrote no GDS for {cell} in {folder}")
    os.replace(partial, gds)
    return gds, cell
