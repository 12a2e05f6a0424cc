import re
from pathlib import Path

import pytest

from sikra import SikraError, sim

CORNERS = ["tt", "ss", "ff"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# earlier plots

def plots_folder(root):
    folder = root / "plots"
    for name in ("dnl.png", "compliance.png", "pulse_tt.png", "pulse_ff.png", "notes.txt", "layout.png"):
        write(folder / name, "earlier\n")
    (folder / "pulse_old.png").mkdir()
    write(root / "dnl.png", "beside the plots\n")
    return folder


def test_clear_plots_leaves_other_files(tmp_path):
    folder = plots_folder(tmp_path)
    sim.clear_plots(folder)
    assert sorted(path.name for path in folder.iterdir()) == ["layout.png", "notes.txt", "pulse_old.png"]
    assert (tmp_path / "dnl.png").read_text() == "beside the plots\n"


def test_clear_plots_without_a_folder(tmp_path):
    sim.clear_plots(tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_clear_plots_refuses_a_file(tmp_path):
    write(tmp_path / "plots", "not a folder\n")
    with pytest.raises(SikraError, match=re.escape(f"{tmp_path / 'plots'} is not a folder")):
        sim.clear_plots(tmp_path / "plots")


def test_clear_plots_fails_when_a_plot_stays(tmp_path, monkeypatch):
    folder = plots_folder(tmp_path)

    def refuse(path, missing_ok=False):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(Path, "unlink", refuse)
    with pytest.raises(SikraError, match="cannot remove the earlier plot .*dnl.png: Permission denied"):
        sim.clear_plots(folder)


def test_a_run_clears_the_earlier_plots_first(tmp_path, monkeypatch):
    folder = plots_folder(tmp_path)
    config = sim.Config(tmp_path / "stimchan.toml", CORNERS, ["dac"], [])

    def fail(*args):
        raise SikraError("signoff sim failed")

    monkeypatch.setattr(sim, "run_bench", fail)
    with pytest.raises(SikraError, match="signoff sim failed"):
        sim.simulate(config, CORNERS, 0, 1, 2, tmp_path)
    assert sorted(path.name for path in folder.iterdir()) == ["layout.png", "notes.txt", "pulse_old.png"]
