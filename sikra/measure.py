"""Figures that the channel's benches compute from the currents that ngspice prints."""

import math
import os
import re
import sys
from pathlib import Path

from . import SikraError

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)((?:\s+[a-z]+=\s*\S+)*)\s*$")


def as_current(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SikraError(f"current at {where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise SikraError(f"current at {where} is {value}")
    return float(value)


def dnl_steps(currents):
    """DNL of codes 1 to N in endpoint LSB, in code order; currents[k] is I(code k)."""
    if len(currents) < 3:
        raise SikraError(f"DNL needs the currents of three or more codes, not {len(currents)}")
    values = [as_current(value, f"code {code}") for code, value in enumerate(currents)]
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if lsb <= 0:
        raise SikraError(f"the endpoint LSB is {lsb:g}: full scale is not above code 0")
    return [(values[code] - values[code - 1]) / lsb - 1 for code in range(1, len(values))]


def dnl(currents):
    """Worst abs(DNL) in endpoint LSB, and the code where it falls; currents[k] is I(code k)."""
    steps = dnl_steps(currents)
    code = max(range(len(steps)), key=lambda index: (abs(steps[index]), -index))
    return abs(steps[code]), code + 1


def full_scale(currents, iref):
    """I(full scale) over (codes x IREF)."""
    iref = above_zero(as_current(iref, "IREF"), "IREF")
    top = as_current(currents[-1], f"code {len(currents) - 1}")
    return top / ((len(currents) - 1) * iref)


def read_printed(text):
    """name = number lines of a run log, with the from= and to= that a measure adds; a name printed
    twice or an unparsed value is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        name, word, _ = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SikraError(f"line {number}: {name} = {word!r} is not a number") from None
        if name in values:
            raise SikraError(f"line {number}: {name} is printed twice")
        values[name] = value
    return values


def needed(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SikraError(f"the run printed no {', '.join(missing)}")
    return [as_current(values[name], name) for name in names]


def dac_currents(values, bits):
    """I(code) of each polarity, from the cath_BBBB and anod_BBBB lines of the dac bench."""
    return {polarity: needed(values, [f"{polarity}_{code:0{bits}b}" for code in range(2 ** bits)])
            for polarity in ("cath", "anod")}


def dac_figures(values, bits):
    """full scale, DNL and the code-1 step of each polarity from cath_BBBB and anod_BBBB currents, each
    polarity against its own reference (IREFN for the NDAC, IREFP for the PDAC)."""
    references = dict(zip(("cath", "anod"), needed(values, ("irefn", "irefp"))))
    currents_of = dac_currents(values, bits)
    figures = {}
    for polarity, word in (("cath", "cathodic"), ("anod", "anodic")):
        currents = currents_of[polarity]
        iref = references[polarity]
        worst, code = dnl(currents)
        figures[f"full_scale_{word}"] = full_scale(currents, iref)
        figures[f"dnl_{word}_lsb"] = worst
        figures[f"dnl_{word}_code"] = code
        figures[f"code1_{word}_lsb"] = (currents[1] - currents[0]) / iref
    return figures


def charge_error(anodic, cathodic, pulse):
    """Q(anodic) / Q(cathodic) - 1 in percent, from the magnitudes of both phases."""
    if cathodic <= 0 or anodic <= 0:
        raise SikraError(f"{pulse}: the cathodic phase gave {cathodic:.4g} C and the anodic {anodic:.4g} C "
                         "out of and into the electrode; each must be above zero")
    return (anodic / cathodic - 1) * 100


def pulse_figures(values):
    """Charge errors of both pulses from the charge into the electrode in each window.

    q1 is the first phase and q2 the second; the cathodic-first channel is cf and the anodic-first af.
    """
    first_cf, second_cf, first_af, second_af = needed(values, ("q1_cf", "q2_cf", "q1_af", "q2_af"))
    return {
        "charge_error_cathodic_first_pct": charge_error(second_cf, -first_cf, "cathodic first"),
        "charge_error_anodic_first_pct": charge_error(first_af, -second_af, "anodic first"),
        "cathodic_charge_nc": first_cf * 1e9,
        "anodic_charge_nc": second_cf * 1e9,
    }


def phase_swing_figures(values):
    """OUT's step away from VMID at the end of the first phase: down for cathodic first, up for anodic first.

    Against the electrode, it is I x R + I x T / C for a phase of length T.
    """
    out_cf, out_af, vmid = needed(values, ("out_end_cf", "out_end_af", "vmid_end"))
    return {"phase_swing_cathodic_v": vmid - out_cf, "phase_swing_anodic_v": out_af - vmid}


def swing_figures(wave):
    """Least and greatest OUT of both channels over the whole pulse run."""
    levels = wave["v(out_cf)"] + wave["v(out_af)"]
    return {"out_least_v": min(levels), "out_greatest_v": max(levels)}


def read_wrdata(path, what, width=None):
    """Column names in lower case and rows of numbers, as ngspice's wrdata writes them with
    wr_vecnames and one scale; width is the count of columns, by default the header's."""
    path = Path(path)
    if not path.is_file():
        raise SikraError(f"no {what} at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SikraError(f"{path}: a header and at least two points are needed")
    names = [word.lower() for word in lines[0].split()]
    width = width or len(names)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            point = tuple(float(word) for word in line.split())
        except ValueError:
            point = ()
        if len(point) != width or not all(math.isfinite(value) for value in point):
            raise SikraError(f"{path}: line {number} is not {width} numbers: {line.strip()!r}")
        rows.append(point)
    return names, rows


# OUT from 0.5 V to 4.5 V as the compliance rows ask, in the benches' 50 mV steps
SPAN = (0.5, 4.5, 0.05)


PULSE_COLUMNS = ("time", "v(out_cf)", "i(vel_cf)", "v(out_af)", "i(vel_af)")


def read_pulse(path):
    """Columns of the pulse bench's wrdata table, by lower-case name."""
    names, rows = read_wrdata(path, "pulse waveform")
    if names != list(PULSE_COLUMNS):
        raise SikraError(f"{path}: the header is {' '.join(names)!r}, not {' '.join(PULSE_COLUMNS)!r}")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_sweep(path, column):
    """(volts, amps) points of a two-column wrdata sweep of a DC source, the current named column."""
    names, rows = read_wrdata(path, "sweep", 2)
    if names != ["v-sweep", column.lower()]:
        raise SikraError(f"{path}: the header is {' '.join(names)!r}, not 'v-sweep {column.lower()}'")
    return rows


def check_span(points, span=SPAN):
    """Fails unless the points, in any order, stand one at each step from start to stop."""
    start, stop, step = span
    count = round((stop - start) / step) + 1
    volts = sorted(point[0] for point in points)
    if len(volts) != count:
        raise SikraError(f"the sweep has {len(volts)} points, not the {count} from {start:g} V to {stop:g} V "
                         f"in steps of {step:g} V")
    for index, value in enumerate(volts):
        if abs(value - (start + index * step)) > 1e-6:
            raise SikraError(f"the sweep's point {index} is at {value:g} V, not {start + index * step:g} V "
                             f"(from {start:g} V to {stop:g} V in steps of {step:g} V)")


def current_at(points, volts):
    """The current of the one point of a sweep at the given level, which must be above zero."""
    found = [current for level, current in points if abs(level - volts) < 1e-6]
    if len(found) != 1:
        raise SikraError(f"the sweep has {len(found)} points at {volts:g} V, not one")
    return above_zero(as_current(found[0], f"{volts:g} V"), f"the current at {volts:g} V")


def compliance(points, middle, span=SPAN):
    """Worst abs(I(V) / I(middle) - 1) in percent, and the output resistance of the worse end.

    The resistance is abs(V - middle) / abs(I(V) - I(middle)) at whichever end of the sweep gives
    the smaller value, in ohms. A sweep that does not cover the span point by point fails.
    """
    check_span(points, span)
    reference = current_at(points, middle)
    worst = max(abs(current / reference - 1) for _, current in points) * 100
    ends = [min(points), max(points)]
    resistances = []
    for volts, current in ends:
        change = abs(current - reference)
        resistances.append(math.inf if change == 0 else abs(volts - middle) / change)
    return worst, min(resistances)


def compliance_figures(cathodic, anodic, vdd):
    figures = {}
    for word, points in (("cathodic", cathodic), ("anodic", anodic)):
        worst, resistance = compliance(points, vdd / 2)
        figures[f"{word}_pct"] = worst
        figures[f"rout_{word}_mohm"] = resistance / 1e6
    return figures


# latch nodes of the channel that the safety bench forces, and the sense of each in the two start states
FORCED_HIGH = {
    "cath": ("cath5", "anodb5", "dischb5", "c0", "c1", "c2", "c3"),
    "anod": ("anod5", "cathb5", "dischb5", "c0", "c1", "c2", "c3"),
}
FORCED_LOW = {
    "cath": ("cathb5", "anod5", "disch5", "cb0", "cb1", "cb2", "cb3"),
    "anod": ("anodb5", "cath5", "disch5", "cb0", "cb1", "cb2", "cb3"),
}


def subckt_nets(text, name):
    """Every net named on a device or instance line of one subcircuit, in lower case."""
    nets = set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            nets.update(word.lower() for word in words[2:])
            continue
        if inside and head.startswith(".ends"):
            return nets
        if inside and head[0] not in "*.+":
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    raise SikraError(f"the netlist holds no whole subcircuit {name}")


def safety_figures(values, netlist):
    """Start-up charge of the two forced states and of the free start, and the overlap current; a forced
    state not taken, or a forced net that the netlist lacks, is an error, because the bench would then
    have forced nothing."""
    nets = subckt_nets(netlist, "stimchan")
    absent = sorted({node for state in FORCED_HIGH for node in FORCED_HIGH[state] + FORCED_LOW[state]} - nets)
    if absent:
        raise SikraError(f"the channel's netlist has no net {', '.join(absent)} for the bench to force")
    (rail,) = needed(values, ("rail",))
    if rail <= 0:
        raise SikraError(f"VDD at the release is {rail:g} V")
    missed = []
    for state in ("cath", "anod"):
        for node in FORCED_HIGH[state]:
            (level,) = needed(values, (f"set_{state}_{node}",))
            if level < 0.9 * rail:
                missed.append(f"{state} start {node} at {level:.3g} V, not above {0.9 * rail:.3g} V")
        for node in FORCED_LOW[state]:
            (level,) = needed(values, (f"set_{state}_{node}",))
            if level > 0.1 * rail:
                missed.append(f"{state} start {node} at {level:.3g} V, not below {0.1 * rail:.3g} V")
    if missed:
        raise SikraError("forced state not taken: " + "; ".join(missed))
    cathodic, anodic, free, overlap, supply, irefn, irefp = needed(
        values, ("q_cath", "q_anod", "q_free", "overlap", "overlap_supply", "irefn", "irefp"))
    return {
        "startup_charge_nc": largest(cathodic, anodic, free) * 1e9,
        "startup_charge_cath_nc": cathodic * 1e9,
        "startup_charge_anod_nc": anodic * 1e9,
        "startup_charge_free_nc": free * 1e9,
        "overlap_current_ua": abs(overlap) * 1e6,
        # both references return through VDD, so only the excess over them crosses the channel
        "overlap_supply_ua": (abs(supply) - irefn - irefp) * 1e6,
    }


def largest(*values):
    """The value largest in magnitude, sign kept; the positive one where two are equal in magnitude."""
    return max(values, key=lambda value: (abs(value), value))


def above_zero(value, what):
    if value <= 0:
        raise SikraError(f"{what} is {value:g}, not above zero")
    return value


def ratio_figures(values, units):
    """I(out) / (units x IREF) - 1 of a mirror in percent, IREF as the deck set it."""
    if units < 1:
        raise SikraError(f"a mirror of {units} units")
    current, iref = needed(values, ("iout", "iref"))
    above_zero(iref, "IREF")
    above_zero(current, "the output current")
    return {"error_pct": (current / (units * iref) - 1) * 100}


SWEEP_MIDDLE = 2.5


def sweep_figures(ndac, pdac):
    """Compliance of each DAC tile behind its switch against I(2.5 V), and I(2.5 V) in uA."""
    figures = {}
    for word, points in (("n", ndac), ("p", pdac)):
        figures[f"{word}_compliance_pct"], _ = compliance(points, SWEEP_MIDDLE)
    for word, points in (("n", ndac), ("p", pdac)):
        figures[f"{word}_full_scale_ua"] = current_at(points, SWEEP_MIDDLE) * 1e6
    return figures


def compact_figures(ndac, pdac, iref, codes=15):
    """Full scale of each compact DAC at OUT = 2.5 V over codes x IREF, and its compliance against I(2.5 V) in
    percent."""
    above_zero(iref, "IREF")
    figures = {}
    for word, points in (("n", ndac), ("p", pdac)):
        figures[f"{word}_full_scale"] = current_at(points, SWEEP_MIDDLE) / (codes * iref)
        figures[f"{word}_compliance_pct"], _ = compliance(points, SWEEP_MIDDLE)
    return figures


def output_resistance(low, high, sense, what):
    """dV / dI of an output from (volts, amps) at two levels; the current is what a sink takes in or
    what a source gives out, so it rises with V for a sink and falls for a source."""
    (low_volts, low_current), (high_volts, high_current) = low, high
    if high_volts <= low_volts:
        raise SikraError(f"{what}: the high level {high_volts:g} V is not above the low {low_volts:g} V")
    above_zero(low_current, f"{what}: the current at {low_volts:g} V")
    above_zero(high_current, f"{what}: the current at {high_volts:g} V")
    change = high_current - low_current if sense == "sink" else low_current - high_current
    if change <= 0:
        raise SikraError(f"{what}: the current goes from {low_current:.6g} A to {high_current:.6g} A, "
                         f"which a {sense} does not")
    return (high_volts - low_volts) / change


def rival_figures(values):
    """Output resistance in MOhm and the mean current in uA of each DAC, from two levels of OUT."""
    figures = {}
    for word, sense in (("n", "sink"), ("p", "source")):
        low_volts, low_current, high_volts, high_current = needed(
            values, (f"v{word}_low", f"i{word}_low", f"v{word}_high", f"i{word}_high"))
        resistance = output_resistance((low_volts, low_current), (high_volts, high_current), sense,
                                       f"scct_{word}")
        figures[f"scct_{word}_mohm"] = resistance / 1e6
    for word in ("n", "p"):
        low_current, high_current = needed(values, (f"i{word}_low", f"i{word}_high"))
        figures[f"scct_{word}_ua"] = (low_current + high_current) / 2 * 1e6
    return figures


IDLE_PINS = ("vdd", "vlow", "vmid", "code0", "code1", "code2", "code3", "cath", "anod", "disch")


def idle_figures(values):
    """Power absorbed at every pin in uW, the two references' share by hand, and the excess.

    Each pin's source current is read into its + node, so the pin absorbs V x -I. IREFN flows into
    its pin and IREFP out of its own, each at the value that the deck set.
    """
    pins = 0.0
    for pin in IDLE_PINS:
        level, current = needed(values, (f"{pin}_v", f"{pin}_i"))
        pins += level * -current
    vdd, irefn_v, irefp_v, irefn, irefp = needed(values, ("vdd_v", "irefn_v", "irefp_v", "irefn", "irefp"))
    above_zero(irefn, "IREFN")
    above_zero(irefp, "IREFP")
    power = pins + irefn_v * irefn - irefp_v * irefp
    hand = irefn_v * irefn + (vdd - irefp_v) * irefp
    return {"power_uw": power * 1e6, "hand_uw": hand * 1e6, "excess_uw": (power - hand) * 1e6}


# each figure and the names of its cases in the deck
SWITCH_RESISTANCES = {
    "nswitch_ron_ohm": "nswitch_on", "nswitch_tie_ohm": "nswitch_tie",
    "pswitch_ron_ohm": "pswitch_on", "pswitch_tie_ohm": "pswitch_tie",
    "npol_ron_mid_ohm": "npol_mid", "npol_ron_low_ohm": "npol_low",
    "ppol_ron_mid_ohm": "ppol_mid", "ppol_ron_high_ohm": "ppol_high",
    "tgate_ron_low_ohm": "tgate_low", "tgate_ron_mid_ohm": "tgate_mid", "tgate_ron_high_ohm": "tgate_high",
}
SWITCH_LEAKAGES = {
    "nswitch_leak_pa": ("nswitch_leak",), "pswitch_leak_pa": ("pswitch_leak",),
    "npol_leak_pa": ("npol_leak",), "ppol_leak_pa": ("ppol_leak",),
    "tgate_leak_pa": ("tgate_leak_low", "tgate_leak_high"),
}


def on_resistance(drop, current, what):
    """Drop over current, both in the sense of the drop; a current against the drop is an error."""
    above_zero(drop, f"{what}: the drop")
    above_zero(current, f"{what}: the current in the sense of the drop")
    return drop / current


def switch_figures(values):
    """On-resistance in Ohm of each closed switch and the worst leakage in pA of each open one."""
    figures = {}
    for figure, case in SWITCH_RESISTANCES.items():
        drop, current = needed(values, (f"{case}_v", f"{case}_i"))
        figures[figure] = on_resistance(drop, current, case)
    for figure, cases in SWITCH_LEAKAGES.items():
        currents = needed(values, [f"{case}_i" for case in cases])
        figures[figure] = max(abs(current) for current in currents) * 1e12
    return figures


def held_state(level, rail, high, what):
    """A static level within 10% of its rail, or an error."""
    above_zero(rail, "the rail")
    if high and level < 0.9 * rail:
        raise SikraError(f"{what} is {level:.3g} V, not above {0.9 * rail:.3g} V")
    if not high and level > 0.1 * rail:
        raise SikraError(f"{what} is {level:.3g} V, not below {0.1 * rail:.3g} V")


SHIFTER_DELAYS = {"delay_rise_ns": "rise_s", "delay_fall_ns": "fall_s",
                  "hi_delay_rise_ns": "hi_rise_s", "hi_delay_fall_ns": "hi_fall_s"}


def shifter_figures(values):
    """Static current in nA of a shifter held in each state, and the four delays in ns."""
    out_high, out_low, rail = needed(values, ("static_out_high_v", "static_out_low_v", "static_rail_v"))
    held_state(out_high, rail, True, "OUT of the shifter held with IN high")
    held_state(out_low, rail, False, "OUT of the shifter held with IN low")
    figures = {}
    for state in ("high", "low"):
        vdd, vlow = needed(values, (f"static_{state}_vdd_i", f"static_{state}_vlow_i"))
        figures[f"static_{state}_na"] = -(vdd + vlow) * 1e9
    for figure, name in SHIFTER_DELAYS.items():
        (delay,) = needed(values, (name,))
        figures[figure] = above_zero(delay, name) * 1e9
    return figures


def detector_figures(values):
    """Supply currents of the VLOW-good detector, drawn from VDD, and its power with VLOW valid."""
    good, bad, peak, ramped, rail = needed(values, ("idd_good", "idd_bad", "idd_peak", "idd_good_x1",
                                                    "good_rail_v"))
    above_zero(rail, "VDD of the detector held good")
    return {
        "idd_good_na": -good * 1e9,
        "idd_bad_na": -bad * 1e9,
        "power_good_uw": -good * rail * 1e6,
        "idd_peak_ua": -peak * 1e6,
        "idd_after_ramp_na": -ramped * 1e9,
    }


# posts that need only the printed values
VALUE_FIGURES = {"rival": rival_figures, "idle": idle_figures, "switches": switch_figures,
                 "shifter": shifter_figures, "detector": detector_figures}

USAGE = ("usage: python -m sikra.measure dac BITS | pulse | compliance | safety | ratio UNITS | sweep | compact | rival"
         " | idle | switches | shifter | detector (reads $SIGNOFF_DIR)")


def figures_of(argv, folder):
    log = folder / "run.log"
    if not log.is_file():
        raise SikraError(f"no run log at {log}")
    values = read_printed(log.read_text())
    kind = argv[0]
    if kind == "dac":
        return dac_figures(values, int(argv[1]))
    if kind == "ratio":
        return ratio_figures(values, int(argv[1]))
    if kind == "sweep":
        return sweep_figures(read_sweep(folder / "sweep_ndac.txt", "ndac"),
                             read_sweep(folder / "sweep_pdac.txt", "pdac"))
    if kind == "compact":
        iref, = needed(values, ("iref",))
        return compact_figures(read_sweep(folder / "compact_ndac.txt", "ndac"),
                               read_sweep(folder / "compact_pdac.txt", "pdac"), iref)
    if kind in VALUE_FIGURES:
        return VALUE_FIGURES[kind](values)
    if kind == "pulse":
        wave = read_pulse(folder / "pulse.txt")
        return {**pulse_figures(values), **phase_swing_figures(values), **swing_figures(wave)}
    if kind == "compliance":
        vdd = os.environ.get("SIGNOFF_VDD")
        if not vdd:
            raise SikraError("SIGNOFF_VDD is not set")
        return compliance_figures(read_sweep(folder / "compliance_cathodic.txt", "cathodic"),
                                  read_sweep(folder / "compliance_anodic.txt", "anodic"), float(vdd))
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise SikraError(f"no netlist at {netlist}")
    return safety_figures(values, netlist.read_text())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    shapes = {"dac": 2, "pulse": 1, "compliance": 1, "safety": 1, "ratio": 2, "sweep": 1, "compact": 1}
    shapes.update(dict.fromkeys(VALUE_FIGURES, 1))
    if not argv or shapes.get(argv[0]) != len(argv):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SikraError("SIGNOFF_DIR is not set")
        figures = figures_of(argv, Path(folder))
    except (SikraError, ValueError) as exc:
        print(f"sikra.measure: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
