import pytest

from sikra import SikraError
from sikra.measure import (IDLE_PINS, SWITCH_LEAKAGES, SWITCH_RESISTANCES, compact_figures, detector_figures,
                           idle_figures, main, ratio_figures, read_printed, read_sweep, rival_figures,
                           shifter_figures, sweep_figures, switch_figures)

IREF = 3.673e-6
FULL_SCALE = 15 * IREF


def log(values, drop=(), **changes):
    values = dict(values, **changes)
    return "\n".join(f"{name} = {value:.16e}" for name, value in values.items() if name not in drop)


def figures_of(measure, values, drop=(), **changes):
    return measure(read_printed(log(values, drop, **changes)))


# ratio

RATIO = {"iout": 8 * IREF * 1.003, "iref": IREF, "ref_v": 1.226}


def ratio(drop=(), **changes):
    return ratio_figures(read_printed(log(RATIO, drop, **changes)), 8)["error_pct"]


def test_ratio_error():
    assert ratio() == pytest.approx(0.3)


@pytest.mark.parametrize("scale, error", [(1.0201, 2.01), (0.9799, -2.01), (1.0199, 1.99), (0.9801, -1.99)])
def test_ratio_either_side_of_the_limits(scale, error):
    assert ratio(iout=8 * IREF * scale) == pytest.approx(error)


def test_ratio_takes_the_reference_from_the_deck():
    assert ratio(iout=8 * 2e-6, iref=2e-6) == pytest.approx(0, abs=1e-9)
    assert ratio(iout=8 * 2e-6) == pytest.approx((2 / 3.673 - 1) * 100)


@pytest.mark.parametrize("changes, problem", [
    ({"iout": -8 * IREF}, "output current is"), ({"iout": 0.0}, "output current is"),
    ({"iref": -IREF}, "IREF is"), ({"iref": 0.0}, "IREF is"),
])
def test_ratio_with_a_reversed_or_absent_current_fails(changes, problem):
    with pytest.raises(SikraError, match=problem):
        ratio(**changes)


@pytest.mark.parametrize("name", ["iout", "iref"])
def test_ratio_with_a_missing_value_fails(name):
    with pytest.raises(SikraError, match=f"printed no {name}"):
        ratio(drop=[name])


def test_ratio_with_a_garbled_value_fails():
    with pytest.raises(SikraError, match="not a number"):
        read_printed(log(RATIO).replace("e-05", "e-05uA", 1))
    with pytest.raises(SikraError, match="0 units"):
        ratio_figures(read_printed(log(RATIO)), 0)


# sweep

def sweep(resistance, current=FULL_SCALE, middle=2.5):
    return [(round(0.5 + index * 0.05, 6), current + (round(0.5 + index * 0.05, 6) - middle) / resistance)
            for index in range(81)]


def write_sweep(path, name, points):
    lines = [f" v-sweep {name}"] + [f" {volts:.8e} {current:.8e}" for volts, current in points]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_figures():
    figures = sweep_figures(sweep(4e6), sweep(3e6, current=55.3e-6))
    assert figures["n_compliance_pct"] == pytest.approx(100 * 2.0 / (4e6 * FULL_SCALE))
    assert figures["p_compliance_pct"] == pytest.approx(100 * 2.0 / (3e6 * 55.3e-6))
    assert figures["n_full_scale_ua"] == pytest.approx(FULL_SCALE * 1e6)
    assert figures["p_full_scale_ua"] == pytest.approx(55.3)


@pytest.mark.parametrize("scale, past", [(0.99, True), (1.01, False)])
def test_sweep_either_side_of_the_limit(scale, past):
    # abs(I(V) / I(2.5 V) - 1) is 2% at both ends for this resistance
    resistance = 2.0 / (0.02 * FULL_SCALE)
    figures = sweep_figures(sweep(scale * resistance), sweep(1e9))
    assert (figures["n_compliance_pct"] > 2) == past
    assert figures["p_compliance_pct"] < 2


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_worst_does_not_depend_on_order(order):
    # the worst point is at 0.5 V in one DAC and at 4.5 V in the other
    low = [(volts, FULL_SCALE * (0.98 if volts == 0.5 else 1)) for volts, _ in sweep(1e9)]
    high = [(volts, FULL_SCALE * (1.01 if volts == 4.5 else 1)) for volts, _ in sweep(1e9)]
    figures = sweep_figures(low[::order], high[::order])
    assert figures["n_compliance_pct"] == pytest.approx(2)
    assert figures["p_compliance_pct"] == pytest.approx(1)


def test_sweep_without_its_middle_point_or_short_of_the_span_fails():
    with pytest.raises(SikraError, match="80 points"):
        sweep_figures([point for point in sweep(4e6) if point[0] != 2.5], sweep(4e6))
    with pytest.raises(SikraError, match="80 points"):
        sweep_figures(sweep(4e6), sweep(4e6)[:-1])


def test_sweep_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SikraError, match="no sweep"):
        read_sweep(tmp_path / "sweep_ndac.txt", "ndac")
    path = write_sweep(tmp_path / "sweep_ndac.txt", "ndac", sweep(4e6))
    with pytest.raises(SikraError, match="not 'v-sweep pdac'"):
        read_sweep(path, "pdac")
    path.write_text(path.read_text().replace("5.50000000e-01", "5.5O000000e-01"))
    with pytest.raises(SikraError, match="line 3"):
        read_sweep(path, "ndac")


# rival

def rival_values(resistance_n=9.6e6, resistance_p=5.5e6, current=55.3e-6):
    return {"in_low": current - 0.05 / resistance_n, "vn_low": 2.45,
            "in_high": current + 0.05 / resistance_n, "vn_high": 2.55,
            "ip_low": current + 0.05 / resistance_p, "vp_low": 2.45,
            "ip_high": current - 0.05 / resistance_p, "vp_high": 2.55}


def test_rival_figures():
    figures = figures_of(rival_figures, rival_values())
    assert figures["scct_n_mohm"] == pytest.approx(9.6)
    assert figures["scct_p_mohm"] == pytest.approx(5.5)
    assert figures["scct_n_ua"] == pytest.approx(55.3)
    assert figures["scct_p_ua"] == pytest.approx(55.3)


@pytest.mark.parametrize("resistance", [1.49e6, 1.51e6])
def test_rival_either_side_of_the_limit(resistance):
    figures = figures_of(rival_figures, rival_values(resistance, resistance))
    assert figures["scct_n_mohm"] == pytest.approx(resistance / 1e6)
    assert figures["scct_p_mohm"] == pytest.approx(resistance / 1e6)


@pytest.mark.parametrize("word, sense", [("n", "sink"), ("p", "source")])
def test_rival_with_the_current_moving_the_wrong_way_fails(word, sense):
    values = rival_values()
    values[f"i{word}_low"], values[f"i{word}_high"] = values[f"i{word}_high"], values[f"i{word}_low"]
    with pytest.raises(SikraError, match=f"scct_{word}: .* which a {sense} does not"):
        figures_of(rival_figures, values)
    values = rival_values()
    values[f"i{word}_high"] = values[f"i{word}_low"]
    with pytest.raises(SikraError, match=f"which a {sense} does not"):
        figures_of(rival_figures, values)


def test_rival_with_swapped_levels_or_a_reversed_current_fails():
    with pytest.raises(SikraError, match="not above the low"):
        figures_of(rival_figures, rival_values(), vn_low=2.55, vn_high=2.45)
    with pytest.raises(SikraError, match="current at 2.45 V is"):
        figures_of(rival_figures, rival_values(), ip_low=-55e-6)


@pytest.mark.parametrize("name", sorted(rival_values()))
def test_rival_with_a_missing_value_fails(name):
    with pytest.raises(SikraError, match=f"printed no {name}"):
        figures_of(rival_figures, rival_values(), drop=[name])


# idle

def idle_values(vdd_current=-3.6734e-6, irefn=IREF, irefp=IREF):
    values = {f"{pin}_v": 0.0 for pin in IDLE_PINS}
    values.update({f"{pin}_i": 0.0 for pin in IDLE_PINS})
    values.update({"vdd_v": 5.0, "vlow_v": 1.8, "vmid_v": 2.5, "disch_v": 1.8, "vdd_i": vdd_current,
                   "vlow_i": -3.6e-11, "vmid_i": 5.5e-12, "irefn_v": 1.2263, "irefp_v": 3.5993,
                   "irefn": irefn, "irefp": irefp})
    return values


def hand(irefn=IREF, irefp=IREF):
    return (1.2263 * irefn + (5.0 - 3.5993) * irefp) * 1e6


def test_idle_figures():
    figures = figures_of(idle_figures, idle_values())
    pins = 5.0 * 3.6734e-6 + 1.8 * 3.6e-11 - 2.5 * 5.5e-12
    assert figures["power_uw"] == pytest.approx((pins + 1.2263 * IREF - 3.5993 * IREF) * 1e6)
    assert figures["hand_uw"] == pytest.approx(hand())
    assert figures["excess_uw"] == pytest.approx(figures["power_uw"] - figures["hand_uw"])


@pytest.mark.parametrize("extra, past", [(0.201e-6, True), (0.199e-6, False)])
def test_idle_either_side_of_the_upper_excess_limit(extra, past):
    # 1 uW over the hand figure is 0.2 uA more from the 5 V supply
    figures = figures_of(idle_figures, idle_values(-IREF - extra))
    assert (figures["excess_uw"] > 1) == past


@pytest.mark.parametrize("short, past", [(0.101e-6, True), (0.099e-6, False)])
def test_idle_either_side_of_the_lower_excess_limit(short, past):
    figures = figures_of(idle_figures, idle_values(-IREF + short))
    assert (figures["excess_uw"] < -0.5) == past


@pytest.mark.parametrize("power, past", [(15.01, True), (14.99, False)])
def test_idle_either_side_of_the_power_limit(power, past):
    base = figures_of(idle_figures, idle_values(-IREF))["power_uw"]
    figures = figures_of(idle_figures, idle_values(-IREF - (power - base) / 5.0 * 1e-6))
    assert figures["power_uw"] == pytest.approx(power)
    assert (figures["power_uw"] > 15) == past


def test_idle_takes_each_reference_from_the_deck():
    figures = figures_of(idle_figures, idle_values(-2e-6, irefn=2e-6, irefp=2.5e-6))
    assert figures["hand_uw"] == pytest.approx(hand(2e-6, 2.5e-6))
    assert figures["power_uw"] == pytest.approx(hand(2e-6, 2.5e-6) + 5 * (2e-6 - 2.5e-6) * 1e6
                                                + (1.8 * 3.6e-11 - 2.5 * 5.5e-12) * 1e6)


@pytest.mark.parametrize("name", ["irefn", "irefp"])
def test_idle_with_a_reference_not_above_zero_fails(name):
    with pytest.raises(SikraError, match=f"{name.upper()} is"):
        figures_of(idle_figures, idle_values(), **{name: 0.0})


@pytest.mark.parametrize("name", ["cath_i", "disch_v", "vdd_v", "irefn_v", "irefp_v", "irefn", "irefp"])
def test_idle_with_a_missing_value_fails(name):
    with pytest.raises(SikraError, match=f"printed no {name}"):
        figures_of(idle_figures, idle_values(), drop=[name])


def test_idle_with_a_garbled_value_fails():
    with pytest.raises(SikraError, match="vdd_i = "):
        read_printed(log(idle_values()).replace("vdd_i = -", "vdd_i = --"))


# switches

def switch_values(**resistances):
    values = {}
    for figure, case in SWITCH_RESISTANCES.items():
        values[f"{case}_v"] = 0.01
        values[f"{case}_i"] = 0.01 / resistances.get(figure, 500.0)
    for cases in SWITCH_LEAKAGES.values():
        for case in cases:
            values[f"{case}_i"] = -4e-12
    return values


def test_switch_figures():
    # the bench reads leakage into DN and out of DP, so the two currents come with opposite signs
    figures = figures_of(switch_figures, switch_values(npol_ron_mid_ohm=434.9), tgate_low_v=2.0,
                         tgate_low_i=2.0 / 870, npol_leak_i=29.18e-12, ppol_leak_i=-0.2007e-12)
    assert figures["npol_ron_mid_ohm"] == pytest.approx(434.9)
    assert figures["tgate_ron_low_ohm"] == pytest.approx(870)
    assert figures["nswitch_ron_ohm"] == pytest.approx(500)
    assert figures["npol_leak_pa"] == pytest.approx(29.18)
    assert figures["ppol_leak_pa"] == pytest.approx(0.2007)
    assert sorted(figures) == sorted([*SWITCH_RESISTANCES, *SWITCH_LEAKAGES])


@pytest.mark.parametrize("figure, limit", [("npol_ron_mid_ohm", 1000), ("ppol_ron_mid_ohm", 1000),
                                           ("tgate_ron_mid_ohm", 1500)])
@pytest.mark.parametrize("scale", [1.001, 0.999])
def test_switch_either_side_of_the_limits(figure, limit, scale):
    figures = figures_of(switch_figures, switch_values(**{figure: limit * scale}))
    assert (figures[figure] > limit) == (scale > 1)


@pytest.mark.parametrize("low, high", [(-5e-12, 8e-12), (8e-12, -5e-12), (-8e-12, 5e-12), (5e-12, -8e-12)])
def test_tgate_leakage_takes_the_larger_in_either_order(low, high):
    figures = figures_of(switch_figures, switch_values(), tgate_leak_low_i=low, tgate_leak_high_i=high)
    assert figures["tgate_leak_pa"] == pytest.approx(8)


@pytest.mark.parametrize("case", sorted(SWITCH_RESISTANCES.values()))
def test_switch_current_against_its_drop_fails(case):
    values = switch_values()
    with pytest.raises(SikraError, match=f"{case}: the current in the sense of the drop is"):
        figures_of(switch_figures, values, **{f"{case}_i": -values[f"{case}_i"]})
    with pytest.raises(SikraError, match=f"{case}: the drop is"):
        figures_of(switch_figures, values, **{f"{case}_v": 0.0})


@pytest.mark.parametrize("name", ["npol_mid_v", "tgate_high_i", "pswitch_leak_i", "tgate_leak_high_i"])
def test_switch_with_a_missing_value_fails(name):
    with pytest.raises(SikraError, match=f"printed no {name}"):
        figures_of(switch_figures, switch_values(), drop=[name])


def test_switch_with_a_garbled_value_fails():
    with pytest.raises(SikraError, match="npol_leak_i is nan"):
        switch_figures(read_printed(log(switch_values(), drop=["npol_leak_i"]) + "\nnpol_leak_i = nan"))
    with pytest.raises(SikraError, match="npol_mid_i = '2.3e-05A'"):
        read_printed(log(switch_values(), drop=["npol_mid_i"]) + "\nnpol_mid_i = 2.3e-05A")


# shifter

SHIFTER = {"static_high_vdd_i": -2.6966e-10, "static_high_vlow_i": -1.267e-11, "static_low_vdd_i": -1.8534e-10,
           "static_low_vlow_i": -4.0307e-11, "static_out_high_v": 5.0, "static_out_low_v": 2e-8,
           "static_rail_v": 5.0, "rise_s": 2.7471e-9, "fall_s": 1.7392e-9, "hi_rise_s": 2.7751e-9,
           "hi_fall_s": 1.7445e-9}


def test_shifter_figures():
    figures = figures_of(shifter_figures, SHIFTER)
    assert figures["static_high_na"] == pytest.approx(0.28233)
    assert figures["static_low_na"] == pytest.approx(0.225647)
    assert figures["delay_rise_ns"] == pytest.approx(2.7471)
    assert figures["hi_delay_fall_ns"] == pytest.approx(1.7445)


@pytest.mark.parametrize("state", ["high", "low"])
@pytest.mark.parametrize("total, past", [(10.01e-9, True), (9.99e-9, False)])
def test_shifter_either_side_of_the_static_limit(state, total, past):
    figures = figures_of(shifter_figures, SHIFTER, **{f"static_{state}_vdd_i": -total + 1e-12,
                                                      f"static_{state}_vlow_i": -1e-12})
    assert (figures[f"static_{state}_na"] > 10) == past


@pytest.mark.parametrize("name, level, taken", [
    ("static_out_high_v", 4.51, True), ("static_out_high_v", 4.49, False),
    ("static_out_low_v", 0.49, True), ("static_out_low_v", 0.51, False),
])
def test_shifter_state_at_the_ten_percent_edge(name, level, taken):
    if taken:
        figures_of(shifter_figures, SHIFTER, **{name: level})
    else:
        state = name.split("_")[2]
        with pytest.raises(SikraError, match=f"held with IN {state} is"):
            figures_of(shifter_figures, SHIFTER, **{name: level})


def test_shifter_with_its_states_swapped_fails():
    with pytest.raises(SikraError, match="IN high"):
        figures_of(shifter_figures, SHIFTER, static_out_high_v=2e-8, static_out_low_v=5.0)


@pytest.mark.parametrize("name", ["rise_s", "hi_fall_s"])
def test_shifter_with_a_delay_not_above_zero_fails(name):
    with pytest.raises(SikraError, match=f"{name} is"):
        figures_of(shifter_figures, SHIFTER, **{name: -1e-12})


@pytest.mark.parametrize("name", sorted(SHIFTER))
def test_shifter_with_a_missing_value_fails(name):
    with pytest.raises(SikraError, match=f"printed no {name}"):
        figures_of(shifter_figures, SHIFTER, drop=[name])


def test_shifter_with_a_failed_measure_fails():
    with pytest.raises(SikraError, match="fall_s = 'failed'"):
        read_printed(log(SHIFTER, drop=["fall_s"]) + "\nfall_s = failed")


# detector

DETECTOR = {"idd_good": -8.2092e-11, "idd_bad": -1.2557e-11, "idd_peak": -8.0024e-5, "idd_good_x1": -8.2093e-11,
            "good_rail_v": 5.0}


def test_detector_figures():
    figures = figures_of(detector_figures, DETECTOR)
    assert figures == pytest.approx({"idd_good_na": 0.082092, "idd_bad_na": 0.012557,
                                     "power_good_uw": 0.00041046, "idd_peak_ua": 80.024,
                                     "idd_after_ramp_na": 0.082093})


@pytest.mark.parametrize("current, past", [(-0.2001e-6, True), (-0.1999e-6, False)])
def test_detector_either_side_of_the_power_limit(current, past):
    figures = figures_of(detector_figures, DETECTOR, idd_good=current)
    assert (figures["power_good_uw"] > 1) == past


def test_detector_power_follows_the_rail():
    figures = figures_of(detector_figures, DETECTOR, good_rail_v=4.5)
    assert figures["power_good_uw"] == pytest.approx(8.2092e-11 * 4.5 * 1e6)
    with pytest.raises(SikraError, match="VDD of the detector"):
        figures_of(detector_figures, DETECTOR, good_rail_v=0.0)


@pytest.mark.parametrize("name", sorted(DETECTOR))
def test_detector_with_a_missing_value_fails(name):
    with pytest.raises(SikraError, match=f"printed no {name}"):
        figures_of(detector_figures, DETECTOR, drop=[name])


def test_detector_with_a_garbled_value_fails():
    line = "idd_good            =  -8.209232e-11pA from=  2.000000e-02 to=  2.500000e-02"
    with pytest.raises(SikraError, match="idd_good = "):
        read_printed(log(DETECTOR, drop=["idd_good"]) + "\n" + line)


# the post command

@pytest.mark.parametrize("kind, values, figure", [
    (["ratio", "8"], RATIO, "error_pct = 0.3"),
    (["rival"], rival_values(), "scct_n_mohm = 9.6"),
    (["idle"], idle_values(), "hand_uw = "),
    (["switches"], switch_values(), "npol_ron_mid_ohm = 500"),
    (["shifter"], SHIFTER, "static_high_na = 0.28233"),
    (["detector"], DETECTOR, "power_good_uw = 0.00041046"),
])
def test_post_command(tmp_path, monkeypatch, capsys, kind, values, figure):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(kind) == 1
    assert "no run log" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(log(values))
    assert main(kind) == 0
    assert figure in capsys.readouterr().out
    name = next(iter(values))
    (tmp_path / "run.log").write_text(log(values, drop=[name]))
    assert main(kind) == 1
    assert f"printed no {name}" in capsys.readouterr().err


def test_sweep_post_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("")
    write_sweep(tmp_path / "sweep_ndac.txt", "ndac", sweep(4e6))
    assert main(["sweep"]) == 1
    assert "sweep_pdac.txt" in capsys.readouterr().err
    write_sweep(tmp_path / "sweep_pdac.txt", "pdac", sweep(3e6))
    assert main(["sweep"]) == 0
    assert "n_full_scale_ua = 55.095" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [["ratio"], ["ratio", "8", "9"], ["rival", "x"], ["sweep", "n"]])
def test_post_command_with_a_wrong_shape(argv, capsys):
    assert main(argv) == 2
    assert capsys.readouterr().err.startswith("usage:")


def test_ratio_post_command_with_a_garbled_count(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log(RATIO))
    assert main(["ratio", "eight"]) == 1
    assert main(["ratio", "0"]) == 1


# compact

@pytest.mark.parametrize("scale, past", [(0.949, True), (0.951, False), (1.049, False), (1.051, True)])
def test_compact_full_scale_either_side_of_the_limits(scale, past):
    figures = compact_figures(sweep(1e9, current=scale * FULL_SCALE), sweep(1e9), IREF)
    assert figures["n_full_scale"] == pytest.approx(scale)
    assert (not 0.95 <= figures["n_full_scale"] <= 1.05) == past
    assert figures["p_full_scale"] == pytest.approx(1.0)


def test_compact_figures_against_the_sweep_figures():
    ndac, pdac = sweep(4e6), sweep(3e6, current=55.3e-6)
    figures = compact_figures(ndac, pdac, IREF)
    plain = sweep_figures(ndac, pdac)
    assert figures["n_compliance_pct"] == plain["n_compliance_pct"]
    assert figures["p_compliance_pct"] == plain["p_compliance_pct"]
    assert figures["p_full_scale"] == pytest.approx(55.3e-6 / FULL_SCALE)


@pytest.mark.parametrize("iref", [0.0, -IREF])
def test_compact_without_a_reference_fails(iref):
    with pytest.raises(SikraError):
        compact_figures(sweep(1e9), sweep(1e9), iref)


def test_compact_post_reads_the_bench_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(f"iref = {IREF:.10e}\n")
    write_sweep(tmp_path / "compact_ndac.txt", "ndac", sweep(1e9, current=1.01 * FULL_SCALE))
    write_sweep(tmp_path / "compact_pdac.txt", "pdac", sweep(1e9))
    assert main(["compact"]) == 0
    printed = read_printed(capsys.readouterr().out)
    assert printed["n_full_scale"] == pytest.approx(1.01)

    (tmp_path / "compact_pdac.txt").unlink()
    assert main(["compact"]) == 1
    (tmp_path / "run.log").write_text("iref = garbled\n")
    write_sweep(tmp_path / "compact_pdac.txt", "pdac", sweep(1e9))
    assert main(["compact"]) == 1
