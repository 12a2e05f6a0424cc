import itertools
import math
import shutil
from pathlib import Path

import pytest

from sikra import SikraError, ngspice
from sikra.ngspice import bounded
from sikra.measure import (FORCED_HIGH, FORCED_LOW, compliance, compliance_figures, largest, main,
                           phase_swing_figures, pulse_figures, read_printed, read_pulse, read_sweep, safety_figures,
                           swing_figures)

CASES = Path(__file__).parent / "cases"
FULL_SCALE = 15 * 3.673e-6
PHASE = 500e-6


# pulse

def pulse_log(first_cf=-27.55e-9, second_cf=27.60e-9, first_af=27.50e-9, second_af=-27.55e-9):
    return "\n".join([
        f"q1_cf               =  {first_cf:.6e} from=  0.00000e+00 to=  5.60000e-04",
        f"q2_cf               =  {second_cf:.6e} from=  5.60000e-04 to=  1.20000e-03",
        f"q1_af               =  {first_af:.6e} from=  0.00000e+00 to=  5.60000e-04",
        f"q2_af               =  {second_af:.6e} from=  5.60000e-04 to=  1.20000e-03",
    ])


def test_pulse_charge_errors():
    figures = pulse_figures(read_printed(pulse_log()))
    assert figures["charge_error_cathodic_first_pct"] == pytest.approx((27.60 / 27.55 - 1) * 100)
    assert figures["charge_error_anodic_first_pct"] == pytest.approx((27.50 / 27.55 - 1) * 100)
    assert figures["cathodic_charge_nc"] == pytest.approx(-27.55)


def test_pulse_charge_against_hand():
    hand = FULL_SCALE * PHASE * 1e9
    assert hand == pytest.approx(27.55, abs=0.01)
    measured = read_printed((CASES / "pulse_tt_code15.txt").read_text())
    charge = -pulse_figures(measured)["cathodic_charge_nc"]
    assert charge == pytest.approx(hand, rel=0.05)
    assert not 2 * charge == pytest.approx(hand, rel=0.05)
    assert not charge / 2 == pytest.approx(hand, rel=0.05)


def test_pulse_with_swapped_phases_fails():
    with pytest.raises(SikraError, match="cathodic first"):
        pulse_figures(read_printed(pulse_log(first_cf=27.55e-9, second_cf=-27.6e-9)))
    with pytest.raises(SikraError, match="anodic first"):
        pulse_figures(read_printed(pulse_log(first_af=-27.5e-9, second_af=27.55e-9)))


def test_pulse_with_a_missing_window_fails():
    text = "\n".join(line for line in pulse_log().splitlines() if not line.startswith("q2_af"))
    with pytest.raises(SikraError, match="q2_af"):
        pulse_figures(read_printed(text))


def test_pulse_with_a_garbled_charge_fails():
    with pytest.raises(SikraError, match="not a number"):
        read_printed(pulse_log().replace("2.760000e-08", "2.76e-08x"))


# compliance

def sweep(resistance, middle=2.5, current=FULL_SCALE, low=0.5, high=4.5, step=0.05):
    count = round((high - low) / step)
    points = []
    for index in range(count + 1):
        volts = round(low + index * step, 6)
        points.append((volts, current + (volts - middle) / resistance))
    return points


def test_compliance_of_a_linear_source_matches_its_resistance():
    worst, resistance = compliance(sweep(3e6), 2.5)
    assert resistance == pytest.approx(3e6)
    assert worst == pytest.approx(100 * 2.0 / (3e6 * FULL_SCALE))


def test_dr9_hand_figure_and_the_tt_sweep():
    needed = 2.0 / (0.02 * 55.095e-6)
    assert needed == pytest.approx(1.815e6, rel=1e-3)

    # a source at exactly the needed resistance sits on the limit, and just below it misses
    assert compliance(sweep(needed, current=55.095e-6), 2.5)[0] == pytest.approx(2.0, rel=1e-9)
    assert compliance(sweep(0.99 * needed, current=55.095e-6), 2.5)[0] > 2.0

    folder = CASES / "compliance_tt"
    figures = compliance_figures(read_sweep(folder / "compliance_cathodic.txt", "cathodic"),
                                 read_sweep(folder / "compliance_anodic.txt", "anodic"), 5.0)
    for word in ("cathodic", "anodic"):
        resistance = figures[f"rout_{word}_mohm"] * 1e6
        assert resistance > needed
        assert figures[f"{word}_pct"] < 2.0
        # the worst point is at an end of the sweep, so the two figures tell the same story
        implied = 100 * 2.0 / (resistance * middle_current(folder / f"compliance_{word}.txt", word))
        assert figures[f"{word}_pct"] == pytest.approx(implied, rel=0.01)


def middle_current(path, column):
    return dict(read_sweep(path, column))[2.5]


def flat(low=55e-6, high=55e-6):
    """A whole sweep at 55 uA, with the given currents at 0.5 V and 4.5 V."""
    points = sweep(1e30, current=55e-6)
    return [(points[0][0], low), *points[1:-1], (points[-1][0], high)]


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_worst_does_not_depend_on_order(order):
    points = flat(54e-6, 55.5e-6)[::order]
    worst, resistance = compliance(points, 2.5)
    assert worst == pytest.approx(100 / 55)
    assert resistance == pytest.approx(2.0 / 1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_worse_end_does_not_depend_on_order(order):
    worst, resistance = compliance(flat(55.5e-6, 54e-6)[::order], 2.5)
    assert worst == pytest.approx(100 / 55)
    assert resistance == pytest.approx(2.0 / 1e-6)


def test_compliance_without_a_middle_point_fails():
    points = [(volts + 0.01, current) if volts == 2.5 else (volts, current) for volts, current in flat()]
    with pytest.raises(SikraError, match="point 40 is at 2.51 V"):
        compliance(points, 2.5)
    with pytest.raises(SikraError, match="0 points at 2.525 V"):
        compliance(flat(), 2.525)


def test_compliance_with_a_reversed_current_fails():
    with pytest.raises(SikraError, match="not above zero"):
        compliance([(volts, -current) for volts, current in flat()], 2.5)


@pytest.mark.parametrize("points, message", [
    (flat()[39:42], "3 points, not the 81 from 0.5 V to 4.5 V"),
    (flat()[:-1], "80 points, not the 81"),
    (flat()[1:], "80 points, not the 81"),
    (flat() + [(4.55, 55e-6)], "82 points, not the 81"),
    (flat()[:40] + [(2.45, 55e-6)] + flat()[41:], "point 40 is at 2.45 V"),
    (sweep(1e30, current=55e-6, low=0.6, high=4.6), "point 0 is at 0.6 V, not 0.5 V"),
    (sweep(1e30, current=55e-6, step=0.1), "41 points, not the 81"),
], ids=["three_about_the_middle", "no_top", "no_bottom", "one_past_the_top", "middle_twice", "shifted",
        "coarse"])
def test_compliance_of_a_partial_sweep_fails(points, message):
    with pytest.raises(SikraError, match=message):
        compliance(points, 2.5)


def test_compliance_of_the_whole_sweep_passes():
    assert compliance(flat(), 2.5)[0] == 0


def test_sweep_file_checks(tmp_path):
    with pytest.raises(SikraError, match="no sweep"):
        read_sweep(tmp_path / "absent.txt", "cathodic")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep cathodic\n 5.0e-01 5.4e-05\n 5.5e-01 nan\n")
    with pytest.raises(SikraError, match="line 3"):
        read_sweep(garbled, "cathodic")
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep cathodic\n 5.0e-01\n 5.5e-01 5.4e-05\n")
    with pytest.raises(SikraError, match="line 2"):
        read_sweep(short, "cathodic")


@pytest.mark.parametrize("header", ["v-sweep anodic", "time cathodic", "cathodic v-sweep", "v-sweep",
                                    "v-sweep cathodic anodic"])
def test_sweep_with_other_columns_fails(tmp_path, header):
    path = tmp_path / "sweep.txt"
    width = len(header.split())
    path.write_text(f" {header}\n" + "".join(f" {0.5 + index * 0.05:.4e}" + " 5.4e-05" * (width - 1) + "\n"
                                             for index in range(3)))
    with pytest.raises(SikraError, match="header|numbers"):
        read_sweep(path, "cathodic")


def test_sweep_file_of_the_bench_is_read(tmp_path):
    points = read_sweep(CASES / "compliance_tt" / "compliance_anodic.txt", "anodic")
    assert len(points) == 81 and points[0][0] == 0.5 and points[-1][0] == 4.5


# safety

NETLIST = """.subckt stimchan VDD VSS VLOW IREFN IREFP CODE0 CODE1 CODE2 CODE3 CATH ANOD DISCH OUT VMID
X0 cath5 cathb5 anod5 anodb5 disch5 dischb5 VDD VSS latches
X1 c0 cb0 c1 cb1 c2 cb2 c3 cb3 VDD VSS codes
.ends stimchan
"""


def safety_log(changes=None, rail=5.0):
    values = {"rail": rail, "q_cath": 8e-12, "q_anod": -7.8e-12, "q_free": 2e-12, "overlap": -8.9e-12,
              "overlap_supply": -7.3501e-06, "irefn": 3.673e-06, "irefp": 3.673e-06}
    for state in ("cath", "anod"):
        for node in FORCED_HIGH[state]:
            values[f"set_{state}_{node}"] = 0.9993 * rail
        for node in FORCED_LOW[state]:
            values[f"set_{state}_{node}"] = 5e-11
    values.update(changes or {})
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items())


def test_safety_figures():
    figures = safety_figures(read_printed(safety_log()), NETLIST)
    assert figures["startup_charge_nc"] == pytest.approx(0.008)
    assert figures["overlap_current_ua"] == pytest.approx(8.9e-6)
    assert figures["overlap_supply_ua"] == pytest.approx(0.0041)


def test_overlap_supply_sees_both_dacs_conducting():
    figures = safety_figures(read_printed(safety_log({"overlap_supply": -62.7e-6})), NETLIST)
    assert figures["overlap_supply_ua"] == pytest.approx(62.7 - 7.346)


@pytest.mark.parametrize("irefn, irefp", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_overlap_supply_takes_off_both_references(irefn, irefp):
    values = read_printed(safety_log({"overlap_supply": -62.7e-6, "irefn": irefn, "irefp": irefp}))
    assert safety_figures(values, NETLIST)["overlap_supply_ua"] == pytest.approx(62.7 - 7.0)


@pytest.mark.parametrize("name, level, taken", [
    ("set_cath_cath5", 4.51, True), ("set_cath_cath5", 4.49, False),
    ("set_anod_cath5", 0.49, True), ("set_anod_cath5", 0.51, False),
])
def test_safety_state_at_the_ten_percent_edge(name, level, taken):
    values = read_printed(safety_log({name: level}))
    if taken:
        safety_figures(values, NETLIST)
    else:
        state = name.split("_")[1]
        with pytest.raises(SikraError, match=f"{state} start cath5"):
            safety_figures(values, NETLIST)


@pytest.mark.parametrize("charges", list(itertools.permutations((0.3e-9, -0.7e-9, 0.1e-9)))
                         + list(itertools.permutations((-0.3e-9, 0.7e-9, -0.1e-9))))
def test_startup_charge_takes_the_largest_magnitude_in_any_order(charges):
    values = read_printed(safety_log(dict(zip(("q_cath", "q_anod", "q_free"), charges))))
    expected = -0.7 if -0.7e-9 in charges else 0.7
    assert safety_figures(values, NETLIST)["startup_charge_nc"] == pytest.approx(expected)


@pytest.mark.parametrize("free, figure", [(-1.01e-9, -1.01), (0.99e-9, 0.99)])
def test_startup_charge_of_the_free_start_counts(free, figure):
    values = read_printed(safety_log({"q_free": free}))
    figures = safety_figures(values, NETLIST)
    assert figures["startup_charge_nc"] == pytest.approx(figure)
    assert figures["startup_charge_free_nc"] == pytest.approx(figure)


def test_largest_of_equal_magnitudes_does_not_depend_on_order():
    assert largest(-1.0, 1.0, 0.5) == largest(1.0, -1.0, 0.5) == largest(0.5, -1.0, 1.0) == 1.0


def test_safety_with_a_net_the_netlist_lacks_fails():
    with pytest.raises(SikraError, match="no net cb3"):
        safety_figures(read_printed(safety_log()), NETLIST.replace(" cb3 ", " cb9 "))


def test_safety_without_the_channel_fails():
    with pytest.raises(SikraError, match="no whole subcircuit"):
        safety_figures(read_printed(safety_log()), NETLIST.replace(".ends stimchan", ""))


@pytest.mark.parametrize("name", ["set_anod_c2", "q_anod", "q_free", "overlap", "rail", "overlap_supply",
                                  "irefn", "irefp"])
def test_safety_with_a_missing_value_fails(name):
    text = "\n".join(line for line in safety_log().splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(SikraError, match=name):
        safety_figures(read_printed(text), NETLIST)


def test_safety_with_a_garbled_value_fails():
    with pytest.raises(SikraError, match="not a number"):
        read_printed(safety_log() + "\nq_cath = 8e-12pC")


# the post command

def test_post_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "5.0")
    assert main(["safety"]) == 1
    (tmp_path / "run.log").write_text(safety_log())
    assert main(["safety"]) == 1
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert main(["safety"]) == 0
    assert "startup_charge_nc = 0.008" in capsys.readouterr().out

    assert main(["compliance"]) == 1
    for word in ("cathodic", "anodic"):
        lines = [f" v-sweep {word}"] + [f" {volts:.8e} {current:.8e}" for volts, current in sweep(4e6)]
        (tmp_path / f"compliance_{word}.txt").write_text("\n".join(lines) + "\n")
    assert main(["compliance"]) == 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert main(["compliance"]) == 1
    assert main(["pulse", "extra"]) == 2
    assert main(["nokind"]) == 2


def test_figures_are_finite_numbers():
    figures = safety_figures(read_printed(safety_log()), NETLIST)
    assert all(math.isfinite(value) for value in figures.values())


# OUT swing of the pulse bench

PULSE_HEADER = " time v(out_cf) i(vel_cf) v(out_af) i(vel_af)"


def wave(cathodic_first, anodic_first):
    return {"time": [index * 1e-6 for index in range(len(cathodic_first))], "v(out_cf)": cathodic_first,
            "i(vel_cf)": [0.0] * len(cathodic_first), "v(out_af)": anodic_first,
            "i(vel_af)": [0.0] * len(anodic_first)}


@pytest.mark.parametrize("order", [1, -1])
def test_swing_takes_the_extremes_of_both_channels_in_either_order(order):
    cathodic_first = [2.5, 0.49, 2.5, 4.3, 2.5][::order]
    anodic_first = [2.5, 4.51, 2.5, 0.7, 2.5][::order]
    figures = swing_figures(wave(cathodic_first, anodic_first))
    assert figures == {"out_least_v": 0.49, "out_greatest_v": 4.51}
    figures = swing_figures(wave(anodic_first, cathodic_first))
    assert figures == {"out_least_v": 0.49, "out_greatest_v": 4.51}


def test_pulse_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "pulse.txt"
    rows = "".join(f" {index * 1e-6:.4e} 2.5 0 2.5 0\n" for index in range(3))
    path.write_text(PULSE_HEADER.replace("v(out_af)", "v(out_cf)") + "\n" + rows)
    with pytest.raises(SikraError, match="header"):
        read_pulse(path)
    path.write_text(PULSE_HEADER + "\n" + rows.replace(" 2.5 0\n", " 2.5x 0\n", 1))
    with pytest.raises(SikraError, match="line 2"):
        read_pulse(path)
    with pytest.raises(SikraError, match="no pulse waveform"):
        read_pulse(tmp_path / "absent.txt")


def test_swing_of_an_ideal_pulse_against_hand(tmp_path):
    """A 55.095 uA pulse of the bench's timing into the electrode: the cathodic-first OUT ends its first
    phase at VMID - I x R - I x T / C, and the anodic-first OUT as far above VMID."""
    if shutil.which("ngspice") is None:
        pytest.fail("needs ngspice on PATH")
    deck = [
        "ideal biphasic pulse into the electrode, written as the pulse bench writes it",
        "Icf out_cf vmid pwl 0 0 10u 0 10.1u 55.095u 510u 55.095u 510.1u 0 610u 0 610.1u -55.095u "
        "1110u -55.095u 1110.1u 0",
        "Iaf out_af vmid pwl 0 0 10u 0 10.1u -55.095u 510u -55.095u 510.1u 0 610u 0 610.1u 55.095u "
        "1110u 55.095u 1110.1u 0",
        "Vmid vmid 0 2.5",
        "Rcf out_cf mid_cf 30k", "Ccf mid_cf ret_cf 100n", "Vel_cf ret_cf 0 2.5",
        "Raf out_af mid_af 30k", "Caf mid_af ret_af 100n", "Vel_af ret_af 0 2.5",
        # a path for the operating point across each capacitor, 1e5 s against the 1.2 ms run
        "Rdc_cf mid_cf ret_cf 1e12", "Rdc_af mid_af ret_af 1e12",
        ".control", "set num_threads=1", "tran 0.5u 1.2m 0 2u", "set wr_singlescale", "set wr_vecnames",
        "wrdata pulse.txt v(out_cf) i(Vel_cf) v(out_af) i(Vel_af)", ".endc", ".end",
    ]
    (tmp_path / "pulse.sp").write_text(bounded("\n".join(deck) + "\n"))
    ngspice.run(tmp_path, "pulse.sp")
    figures = swing_figures(read_pulse(tmp_path / "pulse.txt"))
    current = 55.095e-6
    step = current * 30e3
    ramp = current * 500e-6 / 100e-9
    assert 2.5 - step - ramp == pytest.approx(0.572, abs=1e-3)
    assert figures["out_least_v"] == pytest.approx(2.5 - step - ramp, abs=5e-3)
    assert figures["out_greatest_v"] == pytest.approx(2.5 + step + ramp, abs=5e-3)


def test_overlap_of_a_channel_without_its_interlock_against_the_dac_bench():
    """With the interlock bypassed both DACs conduct at code 15. VDD then feeds the PDAC's full scale
    (15 x IREF by hand, the dac bench's anod_1111 by simulation), and OUT carries only the difference
    of the two DACs' full-scale currents from the dac bench."""
    fault = safety_figures(read_printed((CASES / "safety_interlock_bypassed_tt.txt").read_text()), NETLIST)
    dac = read_printed((CASES / "dac_tt.txt").read_text())
    hand = 15 * dac["iref"] * 1e6
    assert hand == pytest.approx(55.095, abs=1e-3)
    assert fault["overlap_supply_ua"] == pytest.approx(hand, rel=0.01)
    assert fault["overlap_supply_ua"] == pytest.approx(dac["anod_1111"] * 1e6, rel=1e-3)
    assert not fault["overlap_supply_ua"] == pytest.approx(2 * hand, rel=0.01)
    difference = (dac["anod_1111"] - dac["cath_1111"]) * 1e6
    assert difference == pytest.approx(0.0771, abs=1e-4)
    assert fault["overlap_current_ua"] == pytest.approx(difference, rel=0.05)
    assert not fault["overlap_current_ua"] == pytest.approx(2 * difference, rel=0.05)
    assert not fault["overlap_current_ua"] == pytest.approx(difference / 2, rel=0.05)


# OUT's step at the end of the first phase

def test_phase_swing_is_signed_away_from_vmid():
    figures = phase_swing_figures({"out_end_cf": 0.58, "out_end_af": 4.42, "vmid_end": 2.5})
    assert figures == pytest.approx({"phase_swing_cathodic_v": 1.92, "phase_swing_anodic_v": 1.92})


def test_phase_swing_of_swapped_phases_is_negative():
    figures = phase_swing_figures({"out_end_cf": 4.42, "out_end_af": 0.58, "vmid_end": 2.5})
    assert figures["phase_swing_cathodic_v"] < 0 and figures["phase_swing_anodic_v"] < 0


@pytest.mark.parametrize("missing", ["out_end_cf", "out_end_af", "vmid_end"])
def test_phase_swing_needs_every_level(missing):
    values = {"out_end_cf": 0.58, "out_end_af": 4.42, "vmid_end": 2.5}
    del values[missing]
    with pytest.raises(SikraError, match=f"the run printed no {missing}"):
        phase_swing_figures(values)
