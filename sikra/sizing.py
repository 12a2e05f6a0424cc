"""Sizing study of the SCCT DAC units: compliance, output resistance and area of each candidate size."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import SikraError, ngspice
from .kit import KIT, device, pdk_root
from .measure import as_current
from .tile import UNITS, Device, Tile, Unit

VDD = 5.0
IREF = 3.673e-6
OUTPUT_UNITS = 15
MID = VDD / 2
SWEEP = (0.5, 4.5, 0.05)
ROUT_STEP = 0.05
LIMIT_PCT = 2.0
ROUT_TARGET_MOHM = 2.0 / (0.02 * OUTPUT_UNITS * IREF) / 1e6
MAX_JOBS = 3

OUT = Path("build/sizing")
CACHE = Path("build/cache/magic")
CSV_PATH = Path("doc/sizing.csv")
COMMAND = "python -m sikra.sizing"


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    rescap: str


CORNERS = [Corner("tt", 37, "nom"), Corner("ss", 85, "high"), Corner("ff", 0, "low")]

# polarity switch in series with each DAC's output, gate fully on
SWITCHES = {
    "nfet_g5v0d10v5": Device(8, 0.5, 1),
    "pfet_g5v0d10v5": Device(20, 0.5, 1),
}


@dataclass(frozen=True)
class Candidate:
    name: str
    unit: Unit

    @property
    def dev(self):
        return self.unit.dev


def candidate(name, dev, upper, lower):
    return Candidate(name, Unit(f"{name}_unit", dev, upper, lower))


CANDIDATES = [
    Candidate("n_start", UNITS["nfet_g5v0d10v5"]),
    candidate("n_w4", "nfet_g5v0d10v5", Device(4, 1, 1), Device(0.5, 2, 1)),
    candidate("n_w4_l2", "nfet_g5v0d10v5", Device(4, 2, 1), Device(0.5, 4, 1)),
    candidate("n_w8_l2", "nfet_g5v0d10v5", Device(8, 2, 2), Device(1, 4, 1)),
    candidate("n_w4_l05", "nfet_g5v0d10v5", Device(4, 0.5, 1), Device(0.5, 2, 1)),
    candidate("n_nf1", "nfet_g5v0d10v5", Device(8, 1, 1), Device(1, 2, 1)),
    candidate("n_short", "nfet_g5v0d10v5", Device(8, 1, 2), Device(0.5, 1, 1)),
    candidate("n_m8", "nfet_g5v0d10v5", Device(8, 1, 2), Device(1, 1, 1)),
    candidate("n_w4_m8", "nfet_g5v0d10v5", Device(4, 1, 1), Device(0.5, 1, 1)),
    candidate("n_w4_m4", "nfet_g5v0d10v5", Device(4, 1, 1), Device(1, 1, 1)),
    candidate("n_w4_m8_l2", "nfet_g5v0d10v5", Device(4, 1, 1), Device(1, 2, 1)),
    candidate("n_m32", "nfet_g5v0d10v5", Device(8, 1, 2), Device(0.5, 2, 1)),
    Candidate("p_start", UNITS["pfet_g5v0d10v5"]),
    # the plan's starting PMOS unit, kept as the baseline now that the library's unit has a 4/3 um lower device
    candidate("p_plan", "pfet_g5v0d10v5", Device(32, 1, 4), Device(4, 2, 1)),
    candidate("p_nf2", "pfet_g5v0d10v5", Device(32, 1, 2), Device(4, 2, 1)),
    candidate("p_nf3", "pfet_g5v0d10v5", Device(36, 1, 3), Device(4.5, 2, 1)),
    candidate("p_w16", "pfet_g5v0d10v5", Device(16, 1, 2), Device(2, 2, 1)),
    candidate("p_w32_l2", "pfet_g5v0d10v5", Device(32, 2, 4), Device(2, 2, 1)),
    candidate("p_m8", "pfet_g5v0d10v5", Device(32, 1, 4), Device(4, 1, 1)),
    candidate("p_w24_m8", "pfet_g5v0d10v5", Device(24, 1, 3), Device(3, 1, 1)),
    candidate("p_w16_m8", "pfet_g5v0d10v5", Device(16, 1, 2), Device(2, 1, 1)),
    candidate("p_w16_m4", "pfet_g5v0d10v5", Device(16, 1, 2), Device(4, 1, 1)),
    candidate("p_w16_l1", "pfet_g5v0d10v5", Device(16, 1, 2), Device(1, 1, 1)),
    candidate("p_m24", "pfet_g5v0d10v5", Device(48, 1, 4), Device(4, 2, 1)),
    candidate("p_w48", "pfet_g5v0d10v5", Device(48, 1, 4), Device(6, 2, 1)),
    candidate("p_w40_nf5", "pfet_g5v0d10v5", Device(40, 1, 5), Device(5, 2, 1)),
    candidate("p_l15", "pfet_g5v0d10v5", Device(48, 1.5, 4), Device(4, 2, 1)),
    candidate("p_m24_l3", "pfet_g5v0d10v5", Device(32, 1, 4), Device(4, 3, 1)),
    candidate("p_m21", "pfet_g5v0d10v5", Device(32, 1, 4), Device(3, 2, 1)),
    candidate("p_m32", "pfet_g5v0d10v5", Device(32, 1, 4), Device(2, 2, 1)),
    candidate("p_m64", "pfet_g5v0d10v5", Device(32, 1, 4), Device(1, 2, 1)),
    candidate("p_w24_m32", "pfet_g5v0d10v5", Device(24, 1, 3), Device(1.5, 2, 1)),
    candidate("p_w16_m32", "pfet_g5v0d10v5", Device(16, 1, 2), Device(1, 2, 1)),
]


def fmt(value):
    return f"{value:g}"


def size_text(part):
    return f"{fmt(part.w)}/{fmt(part.l)} um, {part.nf} x {fmt(part.finger)} um"


def ratio(unit):
    return (unit.upper.w / unit.upper.l) / (unit.lower.w / unit.lower.l)


def size_columns(cand):
    return {
        "device": cand.dev,
        "candidate": cand.name,
        "upper": size_text(cand.unit.upper),
        "lower": size_text(cand.unit.lower),
        "ratio": fmt(round(ratio(cand.unit), 2)),
    }


def check_unit(unit):
    """The tile builder's limits on a unit, before any run is spent on it."""
    if unit.upper.finger < 3.4:
        raise SikraError(f"{unit.name}: upper finger {fmt(unit.upper.finger)} um is under 3.4 um, "
                         "too narrow for the drain tracks")
    if unit.lower.w > unit.upper.finger + 1e-9:
        raise SikraError(f"{unit.name}: lower device {fmt(unit.lower.w)} um is wider than the upper finger")


def folded(prefix, drain, gate, source, body, model, part):
    """One nf=1 instance per finger, as the extraction gives them."""
    width = fmt(part.finger)
    return [f"{prefix}{index} {drain} {gate} {source} {body} {model} w={width} l={fmt(part.l)} nf=1"
            for index in range(part.nf)]


def unit_subckt(unit):
    model = device(unit.dev)["model"]
    lines = [f".subckt {unit.name} D G S B"]
    lines += folded("XU", "D", "G", "X", "B", model, unit.upper)
    lines += folded("XL", "X", "G", "S", "B", model, unit.lower)
    lines.append(f".ends {unit.name}")
    return lines


def dac_subckt(unit):
    """Bias unit as a diode, then the 15 output units of branches 1, 2, 4 and 8 at code 15."""
    lines = [f".subckt dac_{unit.name} REF OUT RAIL", f"XB REF REF RAIL RAIL {unit.name}"]
    for branch in (1, 2, 4, 8):
        lines += [f"XO{branch}_{index} OUT REF RAIL RAIL {unit.name}" for index in range(branch)]
    lines.append(f".ends dac_{unit.name}")
    return lines


def corner_header(corner):
    combined = pdk_root() / KIT / "libs.tech" / "combined"
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
    process = corner.name
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{corner.rescap}.spice",
             f"continuous/parameters_cap_{corner.rescap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap[corner.rescap]}.spice", f"rescap/{rescap[corner.rescap]}__lin.spice"]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise SikraError(f"the kit at {combined} lacks {', '.join(missing)}")
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined / name}" for name in files]
    lines.append(f".temp {fmt(corner.temp)}")
    return lines


def deck(cand, corner):
    """Two copies of the DAC: one behind the polarity switch for the sweep, one alone for the output resistance.

    The n DAC sinks, so its current is -i(source); the p DAC sources, so it is i(source).
    """
    unit = cand.unit
    polarity = device(unit.dev)["polarity"]
    switch = SWITCHES[unit.dev]
    model = device(unit.dev)["model"]
    if polarity == "n":
        rail, on, sign = "0", "vdd", "-"
        refs = ["Irefa vdd refa {iref}", "Irefb vdd refb {iref}"]
    else:
        rail, on, sign = "vdd", "0", ""
        refs = ["Irefa refa 0 {iref}", "Irefb refb 0 {iref}"]
    start, stop, step = SWEEP
    lines = [f"* sizing of {cand.name} at {corner.name}, {fmt(VDD)} V, {fmt(corner.temp)} C"]
    lines += corner_header(corner)
    lines += ["", *unit_subckt(unit), "", *dac_subckt(unit), ""]
    lines += [
        f".param iref={IREF}",
        f"Vdd vdd 0 {fmt(VDD)}",
        *refs,
        f"Xdaca refa daca {rail} dac_{unit.name}",
        f"Xswitch outa {on} daca {rail} {model} w={fmt(switch.w)} l={fmt(switch.l)} nf=1",
        f"Vouta outa 0 {fmt(MID)}",
        f"Xdacb refb outb {rail} dac_{unit.name}",
        f"Voutb outb 0 {fmt(MID)}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc Vouta {fmt(start)} {fmt(stop)} {fmt(step)}",
        f"let current = {sign}i(Vouta)",
        "wrdata sweep.txt current",
        f"dc Voutb {fmt(MID - ROUT_STEP)} {fmt(MID + ROUT_STEP)} {fmt(ROUT_STEP)}",
        f"let current = {sign}i(Voutb)",
        "wrdata alone.txt current",
        "quit 0",
        ".endc",
        ".end",
    ]
    return ngspice.bounded("\n".join(lines))


def read_table(path, points):
    """Rows of (voltage, current) from wrdata; anything short or unparsed is an error."""
    if not path.is_file():
        raise SikraError(f"ngspice wrote no {path}")
    rows = []
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["v-sweep", "current"]:
        raise SikraError(f"{path} does not begin with the columns v-sweep and current")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise SikraError(f"{path} line {number} is not a voltage and a current: {line!r}")
        try:
            voltage, current = float(words[0]), float(words[1])
        except ValueError:
            raise SikraError(f"{path} line {number} does not parse: {line!r}") from None
        if not (math.isfinite(voltage) and math.isfinite(current)):
            raise SikraError(f"{path} line {number} is not finite: {line!r}")
        rows.append((voltage, current))
    if len(rows) != points:
        raise SikraError(f"{path} holds {len(rows)} points, not {points}")
    return rows


def compliance(points, mid=MID):
    """Worst abs(I(V) / I(mid) - 1) in %, and the voltage where it falls."""
    if not points:
        raise SikraError("no sweep points")
    currents = {}
    for voltage, current in points:
        key = round(float(voltage), 6)
        if key in currents:
            raise SikraError(f"the sweep has two points at {fmt(key)} V")
        currents[key] = as_current(current, f"{voltage} V")
    reference = currents.get(round(mid, 6))
    if reference is None:
        raise SikraError(f"the sweep has no point at {fmt(mid)} V")
    if reference == 0:
        raise SikraError(f"the current at {fmt(mid)} V is zero")
    worst, where = 0.0, mid
    for voltage in sorted(currents):
        deviation = abs(currents[voltage] / reference - 1) * 100
        if deviation > worst:
            worst, where = deviation, voltage
    return worst, where


def change_at(points, voltage, mid=MID):
    currents = {round(float(v), 6): as_current(i, f"{v} V") for v, i in points}
    for needed in (voltage, mid):
        if round(needed, 6) not in currents:
            raise SikraError(f"the sweep has no point at {fmt(needed)} V")
    return (currents[round(voltage, 6)] / currents[round(mid, 6)] - 1) * 100


def output_resistance(low, high, step=2 * ROUT_STEP):
    """MOhm from the currents at two DC points step volts apart, both as magnitudes out of the DAC."""
    low = as_current(low, "the lower point")
    high = as_current(high, "the upper point")
    if high == low:
        raise SikraError("equal currents at both points: the output resistance is unbounded")
    return step / abs(high - low) / 1e6


def run_ngspice(folder, deck_name):
    log = folder / deck_name.replace(".sp", ".log")
    ngspice.run(folder, deck_name, log)
    return log


def simulate(cand, corner, folder):
    """One ngspice run in the worker's folder; returns the figures of one row."""
    name = f"{cand.name}_{corner.name}"
    for stale in ("sweep.txt", "alone.txt"):
        (folder / stale).unlink(missing_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(cand, corner))
    run_ngspice(folder, deck_path.name)

    start, stop, step = SWEEP
    points = round((stop - start) / step) + 1
    sweep = read_table(folder / "sweep.txt", points)
    alone = read_table(folder / "alone.txt", 3)
    for kind in ("sweep", "alone"):
        os.replace(folder / f"{kind}.txt", folder / f"{name}.{kind}.txt")

    expected = [MID - ROUT_STEP, MID, MID + ROUT_STEP]
    if any(abs(voltage - want) > 1e-6 for (voltage, _), want in zip(alone, expected)):
        raise SikraError(f"{name}: the output resistance points are not at {expected} V")
    if any(current <= 0 for _, current in sweep + alone):
        raise SikraError(f"{name}: a current flows the wrong way, see {deck_path}")
    worst, where = compliance(sweep)
    (_, low), (_, centre), (_, high) = alone
    return {
        "compliance_pct": worst,
        "worst_at_v": where,
        "change_at_0v5_pct": change_at(sweep, SWEEP[0]),
        "change_at_4v5_pct": change_at(sweep, SWEEP[1]),
        "rout_mohm": output_resistance(low, high),
        "full_scale_ratio": centre / (OUTPUT_UNITS * IREF),
        "deck": str(deck_path),
    }


def tile_area(cand, out, cache):
    """Builds the candidate's 4-bit DAC tile and reads its top cell's bounding box in um2."""
    import klayout.db as db

    name = f"sizing_{cand.name}"
    tile = Tile.from_args("scct", cand.dev, "1:2:4:8", sizes=cand.unit, name=name)
    gds, _ = tile.build(out, cache)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise SikraError(f"{gds} holds no top cell {name}")
    box = cell.dbbox()
    if box.empty():
        raise SikraError(f"{name} in {gds} is empty")
    return box.width() * box.height(), str(gds)


FIELDS = ["device", "candidate", "upper", "lower", "ratio", "corner", "compliance_pct", "worst_at_v",
          "change_at_0v5_pct", "change_at_4v5_pct", "rout_mohm", "full_scale_ratio", "area_um2",
          "budget_um2", "deck"]

BUDGETS = {"nfet_g5v0d10v5": 600, "pfet_g5v0d10v5": 1700}


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    with partial.open("w", newline="") as handle:
        handle.write(f"# generated by sikra/sizing.py; rerun with `{COMMAND}` (or `make sizing`) "
                     "from the project root\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    partial.replace(path)


def formatted(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return value


def study(candidates, corners, out=OUT, cache=CACHE, jobs=MAX_JOBS):
    if not 1 <= jobs <= MAX_JOBS:
        raise SikraError(f"jobs must be from 1 to {MAX_JOBS}, not {jobs}")
    for cand in candidates:
        check_unit(cand.unit)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    areas = {cand.name: tile_area(cand, out, cache) for cand in candidates}

    # cases go round-robin to the workers, so every deck has the same path from run to run
    cases = [(cand, corner) for cand in candidates for corner in corners]
    folders = []
    for index in range(jobs):
        folder = out / f"run{index}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        folders.append(folder)

    def worker(index):
        return [simulate(cand, corner, folders[index]) for cand, corner in cases[index::jobs]]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        shares = list(pool.map(worker, range(jobs)))
    results = [None] * len(cases)
    for index, share in enumerate(shares):
        results[index::jobs] = share

    rows = []
    for (cand, corner), figures in zip(cases, results):
        area, _ = areas[cand.name]
        rows.append({
            **size_columns(cand),
            "corner": corner.name,
            **{key: formatted(value) for key, value in figures.items()},
            "area_um2": f"{area:.1f}",
            "budget_um2": BUDGETS[cand.dev],
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sikra.sizing",
                                     description="Sizing study of the SCCT DAC units.")
    parser.add_argument("--only", nargs="+", metavar="CANDIDATE", help="run these candidates only")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--csv", type=Path, help=f"table to write; {CSV_PATH} for the whole study, "
                        f"{OUT}/partial.csv with --only")
    args = parser.parse_args(argv)

    chosen = CANDIDATES
    if args.only:
        known = {cand.name: cand for cand in CANDIDATES}
        unknown = [name for name in args.only if name not in known]
        if unknown:
            print(f"sizing: unknown candidate {', '.join(unknown)}; known: {', '.join(known)}", file=sys.stderr)
            return 2
        chosen = [known[name] for name in args.only]
    target = args.csv or (CSV_PATH if chosen is CANDIDATES else OUT / "partial.csv")
    try:
        rows = study(chosen, CORNERS, jobs=args.jobs)
        write_csv(rows, target)
    except SikraError as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        return 1

    for row in rows:
        over = "  over the limit" if float(row["compliance_pct"]) > LIMIT_PCT else ""
        print(f"{row['candidate']:10} {row['corner']}  compliance {row['compliance_pct']:>7} %  "
              f"at {row['worst_at_v']} V  rout {row['rout_mohm']:>7} MOhm  "
              f"full scale {row['full_scale_ratio']}  area {row['area_um2']} um2{over}")
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
