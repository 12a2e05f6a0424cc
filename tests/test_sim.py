import os
import re
import sys
from pathlib import Path

import pytest

from sikra import SikraError, sim
from sikra.cli import main
from sikra.settings import Settings

IREF = 3.673e-6
CORNERS = ("tt", "ss")

LIMITS = """
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 37

[[corner]]
name = "ss"
process = "ss"
vdd = 5.0
temp = 85

[[spec]]
name = "full_scale_cathodic"
figure = "dac.full_scale_cathodic"
min = 0.95
max = 1.05
unit = "x"
about = "full scale over 15 x IREFN"

[[spec]]
name = "dnl_cathodic"
figure = "dac.dnl_cathodic_lsb"
max = 0.5
unit = "LSB"
about = "worst DNL"

[[spec]]
name = "compliance_cathodic"
figure = "compliance.cathodic_pct"
max = 2
unit = "%"
about = "worst compliance error"

[[spec]]
name = "charge_cathodic_first"
figure = "pulse.charge_error_cathodic_first_pct"
min = -3
max = 3
unit = "%"
about = "charge error"
at = {code = 15}

[[spec]]
name = "charge_cathodic_first_mc"
figure = "pulse.charge_error_cathodic_first_pct"
min = -3
max = 3
unit = "%"
about = "3 sigma of the charge error"
at = {code = 15}
samples = 40
statistic = "3sigma"
stretch = true
"""

CONFIG = """include = "signoff/stimchan.limits.toml"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[bench]]
name = "compliance"
deck = "benches/compliance.sp"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"
"""


DECKS = {
    "dac": "dac\n.param iref = 3.673u\n",
    "compliance": "compliance\n.param iref = 3.673u code = 15\n",
    "pulse": "pulse\n.param iref = 3.673u\n.param rel = 30k\n.param cel = 100n\n.param code = 15\n",
}


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "stimchan.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "stimchan.limits.toml").write_text(LIMITS)
    (tmp_path / "benches").mkdir()
    for bench, deck in DECKS.items():
        (tmp_path / "benches" / f"{bench}.sp").write_text(deck)
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "stimchan.bench.toml").write_text(Settings().toml("stimchan"))
    monkeypatch.chdir(tmp_path)
    return tmp_path


def stand_in(root, monkeypatch, body):
    """A signoff that logs its arguments to calls.txt and then runs body, put first on PATH."""
    folder = root / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    script.write_text("\n".join([
        f"#!{sys.executable}",
        "import shutil, sys",
        "from pathlib import Path",
        "args = sys.argv[1:]",
        f"with open({str(root / 'calls.txt')!r}, 'a') as stream:",
        "    stream.write(' '.join(args) + '\\n')",
        body,
    ]) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return root / "calls.txt"


# run folders as signoff sim leaves them

def write_bench(folder, values, table):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},x,layout\n" for row, where, value in values))
    (spec / "table.md").write_text("\n".join(
        ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
        + [f"| {about} | {limit} | 0 | x | tt | 0 | 0 | {status} |" for about, limit, status in table]) + "\n")


def write_runs(root, samples):
    dac = root / "dac"
    write_bench(dac, [("full_scale_cathodic", corner, 1.0029) for corner in CORNERS]
                + [("dnl_cathodic", corner, 4.2e-05) for corner in CORNERS],
                [("full scale over 15 x IREFN", "at least 0.95, at most 1.05", "met"),
                 ("worst DNL", "at most 0.5", "met")])
    lines = ["Doing analysis at TEMP = 37.000000 and TNOM = 27.000000"]
    for polarity in ("cath", "anod"):
        lines += [f"{polarity}_{code:04b} = {code * IREF * (1 + 0.001 * (code % 3)):.6e}" for code in range(16)]
    for corner in CORNERS:
        for run, scale in [(corner, 1.0)] + [(f"{corner}_sample_{70000 + sample}", 1 + 0.01 * sample)
                                               for sample in range(1, samples + 1)]:
            folder = dac / "spec" / "dac" / run
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("\n".join(lines + [f"irefn = {IREF}", f"irefp = {IREF}"]) + "\n")
            (folder / "post.log").write_text(f"full_scale_cathodic = {scale}\ndnl_cathodic_lsb = {0.02 * scale}\n")

    compliance = root / "compliance"
    write_bench(compliance, [("compliance_cathodic", corner, 0.86) for corner in CORNERS],
                [("worst compliance error", "at most 2", "met")])
    for corner in CORNERS:
        run = compliance / "spec" / "compliance" / corner
        run.mkdir(parents=True)
        for word in ("cathodic", "anodic"):
            points = [(0.5 + 0.5 * step, 55e-6 * (1 + 0.001 * step)) for step in range(9)]
            (run / f"compliance_{word}.txt").write_text(
                f" v-sweep {word}\n" + "".join(f" {volts:.8e} {amps:.8e}\n" for volts, amps in points))

    pulse = root / "pulse"
    values = [("charge_cathodic_first", f"{corner} code=15", 0.0186) for corner in CORNERS]
    table = [("charge error", "at least -3, at most 3", "met")]
    if samples:
        values += [("charge_cathodic_first_mc", f'"{corner} code=15, 3sigma of {samples} samples"', bound)
                   for corner in CORNERS for bound in (-1.7, 0.05)]
        table.append(("3 sigma of the charge error", "at least -3, at most 3", "met (stretch)"))
    write_bench(pulse, values, table)
    rows = [" time v(out_cf) i(Vel_cf) v(out_af) i(Vel_af)"] + [
        f" {time:.4e} {2.5 - level:.4e} {-55e-6 * on:.4e} {2.5 + level:.4e} {55e-6 * on:.4e}"
        for time, level, on in ((0, 0, 0), (1e-5, 1.6, 1), (5e-4, 1.9, 1), (6e-4, 0.3, 0))]
    for corner in CORNERS:
        run = pulse / "spec" / "pulse" / f"{corner}_code_15"
        run.mkdir(parents=True)
        (run / "pulse.txt").write_text("\n".join(rows) + "\n")
        for sample in range(1, samples + 1):
            run = pulse / "spec" / "pulse" / f"{corner}_code_15_sample_{70000 + sample}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"charge_error_cathodic_first_pct = {-1.0 + 0.25 * sample}\n")
            (run / "pulse.txt").write_text("\n".join(rows) + "\n")


COPY_RUNS = """out = Path(args[args.index('--out') + 1])
shutil.copytree(Path({runs!r}) / args[2], out, dirs_exist_ok=True)
print('signoff sim', args[2])"""


def test_sim_prints_the_table_and_writes_the_plots(project, monkeypatch, capsys):
    write_runs(project / "runs", samples=3)
    calls = stand_in(project, monkeypatch, COPY_RUNS.format(runs=str(project / "runs")))
    out = project / "build"

    assert main(["sim", "stimchan", "--corners", "tt,ss", "--mc", "3", "--seed", "7", "--out", str(out),
                 "-j", "3"]) == 0
    captured = capsys.readouterr()
    printed, err = captured.out, captured.err
    settings = {"dac": ["--at", "iref=3.673u"], "compliance": ["--at", "iref=3.673u"],
                "pulse": ["--at", "iref=3.673u", "--at", "rel=30k", "--at", "cel=100n"]}
    assert [line.split()[2:] for line in calls.read_text().splitlines()] == [
        [bench, "--corner", "tt,ss", "--samples", "3", "--seed", "7", "--out",
         str(out / "signoff" / f"stimchan.sim.{bench}"), "-j", "3", *settings[bench]]
        for bench in ("dac", "compliance", "pulse")]
    assert printed.startswith("bench settings: IREF 3.673 uA, electrode 30 kOhm in series with 100 nF (as built, "
                              "from build/netlist/stimchan.bench.toml)\nthe electrode is in the benches pulse\n")

    full_scale = next(line for line in printed.splitlines() if line.startswith("full_scale_cathodic"))
    assert "at least 0.95, at most 1.05" in full_scale and full_scale.count("1.0029") == 2
    bounds = next(line for line in printed.splitlines() if line.startswith("charge_cathodic_first_mc"))
    assert "-1.7 to 0.05" in bounds and "met (stretch)" in bounds
    spreads = columns_of(printed, "row  ")[1]
    assert {"row": "full_scale_cathodic", "where": "ss", "unit": "x", "limit": "at least 0.95, at most 1.05",
            "samples": "3", "mean": "1.02", "sigma": "0.01", "least": "1.01", "greatest": "1.03", "outside": "0",
            "judged": "each sample"} in spreads
    assert {"row": "charge_cathodic_first_mc", "where": "tt code=15", "unit": "%",
            "limit": "at least -3, at most 3 (stretch)", "samples": "3", "mean": "-0.5", "sigma": "0.25",
            "least": "-0.75", "greatest": "-0.25", "outside": "0", "judged": "3sigma: -1.25 to 0.25"} in spreads
    assert [(spread["row"], spread["where"]) for spread in spreads if spread["row"].startswith("charge")] == [
        ("charge_cathodic_first", "tt code=15"), ("charge_cathodic_first", "ss code=15"),
        ("charge_cathodic_first_mc", "tt code=15"), ("charge_cathodic_first_mc", "ss code=15")]

    for name in ("dnl.png", "compliance.png", "pulse_tt.png", "pulse_ss.png"):
        assert (out / "plots" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # each bench: one condition at each corner, and its 3 samples
    assert "sikra sim: 3 benches, 24 runs at tt,ss with 3 mismatch samples\n" in err
    assert "sikra sim: dac: 8 runs\n" in err and "sikra sim: dac: 8 of 8 runs done" in err


def columns_of(printed, start):
    """The aligned tables of the printed text whose header starts so, each line as column -> text; the last
    such table is returned with its header's names."""
    lines = printed.splitlines()
    header_at = max(index for index, line in enumerate(lines) if line.startswith(start) and "  " in line)
    header = lines[header_at]
    names = header.split()
    starts = [header.index(f"{name} ") if index < len(names) - 1 else header.rindex(name)
              for index, name in enumerate(names)]
    records = []
    for line in lines[header_at + 1:]:
        if not line.strip():
            break
        bounds = starts[1:] + [None]
        records.append({name: line[begin:end].strip() for name, begin, end in zip(names, starts, bounds)})
    return names, records


@pytest.mark.parametrize("args, message", [
    (["--corners", "tt,xx"], "no corner xx in signoff/stimchan.toml or its includes, which have tt, ss"),
    (["--corners", "tt,,ss"], "empty name"),
    (["--mc", "-1"], "the sample count must be at least 0, not -1"),
    (["--mc", "forty"], "the sample count must be a whole number, not 'forty'"),
    (["--seed", "7"], "--seed picks the mismatch draw, so it needs --mc above 0"),
    (["--mc", "0", "--seed", "7"], "--seed picks the mismatch draw, so it needs --mc above 0"),
    (["--mc", "2", "--seed", "-1"], "the seed must be at least 0, not -1"),
    (["--config", "signoff/none.toml"], "cannot read the configuration signoff/none.toml"),
    (["--config", "signoff/broken.toml"], "signoff/broken.toml is not valid TOML"),
    (["--config", "signoff/orphan.toml"], "cannot read the configuration signoff/gone.toml (included by"),
    (["--config", "signoff"], "cannot read the configuration signoff"),
])
def test_bad_call_fails_before_any_simulation(project, monkeypatch, capsys, args, message):
    (project / "signoff" / "broken.toml").write_text("include = \n")
    (project / "signoff" / "orphan.toml").write_text('include = "signoff/gone.toml"\n')
    calls = stand_in(project, monkeypatch, "")
    assert main(["sim", "stimchan", *args]) == 2
    assert message in capsys.readouterr().err
    assert not calls.exists()


def test_sim_takes_its_own_settings(project, monkeypatch, capsys):
    write_runs(project / "runs", samples=0)
    calls = stand_in(project, monkeypatch, COPY_RUNS.format(runs=str(project / "runs")))
    assert main(["sim", "stimchan", "--corners", "tt,ss", "--iref", "2uA", "--out", str(project / "build")]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("bench settings: IREF 2 uA, electrode 30 kOhm in series with 100 nF (--iref given to "
                              "sikra sim, the rest from build/netlist/stimchan.bench.toml)\n")
    assert "note: the limits are the specification's, for IREF 3.673 uA" in printed
    assert calls.read_text().splitlines()[2].endswith("--at iref=2u --at rel=30k --at cel=100n")


def test_sim_runs_with_the_settings_the_block_was_built_with(project, monkeypatch, capsys):
    write_runs(project / "runs", samples=0)
    (project / "build" / "netlist" / "stimchan.bench.toml").write_text(Settings(1e-6, 10e3, 1e-6).toml("stimchan"))
    calls = stand_in(project, monkeypatch, COPY_RUNS.format(runs=str(project / "runs")))
    assert main(["sim", "stimchan", "--corners", "tt,ss", "--out", str(project / "build")]) == 0
    assert calls.read_text().splitlines()[2].endswith("--at iref=1u --at rel=10k --at cel=1u")
    assert "IREF 1 uA, electrode 10 kOhm in series with 1 uF (as built" in capsys.readouterr().out


@pytest.mark.parametrize("settings, args, message", [
    (None, [], "no bench settings at build/netlist/stimchan.bench.toml: build the block first"),
    (None, ["--iref", "2u"], "no bench settings at"),
    ("iref = 2e-6\n", [], "has no load, resistance, capacitance"),
    ("iref = \n", [], "is not valid TOML"),
    ('iref = "2u"\nload = "rc"\nresistance = 1e4\ncapacitance = 1e-7\n', [], "the reference current must be a number"),
    ("iref = 2e-6\nload = \"rc\"\nresistance = 1e4\ncapacitance = 1e-3\n", [],
     "the electrode capacitance of 1 mF is outside 1 nF to 10 uF"),
    (None, ["--iref", "3.673", "--load", "rc:30k,100n"], "--iref '3.673': the reference current of 3.673 A is outside"),
    (None, ["--iref", "-1u", "--load", "rc:30k,100n"], "the reference current of -1 uA is negative"),
    (None, ["--iref", "1u", "--load", "rc:30,100n"],
     "the electrode resistance of 30 Ohm is outside 100 Ohm to 10 MOhm"),
])
def test_sim_refuses_bad_settings(project, monkeypatch, capsys, settings, args, message):
    path = project / "build" / "netlist" / "stimchan.bench.toml"
    if settings is None:
        path.unlink()
    else:
        path.write_text(settings)
    calls = stand_in(project, monkeypatch, "")
    assert main(["sim", "stimchan", "--corners", "tt", *args]) == 2
    assert message in capsys.readouterr().err
    assert not calls.exists()


@pytest.mark.parametrize("command", ["sim", "signoff"])
def test_unknown_block_fails(project, monkeypatch, capsys, command):
    calls = stand_in(project, monkeypatch, "")
    assert main([command, "stimchain"]) == 2
    assert "unknown block 'stimchain'" in capsys.readouterr().err
    assert not calls.exists()


def test_sim_fails_when_signoff_sim_fails(project, monkeypatch, capsys):
    stand_in(project, monkeypatch, "print('ngspice: singular matrix')\nsys.exit(1)")
    assert main(["sim", "stimchan", "--corners", "tt,ss", "--out", str(project / "build")]) == 2
    err = capsys.readouterr().err
    assert "signoff sim signoff/stimchan.toml dac --corner tt,ss --samples 0 --seed 1" in err
    assert "exited with status 1" in err and "ngspice: singular matrix" in err


MISSED = """out = Path(args[args.index('--out') + 1])
shutil.copytree(Path({runs!r}) / args[2], out, dirs_exist_ok=True)
print('row full_scale_cathodic, {verdict}: 1.06 x (at least 0.95, at most 1.05) at ss')
print('row dnl_cathodic, met: 4.2e-05 LSB (at most 0.5) at ss')
print('Not a sign-off. Extracted netlists; runs in ' + str(out / 'spec'))
sys.exit(1)"""


def test_sim_reports_rows_that_signoff_sim_found_missed(project, monkeypatch, capsys):
    write_runs(project / "runs", samples=0)
    stand_in(project, monkeypatch, MISSED.format(runs=str(project / "runs"), verdict="missed"))
    assert main(["sim", "stimchan", "--corners", "tt,ss", "--out", str(project / "build")]) == 0
    assert "full_scale_cathodic" in capsys.readouterr().out


@pytest.mark.parametrize("verdict", ["not measured", "met"])
def test_sim_fails_when_signoff_sim_fails_for_another_reason(project, monkeypatch, capsys, verdict):
    write_runs(project / "runs", samples=0)
    stand_in(project, monkeypatch, MISSED.format(runs=str(project / "runs"), verdict=verdict))
    assert main(["sim", "stimchan", "--corners", "tt,ss", "--out", str(project / "build")]) == 2
    assert "exited with status 1" in capsys.readouterr().err


def test_sim_fails_when_signoff_sim_leaves_no_values(project, monkeypatch, capsys):
    stand_in(project, monkeypatch, "")
    assert main(["sim", "stimchan", "--corners", "tt", "--out", str(project / "build")]) == 2
    assert "left no" in capsys.readouterr().err


def test_sim_fails_on_a_row_left_unmeasured(project, monkeypatch, capsys):
    write_runs(project / "runs", samples=0)
    (project / "runs" / "compliance" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    stand_in(project, monkeypatch, COPY_RUNS.format(runs=str(project / "runs")))
    assert main(["sim", "stimchan", "--corners", "tt,ss", "--out", str(project / "build")]) == 2
    captured = capsys.readouterr()
    assert "not measured: compliance_cathodic at tt, compliance_cathodic at ss" in captured.err
    assert "compliance_cathodic" in captured.out


def test_signoff_passes_output_and_status_through(project, monkeypatch, capfd):
    calls = stand_in(project, monkeypatch, "print('drc: 2 errors in stimchan')\n"
                                           "print('warning: slow', file=sys.stderr)\n"
                                           "print('SIGNOFF FAIL')\nsys.exit(1)")
    assert main(["signoff", "stimchan", "--only", "drc", "-v"]) == 1
    captured = capfd.readouterr()
    assert captured.out == "drc: 2 errors in stimchan\nSIGNOFF FAIL\n"
    assert captured.err == "warning: slow\n"
    assert calls.read_text() == "run signoff/stimchan.toml --only drc -v\n"


# readers

DAC_TABLE = [("full scale over 15 x IREFN", "at least 0.95, at most 1.05", "met"), ("worst DNL", "at most 0.5", "met")]
DAC_VALUES = [("full_scale_cathodic", "tt", 1.0029), ("full_scale_cathodic", "ss", 1.0031),
              ("dnl_cathodic", "tt", 4.2e-05), ("dnl_cathodic", "ss", 5.1e-05)]
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


@pytest.fixture
def config(project):
    return sim.load_config("signoff/stimchan.toml")


def values_file(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(body)
    return path


def test_read_markdown(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("intro\n\n" + HEADER + "| worst DNL | at most 0.5 | 0 | LSB | tt | 0 | 0 | met |\n")
    assert sim.read_markdown(path) == [{"Row": "worst DNL", "Limit": "at most 0.5", "Worst": "0", "Unit": "LSB",
                                        "Where": "tt", "Least": "0", "Greatest": "0", "Status": "met"}]


@pytest.mark.parametrize("text, message", [
    (None, "no table at"),
    ("no table was written\n", "holds no table"),
    (HEADER.splitlines()[0] + "\n", "holds no table"),
    (HEADER.replace("| Status |", "|").replace("---|\n", "\n", 1), "has no column Status"),
    (HEADER.replace("Limit", "Bound").replace("Unit", "Units"), "has no column Limit, Unit"),
    (HEADER + "| worst DNL | at most 0.5 | 0 | LSB | tt | 0 | met |\n", "a line has 7 cells, not 8"),
    (HEADER + "| worst DNL | at most 0.5 | 0 | LSB | tt | 0 | 0 | met | x |\n", "a line has 9 cells, not 8"),
])
def test_read_markdown_refuses(tmp_path, text, message):
    path = tmp_path / "table.md"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SikraError, match=re.escape(message)):
        sim.read_markdown(path)


def test_read_values(tmp_path):
    path = values_file(tmp_path, "row,where,value,unit,netlist\n"
                                 "dnl,tt,0.25,LSB,layout\n"
                                 'charge,"ss code=15, 3sigma of 40 samples",-1.5,%,layout\n'
                                 "dnl,ss,0.5,LSB,layout\n"
                                 "dnl,tt,0.75,LSB,layout\n")
    assert sim.read_values(path, ["tt", "ss"]) == {
        "dnl": {"": {"tt": [0.25, 0.75], "ss": [0.5]}},
        "charge": {"code=15, 3sigma of 40 samples": {"ss": [-1.5]}},
    }


@pytest.mark.parametrize("body, message", [
    (None, "no values at"),
    ("", "has no column row, value, where"),
    ("row,where,unit\ndnl,tt,LSB\n", "has no column value"),
    ("row,where,value\ndnl,tt,0.2.5\n", "line 2 has the value '0.2.5'"),
    ("row,where,value\ndnl,tt,0.25\ndnl,ss,\n", "line 3 has the value ''"),
    ("row,where,value\ndnl,tt\n", "line 2 has the value None"),
    ("row,where,value\ndnl,tt,nan\n", "line 2 has the value 'nan'"),
    ("row,where,value\ndnl,tt,-inf\n", "line 2 has the value '-inf'"),
    ("row,where,value\ndnl,ff,0.25\n", "line 2 is at 'ff', which is at none of the corners tt, ss"),
    ("row,where,value\ndnl,tt_hot code=15,0.25\n", "line 2 is at 'tt_hot code=15'"),
    ("row,where,value\ndnl,,0.25\n", "line 2 is at ''"),
])
def test_read_values_refuses(tmp_path, body, message):
    path = tmp_path / "values.csv" if body is None else values_file(tmp_path, body)
    with pytest.raises(SikraError, match=re.escape(message)):
        sim.read_values(path, ["tt", "ss"])


def test_bench_lines(config, project):
    write_bench(project / "dac", DAC_VALUES, DAC_TABLE)
    lines = sim.bench_lines(config, "dac", ["tt", "ss"], 0, project / "dac")
    assert [(line.row, line.condition, line.figures) for line in lines] == [
        ("full_scale_cathodic", "", {"tt": [1.0029], "ss": [1.0031]}),
        ("dnl_cathodic", "", {"tt": [4.2e-05], "ss": [5.1e-05]}),
    ]
    assert (lines[1].limit, lines[1].status) == ("at most 0.5", "met")


@pytest.mark.parametrize("values, table, message", [
    (DAC_VALUES, DAC_TABLE[:1], "lists 1 rows, where signoff/stimchan.toml gives dac 2"),
    (DAC_VALUES, DAC_TABLE + [("worst INL", "at most 1", "met")], "lists 3 rows, where"),
    (DAC_VALUES, DAC_TABLE[::-1], "lists 'worst DNL' where row full_scale_cathodic was expected"),
    (DAC_VALUES, [DAC_TABLE[0], ("worst INL", "at most 0.5", "met")],
     "lists 'worst INL' where row dnl_cathodic was expected"),
    (DAC_VALUES + [("inl_cathodic", "tt", 0.1)], DAC_TABLE, "holds row inl_cathodic, which"),
    (DAC_VALUES + [("dnl_cathodic", "ff", 0.1)], DAC_TABLE, "is at 'ff', which is at none of the corners"),
])
def test_bench_lines_refuses(config, project, values, table, message):
    write_bench(project / "dac", values, table)
    with pytest.raises(SikraError, match=re.escape(message)):
        sim.bench_lines(config, "dac", ["tt", "ss"], 0, project / "dac")


@pytest.mark.parametrize("missing, message", [("table.md", "no table at"), ("values.csv", "no values at")])
def test_bench_lines_missing_file(config, project, missing, message):
    write_bench(project / "dac", DAC_VALUES, DAC_TABLE)
    (project / "dac" / "spec" / missing).unlink()
    with pytest.raises(SikraError, match=re.escape(message)):
        sim.bench_lines(config, "dac", ["tt", "ss"], 0, project / "dac")


def test_bench_lines_takes_the_sample_row_only_with_samples(config, project):
    table = [("charge error", "at least -3, at most 3", "met")]
    write_bench(project / "pulse", [("charge_cathodic_first", "tt code=15", 0.02)], table)
    assert len(sim.bench_lines(config, "pulse", ["tt"], 0, project / "pulse")) == 1
    with pytest.raises(SikraError, match="lists 1 rows, where signoff/stimchan.toml gives pulse 2"):
        sim.bench_lines(config, "pulse", ["tt"], 3, project / "pulse")


def run_folders(root, names):
    for name in names:
        (root / "spec" / "dac" / name).mkdir(parents=True)
    return root


@pytest.mark.parametrize("corners", [["tt", "ss"], ["ss", "tt"]])
def test_runs_of_in_corner_order(tmp_path, corners):
    folder = run_folders(tmp_path, ["ss", "ss_sample_70001", "tt", "tt_sample_70001", "tt_sample_70002", "ff"])
    (folder / "spec" / "dac" / "notes.txt").write_text("not a run\n")
    nominal, samples = sim.runs_of(folder, "dac", corners)
    assert [path.name for path in nominal] == corners
    assert {run: [path.name for path in paths] for run, paths in samples.items()} == {
        "ss": ["ss_sample_70001"], "tt": ["tt_sample_70001", "tt_sample_70002"]}


@pytest.mark.parametrize("names, message", [
    (None, "no run folders at"),
    (["tt"], "holds no run at ss"),
    ([], "holds no run at tt, ss"),
    (["tt", "ss_sample_70001"], "holds no run at ss"),
    (["tt", "ff"], "holds no run at ss"),
])
def test_runs_of_refuses(tmp_path, names, message):
    if names is not None:
        run_folders(tmp_path, names)
        (tmp_path / "spec" / "dac").mkdir(parents=True, exist_ok=True)
    with pytest.raises(SikraError, match=re.escape(message)):
        sim.runs_of(tmp_path, "dac", ["tt", "ss"])


def pulse_runs(root, counts, figure="charge_error_cathodic_first_pct", value="0.5"):
    """Nominal pulse runs and their sample folders, each sample's post.log printing one figure."""
    for corner, count in counts.items():
        (root / "spec" / "pulse" / f"{corner}_code_15").mkdir(parents=True)
        for sample in range(1, count + 1):
            folder = root / "spec" / "pulse" / f"{corner}_code_15_sample_{70000 + sample}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"{figure} = {value}\n")
    return root


def test_bench_spreads(config, project):
    folder = pulse_runs(project / "pulse", {"tt": 2, "ss": 2})
    (folder / "spec" / "pulse" / "ss_code_15_sample_70002" / "post.log").write_text(
        "charge_error_cathodic_first_pct = -0.25\n")
    spreads = sim.bench_spreads(config, "pulse", ["tt", "ss"], 2, folder)
    assert [(spread.row["name"], spread.run, spread.values) for spread in spreads] == [
        ("charge_cathodic_first", "tt_code_15", [0.5, 0.5]), ("charge_cathodic_first", "ss_code_15", [0.5, -0.25]),
        ("charge_cathodic_first_mc", "tt_code_15", [0.5, 0.5]),
        ("charge_cathodic_first_mc", "ss_code_15", [0.5, -0.25])]
    assert sim.bench_spreads(config, "pulse", ["tt", "ss"], 0, folder) == []


def test_bench_spreads_take_a_run_only_under_rows_of_its_condition(config, project):
    folder = pulse_runs(project / "pulse", {"tt": 2, "ss": 2})
    for corner in ("tt", "ss"):
        for sample in (1, 2):
            run = folder / "spec" / "pulse" / f"{corner}_code_1_rel_10k_sample_{70000 + sample}"
            run.mkdir(parents=True)
            (run / "post.log").write_text("charge_error_cathodic_first_pct = 2\n")
    spreads = sim.bench_spreads(config, "pulse", ["tt", "ss"], 2, folder, hidden=("rel",))
    assert all(spread.run.endswith("code_15") for spread in spreads)
    assert len(spreads) == 4


@pytest.mark.parametrize("counts, post, message", [
    ({"tt": 2}, None, "holds no samples at ss for row charge_cathodic_first_mc"),
    ({"tt": 2, "ss": 1}, None, "holds 1 samples of ss_code_15, not 2"),
    ({"tt": 3, "ss": 2}, None, "holds 3 samples of tt_code_15, not 2"),
    ({"tt": 2, "ss": 2}, "other_pct = 0.5\n", "printed no charge_error_cathodic_first_pct"),
    ({"tt": 2, "ss": 2}, "", "printed no charge_error_cathodic_first_pct"),
    ({"tt": 2, "ss": 2}, "charge_error_cathodic_first_pct = high\n", "is not a number"),
    ({"tt": 2, "ss": 2}, "charge_error_cathodic_first_pct = 1\ncharge_error_cathodic_first_pct = 2\n",
     "is printed twice"),
    ({"tt": 2, "ss": 2}, "charge_error_cathodic_first_pct = nan\n", "printed charge_error_cathodic_first_pct = nan"),
])
def test_bench_spreads_refuses(config, project, counts, post, message):
    folder = pulse_runs(project / "pulse", counts)
    (folder / "spec" / "pulse" / "ss_code_15").mkdir(parents=True, exist_ok=True)
    if post is not None:
        (folder / "spec" / "pulse" / "ss_code_15_sample_70002" / "post.log").write_text(post)
    with pytest.raises(SikraError, match=re.escape(message)):
        sim.bench_spreads(config, "pulse", ["tt", "ss"], 2, folder)


ROW = {"name": "charge", "figure": "pulse.charge", "min": -3, "max": 3, "unit": "%"}


def spread_columns(values, row=ROW):
    return columns_of(sim.spread_text([sim.Spread("pulse.charge", "tt_code_15", values, row)]), "row  ")[1][0]


@pytest.mark.parametrize("values", [[1.0, 4.0, 2.5], [2.5, 4.0, 1.0], [4.0, 1.0, 2.5]])
def test_spread_least_and_greatest_in_any_order(values):
    columns = spread_columns(values)
    assert (columns["samples"], columns["mean"], columns["sigma"]) == ("3", "2.5", "1.5")
    assert (columns["least"], columns["greatest"]) == ("1", "4")


@pytest.mark.parametrize("values", [[-2.0, 0.5], [0.5, -2.0]])
def test_spread_least_is_signed(values):
    columns = spread_columns(values)
    assert (columns["least"], columns["greatest"]) == ("-2", "0.5")


def test_spread_of_one_sample_has_no_sigma():
    columns = spread_columns([0.75])
    assert (columns["mean"], columns["sigma"], columns["least"], columns["greatest"]) == ("0.75", "nan", "0.75",
                                                                                         "0.75")


@pytest.mark.parametrize("values, outside", [
    ([3.0, -3.0, 0.0], 0),
    ([3.0001, 0.0], 1),
    ([0.0, -3.0001], 1),
    ([-3.5, 3.5, 4.0], 3),
])
def test_spread_counts_samples_past_each_limit(values, outside):
    columns = spread_columns(values)
    assert (columns["unit"], columns["limit"], columns["outside"]) == ("%", "at least -3, at most 3", str(outside))


@pytest.mark.parametrize("row, values, outside", [
    ({"name": "dnl", "figure": "dac.dnl", "max": 0.5, "unit": "LSB"}, [0.5, 0.5001], 1),
    ({"name": "power", "figure": "idle.power", "min": 2}, [1.999, 2.0], 1),
])
def test_spread_with_one_limit(row, values, outside):
    columns = spread_columns(values, row)
    assert columns["outside"] == str(outside)
    assert columns["limit"] == ("at most 0.5" if "max" in row else "at least 2")


@pytest.mark.parametrize("statistic, judged", [
    ("3sigma", "3sigma: -1 to 5"), ("sigma", "sigma: 1"), ("mean", "mean: 2"), ("sigma/mean", "sigma/mean: 0.5"),
])
def test_spread_names_what_signoff_judges(statistic, judged):
    columns = spread_columns([1.0, 2.0, 3.0], {**ROW, "statistic": statistic, "stretch": True})
    assert columns["judged"] == judged
    assert columns["limit"] == "at least -3, at most 3 (stretch)"


@pytest.mark.parametrize("run, corner, condition", [
    ("tt", "tt", {}),
    ("tt_code_15", "tt", {"code": "15"}),
    ("slow_cold_code_15_preset_0_rel_10k", "slow_cold", {"code": "15", "preset": "0"}),
])
def test_run_condition(run, corner, condition):
    assert sim.run_condition(run, corner, hidden=("rel",)) == condition


def test_run_condition_refuses_an_odd_name():
    with pytest.raises(SikraError, match="does not read as tt and name_value pairs"):
        sim.run_condition("tt_code_15_preset", "tt")


@pytest.mark.parametrize("condition, taken", [
    ({"code": "15"}, True), ({"code": "1"}, True), ({"code": "15.0"}, True), ({"code": "7"}, False),
    ({"code": "15", "preset": "0"}, False), ({}, False),
])
def test_row_takes_only_its_own_combinations(condition, taken):
    assert sim.row_takes({"at": {"code": [1, 15]}}, condition) is taken


def test_expected_runs_against_signoff_sim_folders():
    """Counts as seen in signoff sim's run folders: pulse at tt and ss with 2 samples made 10 runs, and idle
    at tt with 2 samples made 3."""
    config = sim.Config(Path("case.toml"), ["tt", "ss"], ["pulse", "idle"], [
        {"name": "charge", "figure": "pulse.q", "at": {"code": [1, 15]}},
        {"name": "edge", "figure": "pulse.q", "at": {"code": 15, "preset": 0}},
        {"name": "charge_mc", "figure": "pulse.q", "at": {"code": 15}, "samples": 40},
        {"name": "idle", "figure": "idle.p"},
    ])
    assert sim.expected_runs(config, "pulse", ["tt", "ss"], 2) == 10
    assert sim.expected_runs(config, "pulse", ["tt", "ss"], 0) == 6
    assert sim.expected_runs(config, "idle", ["tt"], 2) == 3
    assert sim.expected_runs(config, "idle", ["tt", "ss"], 0) == 2


def test_deck_parameters(project, config):
    assert sim.deck_parameters(config, "compliance") == {"iref", "code"}
    assert sim.bench_settings(config, "pulse", Settings(2e-6, 10e3, 47e-9)) == {"iref": "2u", "rel": "10k",
                                                                                "cel": "47n"}
    assert sim.bench_settings(config, "dac", Settings(2e-6, 10e3, 47e-9)) == {"iref": "2u"}
    (project / "benches" / "dac.sp").unlink()
    with pytest.raises(SikraError, match="cannot read the deck benches/dac.sp of bench dac"):
        sim.deck_parameters(config, "dac")
