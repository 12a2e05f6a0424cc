import re

import pytest

import sikra
from sikra import SikraError
from sikra.settings import Settings, parse_load, quantity, read_settings, spice_text, unit_text


@pytest.mark.parametrize("text, key, value", [
    ("3.673u", "iref", 3.673e-6),
    ("3.673uA", "iref", 3.673e-6),
    ("3.673 uA", "iref", None),
    ("0.1u", "iref", 0.1e-6),
    ("100u", "iref", 100e-6),
    ("1e-5", "iref", 1e-5),
    ("30k", "resistance", 30e3),
    ("30kOhm", "resistance", 30e3),
    ("100", "resistance", 100.0),
    ("10meg", "resistance", 10e6),
    ("100n", "capacitance", 100e-9),
    ("100nF", "capacitance", 100e-9),
    ("1n", "capacitance", 1e-9),
    ("10u", "capacitance", 10e-6),
])
def test_quantity_reads_spice_numbers_with_their_unit(text, key, value):
    if value is None:
        with pytest.raises(SikraError, match="is not the reference current"):
            quantity(text, key, "--iref")
    else:
        assert quantity(text, key, "--x") == value


@pytest.mark.parametrize("text, key, message", [
    ("0.0999u", "iref", "the reference current of 99.9 nA is outside 100 nA to 100 uA"),
    ("100.1u", "iref", "the reference current of 100.1 uA is outside 100 nA to 100 uA"),
    ("3.673", "iref", "the reference current of 3.673 A is outside"),
    ("99.9", "resistance", "the electrode resistance of 99.9 Ohm is outside 100 Ohm to 10 MOhm"),
    ("10.01meg", "resistance", "the electrode resistance of 10.01 MOhm is outside"),
    ("0.999n", "capacitance", "the electrode capacitance of 999 pF is outside 1 nF to 10 uF"),
    ("10.01u", "capacitance", "the electrode capacitance of 10.01 uF is outside"),
    ("100", "capacitance", "the electrode capacitance of 100 F is outside"),
    ("1f", "capacitance", "the electrode capacitance of 1e-15 F is outside"),
    ("0", "iref", "the reference current of 0 A is outside"),
    ("-3u", "iref", "the reference current of -3 uA is negative"),
    ("-30k", "resistance", "the electrode resistance of -30 kOhm is negative"),
    ("-1n", "capacitance", "the electrode capacitance of -1 nF is negative"),
    ("3q", "iref", "'3q' is not the reference current such as 3.673u"),
    ("", "iref", "'' is not the reference current"),
    ("30k30", "resistance", "'30k30' is not the electrode resistance"),
    ("100nA", "capacitance", "'100nA' is not the electrode capacitance"),
])
def test_quantity_refuses(text, key, message):
    with pytest.raises(SikraError, match=re.escape(message)):
        quantity(text, key, "--x")


@pytest.mark.parametrize("text, message", [
    ("rc:30k", "needs a resistance and a capacitance"),
    ("rc:30k,100n,1", "needs a resistance and a capacitance"),
    ("lc:30k,100n", "the electrode model is rc:R,C"),
    ("rc:30,100n", "the electrode resistance of 30 Ohm is outside"),
    ("rc:30k,100", "the electrode capacitance of 100 F is outside"),
])
def test_parse_load_refuses(text, message):
    with pytest.raises(SikraError, match=re.escape(message)):
        parse_load(text)


@pytest.mark.parametrize("load, message", [
    (("rc", -30e3, 1e-7), "the electrode resistance of -30 kOhm is negative"),
    (("rc", 30e3, -1e-7), "the electrode capacitance of -100 nF is negative"),
    (("rc", 30, 1e-7), "the electrode resistance of 30 Ohm is outside"),
    (("rc", 30e3, 1e-3), "the electrode capacitance of 1 mF is outside"),
    (("rc", "30k", 1e-7), "the electrode resistance must be a number, not '30k'"),
    (("rc", float("nan"), 1e-7), "must be a finite number"),
    (("rlc", 30e3, 1e-7), "the load must be ('rc', resistance, capacitance)"),
    (("rc", 30e3), "the load must be"),
])
def test_python_call_is_checked_as_the_command_line(load, message):
    with pytest.raises(SikraError, match=re.escape(message)):
        sikra.block("stimchan", load=load)


@pytest.mark.parametrize("iref, message", [
    (-3.673e-6, "the reference current of -3.673 uA is negative"),
    (3.673, "the reference current of 3.673 A is outside"),
    (True, "must be a number"),
])
def test_python_call_checks_the_reference(iref, message):
    with pytest.raises(SikraError, match=re.escape(message)):
        sikra.block("stimchan", iref=iref)


def test_specification_settings():
    assert Settings.given("3.673u", "rc:30k,100n").is_specification()
    assert not Settings.given("3.674u").is_specification()
    assert Settings().parameters() == {"iref": "3.673u", "rel": "30k", "cel": "100n"}
    assert Settings().text() == "IREF 3.673 uA, electrode 30 kOhm in series with 100 nF"


@pytest.mark.parametrize("value, text, shown", [
    (3.673e-6, "3.673u", "3.673 uA"), (30e3, "30k", "30 kA"), (1e7, "10meg", "10 MA"), (0.5, "500m", "500 mA"),
    (1e-15, "1e-15", "1e-15 A"), (0.0, "0", "0 A"),
])
def test_spice_and_unit_text(value, text, shown):
    assert (spice_text(value), unit_text(value, "A")) == (text, shown)


def test_settings_file_round_trip(tmp_path):
    path = tmp_path / "stimchan.bench.toml"
    settings = Settings.given("2u", "rc:10k,47n")
    path.write_text(settings.toml("stimchan"))
    assert read_settings(path) == settings


@pytest.mark.parametrize("text, message", [
    (None, "no bench settings at"),
    ("iref = 2e-6\n", "has no load, resistance, capacitance"),
    ("iref = [\n", "is not valid TOML"),
    ('iref = 2e-6\nload = "rc"\nresistance = 1e4\ncapacitance = 1e-7\nseed = 3\n', "holds unknown keys seed"),
    ('iref = 2e-6\nload = "lc"\nresistance = 1e4\ncapacitance = 1e-7\n', "the load must be ('rc'"),
    ('iref = 2e-6\nload = "rc"\nresistance = -1e4\ncapacitance = 1e-7\n', "resistance of -10 kOhm is negative"),
    ('iref = "2u"\nload = "rc"\nresistance = 1e4\ncapacitance = 1e-7\n', "the reference current must be a number"),
])
def test_read_settings_refuses(tmp_path, text, message):
    path = tmp_path / "stimchan.bench.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SikraError, match=re.escape(message)):
        read_settings(path)
