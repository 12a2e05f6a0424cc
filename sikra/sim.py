"""Bench runs of a block outside sign-off, through signoff sim, with a table of the rows and plots."""

import csv
import itertools
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import SikraError
from . import measure
from .measure import dnl_steps, read_printed, read_pulse, read_sweep
from .settings import Settings

SAMPLE = re.compile(r"^(?P<run>.+)_sample_(?P<number>\d+)$")
POLARITIES = (("cath", "cathodic"), ("anod", "anodic"))
# seconds between looks at the run folders, and between progress lines
PROGRESS_POLL = 2
PROGRESS_EVERY = 20


@dataclass
class Config:
    path: Path
    corners: list
    benches: list
    rows: list
    entries: dict = None

    @property
    def name(self):
        return self.path.stem

    def deck(self, bench):
        """The deck of a bench, None for a bench that runs a command."""
        deck = (self.entries or {}).get(bench, {}).get("deck")
        return Path(deck) if deck else None


@dataclass
class Line:
    row: str
    condition: str
    limit: str
    unit: str
    status: str
    figures: dict


@dataclass
class Spread:
    figure: str
    run: str
    values: list
    row: dict = None
    where: str = ""

    def limits(self):
        return (self.row or {}).get("min"), (self.row or {}).get("max")

    def outside(self):
        """Samples beyond the row's limit; a sample on the limit meets it."""
        least, greatest = self.limits()
        return sum(1 for value in self.values
                   if (least is not None and value < least) or (greatest is not None and value > greatest))


def read_toml(path, parent):
    where = f"{path} (included by {parent})" if parent else str(path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as exc:
        raise SikraError(f"cannot read the configuration {where}: {exc.strerror or exc}") from None
    except tomllib.TOMLDecodeError as exc:
        raise SikraError(f"{where} is not valid TOML: {exc}") from None


def load_config(path, root="."):
    """Corners, benches and spec rows of a configuration and of every file it includes, includes first.

    Included paths are taken from the project's root, as signoff takes them.
    """
    path = Path(path)
    found = {"corner": [], "bench": [], "spec": []}
    visiting = []

    def visit(file, parent):
        if file in visiting:
            raise SikraError(f"{file} includes itself")
        visiting.append(file)
        data = read_toml(file, parent)
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            visit(Path(root) / name, file)
        for key, entries in found.items():
            table = data.get(key, [])
            if not isinstance(table, list) or not all(isinstance(entry, dict) and isinstance(entry.get("name"), str)
                                                      for entry in table):
                raise SikraError(f"{file}: every [[{key}]] needs a name")
            entries.extend(table)
        visiting.pop()

    visit(path, None)
    if not found["corner"]:
        raise SikraError(f"{path} and its includes have no [[corner]]")
    if not found["bench"]:
        raise SikraError(f"{path} and its includes have no [[bench]]")
    return Config(path, [corner["name"] for corner in found["corner"]],
                  [bench["name"] for bench in found["bench"]], found["spec"],
                  {bench["name"]: bench for bench in found["bench"]})


def chosen_corners(text, config):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise SikraError(f"--corners '{text}' has an empty name")
    unknown = [name for name in names if name not in config.corners]
    if unknown:
        raise SikraError(f"no corner {', '.join(unknown)} in {config.path} or its includes, "
                         f"which have {', '.join(config.corners)}")
    if len(set(names)) != len(names):
        raise SikraError(f"--corners '{text}' names a corner twice")
    return names


def signoff_command():
    tool = shutil.which("signoff")
    if tool is None:
        raise SikraError("no signoff command on PATH")
    return tool


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SikraError("matplotlib is not installed in this Python; run make venv") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def bench_of(row):
    return str(row.get("figure", "")).split(".")[0]


def corner_of(run, corners):
    """The corner a run folder such as tt_code_15 belongs to; the longest name wins."""
    matches = [corner for corner in corners if run == corner or run.startswith(corner + "_")]
    return max(matches, key=len) if matches else None


# signoff sim

def deck_parameters(config, bench):
    """Names that a bench's deck sets with .param, which signoff sim --at may set in its place."""
    deck = config.deck(bench)
    if deck is None:
        return set()
    try:
        text = deck.read_text()
    except OSError as exc:
        raise SikraError(f"cannot read the deck {deck} of bench {bench}: {exc.strerror or exc}") from None
    names = set()
    for line in text.splitlines():
        found = re.match(r"\s*\.param\s+(.*)", line, re.I)
        if found:
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", found.group(1)))
    return names


def bench_settings(config, bench, settings):
    """The settings that a bench's deck takes, as deck parameter -> value."""
    taken = deck_parameters(config, bench)
    return {name: value for name, value in settings.parameters().items() if name in taken}


def combinations(row):
    """Every parameter combination of a row's at, as a frozenset of (name, value) pairs."""
    at = row.get("at", {})
    names = sorted(at)
    lists = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return {frozenset(zip(names, values)) for values in itertools.product(*lists)}


def expected_runs(config, bench, corners, samples):
    """Runs that signoff sim makes of a bench: each combination of its rows' at at every corner, and the
    samples of the combinations whose rows ask for samples (of all, where no row asks)."""
    rows = [row for row in config.rows if bench_of(row) == bench and (samples > 0 or "samples" not in row)]
    nominal = set().union(*[combinations(row) for row in rows]) if rows else {frozenset()}
    sampled = [row for row in rows if "samples" in row]
    drawn = set().union(*[combinations(row) for row in sampled]) if sampled else nominal
    return len(corners) * (len(nominal) + (samples * len(drawn) if samples else 0))


def finished_runs(folder, bench, has_post):
    """Run folders of a bench that hold a post.log (or a run.log, for a bench without a post)."""
    base = folder / "spec" / bench
    if not base.is_dir():
        return 0
    marker = "post.log" if has_post else "run.log"
    return sum(1 for path in base.iterdir() if (path / marker).is_file())


def run_bench(config, bench, corners, samples, seed, cores, folder, parameters=None, expected=None,
              schematic=False):
    command = [signoff_command(), "sim", str(config.path), bench, "--corner", ",".join(corners),
               "--samples", str(samples), "--seed", str(seed), "--out", str(folder)]
    if cores:
        command += ["-j", str(cores)]
    if schematic:
        command.append("--schematic")
    for name, value in (parameters or {}).items():
        command += ["--at", f"{name}={value}"]
    shown = " ".join(["signoff", *command[1:]])

    # a stale values.csv would otherwise pass for this run's if the tool stopped before emptying the folder
    shutil.rmtree(folder, ignore_errors=True)
    log = folder.with_name(folder.name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    has_post = bool((config.entries or {}).get(bench, {}).get("post"))
    start = time.monotonic()
    with log.open("w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   text=True)
        shown_count, shown_at = -1, start
        while True:
            try:
                status = process.wait(timeout=PROGRESS_POLL)
            except subprocess.TimeoutExpired:
                status = None
            count = finished_runs(folder, bench, has_post)
            now = time.monotonic()
            if count != shown_count and (status is not None or now - shown_at >= PROGRESS_EVERY):
                total = f" of {expected}" if expected else ""
                progress(f"{bench}: {count}{total} runs done, {now - start:.0f} s")
                shown_count, shown_at = count, now
            if status is not None:
                break

    output = log.read_text()
    if status != 0 and not (status == 1 and only_missed(output)):
        tail = "\n".join(output.splitlines()[-15:])
        raise SikraError(f"{shown} exited with status {status} (log in {log})\n{tail}")
    if not (folder / "spec" / "values.csv").is_file():
        raise SikraError(f"{shown} left no {folder / 'spec' / 'values.csv'} (log in {log})")


def only_missed(output):
    """Whether signoff sim ran to its end and its exit status 1 stands for rows missed, each one measured."""
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("Not a sign-off."):
        return False
    verdicts = [re.match(r"row \S+, (met|missed)[:,]", line) for line in lines if line.startswith("row ")]
    return bool(verdicts) and all(verdicts) and any(verdict.group(1) == "missed" for verdict in verdicts)


def progress(text):
    print(f"sikra sim: {text}", file=sys.stderr, flush=True)


# results

def read_markdown(path):
    if not path.is_file():
        raise SikraError(f"no table at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise SikraError(f"{path} holds no table")

    def cells(line):
        return [cell.strip() for cell in line.strip("|").split("|")]

    header = cells(lines[0])
    absent = {"Row", "Limit", "Unit", "Status"} - set(header)
    if absent:
        raise SikraError(f"{path} has no column {', '.join(sorted(absent))}")
    records = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(header):
            raise SikraError(f"{path}: a line has {len(values)} cells, not {len(header)}: {line}")
        records.append(dict(zip(header, values)))
    return records


def read_values(path, corners, hidden=()):
    """Row name -> condition -> corner -> values, from signoff's values.csv; the parameters named in hidden
    are left out of the condition."""
    if not path.is_file():
        raise SikraError(f"no values at {path}")
    figures = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        absent = {"row", "where", "value"} - set(reader.fieldnames or ())
        if absent:
            raise SikraError(f"{path} has no column {', '.join(sorted(absent))}")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise SikraError(f"{path}: line {number} has the value {record['value']!r}")
            corner, _, condition = (record["where"] or "").partition(" ")
            for name in hidden:
                condition = re.sub(rf"\s*\b{re.escape(name)}=[^\s,]+", "", condition).strip()
            if corner not in corners:
                raise SikraError(f"{path}: line {number} is at '{record['where']}', "
                                 f"which is at none of the corners {', '.join(corners)}")
            by_corner = figures.setdefault(record["row"], {}).setdefault(condition, {})
            by_corner.setdefault(corner, []).append(value)
    return figures


def bench_lines(config, bench, corners, samples, folder, hidden=()):
    """Table lines of one bench's rows, one per row and condition, in the configuration's order.

    table.md names a row by its about text, which two rows can share, so its rows are matched to the
    configuration's by order and the text is only checked.
    """
    rows = [row for row in config.rows if bench_of(row) == bench and (samples > 0 or "samples" not in row)]
    table_path = folder / "spec" / "table.md"
    values_path = folder / "spec" / "values.csv"
    table = read_markdown(table_path)
    if len(table) != len(rows):
        raise SikraError(f"{table_path} lists {len(table)} rows, where {config.path} gives {bench} {len(rows)}")
    for row, record in zip(rows, table):
        if record["Row"] not in (row.get("about"), row["name"]):
            raise SikraError(f"{table_path} lists '{record['Row']}' where row {row['name']} was expected")

    figures = read_values(values_path, corners, hidden)
    lines = []
    for row, record in zip(rows, table):
        measured = figures.pop(row["name"], {})
        if not measured:
            lines.append(Line(row["name"], "", record["Limit"], record["Unit"], record["Status"], {}))
        for condition, by_corner in measured.items():
            lines.append(Line(row["name"], condition, record["Limit"], record["Unit"], record["Status"], by_corner))
    if figures:
        raise SikraError(f"{values_path} holds row {', '.join(figures)}, which {table_path} does not list")
    return lines


def runs_of(folder, bench, corners):
    """Nominal run folders and sample folders of a bench at the chosen corners, in corner order."""
    base = folder / "spec" / bench
    if not base.is_dir():
        raise SikraError(f"no run folders at {base}")
    nominal, samples = [], {}
    for path in sorted(base.iterdir()):
        if not path.is_dir():
            continue
        match = SAMPLE.match(path.name)
        run = match["run"] if match else path.name
        if corner_of(run, corners) is None:
            continue
        if match:
            samples.setdefault(run, []).append(path)
        else:
            nominal.append(path)
    nominal.sort(key=lambda path: corners.index(corner_of(path.name, corners)))
    missing = [corner for corner in corners if all(corner_of(path.name, corners) != corner for path in nominal)]
    if missing:
        raise SikraError(f"{base} holds no run at {', '.join(missing)}")
    return nominal, samples


def printed(run):
    """Every name = number that a run printed, from its ngspice log and then its post script."""
    values = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if path.is_file():
            try:
                values.update(read_printed(path.read_text()))
            except SikraError as exc:
                raise SikraError(f"{path}: {exc}") from None
    return values


def run_condition(run, corner, hidden=()):
    """The parameters of a run folder such as tt_code_15_preset_0, as name -> value text, less those in hidden."""
    words = run[len(corner):].lstrip("_").split("_") if run != corner else []
    if len(words) % 2:
        raise SikraError(f"run folder {run} does not read as {corner} and name_value pairs")
    pairs = dict(zip(words[::2], words[1::2]))
    return {name: value for name, value in pairs.items() if name not in hidden}


def condition_text(corner, condition):
    """A run's corner and parameters as the tables and plots name it, such as tt code=15."""
    return " ".join([corner, *[f"{name}={value}" for name, value in condition.items()]])


def same_value(given, text):
    try:
        return float(given) == float(text)
    except (TypeError, ValueError):
        return str(given) == text


def row_takes(row, condition):
    """Whether a run at the condition is one of the row's at combinations."""
    for combination in combinations(row):
        values = dict(combination)
        if set(values) == set(condition) and all(same_value(values[name], condition[name]) for name in values):
            return True
    return False


def bench_spreads(config, bench, corners, samples, folder, hidden=()):
    """Spread over the mismatch samples of every row that a run with samples bears on, run by run.

    signoff sim draws the samples for the combinations of the rows that ask for them, or for every run
    where none asks, so each run with sample folders is taken with each row whose at it matches. A row
    that asks for samples must find them at every corner.
    """
    rows = [row for row in config.rows if bench_of(row) == bench]
    if samples == 0 or not rows:
        return []
    _, runs = runs_of(folder, bench, corners)
    base = folder / "spec" / bench
    for row in rows:
        for corner in corners:
            if "samples" in row and all(corner_of(run, corners) != corner for run in runs):
                raise SikraError(f"{base} holds no samples at {corner} for row {row['name']}")

    ordered = sorted(runs, key=lambda run: (corners.index(corner_of(run, corners)), run))
    conditions = {run: run_condition(run, corner_of(run, corners), hidden) for run in ordered}
    found = {}
    spreads = []
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        for run in ordered:
            if not row_takes(row, conditions[run]):
                continue
            if len(runs[run]) != samples:
                raise SikraError(f"{base} holds {len(runs[run])} samples of {run}, not {samples}")
            values = []
            for path in runs[run]:
                if path not in found:
                    found[path] = printed(path)
                if name not in found[path]:
                    raise SikraError(f"{path} printed no {name}")
                if not math.isfinite(found[path][name]):
                    raise SikraError(f"{path} printed {name} = {found[path][name]}")
                values.append(found[path][name])
            where = condition_text(corner_of(run, corners), conditions[run])
            spreads.append(Spread(row["figure"], run, values, row, where))
    for row in rows:
        for corner in corners:
            if "samples" in row and not any(spread.row is row and corner_of(spread.run, corners) == corner
                                            for spread in spreads):
                raise SikraError(f"{base} holds no run at {corner} that row {row['name']} takes samples of")
    return spreads


# tables

def figure_text(values):
    return " to ".join(f"{value:.5g}" for value in values) if values else "-"


def aligned(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def table_text(lines, corners):
    header = ["row", "where", "limit", "unit", *corners, "status"]
    body = [[line.row, line.condition, line.limit, line.unit,
             *[figure_text(line.figures.get(corner, [])) for corner in corners], line.status] for line in lines]
    return aligned([header, *body])


def limit_text(row):
    least, greatest = row.get("min"), row.get("max")
    parts = ([f"at least {least:g}"] if least is not None else []) + ([f"at most {greatest:g}"] if greatest is not None
                                                                     else [])
    text = ", ".join(parts) or "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def judged_text(spread):
    """What signoff judges of the samples: each one, or a statistic, given with its value."""
    statistic = (spread.row or {}).get("statistic")
    if not statistic:
        return "each sample"
    mean = statistics.fmean(spread.values)
    sigma = statistics.stdev(spread.values) if len(spread.values) > 1 else math.nan
    if statistic == "3sigma":
        return f"3sigma: {mean - 3 * sigma:.5g} to {mean + 3 * sigma:.5g}"
    if statistic == "sigma":
        return f"sigma: {sigma:.5g}"
    if statistic == "sigma/mean":
        return f"sigma/mean: {sigma / mean:.5g}" if mean else "sigma/mean: -"
    return f"{statistic}: {mean:.5g}"


def spread_text(spreads):
    header = ["row", "where", "unit", "limit", "samples", "mean", "sigma", "least", "greatest", "outside", "judged"]
    body = []
    for spread in spreads:
        row = spread.row or {"name": spread.figure}
        sigma = statistics.stdev(spread.values) if len(spread.values) > 1 else math.nan
        body.append([row["name"], spread.where or spread.run, row.get("unit", "-"), limit_text(row),
                     str(len(spread.values)),
                     *[f"{value:.5g}" for value in (statistics.fmean(spread.values), sigma,
                                                    min(spread.values), max(spread.values))],
                     str(spread.outside()), judged_text(spread)])
    return aligned([header, *body])


# plots

# what sikra sim writes into OUT/plots, and so what a new run clears
PLOTS = ("dnl.png", "compliance.png", "pulse_*.png")
CHANNELS = (("cf", "cathodic first"), ("af", "anodic first"))


def clear_plots(folder):
    """Removes the plots of an earlier run from folder and leaves every other file there."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise SikraError(f"{folder} is not a folder, so no plots can be written there")
    for pattern in PLOTS:
        for path in sorted(folder.glob(pattern)):
            if path.is_dir() and not path.is_symlink():
                continue
            try:
                path.unlink()
            except OSError as exc:
                raise SikraError(f"cannot remove the earlier plot {path}: {exc.strerror or exc}") from None


def dac_currents(run):
    """I(code) of each polarity, from the cath_BBBB and anod_BBBB lines of the dac bench."""
    log = run / "run.log"
    if not log.is_file():
        raise SikraError(f"no run log at {log}")
    values = printed(run)
    codes = [name for name in values if re.fullmatch(r"cath_[01]+", name)]
    if not codes:
        raise SikraError(f"{log} prints no cath_ currents")
    bits = max(len(name) for name in codes) - len("cath_")
    try:
        return measure.dac_currents(values, bits)
    except SikraError as exc:
        raise SikraError(f"{log}: {exc}") from None


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def lighter(colour):
    """The colour mixed halfway toward white, for mismatch samples."""
    from matplotlib.colors import to_rgb
    return tuple(value + (1 - value) * 0.5 for value in to_rgb(colour))


def samples_label(name, count):
    return f"{name}, {count} sample{'' if count == 1 else 's'}"


def corner_colours(corners):
    return {corner: f"C{index}" for index, corner in enumerate(corners)}


def reference_of(corners):
    """The corner that the others are drawn against, tt when it was run."""
    return "tt" if "tt" in corners else corners[0]


def by_corner(runs, corners):
    found = {}
    for run in runs:
        corner = corner_of(run.name, corners)
        if corner in found:
            raise SikraError(f"{run.parent} holds two runs at {corner}: {found[corner].name} and {run.name}")
        found[corner] = run
    return found


def samples_by_corner(samples, corners):
    return {corner: [path for run, paths in sorted(samples.items()) if corner_of(run, corners) == corner
                     for path in paths] for corner in corners}


def same_points(run, curves, reference, reference_curves):
    for (x, _), (x_reference, _) in zip(curves, reference_curves):
        if len(x) != len(x_reference) or not all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-6)
                                                 for a, b in zip(x, x_reference)):
            raise SikraError(f"{run} is not at the points of {reference}, so the two cannot be subtracted")


def corner_figure(plt, corners, runs, samples, read, titles, units, scale=1.0, marker=None):
    """Every corner's curves above with their mismatch samples under them in a lighter shade, and each
    corner's difference from the reference corner below. read(run) gives one (x, y) curve for each
    title; units are the x label, the y label and the difference's label, and the difference is
    multiplied by scale."""
    reference = reference_of(corners)
    colours = corner_colours(corners)
    nominal = by_corner(runs, corners)
    curves = {corner: read(run) for corner, run in nominal.items()}
    scattered = {corner: [read(path) for path in paths]
                 for corner, paths in samples_by_corner(samples, corners).items()}
    for corner in corners:
        same_points(nominal[corner], curves[corner], nominal[reference], curves[reference])

    rows = 2 if len(corners) > 1 else 1
    figure, axes = plt.subplots(rows, len(titles), figsize=(5 * len(titles), 3.3 * rows + 0.4), sharex="col",
                                squeeze=False)
    style = {"marker": marker, "markersize": 3}

    # absolute, samples drawn under the corners
    for corner in corners:
        for axis, (x, y) in zip(axes[0], curves[corner]):
            axis.plot(x, y, color=colours[corner], zorder=3, label=corner, **style)
    for corner in corners:
        for index, sample in enumerate(scattered[corner]):
            label = samples_label(corner, len(scattered[corner])) if index == 0 else "_nolegend_"
            for axis, (x, y) in zip(axes[0], sample):
                axis.plot(x, y, color=lighter(colours[corner]), linewidth=0.8, zorder=1, label=label)

    # difference from the reference corner
    if rows == 2:
        for corner in corners:
            for axis, (x, y), (_, y_reference) in zip(axes[1], curves[corner], curves[reference]):
                axis.plot(x, [(value - base) * scale for value, base in zip(y, y_reference)],
                          color=colours[corner], label=corner, **style)

    xlabel, ylabel, difference = units
    for column, title in enumerate(titles):
        axes[0][column].set_title(title)
        axes[0][column].set_ylabel(ylabel)
        axes[0][column].legend(fontsize="small")
        if rows == 2:
            axes[1][column].set_title(f"{title}, minus {reference}")
            axes[1][column].set_ylabel(difference.format(reference=reference))
        axes[rows - 1][column].set_xlabel(xlabel)
        for axis in axes[:, column]:
            axis.grid(True)
            axis.ticklabel_format(axis="y", style="sci", scilimits=(-3, 4))
    return figure


def dnl_curves(run):
    currents = dac_currents(run)
    curves = []
    for polarity, _ in POLARITIES:
        try:
            steps = dnl_steps(currents[polarity])
        except SikraError as exc:
            raise SikraError(f"{run / 'run.log'}: {exc}") from None
        curves.append((list(range(1, len(steps) + 1)), steps))
    return curves


def compliance_curves(run):
    curves = []
    for _, word in POLARITIES:
        points = read_sweep(run / f"compliance_{word}.txt", word)
        curves.append(([volts for volts, _ in points], [amps * 1e6 for _, amps in points]))
    return curves


def plot_dnl(plt, runs, samples, corners, path):
    figure = corner_figure(plt, corners, runs, samples, dnl_curves, [f"DNL, {word}" for _, word in POLARITIES],
                           ("code", "DNL (LSB, endpoint)", "DNL - DNL({reference}) (LSB)"), marker="o")
    return save(plt, figure, path)


def plot_compliance(plt, runs, samples, corners, path):
    figure = corner_figure(plt, corners, runs, samples, compliance_curves,
                           [f"output current, {word}, code 15" for _, word in POLARITIES],
                           ("V(OUT) (V)", "I(OUT) (uA)", "I(OUT) - I(OUT, {reference}) (nA)"), scale=1e3)
    return save(plt, figure, path)


def condition_key(condition):
    """Sorts conditions by name and then by value, numbers as numbers."""
    def value(text):
        try:
            return (0, float(text), "")
        except ValueError:
            return (1, 0.0, text)
    return [(name, value(condition[name])) for name in sorted(condition)]


def plot_pulse(plt, runs, samples, path, titles=None):
    """Each run in a column, its mismatch samples under it in a lighter shade of each channel's colour."""
    titles = titles or {}
    waves = [(titles.get(run.name, run.name), read_pulse(run / "pulse.txt"), [read_pulse(sample / "pulse.txt")
                                                         for sample in samples.get(run.name, [])])
             for run in runs]
    figure, axes = plt.subplots(2, len(waves), figsize=(5 * len(waves), 6), squeeze=False, sharex=True)
    for column, (name, wave, scattered) in enumerate(waves):
        top, bottom = axes[0][column], axes[1][column]
        for index, (channel, label) in enumerate(CHANNELS):
            colour = f"C{index}"
            time_ms = [value * 1e3 for value in wave["time"]]
            top.plot(time_ms, wave[f"v(out_{channel})"], color=colour, zorder=3, label=label)
            bottom.plot(time_ms, [value * 1e6 for value in wave[f"i(vel_{channel})"]], color=colour, zorder=3,
                        label=label)
            for number, sample in enumerate(scattered):
                style = {"color": lighter(colour), "linewidth": 0.8, "zorder": 1,
                         "label": samples_label(label, len(scattered)) if number == 0 else "_nolegend_"}
                time_ms = [value * 1e3 for value in sample["time"]]
                top.plot(time_ms, sample[f"v(out_{channel})"], **style)
                bottom.plot(time_ms, [value * 1e6 for value in sample[f"i(vel_{channel})"]], **style)
        top.set_title(name)
        top.set_ylabel("V(OUT) (V)")
        bottom.set_ylabel("electrode current (uA)")
        bottom.set_xlabel("time (ms)")
        for axis in (top, bottom):
            axis.grid(True)
            axis.legend(fontsize="small")
    return save(plt, figure, path)


def write_plots(folders, corners, out, hidden=None):
    plt = pyplot()
    hidden = hidden or {}
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    if "dac" in folders:
        runs, samples = runs_of(folders["dac"], "dac", corners)
        paths.append(plot_dnl(plt, runs, samples, corners, out / "dnl.png"))
    if "compliance" in folders:
        runs, samples = runs_of(folders["compliance"], "compliance", corners)
        paths.append(plot_compliance(plt, runs, samples, corners, out / "compliance.png"))
    if "pulse" in folders:
        runs, samples = runs_of(folders["pulse"], "pulse", corners)
        for corner in corners:
            conditions = {run.name: run_condition(run.name, corner, hidden.get("pulse", ()))
                          for run in runs if corner_of(run.name, corners) == corner}
            at_corner = sorted((run for run in runs if run.name in conditions),
                               key=lambda run: condition_key(conditions[run.name]))
            titles = {name: condition_text(corner, condition) for name, condition in conditions.items()}
            paths.append(plot_pulse(plt, at_corner, samples, out / f"pulse_{corner}.png", titles))
    return paths


def settings_lines(settings, source, taken):
    """What the benches ran with, and which benches take the electrode."""
    lines = [f"bench settings: {settings.text()} ({source})"]
    electrode = [bench for bench, parameters in taken.items() if {"rel", "cel"} & set(parameters)]
    if electrode:
        lines.append(f"the electrode is in the benches {', '.join(electrode)}")
    if not settings.is_specification():
        lines.append(f"note: the limits are the specification's, for {Settings().text()}")
    return lines


def report(config, folders, corners, samples, out, hidden=None):
    """Prints the table and the sample spread, writes the plots, and fails on a row left unmeasured."""
    hidden = hidden or {}
    lines, spreads = [], []
    for bench, folder in folders.items():
        lines += bench_lines(config, bench, corners, samples, folder, hidden.get(bench, ()))
        spreads += bench_spreads(config, bench, corners, samples, folder, hidden.get(bench, ()))

    print(table_text(lines, corners))
    if spreads:
        print()
        print(spread_text(spreads))
    paths = write_plots(folders, corners, Path(out) / "plots", hidden)
    print()
    for path in paths:
        print(path)

    missing = [f"{line.row} at {corner}" for line in lines for corner in corners if not line.figures.get(corner)]
    if missing:
        raise SikraError(f"not measured: {', '.join(missing)}")


def simulate(config, corners, samples, seed, cores, out, settings=None, source="the specification's",
             schematic=False):
    clear_plots(Path(out) / "plots")
    pyplot()
    settings = settings or Settings()
    taken = {bench: bench_settings(config, bench, settings) for bench in config.benches}
    expected = {bench: expected_runs(config, bench, corners, samples) for bench in config.benches}
    for line in settings_lines(settings, source, taken):
        print(line)
    print(flush=True)
    benches = f"{len(config.benches)} bench{'es' if len(config.benches) > 1 else ''}"
    progress(f"{benches}, {sum(expected.values())} runs at {','.join(corners)}"
             + (f" with {samples} mismatch samples" if samples else ""))

    folders = {}
    for bench in config.benches:
        folder = Path(out) / "signoff" / f"{config.name}.sim.{bench}"
        start = time.monotonic()
        progress(f"{bench}: {expected[bench]} runs")
        run_bench(config, bench, corners, samples, seed, cores, folder, taken[bench], expected[bench], schematic)
        progress(f"{bench} at {','.join(corners)} took {time.monotonic() - start:.0f} s")
        folders[bench] = folder
    report(config, folders, corners, samples, out, taken)
