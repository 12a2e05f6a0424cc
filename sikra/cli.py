"""Command line: sikra prim, check, block, build, render, sim and signoff."""

import argparse
import sys
from pathlib import Path

from . import SikraError
from .files import write_together

DEFAULT_OUT = "build"
DEFAULT_CACHE = "build/cache/magic"
BLOCKS = ("stimchan",)


def dummies_arg(text):
    try:
        value = int(text)
    except ValueError as exc:
        raise argparse.ArgumentTypeError(f"--dummies takes a whole number, not '{text}'") from exc
    return value


def counted(text, least, what):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what} must be a whole number, not '{text}'") from None
    if value < least:
        raise argparse.ArgumentTypeError(f"{what} must be at least {least}, not {value}")
    return value


def samples_arg(text):
    return counted(text, 0, "the sample count")


def seed_arg(text):
    return counted(text, 0, "the seed")


def cores_arg(text):
    return counted(text, 1, "the core count")


def known_block(name):
    if name not in BLOCKS:
        raise SikraError(f"unknown block '{name}': this library builds {', '.join(BLOCKS)}")


def cmd_mirror(args):
    from .tile import Tile
    if args.netlist_only and args.dummies is not None:
        raise SikraError("--dummies bear only on the layout, and --netlist-only draws nothing")
    tile = Tile.from_args(args.style, args.dev, args.ratio, 1 if args.dummies is None else args.dummies, args.name,
                          joined=args.join_outputs)
    if args.netlist_only:
        path = Path(args.out) / "netlist" / f"{tile.name}.spice"
        write_together({path: tile.netlist()})
        print(path)
        return
    gds, spice = tile.build(args.out, args.cache)
    print(gds)
    print(spice)


def cmd_ring(args):
    from .ring import ring_gds, ring_output
    path = Path(args.around)
    if args.in_place and args.out is not None:
        raise SikraError("--in-place and --out exclude each other")
    if args.out is not None and Path(args.out).resolve() == path.resolve():
        raise SikraError(f"--out {args.out} is the input itself: use --in-place to rewrite the input")
    if not path.is_file():
        raise SikraError(f"no GDS file at {path}")
    target = ring_output(path, args.out, args.in_place)
    outer = ring_gds(path, args.kind, args.out, in_place=args.in_place)
    print(f"{target}: ring outer box {outer}")


def cmd_check(args):
    from .rulecheck import check_gds
    failed = unreadable = 0
    for path in args.gds:
        try:
            failures, worst = check_gds(path)
        except SikraError as exc:
            print(f"{path}: error: {exc}")
            unreadable += 1
            continue
        for failure in failures:
            print(failure)
        failed += len(failures)
        for cell, found in sorted(worst.items()):
            verdict = "fails" if any(failure.cell == cell for failure in failures) else "passes"
            if found is None:
                print(f"{cell}: {verdict}")
            else:
                group, error = found
                print(f"{cell}: {verdict}; worst centroid {error:.3f} um ({group})")
    if unreadable:
        raise SikraError(f"{unreadable} of {len(args.gds)} GDS files could not be checked")
    if failed:
        print(f"sikra check: {failed} failures in {len(args.gds)} GDS files")
        return 1
    print(f"sikra check: {len(args.gds)} GDS files pass")
    return 0


def cmd_build(args):
    if args.what not in ("tiles", "cells"):
        raise SikraError(f"unknown build target '{args.what}': use tiles or cells")
    if args.what == "tiles":
        from .tile import mirror_set
        parts = mirror_set()
    else:
        from .prims.cells import cell_set
        parts = cell_set()
    if args.netlist_only:
        # all netlists or none, so the set never mixes old and new parts
        netlists = {Path(args.out) / "netlist" / f"{part.name}.spice": part.netlist() for part in parts}
        for path in write_together(netlists):
            print(path)
        return
    from .cell_layout import build_cell
    for part in parts:
        gds, _ = part.build(args.out, args.cache) if args.what == "tiles" else build_cell(part, args.out, args.cache)
        print(gds)


def cmd_block(args):
    from .blocks.stimchan import StimChan
    if args.name != "stimchan":
        raise SikraError(f"unknown block '{args.name}': this library builds stimchan")
    chan = StimChan.from_args(args.bits, args.iref, args.load)
    for path in chan.build(args.out, args.cache, args.netlist_only):
        print(path)


def cmd_sim(args):
    from .settings import Settings, read_settings, settings_path
    from .sim import chosen_corners, load_config, simulate
    known_block(args.name)
    if args.seed is not None and args.mc == 0:
        raise SikraError("--seed picks the mismatch draw, so it needs --mc above 0")
    config = load_config(args.config or f"signoff/{args.name}.toml")
    corners = chosen_corners(args.corners, config)

    # the block's own settings, unless both are given here
    path = settings_path(args.name)
    if args.iref is not None and args.load is not None:
        base, source = Settings(), "given to sikra sim"
    else:
        if not path.is_file():
            raise SikraError(f"no bench settings at {path}: build the block first (sikra block {args.name}), "
                             "or give both --iref and --load")
        base = read_settings(path)
        source = f"as built, from {path}"
        if args.iref is not None or args.load is not None:
            source = f"{'--iref' if args.iref is not None else '--load'} given to sikra sim, the rest from {path}"
    settings = Settings.given(args.iref, args.load, base)
    seed = 1 if args.seed is None else args.seed
    simulate(config, corners, args.mc, seed, args.cores, args.out, settings, source, args.schematic)


def cmd_signoff(args):
    import subprocess
    from .sim import signoff_command
    known_block(args.name)
    command = [signoff_command(), "run", f"signoff/{args.name}.toml", *args.passed]
    sys.stdout.flush()
    status = subprocess.run(command).returncode
    return status if status >= 0 else 128 - status


def cmd_render(args):
    from .render import render
    print(render(args.gds, args.png, args.width, args.height))


class Parser(argparse.ArgumentParser):
    """Reports a bad call as a SikraError, so every error leaves the same way."""

    def error(self, message):
        raise SikraError(f"{self.prog}: {message}")


VALUE_OPTIONS = ("--ratio", "--bits", "--iref", "--load")


def joined(argv):
    """Writes '--ratio -1:2' as '--ratio=-1:2', so that argparse takes a leading minus as the value."""
    out = []
    index = 0
    while index < len(argv):
        item = argv[index]
        if item in VALUE_OPTIONS and index + 1 < len(argv) and argv[index + 1].startswith("-"):
            out.append(f"{item}={argv[index + 1]}")
            index += 2
            continue
        out.append(item)
        index += 1
    return out


def parser():
    top = Parser(prog="sikra", description="SKY130 5 V analog layout primitives")
    commands = top.add_subparsers(dest="command", required=True)

    prim = commands.add_parser("prim", help="compile one primitive")
    prims = prim.add_subparsers(dest="prim", required=True)

    mirror = prims.add_parser("mirror", help="a current-mirror tile")
    mirror.add_argument("--style", required=True, help="scct")
    mirror.add_argument("--dev", required=True, help="nfet_g5v0d10v5 or pfet_g5v0d10v5")
    mirror.add_argument("--ratio", required=True, type=str,
                        help="output branches in units, such as 1:8; a bias unit is always added")
    mirror.add_argument("--dummies", type=dummies_arg, help="dummy units at each row end (default 1)")
    mirror.add_argument("--join-outputs", action="store_true",
                        help="a DAC with every branch's drain on OUT, drawn in the compact form")
    mirror.add_argument("--name", help="cell name (default from device and ratio)")
    mirror.add_argument("--out", default=DEFAULT_OUT)
    mirror.add_argument("--cache", default=DEFAULT_CACHE, help="Magic's unit devices")
    mirror.add_argument("--netlist-only", action="store_true", help="write the netlist, draw nothing")
    mirror.set_defaults(run=cmd_mirror)

    ring = prims.add_parser("ring", help="a closed guard ring around a GDS")
    ring.add_argument("--around", required=True, help="GDS file with one top cell")
    ring.add_argument("--kind", required=True, help="pwell (p+ tap on VSS) or nwell (n+ tap on VDD)")
    ring.add_argument("--out", help="output GDS (default NAME_ring.gds beside the input NAME.gds)")
    ring.add_argument("--in-place", action="store_true", help="rewrite the input GDS itself")
    ring.set_defaults(run=cmd_ring)

    check = commands.add_parser("check", help="the compiler's own rules on finished GDS files")
    check.add_argument("gds", nargs="+", help="GDS files of device tiles")
    check.set_defaults(run=cmd_check)

    block = commands.add_parser("block", help="assemble a block from its tiles and cells")
    block.add_argument("name", help="stimchan")
    block.add_argument("--bits", default="4",
                       help="DAC bits, 3 to 5; a channel of other than 4 bits is named stimchan3 or stimchan5")
    block.add_argument("--iref", default=None,
                       help="reference current that sikra sim runs the benches with, such as 3.673u (0.1 uA to 100 uA)")
    block.add_argument("--load", default=None,
                       help="electrode that sikra sim runs the benches with, rc:R,C such as rc:30k,100n "
                            "(100 Ohm to 10 MOhm, 1 nF to 10 uF)")
    block.add_argument("--out", default=DEFAULT_OUT)
    block.add_argument("--cache", default=DEFAULT_CACHE, help="Magic's unit devices")
    block.add_argument("--netlist-only", action="store_true", help="write the netlist, draw nothing")
    block.set_defaults(run=cmd_block)

    sim = commands.add_parser("sim", help="a block's benches through signoff sim, with a table and plots")
    sim.add_argument("name", help="stimchan")
    sim.add_argument("--corners", default="tt,ss,ff", help="corners of the configuration, with commas between them")
    sim.add_argument("--mc", type=samples_arg, default=0,
                     help="mismatch samples at each corner; 0 leaves out the rows that ask for samples")
    sim.add_argument("--seed", type=seed_arg, help="draw of the mismatch samples (default 1); needs --mc")
    sim.add_argument("--config", help="signoff configuration (default signoff/NAME.toml)")
    sim.add_argument("--out", default=DEFAULT_OUT, help="signoff runs go in OUT/signoff and plots in OUT/plots")
    sim.add_argument("-j", dest="cores", type=cores_arg, help="cores for signoff sim")
    sim.add_argument("--iref", help="reference current in place of the block's, such as 2u (0.1 uA to 100 uA)")
    sim.add_argument("--load", help="electrode in place of the block's, rc:R,C such as rc:10k,100n "
                                    "(100 Ohm to 10 MOhm, 1 nF to 10 uF)")
    sim.add_argument("--schematic", action="store_true",
                     help="run on the block's netlist in place of the extracted layout, without parasitics")
    sim.set_defaults(run=cmd_sim)

    signoff = commands.add_parser("signoff", help="signoff run of a block's configuration, output and status as given")
    signoff.add_argument("name", help="stimchan")
    signoff.add_argument("passed", nargs=argparse.REMAINDER, help="arguments for signoff run, such as --only drc")
    signoff.set_defaults(run=cmd_signoff)

    picture = commands.add_parser("render", help="a PNG picture of a built GDS")
    picture.add_argument("gds")
    picture.add_argument("png")
    picture.add_argument("--width", type=int, default=900)
    picture.add_argument("--height", type=int, default=650)
    picture.set_defaults(run=cmd_render)

    build = commands.add_parser("build", help="build a set of cells from source")
    build.add_argument("what", help="tiles or cells")
    build.add_argument("--out", default=DEFAULT_OUT)
    build.add_argument("--cache", default=DEFAULT_CACHE, help="Magic's unit devices")
    build.add_argument("--netlist-only", action="store_true", help="write the netlists, draw nothing")
    build.set_defaults(run=cmd_build)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        args = parser().parse_args(joined(argv))
        status = args.run(args)
    except SikraError as exc:
        print(f"sikra: error: {exc}", file=sys.stderr)
        return 2
    except OSError as exc:
        # a file-system failure that no command turned into a message of its own
        where = f"{exc.filename}: " if exc.filename else ""
        print(f"sikra: error: {where}{exc.strerror or exc}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
