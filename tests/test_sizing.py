import pytest

from sikra import SikraError
from sikra.netlist import check_no_multiplier
from sikra.ngspice import OPTIONS, POINTS
from sikra.prims.mirror import UNITS, Device, Unit
from sikra.sizing import (CANDIDATES, CORNERS, ROUT_TARGET_MOHM, change_at, check_unit, compliance, deck,
                          output_resistance, read_table, unit_subckt)

FULL_SCALE = 55.095e-6


def sweep(currents):
    return [(0.5 + 0.5 * index, current) for index, current in enumerate(currents)]


def test_compliance_flat():
    worst, where = compliance(sweep([FULL_SCALE] * 9))
    assert worst == 0
    assert where == 2.5


def test_compliance_just_past_limit():
    currents = [FULL_SCALE] * 9
    currents[0] = FULL_SCALE * (1 - 0.0201)
    worst, where = compliance(sweep(currents))
    assert worst == pytest.approx(2.01)
    assert worst > 2.0
    assert where == 0.5


def test_compliance_same_worst_in_either_order():
    currents = [FULL_SCALE] * 9
    currents[0] = FULL_SCALE * 0.988
    currents[-1] = FULL_SCALE * 1.015
    forward = compliance(sweep(currents))
    backward = compliance(list(reversed(sweep(currents))))
    assert forward == backward
    assert forward[0] == pytest.approx(1.5)
    assert forward[1] == 4.5


@pytest.mark.parametrize("bad", [None, "55u", float("nan"), True])
def test_compliance_bad_current(bad):
    currents = [FULL_SCALE] * 9
    currents[3] = bad
    with pytest.raises(SikraError):
        compliance(sweep(currents))


def test_compliance_needs_mid_point():
    points = [(0.5, FULL_SCALE), (4.5, FULL_SCALE)]
    with pytest.raises(SikraError, match="2.5 V"):
        compliance(points)


def test_change_at_end():
    currents = [FULL_SCALE] * 9
    currents[-1] = FULL_SCALE * 0.99
    assert change_at(sweep(currents), 4.5) == pytest.approx(-1.0)


def test_output_resistance_by_hand():
    # 0.1 V over 55 nA
    assert output_resistance(55.000e-6, 55.055e-6) == pytest.approx(1.818, abs=5e-4)
    assert output_resistance(55.055e-6, 55.000e-6) == pytest.approx(1.818, abs=5e-4)


def test_output_resistance_target():
    assert ROUT_TARGET_MOHM == pytest.approx(2.0 / (0.02 * FULL_SCALE) / 1e6)
    assert round(ROUT_TARGET_MOHM, 2) == 1.82


@pytest.mark.parametrize("low, high", [(55e-6, 55e-6), (None, 55e-6), (55e-6, "x")])
def test_output_resistance_bad(low, high):
    with pytest.raises(SikraError):
        output_resistance(low, high)


def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  current\n 2.45e+00 5.51e-05\n 2.5e+00 5.52e-05\n 2.55e+00 5.53e-05\n")
    assert read_table(path, 3)[1] == (2.5, 5.52e-05)


@pytest.mark.parametrize("body", [
    " 2.45e+00 5.51e-05\n 2.5e+00 5.52e-05\n",
    " 2.45e+00 5.51e-05\n 2.5e+00 nan\n 2.55e+00 5.53e-05\n",
    " 2.45e+00 5.51e-05\n 2.5e+00 5.52e-0x\n 2.55e+00 5.53e-05\n",
    " 2.45e+00 5.51e-05\n 2.5e+00\n 2.55e+00 5.53e-05\n",
])
def test_read_table_garbled(tmp_path, body):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  current\n" + body)
    with pytest.raises(SikraError):
        read_table(path, 3)


def test_read_table_missing(tmp_path):
    with pytest.raises(SikraError, match="wrote no"):
        read_table(tmp_path / "sweep.txt", 3)


def test_unit_folded_per_finger():
    lines = unit_subckt(UNITS["pfet_g5v0d10v5"])
    upper = [line for line in lines if line.startswith("XU")]
    assert len(upper) == 4
    assert all(" w=8 l=1 nf=1" in line for line in upper)
    check_no_multiplier("\n".join(lines))


@pytest.mark.parametrize("upper, lower", [(Device(8, 1, 4), Device(1, 2, 1)), (Device(8, 1, 2), Device(5, 2, 1))])
def test_unit_builder_limits(upper, lower):
    with pytest.raises(SikraError):
        check_unit(Unit("bad_unit", "nfet_g5v0d10v5", upper, lower))


def test_compliance_duplicate_point():
    points = sweep([FULL_SCALE] * 9) + [(2.5, FULL_SCALE)]
    with pytest.raises(SikraError, match="two points"):
        compliance(points)


def test_deck_is_bounded(kit):
    lines = deck(CANDIDATES[0], CORNERS[0]).splitlines()
    start = lines.index(".control")
    assert lines[start - 1:start + 2] == [OPTIONS, ".control", f"stop after {POINTS}"]
