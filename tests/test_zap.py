"""The zap substitution and the ESD margins: limits, the worst device, and bad input."""

import math
from pathlib import Path

import pytest

from bovra import spice, zap

CASES = Path(__file__).parent / "cases" / "zap"


def flat_of(case="cell.spice"):
    flat = zap.Flat()
    flat.add((CASES / case).read_text(), "cell", "c")
    return flat


def line_of(flat, name):
    found = [line for line in flat.lines if line.split()[0] == name]
    assert len(found) == 1, flat.lines
    return found[0].split()


# SUBSTITUTION

def test_perimeter_sets_m():
    assert zap.perimeter_m({"w": "28.6u", "l": "0.64u"}, "d") == pytest.approx(58.48 / 58.08)
    # the kit writes a unit after the scale
    assert zap.perimeter_m({"w": "27.78um", "l": "1.26um"}, "d") == pytest.approx(1.0)


@pytest.mark.parametrize("params", [{"w": "28.6u"}, {"w": "0", "l": "0.64u"}, {"w": "wide", "l": "0.64u"}])
def test_unreadable_strip_fails(params):
    with pytest.raises(zap.ZapError):
        zap.perimeter_m(params, "d")


def test_dantenna_becomes_the_vss_diode():
    words = line_of(flat_of(), "Xc_0")
    # VDD PAD VSS: anode (substrate) on VDD and VSS, so the well diode is shorted
    assert words[1:5] == ["iovss", "pad", "iovss", "diodevss_2kv"]
    assert float(words[5].split("=")[1]) == pytest.approx(58.48 / 58.08, rel=1e-5)


def test_dpantenna_becomes_the_vdd_diode():
    words = line_of(flat_of(), "Xc_1")
    # cathode (the well) on VDD, anode on PAD, the substrate on VSS
    assert words[1:5] == ["esd", "pad", "iovss", "diodevdd_2kv"]


def test_hbt_gets_ammeters_and_no_self_heating():
    flat = flat_of()
    words = line_of(flat, "Xc_3")
    assert words[1:4] == ["vz0c_n", "vz0b_n", "vz0e_n"] and words[4] == "iovss"
    assert "selft=0" in words and "selft=1" not in words
    assert line_of(flat, "vz0e")[1:3] == ["c_tail", "vz0e_n"]
    name, emitters, terminals, ammeters = flat.hbt[0]
    assert emitters == 2 and terminals == {"c": "c_out", "b": "inp", "e": "c_tail"}


def test_rppd_gets_an_ammeter_and_its_limit():
    flat = flat_of()
    name, ohm, limit, ammeter = flat.rppd[0]
    assert ohm == pytest.approx(260 * 5.4 / 10.006 + 7.0)
    assert limit == pytest.approx(12e-3)
    assert line_of(flat, "Xc_2")[1] == f"{ammeter}_n"


def test_wiring_is_renamed_and_ports_joined():
    flat = flat_of()
    assert line_of(flat, "Rc_0")[1:3] == ["c_inp__1", "inp"]
    assert line_of(flat, "Cc_0")[1:3] == ["pad", "iovss"]
    assert flat.nets == {"iovdd", "iovss", "esd", "pad", "inp"}


def test_nets_can_be_renamed():
    flat = zap.Flat()
    flat.add((CASES / "cell.spice").read_text(), "cell", "c", {"pad": "padp"})
    assert line_of(flat, "Xc_0")[2] == "padp" and "pad" not in flat.nets


def test_kit_hierarchy_and_global_substrate():
    flat = zap.Flat(library=(CASES / "kit.spice").read_text())
    flat.add(flat.library, "pad_cell", "k", {"pad": "padp"})
    assert line_of(flat, "Xk_dn_strip[0]")[1:5] == ["iovss", "padp", "iovss", "diodevss_2kv"]
    assert line_of(flat, "Xk_R")[3] == "iovss"
    assert flat.mos[0][2]["g"] == "core"


@pytest.mark.parametrize("case", ["garbled.spice", "unknown.spice", "bad_size.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises(zap.ZapError):
        flat_of(case)


def test_missing_cell_fails():
    with pytest.raises(Exception):
        zap.Flat().add((CASES / "cell.spice").read_text(), "other", "c")


# THE DECK

def test_deck_grounds_one_net_and_floats_the_rest():
    flat = flat_of()
    text = zap.deck(flat, ["models.lib"], ("z", "pad", "iovss", -1))
    assert "vground iovss 0 0" in text
    assert "rfloat_pad pad 0 1e+09" in text and "rfloat_iovss" not in text
    assert "rhbm zapsrc pad" in text and "v = -1 *" in text
    assert "stop when v(zapmon) > 1" in text
    assert "/ 2" in text and f"/ {zap.HBT_EMITTER_A}" in text


def test_deck_without_the_net_fails():
    with pytest.raises(zap.ZapError):
        zap.deck(flat_of(), [], ("z", "padp", "iovss", 1))


# THE MARGINS

def waves(flat, **nodes):
    """Two time points; every node at 0 V unless given."""
    table = {"time": [0.0, 1e-9]}
    for node in flat.voltage_nodes():
        table[f"v({node})"] = [0.0, nodes.get(node, 0.0)]
    return table


def currents(flat, hbt=0.0, rppd=0.0):
    table = {"time": [0.0, 1e-9]}
    for ammeter in flat.ammeters():
        peak = hbt if ammeter.startswith("vz") else rppd
        table[f"i({ammeter})"] = [0.0, peak]
    return table


def margin_of(rows, device, what):
    found = [row for row in rows if row[0] == device and row[1] == what]
    assert len(found) == 1
    return found[0][4]


@pytest.mark.parametrize("volts, device, limit", [(6.0, "Xc_4", 6.0), (3.0, "Xc_5", 3.0)])
def test_gate_limit_edges(volts, device, limit):
    flat = flat_of()
    for step, sign in ((0.01, -1), (-0.01, 1)):
        rows = zap.margins(flat, waves(flat, inp=volts + step), currents(flat), 25)
        margin = margin_of(rows, device, "vgs")
        assert margin == pytest.approx(-step) and math.copysign(1, margin) == sign


def test_reverse_vbe_is_judged_and_forward_is_not():
    flat = flat_of()
    rows = zap.margins(flat, waves(flat, c_tail=1.61), currents(flat), 25)
    assert margin_of(rows, "Xc_3", "vbe reverse") == pytest.approx(-0.01)
    rows = zap.margins(flat, waves(flat, c_tail=1.59), currents(flat), 25)
    assert margin_of(rows, "Xc_3", "vbe reverse") == pytest.approx(0.01)
    # 2 V forward at the second point counts as no reverse bias at all
    rows = zap.margins(flat, waves(flat, inp=2.0, c_out=0.0, c_tail=0.0), currents(flat), 25)
    assert margin_of(rows, "Xc_3", "vbe reverse") == pytest.approx(1.6)


def test_reverse_vbc_edge():
    flat = flat_of()
    rows = zap.margins(flat, waves(flat, c_out=5.11), currents(flat), 25)
    assert margin_of(rows, "Xc_3", "vbc reverse") == pytest.approx(-0.01)


def test_hbt_current_per_emitter_edges():
    flat = flat_of()
    # two emitters: the limit is 7.0 mA at the terminal
    for peak, sign in ((7.01e-3, -1), (6.99e-3, 1)):
        rows = zap.margins(flat, waves(flat), currents(flat, hbt=peak), 25)
        margin = margin_of(rows, "Xc_3", "current per emitter")
        thermal = zap.BOLTZMANN_Q * 298.15
        assert margin == pytest.approx(thermal * math.log(7e-3 / peak))
        assert math.copysign(1, margin) == sign
    assert zap.hbt_peak(rows) == pytest.approx(6.99e-3 / 2)


def test_rppd_current_edges():
    flat = flat_of()
    ohm = flat.rppd[0][1]
    for peak, sign in ((12.1e-3, -1), (11.9e-3, 1)):
        rows = zap.margins(flat, waves(flat), currents(flat, rppd=-peak), 25)
        margin = margin_of(rows, "Xc_2", "current")
        assert margin == pytest.approx(ohm * (12e-3 - peak)) and math.copysign(1, margin) == sign


def test_worst_and_peak_in_both_orders():
    low = ("a", "vgs", 6.0, 7.0, -1.0)
    high = ("b", "vgs", 6.0, 5.0, 1.0)
    assert zap.worst([low, high]) == low and zap.worst([high, low]) == low
    small = ("a", "current per emitter", 3.5e-3, 1e-3, 0.03)
    large = ("b", "current per emitter", 3.5e-3, 2e-3, 0.01)
    assert zap.hbt_peak([small, large]) == 2e-3 and zap.hbt_peak([large, small]) == 2e-3
    assert zap.hbt_peak([low]) is None
    kinds = zap.worst_by_kind([high, low, small])
    assert kinds["gate oxide"] == low and kinds["HBT current"] == small


def test_missing_waveform_fails():
    flat = flat_of()
    table = waves(flat)
    del table["v(inp)"]
    with pytest.raises(zap.ZapError):
        zap.margins(flat, table, currents(flat), 25)


def test_branch_names_are_read():
    table = zap.read_table("time vr0#branch\n0 0\n1e-9 0.002\n")
    assert zap.column(table, "i(vr0)", "d") == [0.0, 0.002]


@pytest.mark.parametrize("case", ["garbled_waves.txt", "no_header.txt", "short_row.txt"])
def test_garbled_waveform_fails(case):
    with pytest.raises(zap.ZapError):
        zap.read_table((CASES / case).read_text())


def test_empty_waveform_fails():
    with pytest.raises(zap.ZapError):
        zap.read_table("")
    with pytest.raises(zap.ZapError):
        zap.read_table("time v(a)\n")


# THE BENCH'S INPUTS

def bench():
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import pad_zap
    return pad_zap


def signoff_env(monkeypatch, folder, netlist=None):
    (folder / "header.spice").write_text("* header\n")
    if netlist:
        (folder / "cells.spice").write_text(netlist)
    for key, value in (("DIR", folder), ("HEADER", folder / "header.spice"), ("NETLIST", folder / "cells.spice"),
                       ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


def test_bench_without_its_folder_fails(monkeypatch, tmp_path):
    # every cell present, so only the missing folder can stop it
    root = Path(__file__).resolve().parents[1]
    cells = "\n".join((root / "schematic" / f"{cell}.spice").read_text() for cell, _ in bench().CELLS)
    signoff_env(monkeypatch, tmp_path, cells)
    (tmp_path / "header.spice").write_text(spice.header("tt"))
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.chdir(tmp_path)
    assert bench().main([]) == 1
    assert not list(tmp_path.glob("padp_*"))


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path)
    assert bench().main([]) == 1


def test_bench_without_every_cell_fails(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, (CASES / "cell.spice").read_text())
    assert bench().main([]) == 1


def test_bench_with_a_garbled_temperature_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert bench().main([]) == 1


# DECK BENCHES

def deck_devices(model="sg13_hv_nmos"):
    return [("xdut.X1", model, ["d", "g", "0", "0"], ["w=1u", "l=0.45u"]),
            ("xdut.X2", "dantenna", ["0", "d"], ["w=1u", "l=1u"])]


@pytest.mark.parametrize("model, limit", [("sg13_hv_nmos", 6.0), ("sg13_lv_pmos", 3.0)])
def test_deck_gate_limit_edges(model, limit):
    for step in (0.01, -0.01):
        rows = zap.deck_margins(deck_devices(model), {"d": [0.0, 0.0], "g": [0.0, limit + step]})
        assert zap.worst(rows)[4] == pytest.approx(-step)


def test_deck_without_a_judged_device_fails():
    with pytest.raises(zap.ZapError, match="no device with an ESD limit"):
        zap.deck_margins(deck_devices()[1:], {"d": [0.0]})


def test_deck_with_an_unknown_model_fails():
    with pytest.raises(zap.ZapError, match="no ESD limit is known"):
        zap.deck_margins(deck_devices("jfetmodel"), {"d": [0.0], "g": [0.0]})


def test_deck_with_a_missing_node_fails():
    with pytest.raises(zap.ZapError, match="node g has no waveform"):
        zap.deck_margins(deck_devices(), {"d": [0.0]})
