import re
from collections import Counter

import pytest

import sikra
from sikra import SikraError
from sikra.blocks.stimchan import StimChan
from sikra.cli import main
from sikra.measure import dac_figures, dnl, full_scale, read_printed
from sikra.settings import Settings, read_settings


def subckts(text):
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+)(.*?)\n(.*?)^\.ends \1$", text, re.M | re.S):
        found[name] = (ports.split(), [line.split() for line in body.splitlines()
                                       if line.strip() and not line.startswith("*")])
    return found


@pytest.mark.parametrize("bits, ndac, pdac", [(3, "scct_ndac3_compact", "scct_pdac3_compact"),
                                              (4, "scct_ndac_compact", "scct_pdac_compact"),
                                              (5, "scct_ndac5_compact", "scct_pdac5_compact")])
def test_channel_netlist(bits, ndac, pdac):
    text = StimChan.from_args(bits).netlist()
    circuits = subckts(text)
    ports, cards = circuits["stimchan" if bits == 4 else f"stimchan{bits}"]
    assert ports == ["VDD", "VSS", "VLOW", "IREFN", "IREFP", *[f"CODE{k}" for k in range(bits)],
                     "CATH", "ANOD", "DISCH", "OUT", "VMID"]
    parts = Counter(card[-1] for card in cards)
    bank, row = ("shifterbank", "switchrow") if bits == 4 else (f"shifterbank{bits}", f"switchrow{bits}")
    assert parts == {"vlowgood": 1, bank: 1, row: 1, ndac: 1, pdac: 1}
    # every finger of the parts' shifters and switches, one card each
    shifter_fingers = 9 * (bits + 3)
    switch_fingers = 4 * bits + 2 + 4 + 3 + 10
    assert len(circuits[bank][1]) == shifter_fingers
    assert len(circuits[row][1]) == switch_fingers
    for tile, unit, rail, model in ((ndac, "scct_n_unit", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"),
                                    (pdac, "scct_p_unit", "VDD", "sky130_fd_pr__pfet_g5v0d10v5")):
        units = [card for card in circuits[tile][1] if card[-1] == unit]
        assert len(units) == 2 ** bits
        assert Counter(card[1] for card in units) == {"OUT": 2 ** bits - 1, "REF": 1}
        # two rows of three diffusions, the bias unit's and its point image's between the others
        dummies = [card for card in circuits[tile][1] if card[5:6] == [model]]
        assert len(dummies) == 12
        assert all(card[2:5] == [rail] * 3 and card[1] in ("OUT", "REF") for card in dummies)
        assert sum(1 for card in dummies if card[1] == "REF") == 2
        assert len(circuits[tile][1]) == len(units) + len(dummies)
    assert not any(re.search(r"(^|\s)m\s*=", line, re.I) for line in text.splitlines())
    assert sum(1 for line in text.splitlines() if line.startswith(".subckt scct_n_unit")) == 1


def test_python_and_command_line_agree(tmp_path):
    netlist, settings = sikra.block("stimchan", bits=4).build(tmp_path / "py", netlist_only=True)
    assert main(["block", "stimchan", "--bits", "4", "--netlist-only", "--out", str(tmp_path / "cli")]) == 0
    assert (tmp_path / "cli" / "netlist" / "stimchan.spice").read_text() == netlist.read_text()
    assert read_settings(settings) == Settings()


def test_bench_settings(tmp_path):
    assert main(["block", "stimchan", "--iref", "2u", "--load", "rc:10k,47n", "--netlist-only", "--out",
                 str(tmp_path)]) == 0
    settings = read_settings(tmp_path / "netlist" / "stimchan.bench.toml")
    assert settings.parameters() == {"iref": "2u", "rel": "10k", "cel": "47n"}


@pytest.mark.parametrize("args, message", [
    (["--bits", "1"], "from 3 to 5"),
    (["--bits", "x"], "whole number"),
    (["--bits", "7"], "from 3 to 5"),
    (["--iref", "-3u"], "--iref '-3u': the reference current of -3 uA is negative"),
    (["--iref", "3q"], "--iref '3q' is not the reference current such as 3.673u"),
    (["--iref", "3.673"], "--iref '3.673': the reference current of 3.673 A is outside 100 nA to 100 uA"),
    (["--load", "rc:30k,100"], "the electrode capacitance of 100 F is outside 1 nF to 10 uF"),
    (["--load", "rc:-30k,100n"], "the electrode resistance of -30 kOhm is negative"),
    (["--load", "rc:30k"], "resistance and a capacitance"),
    (["--load", "lc:1,2"], "rc:R,C"),
])
def test_bad_block_values(tmp_path, capsys, args, message):
    out = tmp_path / "out"
    assert main(["block", "stimchan", *args, "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_unknown_block():
    with pytest.raises(SikraError, match="unknown block"):
        sikra.block("nokit_block")


def snapshot(folder):
    return {path.relative_to(folder): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture(scope="module")
def built_3bit(magic_cache, tmp_path_factory):
    """A 4-bit netlist, then a whole 3-bit channel built into the same folder."""
    out = tmp_path_factory.mktemp("channel")
    assert main(["block", "stimchan", "--bits", "4", "--netlist-only", "--out", str(out)]) == 0
    four = snapshot(out)
    gds, netlist, settings = StimChan.from_args(3).build(out, magic_cache)
    return out, four, (gds, netlist, settings)


def test_3bit_channel_has_its_own_name(built_3bit):
    import klayout.db as db
    out, four, paths = built_3bit
    assert [path.relative_to(out).as_posix() for path in paths] == [
        "gds/stimchan3.gds", "netlist/stimchan3.spice", "netlist/stimchan3.bench.toml"]
    layout = db.Layout()
    layout.read(str(out / "gds" / "stimchan3.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["stimchan3"]
    assert "stimchan3" in subckts((out / "netlist" / "stimchan3.spice").read_text())
    assert read_settings(out / "netlist" / "stimchan3.bench.toml") == Settings()

    # the 4-bit views are left as they were
    assert not (out / "gds" / "stimchan.gds").exists()
    now = snapshot(out)
    assert {path: now[path] for path in four} == four


def test_4bit_channel_keeps_its_name(tmp_path):
    assert StimChan.from_args(4).name == "stimchan"
    assert [StimChan.from_args(bits).name for bits in (3, 5)] == ["stimchan3", "stimchan5"]
    assert main(["block", "stimchan", "--netlist-only", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in (tmp_path / "netlist").iterdir()) == ["stimchan.bench.toml",
                                                                              "stimchan.spice"]
    circuits = subckts((tmp_path / "netlist" / "stimchan.spice").read_text())
    assert "stimchan" in circuits and not any(name.startswith("stimchan") and name != "stimchan" for name in circuits)


BAD_BITS = [("2", "not 2"), ("6", "not 6"), ("7", "not 7"), ("-4", "not -4"), ("x", "not 'x'"),
            ("4.0", "not '4.0'"), ("", "not ''")]


@pytest.mark.parametrize("bits, named", BAD_BITS)
def test_bad_bits_leave_every_output(built_3bit, capsys, bits, named):
    out = built_3bit[0]
    before = snapshot(out)
    assert main(["block", "stimchan", "--bits", bits, "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert named in message and "from 3 to 5" in message
    assert snapshot(out) == before


@pytest.mark.parametrize("bits", [2, 6, "6", 4.5, None, True])
def test_python_call_refuses_bad_bits(bits):
    with pytest.raises(SikraError, match="from 3 to 5"):
        sikra.block("stimchan", bits=bits)
    with pytest.raises(SikraError, match="from 3 to 5"):
        StimChan(bits=bits)


def test_help_gives_the_range_that_draws(capsys):
    from sikra.blocks.stimchan import BITS
    with pytest.raises(SystemExit):
        main(["block", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert f"DAC bits, {BITS.start} to {BITS.stop - 1}" in text


def test_widest_channel_is_drawn(magic_cache, tmp_path):
    from sikra.blocks.stimchan import BITS
    chan = StimChan.from_args(BITS.stop - 1)
    layout = chan.layout(tmp_path, magic_cache)
    assert [cell.name for cell in layout.top_cells()] == [chan.name]


def test_failed_parts_leave_every_output(built_3bit, magic_cache, monkeypatch, capsys):
    # 6 bits let through: the tile builder refuses scct_ndac6_compact after the cells are built
    import sikra.blocks.stimchan as stimchan
    out = built_3bit[0]
    before = snapshot(out)
    monkeypatch.setattr(stimchan, "BITS", range(3, 7))
    assert main(["block", "stimchan", "--bits", "6", "--out", str(out), "--cache", str(magic_cache)]) == 2
    assert "scct_ndac6" in capsys.readouterr().err
    assert snapshot(out) == before


def test_failed_routing_leaves_every_output(built_3bit, magic_cache, monkeypatch, capsys):
    import sikra.block_layout as blocklayout

    def unrouted(name, ports, placed):
        return None, ["VDD"]

    out = built_3bit[0]
    before = snapshot(out)
    monkeypatch.setattr(blocklayout, "draw_block", unrouted)
    assert main(["block", "stimchan", "--bits", "3", "--out", str(out), "--cache", str(magic_cache)]) == 2
    assert "nets VDD could not be routed" in capsys.readouterr().err
    assert snapshot(out) == before


def currents_with_step(step_code, step):
    """Ideal 1 uA steps except one code whose step is given."""
    values = [0.0]
    for code in range(1, 16):
        values.append(values[-1] + (step if code == step_code else 1e-6))
    return values


def test_dnl_of_a_known_list():
    # a step of 2 LSB at code 8 against an endpoint LSB of 16/15 uA
    worst, code = dnl(currents_with_step(8, 2e-6))
    assert code == 8
    assert worst == pytest.approx(2 / (16 / 15) - 1)


def test_dnl_just_past_half_an_lsb():
    worst, _ = dnl(currents_with_step(5, 1.565e-6))
    assert 0.5 < worst < 0.52


def test_dnl_same_worst_in_either_order():
    low = currents_with_step(3, 1.3e-6)
    low[12:] = [value + 0.0 for value in low[12:]]
    early = list(low)
    late = [0.0]
    for code in range(1, 16):
        late.append(late[-1] + (1.3e-6 if code == 12 else 1e-6))
    assert dnl(early)[0] == pytest.approx(dnl(late)[0])
    assert (dnl(early)[1], dnl(late)[1]) == (3, 12)


def test_half_width_branch_gives_the_fault_figures():
    # every unit of the 8LSB branch at half width: that branch gives 4 LSB
    currents = [float(code & 7) + 4.0 * (code >> 3) for code in range(16)]
    assert full_scale(currents, 1.0) == pytest.approx(11 / 15)
    worst, code = dnl(currents)
    assert code == 8
    assert worst == pytest.approx(abs((4 - 7) / (11 / 15) - 1))


@pytest.mark.parametrize("bad", [[0.0, 1e-6, None] + [1e-6] * 13, [0.0, "x"] + [1e-6] * 14, [0.0, float("nan")] * 8])
def test_dnl_refuses_garbled_currents(bad):
    with pytest.raises(SikraError):
        dnl(bad)


def test_dnl_refuses_a_flat_dac():
    with pytest.raises(SikraError, match="endpoint LSB"):
        dnl([1e-6] * 16)


def printed(bits=4, drop=None, extra=""):
    lines = ["irefn = 1e-06", "irefp = 1e-06"]
    for polarity in ("cath", "anod"):
        for code in range(2 ** bits):
            name = f"{polarity}_{code:0{bits}b}"
            if name != drop:
                lines.append(f"{name} = {code * 1e-6:.6e}")
    return "\n".join(lines) + extra


def test_dac_figures_from_a_run_log():
    figures = dac_figures(read_printed(printed()), 4)
    assert figures["full_scale_cathodic"] == pytest.approx(1.0)
    assert figures["dnl_anodic_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["code1_cathodic_lsb"] == pytest.approx(1.0)


@pytest.mark.parametrize("irefn, irefp", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_dac_figures_take_each_polarity_against_its_own_reference(irefn, irefp):
    text = printed().replace("irefn = 1e-06", f"irefn = {irefn}").replace("irefp = 1e-06", f"irefp = {irefp}")
    figures = dac_figures(read_printed(text), 4)
    assert figures["full_scale_cathodic"] == pytest.approx(1e-6 / irefn)
    assert figures["full_scale_anodic"] == pytest.approx(1e-6 / irefp)
    assert figures["code1_anodic_lsb"] == pytest.approx(1e-6 / irefp)


@pytest.mark.parametrize("name", ["irefn", "irefp"])
def test_dac_figures_refuse_a_missing_reference(name):
    text = "\n".join(line for line in printed().splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(SikraError, match=name):
        dac_figures(read_printed(text), 4)


def test_dac_figures_refuse_a_missing_code():
    with pytest.raises(SikraError, match="anod_0111"):
        dac_figures(read_printed(printed(drop="anod_0111")), 4)


@pytest.mark.parametrize("extra, message", [("\ncath_0001 = 2e-6", "printed twice"), ("\nfoo = bar", "not a number")])
def test_run_log_refuses_garbled_lines(extra, message):
    with pytest.raises(SikraError, match=message):
        read_printed(printed(extra=extra))


def test_measure_command_fails_without_its_log(tmp_path, monkeypatch):
    from sikra.measure import main as measure
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure(["dac", "4"]) == 1
    (tmp_path / "run.log").write_text(printed())
    assert measure(["dac", "4"]) == 0


def test_block_writes_its_netlist_and_settings_together_or_not_at_all(tmp_path, capsys):
    assert main(["block", "stimchan", "--netlist-only", "--out", str(tmp_path)]) == 0
    netlist = tmp_path / "netlist" / "stimchan.spice"
    settings = tmp_path / "netlist" / "stimchan.bench.toml"
    before = netlist.read_bytes()
    settings.unlink()
    settings.mkdir()
    assert main(["block", "stimchan", "--bits", "4", "--netlist-only", "--iref", "2u", "--out", str(tmp_path)]) == 2
    assert "stimchan.bench.toml" in capsys.readouterr().err
    assert netlist.read_bytes() == before
    assert sorted(path.name for path in netlist.parent.iterdir()) == ["stimchan.bench.toml", "stimchan.spice"]
