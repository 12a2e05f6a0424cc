"""Figures that the channel's benches compute from the currents that ngspice prints."""

import math
import os
import re
import sys
from pathlib import Path

from . import SikraError

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def as_current(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SikraError(f"current at {where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise SikraError(f"current at {where} is {value}")
    return float(value)


def dnl(currents):
    """Worst abs(DNL) in endpoint LSB, and the code where it falls; currents[k] is I(code k)."""
    if len(currents) < 3:
        raise SikraError(f"DNL needs the currents of three or more codes, not {len(currents)}")
    values = [as_current(value, f"code {code}") for code, value in enumerate(currents)]
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if lsb <= 0:
        raise SikraError(f"the endpoint LSB is {lsb:g}: full scale is not above code 0")
    steps = [(values[code] - values[code - 1]) / lsb - 1 for code in range(1, len(values))]
    code = max(range(len(steps)), key=lambda index: (abs(steps[index]), -index))
    return abs(steps[code]), code + 1


def full_scale(currents, iref):
    """I(full scale) over (codes x IREF)."""
    iref = as_current(iref, "IREF")
    if iref <= 0:
        raise SikraError(f"IREF is {iref:g}, not above zero")
    top = as_current(currents[-1], f"code {len(currents) - 1}")
    return top / ((len(currents) - 1) * iref)


def read_printed(text):
    """name = number lines of a run log; a name printed twice or an unparsed value is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SikraError(f"line {number}: {name} = {word!r} is not a number") from None
        if name in values:
            raise SikraError(f"line {number}: {name} is printed twice")
        values[name] = value
    return values


def dac_figures(values, bits):
    """full scale, DNL and the code-1 step of each polarity from cath_BBBB and anod_BBBB currents."""
    if "iref" not in values:
        raise SikraError("the run printed no iref")
    iref = values["iref"]
    figures = {}
    for polarity, word in (("cath", "cathodic"), ("anod", "anodic")):
        currents = []
        for code in range(2 ** bits):
            name = f"{polarity}_{code:0{bits}b}"
            if name not in values:
                raise SikraError(f"the run printed no {name}")
            currents.append(values[name])
        worst, code = dnl(currents)
        figures[f"full_scale_{word}"] = full_scale(currents, iref)
        figures[f"dnl_{word}_lsb"] = worst
        figures[f"dnl_{word}_code"] = code
        figures[f"code1_{word}_lsb"] = (currents[1] - currents[0]) / iref
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "dac":
        print("usage: python -m sikra.measure dac BITS (reads $SIGNOFF_DIR/run.log)", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SikraError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise SikraError(f"no run log at {log}")
        figures = dac_figures(read_printed(log.read_text()), int(argv[1]))
    except (SikraError, ValueError) as exc:
        print(f"sikra.measure: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
