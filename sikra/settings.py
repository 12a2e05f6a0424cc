"""The reference current and the electrode that a block's benches run with outside sign-off."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import SikraError

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
PREFIX = ((1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"))

# what a user may ask for: the specification's values sit well inside
QUANTITIES = {
    "iref": ("the reference current", "A", 0.1e-6, 100e-6),
    "resistance": ("the electrode resistance", "Ohm", 100.0, 10e6),
    "capacitance": ("the electrode capacitance", "F", 1e-9, 10e-6),
}
UNIT_WORDS = {"A": ("a",), "Ohm": ("ohm", "ohms"), "F": ("f",)}

IREF = 3.673e-6
RESISTANCE = 30e3
CAPACITANCE = 100e-9

EXAMPLES = {"iref": "3.673u", "resistance": "30k", "capacitance": "100n"}

# deck parameters that carry each setting
PARAMETERS = {"iref": "iref", "resistance": "rel", "capacitance": "cel"}


def spice_text(value):
    """A value in SPICE's notation, such as 3.673u or 30k."""
    for scale, suffix in PREFIX:
        if abs(value) >= scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def unit_text(value, unit):
    """A value with its unit, such as 3.673 uA or 30 kOhm."""
    text = spice_text(value)
    number, suffix = re.fullmatch(r"(.*?)(meg|[kmunp]?)", text).groups()
    prefix = {"meg": "M", "u": "u"}.get(suffix, suffix)
    return f"{number} {prefix}{unit}"


def checked(key, value):
    """A setting's value, refused when it is not a finite number or lies outside its range."""
    what, unit, least, greatest = QUANTITIES[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SikraError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SikraError(f"{what} must be a finite number, not {value}")
    if value < 0:
        raise SikraError(f"{what} of {unit_text(value, unit)} is negative")
    if not least <= value <= greatest:
        raise SikraError(f"{what} of {unit_text(value, unit)} is outside "
                         f"{unit_text(least, unit)} to {unit_text(greatest, unit)}")
    return float(value)


def quantity(text, key, option):
    """A setting given as text, such as 3.673u, 3.673uA or 30k, with an optional unit after the prefix.

    A bare number is in amperes, ohms or farads, as SPICE takes it, so 3.673 is refused as 3.673 A.
    """
    what, unit, _, _ = QUANTITIES[key]
    words = "|".join(UNIT_WORDS[unit])
    found = re.fullmatch(rf"\s*([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf]?)(?:{words})?\s*",
                         str(text).lower())
    if not found:
        raise SikraError(f"{option} '{text}' is not {what} such as {EXAMPLES[key]} "
                         f"(a number, its prefix and, if wanted, the unit {unit})")
    # 100n is 1.0000000000000001e-07 as a product, so the figure keeps 12 digits
    value = float(f"{float(found.group(1)) * SUFFIX[found.group(2)]:.12g}")
    try:
        return checked(key, value)
    except SikraError as exc:
        raise SikraError(f"{option} '{text}': {exc}") from None


@dataclass(frozen=True)
class Settings:
    iref: float = IREF
    resistance: float = RESISTANCE
    capacitance: float = CAPACITANCE

    def __post_init__(self):
        for key in PARAMETERS:
            object.__setattr__(self, key, checked(key, getattr(self, key)))

    @classmethod
    def given(cls, iref=None, load=None, base=None):
        """Settings from a reference and a load each given as text, numbers or None (base's, else the
        specification's)."""
        base = base or cls()
        if iref is None:
            iref = base.iref
        elif isinstance(iref, str):
            iref = quantity(iref, "iref", "--iref")
        if load is None:
            resistance, capacitance = base.resistance, base.capacitance
        elif isinstance(load, str):
            resistance, capacitance = parse_load(load)
        else:
            resistance, capacitance = load_tuple(load)
        return cls(iref, resistance, capacitance)

    def is_specification(self):
        return self == Settings()

    def parameters(self):
        """Deck parameter -> value in SPICE notation."""
        return {PARAMETERS[key]: spice_text(getattr(self, key)) for key in PARAMETERS}

    def text(self):
        return (f"IREF {unit_text(self.iref, 'A')}, electrode {unit_text(self.resistance, 'Ohm')} "
                f"in series with {unit_text(self.capacitance, 'F')}")

    def toml(self, name):
        return "\n".join([
            f"# bench settings of {name}, written by sikra block with its views; sikra sim runs the benches",
            "# with them, and signoff run with the specification's",
            f"iref = {self.iref!r}",
            'load = "rc"',
            f"resistance = {self.resistance!r}",
            f"capacitance = {self.capacitance!r}",
            "",
        ])


def parse_load(text):
    """rc:R,C, the electrode as a resistor in series with a capacitor to VMID."""
    kind, _, values = str(text).partition(":")
    if kind.strip().lower() != "rc":
        raise SikraError(f"--load '{text}': the electrode model is rc:R,C, such as rc:30k,100n")
    parts = values.split(",")
    if len(parts) != 2:
        raise SikraError(f"--load '{text}' needs a resistance and a capacitance, such as rc:30k,100n")
    return quantity(parts[0], "resistance", "--load"), quantity(parts[1], "capacitance", "--load")


def load_tuple(load):
    """("rc", R, C) as the Python call gives it."""
    if not isinstance(load, (tuple, list)) or len(load) != 3 or load[0] != "rc":
        raise SikraError(f"the load must be ('rc', resistance, capacitance), not {load!r}")
    return checked("resistance", load[1]), checked("capacitance", load[2])


def settings_path(name, out="build"):
    return Path(out) / "netlist" / f"{name}.bench.toml"


def read_settings(path):
    """The settings that sikra block wrote beside a block's netlist."""
    path = Path(path)
    if not path.is_file():
        raise SikraError(f"no bench settings at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as exc:
        raise SikraError(f"cannot read {path}: {exc}") from None
    except tomllib.TOMLDecodeError as exc:
        raise SikraError(f"{path} is not valid TOML: {exc}") from None
    absent = [key for key in ("iref", "load", "resistance", "capacitance") if key not in data]
    if absent:
        raise SikraError(f"{path} has no {', '.join(absent)}")
    unknown = sorted(set(data) - {"iref", "load", "resistance", "capacitance"})
    if unknown:
        raise SikraError(f"{path} holds unknown keys {', '.join(unknown)}")
    try:
        return Settings(data["iref"], *load_tuple((data["load"], data["resistance"], data["capacitance"])))
    except SikraError as exc:
        raise SikraError(f"{path}: {exc}") from None
