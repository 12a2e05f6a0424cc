import re
from pathlib import Path

import pytest
from matplotlib.colors import to_rgb

from sikra import SikraError, sim

IREF = 3.673e-6
CORNERS = ["tt", "ss", "ff"]
SAMPLES = {"tt": 2, "ss": 1, "ff": 3}
EXCESS = {"tt": 0.001, "ss": 0.002, "ff": 0.0005}
OFFSET = {"tt": 0.0, "ss": -50e-9, "ff": 80e-9}
PNG = b"\x89PNG\r\n\x1a\n"


# run trees as signoff sim leaves them

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def currents(excess):
    return [code * IREF * (1 + excess * (code % 3)) for code in range(16)]


def dac_log(excess):
    return "".join(f"{polarity}_{code:04b} = {value:.9e}\n"
                   for polarity in ("cath", "anod") for code, value in enumerate(currents(excess)))


def sweep(word, offset, shift=0.0, count=81):
    points = [(0.5 + 0.05 * step + shift, 55e-6 - 1e-9 * step + offset) for step in range(count)]
    return f" v-sweep {word}\n" + "".join(f" {volts:.8e} {amps:.8e}\n" for volts, amps in points)


def pulse_table(level):
    return "\n".join([" time v(out_cf) i(Vel_cf) v(out_af) i(Vel_af)"] + [
        f" {time:.4e} {2.5 - swing * level:.4e} {-55e-6 * on:.4e} {2.5 + swing * level:.4e} {55e-6 * on:.4e}"
        for time, swing, on in ((0, 0, 0), (1e-5, 1.6, 1), (5e-4, 1.9, 1), (6e-4, 0.3, 0))]) + "\n"


def run_tree(root, corners=CORNERS, samples=SAMPLES):
    """dac, compliance and pulse run folders with the given sample count at each corner."""
    for corner in corners:
        count = samples.get(corner, 0)
        dac = root / "dac" / "spec" / "dac"
        write(dac / corner / "run.log", dac_log(EXCESS[corner]))
        for number in range(1, count + 1):
            write(dac / f"{corner}_sample_{10000 + number}" / "run.log", dac_log(EXCESS[corner] + 0.01 * number))

        compliance = root / "compliance" / "spec" / "compliance"
        for word in ("cathodic", "anodic"):
            write(compliance / corner / f"compliance_{word}.txt", sweep(word, OFFSET[corner]))
            for number in range(1, count + 1):
                write(compliance / f"{corner}_sample_{10000 + number}" / f"compliance_{word}.txt",
                      sweep(word, OFFSET[corner] + 1e-6 * number))

        pulse = root / "pulse" / "spec" / "pulse"
        write(pulse / f"{corner}_code_1" / "pulse.txt", pulse_table(0.1))
        write(pulse / f"{corner}_code_15" / "pulse.txt", pulse_table(1.0))
        for number in range(1, count + 1):
            write(pulse / f"{corner}_code_15_sample_{10000 + number}" / "pulse.txt", pulse_table(1.0 + 0.02 * number))
    return {bench: root / bench for bench in ("dac", "compliance", "pulse")}


def keeper(patch):
    """Every figure that write_plots saves from here on, by file name."""
    figures = {}
    save = sim.save

    def keep(plt, figure, path):
        figures[path.name] = figure
        return save(plt, figure, path)

    patch.setattr(sim, "save", keep)
    return figures


@pytest.fixture
def drawn(monkeypatch):
    return keeper(monkeypatch)


def plotted(tmp_path_factory, samples):
    root = tmp_path_factory.mktemp("plotted")
    with pytest.MonkeyPatch.context() as patch:
        figures = keeper(patch)
        paths = sim.write_plots(run_tree(root / "runs", samples=samples), CORNERS, root / "plots")
    return figures, paths


# plots of one tree with samples and one without, drawn once for the tests that only read them
@pytest.fixture(scope="module")
def with_samples(tmp_path_factory):
    return plotted(tmp_path_factory, SAMPLES)


@pytest.fixture(scope="module")
def nominal_only(tmp_path_factory):
    return plotted(tmp_path_factory, {})


def coloured(axis, colour):
    return [line for line in axis.get_lines() if to_rgb(line.get_color()) == to_rgb(colour)]


def legend_texts(axis):
    return [text.get_text() for text in axis.get_legend().get_texts()]


# written plots

def test_plots_are_written(with_samples):
    drawn, paths = with_samples
    names = ["dnl.png", "compliance.png", "pulse_tt.png", "pulse_ss.png", "pulse_ff.png"]
    assert [path.name for path in paths] == names
    for path in paths:
        assert path.read_bytes()[:8] == PNG
    assert sorted(drawn) == sorted(names)


@pytest.mark.parametrize("name", ["dnl.png", "compliance.png"])
def test_samples_are_drawn_under_their_corner(with_samples, name):
    drawn, _ = with_samples
    upper = drawn[name].axes[:2]
    for axis in upper:
        for index, corner in enumerate(CORNERS):
            colour = f"C{index}"
            nominal = coloured(axis, colour)
            samples = coloured(axis, sim.lighter(colour))
            assert len(nominal) == 1 and len(samples) == SAMPLES[corner]
            assert all(sample.get_zorder() < nominal[0].get_zorder() for sample in samples)
        assert legend_texts(axis) == ["tt", "ss", "ff", "tt, 2 samples", "ss, 1 sample", "ff, 3 samples"]


def test_samples_are_a_lighter_shade():
    assert all(part > base for part, base in zip(sim.lighter("C0"), to_rgb("C0")))
    assert sim.lighter("C0") != sim.lighter("C1")


def test_no_samples_without_mc(nominal_only):
    drawn, _ = nominal_only
    for name in ("dnl.png", "compliance.png"):
        for axis in drawn[name].axes[:2]:
            assert len(axis.get_lines()) == 3
            assert legend_texts(axis) == CORNERS


def test_compliance_difference_from_tt_in_na(nominal_only):
    drawn, _ = nominal_only
    lower = drawn["compliance.png"].axes[2:]
    for axis in lower:
        assert axis.get_ylabel() == "I(OUT) - I(OUT, tt) (nA)"
        for index, corner in enumerate(CORNERS):
            (line,) = coloured(axis, f"C{index}")
            assert line.get_ydata() == pytest.approx([OFFSET[corner] * 1e9] * 81, abs=1e-3)
    assert drawn["compliance.png"].axes[0].get_ylabel() == "I(OUT) (uA)"


def test_dnl_difference_from_tt(nominal_only):
    drawn, _ = nominal_only
    lower = drawn["dnl.png"].axes[2:]
    typical = sim.dnl_steps(currents(EXCESS["tt"]))
    for axis in lower:
        for index, corner in enumerate(CORNERS):
            (line,) = coloured(axis, f"C{index}")
            expected = [step - base for step, base in zip(sim.dnl_steps(currents(EXCESS[corner])), typical)]
            assert list(line.get_xdata()) == list(range(1, 16))
            assert line.get_ydata() == pytest.approx(expected, abs=1e-7)
    assert any(abs(value) > 1e-4 for value in coloured(lower[0], "C1")[0].get_ydata())


@pytest.mark.parametrize("corners, reference", [(["ss", "tt"], "tt"), (["tt", "ss"], "tt"), (["ss", "ff"], "ss"),
                                                (["ff", "ss"], "ff")])
def test_difference_is_taken_from_tt_or_else_the_first_corner(tmp_path, drawn, corners, reference):
    sim.write_plots(run_tree(tmp_path / "runs", corners=corners, samples={}), corners, tmp_path / "plots")
    figure = drawn["compliance.png"]
    assert figure.axes[2].get_ylabel() == f"I(OUT) - I(OUT, {reference}) (nA)"
    (flat,) = coloured(figure.axes[2], f"C{corners.index(reference)}")
    assert list(flat.get_ydata()) == [0.0] * 81
    other = next(corner for corner in corners if corner != reference)
    (line,) = coloured(figure.axes[2], f"C{corners.index(other)}")
    assert line.get_ydata()[0] == pytest.approx((OFFSET[other] - OFFSET[reference]) * 1e9, abs=1e-3)


def test_one_corner_has_no_difference_row(tmp_path, drawn):
    sim.write_plots(run_tree(tmp_path / "runs", corners=["ss"], samples={"ss": 1}), ["ss"], tmp_path / "plots")
    for name in ("dnl.png", "compliance.png"):
        assert len(drawn[name].axes) == 2


def test_pulse_samples_are_drawn_per_corner(with_samples):
    drawn, _ = with_samples
    for corner in CORNERS:
        figure = drawn[f"pulse_{corner}.png"]
        code_1, code_15 = figure.axes[0], figure.axes[1]
        assert (code_1.get_title(), code_15.get_title()) == (f"{corner}_code_1", f"{corner}_code_15")
        for axis in figure.axes:
            for colour in ("C0", "C1"):
                (nominal,) = coloured(axis, colour)
                samples = coloured(axis, sim.lighter(colour))
                assert all(sample.get_zorder() < nominal.get_zorder() for sample in samples)
        for axis in (figure.axes[1], figure.axes[3]):
            assert len(coloured(axis, sim.lighter("C0"))) == SAMPLES[corner]
            assert len(coloured(axis, sim.lighter("C1"))) == SAMPLES[corner]
            counted = "1 sample" if SAMPLES[corner] == 1 else f"{SAMPLES[corner]} samples"
            assert legend_texts(axis) == ["cathodic first", f"cathodic first, {counted}",
                                          "anodic first", f"anodic first, {counted}"]
        for axis in (figure.axes[0], figure.axes[2]):
            assert len(axis.get_lines()) == 2


def test_pulse_sample_waveform_is_its_own(with_samples):
    drawn, _ = with_samples
    voltage = drawn["pulse_ff.png"].axes[1]
    least = sorted(min(line.get_ydata()) for line in coloured(voltage, sim.lighter("C0")))
    assert least == pytest.approx([2.5 - 1.9 * (1 + 0.02 * number) for number in (3, 2, 1)])


# run files that are missing or garbled

def remove(path):
    path.unlink()


def replace(text):
    def edit(path):
        path.write_text(text)
    return edit


@pytest.mark.parametrize("file, change, message", [
    ("dac/spec/dac/ss/run.log", remove, "no run log at {root}/dac/spec/dac/ss/run.log"),
    ("dac/spec/dac/ff_sample_10003/run.log", remove, "no run log at {root}/dac/spec/dac/ff_sample_10003/run.log"),
    ("dac/spec/dac/tt/run.log", replace("cath_0001 = high\n"), "{root}/dac/spec/dac/tt/run.log: line 1: cath_0001"),
    ("dac/spec/dac/tt/run.log", replace(dac_log(0.001).replace("anod_0101", "anod_x")),
     "{root}/dac/spec/dac/tt/run.log: the run printed no anod_0101"),
    ("dac/spec/dac/tt/run.log", replace("irefn = 3.6e-06\n"), "{root}/dac/spec/dac/tt/run.log prints no cath_"),
    ("dac/spec/dac/ss/run.log", replace("".join(f"{polarity}_{code:04b} = 1e-06\n" for polarity in ("cath", "anod")
                                                for code in range(16))),
     "{root}/dac/spec/dac/ss/run.log: the endpoint LSB is 0"),
    ("compliance/spec/compliance/ss/compliance_anodic.txt", remove,
     "no sweep at {root}/compliance/spec/compliance/ss/compliance_anodic.txt"),
    ("compliance/spec/compliance/tt_sample_10001/compliance_cathodic.txt", replace(" v-sweep cathodic\n 0.5 x\n 1 2\n"),
     "compliance_cathodic.txt: line 2 is not 2 numbers"),
    ("compliance/spec/compliance/ff/compliance_cathodic.txt", replace(sweep("anodic", 0.0)),
     "the header is 'v-sweep anodic', not 'v-sweep cathodic'"),
    ("compliance/spec/compliance/ss/compliance_cathodic.txt", replace(sweep("cathodic", 0.0, shift=2e-6)),
     "{root}/compliance/spec/compliance/ss is not at the points of {root}/compliance/spec/compliance/tt"),
    ("compliance/spec/compliance/ff/compliance_anodic.txt", replace(sweep("anodic", 0.0, count=80)),
     "{root}/compliance/spec/compliance/ff is not at the points of"),
    ("pulse/spec/pulse/ss_code_15_sample_10001/pulse.txt", remove,
     "no pulse waveform at {root}/pulse/spec/pulse/ss_code_15_sample_10001/pulse.txt"),
    ("pulse/spec/pulse/tt_code_1/pulse.txt", replace(pulse_table(1.0).replace("i(Vel_af)", "i(Vel_xx)")),
     "{root}/pulse/spec/pulse/tt_code_1/pulse.txt: the header is"),
    ("pulse/spec/pulse/ff_code_15/pulse.txt", replace(pulse_table(1.0) + " 7e-4 2.5 0 nan 0\n"),
     "{root}/pulse/spec/pulse/ff_code_15/pulse.txt: line 6 is not 5 numbers"),
])
def test_missing_or_garbled_run_file_fails(tmp_path, file, change, message):
    root = tmp_path / "runs"
    folders = run_tree(root)
    change(root / file)
    with pytest.raises(SikraError, match=re.escape(message.format(root=root))):
        sim.write_plots(folders, CORNERS, tmp_path / "plots")


def test_points_within_a_microvolt_are_the_same(tmp_path):
    root = tmp_path / "runs"
    folders = run_tree(root)
    (root / "compliance/spec/compliance/ss/compliance_cathodic.txt").write_text(
        sweep("cathodic", 0.0, shift=5e-7))
    assert len(sim.write_plots(folders, CORNERS, tmp_path / "plots")) == 5


def test_two_nominal_runs_at_one_corner_fail(tmp_path):
    root = tmp_path / "runs"
    folders = run_tree(root)
    write(root / "dac/spec/dac/tt_again/run.log", dac_log(0.001))
    with pytest.raises(SikraError, match=re.escape("holds two runs at tt: tt and tt_again")):
        sim.write_plots(folders, CORNERS, tmp_path / "plots")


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
