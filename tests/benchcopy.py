import subprocess
from pathlib import Path

from sikra.ngspice import bounded

ROOT = Path(__file__).resolve().parents[1]


def bench_project(project, bench, config, limits, points):
    """A project folder holding a point-bounded copy of one bench, its configuration as case.toml and the
    locked limits it includes."""
    (project / "benches").mkdir(parents=True, exist_ok=True)
    (project / "benches" / f"{bench}.sp").write_text(bounded((ROOT / "benches" / f"{bench}.sp").read_text(),
                                                              points))
    (project / "signoff").mkdir(exist_ok=True)
    (project / "signoff" / "case.toml").write_text(config)
    (project / "signoff" / limits).write_text((ROOT / "signoff" / limits).read_text())


def run(command, cwd, environment):
    """A command with stdin closed and no time-out; a bench in it stops at its point bound."""
    return subprocess.run(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True)
