import re
import shutil

import pytest

from sikra import SikraError
from sikra.ngspice import OPTIONS, POINTS, bounded, failures, run

RC = """rc step through 1 kOhm into 10 nF
V1 in 0 pulse 0 1 0 1u 1u 50u 100u
R1 in out 1k
C1 out 0 10n
.control
set num_threads=1
tran 1u 300u
let points = length(time)
print points
.endc
.end
"""


@pytest.fixture
def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("needs ngspice on PATH")


def write(folder, text, name="deck.sp"):
    (folder / name).write_text(text)
    return name


def points_taken(output):
    found = re.search(r"^points = (\S+)$", output, re.M)
    assert found, output
    return round(float(found.group(1)))


def test_bound_goes_around_the_control_line():
    lines = bounded(RC, 500).splitlines()
    start = lines.index(".control")
    assert lines[start - 1] == OPTIONS
    assert lines[start + 1] == "stop after 500"
    assert [line for line in lines if line not in (OPTIONS, "stop after 500")] == RC.splitlines()


def test_default_bound():
    assert f"stop after {POINTS}" in bounded(RC).splitlines()


@pytest.mark.parametrize("text, message", [
    (RC.replace(".control\n", "").replace(".endc\n", ""), "exactly one .control section, not 0"),
    (RC.replace(".end\n", ".control\nprint points\n.endc\n.end\n"), "exactly one .control section, not 2"),
    (RC.replace("tran 1u", "stop after 10\ntran 1u"), "already holds a stop command"),
])
def test_bound_refused(text, message):
    with pytest.raises(SikraError, match=re.escape(message)):
        bounded(text)


@pytest.mark.parametrize("points", [0, -1, 2.5, "100", None])
def test_bad_point_count_refused(points):
    with pytest.raises(SikraError, match="whole number of at least 1"):
        bounded(RC, points)


@pytest.mark.parametrize("line", [
    "Error: Could not find include file nofile.spice",
    "ERROR: fatal error in ngspice, exit(1)",
    "tran simulation interrupted",
    "1 : condition met: stop  after 50",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-21",
    "Warning: singular matrix:  check node out",
    "Note: no convergence in operating point",
])
def test_failure_lines_found(line):
    assert failures(f"Circuit: rc\n{line}\nNote: Simulation executed from .control section\n") == [line]


def test_clean_output_has_no_failure():
    assert failures("Circuit: rc\nDoing analysis at TEMP = 27.000000\npoints = 3.110000e+02\n") == []


def test_run_within_the_bound_and_just_past_it(simulator, tmp_path):
    name = write(tmp_path, bounded(RC))
    needed = points_taken(run(tmp_path, name))
    assert 300 < needed < POINTS

    # a run passes with one point to spare and fails when it reaches the bound, even on its last point
    write(tmp_path, bounded(RC, needed + 1))
    assert points_taken(run(tmp_path, name)) == needed
    write(tmp_path, bounded(RC, needed))
    with pytest.raises(SikraError, match=f"condition met: stop +after {needed}"):
        run(tmp_path, name)
    write(tmp_path, bounded(RC, needed - 1))
    with pytest.raises(SikraError, match="condition met: stop"):
        run(tmp_path, name, tmp_path / "deck.log")
    assert "tran simulation interrupted" in (tmp_path / "deck.log").read_text()


def test_unbounded_deck_refused(simulator, tmp_path):
    name = write(tmp_path, RC)
    with pytest.raises(SikraError, match="has no point bound"):
        run(tmp_path, name)


def test_missing_deck(tmp_path):
    with pytest.raises(SikraError, match="no deck at"):
        run(tmp_path, "none.sp")


def test_ngspice_missing(monkeypatch, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    name = write(tmp_path, bounded(RC))
    with pytest.raises(SikraError, match="ngspice is not on PATH"):
        run(tmp_path, name)


def test_error_in_the_deck_fails(simulator, tmp_path):
    name = write(tmp_path, bounded(RC.replace("R1 in out 1k", ".include nofile.spice\nR1 in out 1k")))
    with pytest.raises(SikraError, match="ngspice failed on .* \\(exit 1\\)"):
        run(tmp_path, name)


def test_error_line_fails_with_exit_zero(simulator, tmp_path):
    name = write(tmp_path, bounded(RC.replace("print points", "print points\necho Error: raised by the deck")))
    with pytest.raises(SikraError, match="reported 'Error: raised by the deck'"):
        run(tmp_path, name)
