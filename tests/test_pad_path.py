"""pad_path's method on a netlist whose answer is worked by hand, and its failures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pad_path  # noqa: E402

from bovra.netlist import NetlistError, subckt  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pad_path"


def body(text=None):
    text = text if text is not None else (CASES / "ladder.spice").read_text()
    return subckt(text, pad_path.ARRAY)[1]


def measure(lines, pad, folder):
    resistors, node = pad_path.path_deck(lines, pad, "x1_trig")
    return pad_path.run_deck(pad_path.deck(resistors, node, pad), folder, f"case_{pad}")


def test_hand_worked_ladder(tmp_path):
    # padp: (0.3 || 1.2) through Dp, then 0.2, then the two fingers' 1.0 in parallel
    assert measure(body(), "padp", tmp_path) == pytest.approx(0.24 + 0.2 + 0.5, rel=1e-3)
    # padn: its own Dp, 0.4, then the fingers
    assert measure(body(), "padn", tmp_path) == pytest.approx(0.4 + 0.5, rel=1e-3)


def edited(drop=(), add=()):
    lines = [line for line in (CASES / "ladder.spice").read_text().splitlines()
             if not any(line.startswith(word + " ") for word in drop)]
    at = lines.index(".ends bovra_slice")
    return "\n".join(lines[:at] + list(add) + lines[at:]) + "\n"


@pytest.mark.parametrize("drop, add, message", [
    (("X4",), (), "found 1 pad-to-esd dpantenna"),
    (("X2", "X3"), (), "no sg13_hv_nmos"),
    (("R1", "R3"), (), "no resistor reaches the port padp"),
    (("R2", "R4"), (), "does not reach the clamp"),
    ((), ("R9 padp",), "cannot read the resistor"),
    ((), ("R9 padp padp__n9 0.x1",), "unreadable number"),
    ((), ("L1 padp padp__n9 1n",), "unexpected netlist line"),
    ((), ("X9 esd__f1 x1_trig__g1 esd__f2 iovss sg13_hv_nmos w=1u l=0.45u",), "2 terminals on esd"),
])
def test_bad_netlist_fails(drop, add, message):
    with pytest.raises((pad_path.BenchError, NetlistError), match=message):
        pad_path.path_deck(body(edited(drop, add)), "padp", "x1_trig")


def test_missing_netlist_fails(tmp_path):
    schematic = tmp_path / "slice.spice"
    schematic.write_text("x1 a b bovra_clamp_bus\n")
    with pytest.raises(pad_path.BenchError, match="no such file"):
        pad_path.measure(tmp_path, tmp_path / "none.spice", schematic)


def test_netlist_without_the_array_fails(tmp_path):
    schematic = tmp_path / "slice.spice"
    schematic.write_text("x1 a b bovra_clamp_bus\n")
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1\n.ends other\n")
    with pytest.raises(NetlistError, match="no .subckt bovra_slice"):
        pad_path.measure(tmp_path, netlist, schematic)


def test_clamp_instance():
    text = "x1 a b bovra_clamp_bus\nx2 a b c bovra_pad_pair\n"
    assert pad_path.clamp_instance(text) == "x1"
    with pytest.raises(pad_path.BenchError, match="holds 2"):
        pad_path.clamp_instance(text + "x3 a b bovra_clamp_bus\n")
    with pytest.raises(pad_path.BenchError, match="holds 0"):
        pad_path.clamp_instance("x2 a b c bovra_pad_pair\n")


@pytest.mark.parametrize("unset, message", [
    ("SIGNOFF_DIR", "SIGNOFF_DIR names no folder"),
    ("SIGNOFF_NETLIST", "SIGNOFF_NETLIST is not set"),
])
def test_unset_variable_fails(tmp_path, monkeypatch, capsys, unset, message):
    # run from a folder that holds a netlist, so only the variable can stop it
    (tmp_path / "bovra_slice.spice").write_text((CASES / "ladder.spice").read_text())
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "bovra_slice.spice"))
    monkeypatch.delenv(unset)
    assert pad_path.main([]) == 1
    assert message in capsys.readouterr().err
