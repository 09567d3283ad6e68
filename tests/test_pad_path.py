"""pad_path's method on a netlist whose answer is worked by hand, its
failures, and the copy of the array without its Dn strips."""

import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pad_path  # noqa: E402

from bovra.netlist import NetlistError, subckt  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pad_path"


def body(text=None):
    text = text if text is not None else (CASES / "ladder.spice").read_text()
    return subckt(text, pad_path.COPY)[1]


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
    at = lines.index(".ends bovra_pad_path")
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
    with pytest.raises(pad_path.BenchError, match="no such file"):
        pad_path.measure(tmp_path, tmp_path / "none.gds", tmp_path / "none.spice", extract=False)


def test_clamp_instance():
    text = "x1 a b bovra_clamp_bus\nx2 a b c bovra_pad_pair\n"
    assert pad_path.clamp_instance(text) == "x1"
    with pytest.raises(pad_path.BenchError, match="holds 2"):
        pad_path.clamp_instance(text + "x3 a b bovra_clamp_bus\n")
    with pytest.raises(pad_path.BenchError, match="holds 0"):
        pad_path.clamp_instance("x2 a b c bovra_pad_pair\n")


def strip_layout(path):
    """Two diode strips: one bare in the substrate (a dantenna), one in an NWell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bovra_slice_pad")
    for x in (0, 40000):
        box = db.Box(x, 0, x + 28600, 640)
        for spec in pad_path.REMOVED:
            top.shapes(layout.layer(*spec)).insert(box)
        top.shapes(layout.layer(8, 0)).insert(box.enlarged(50, 50))
    top.shapes(layout.layer(*pad_path.NWELL)).insert(db.Box(39000, -1000, 70000, 2000))
    layout.write(str(path))


def test_copy_leaves_out_the_bare_strip_alone(tmp_path):
    strip_layout(tmp_path / "array.gds")
    assert pad_path.copy_without_dn(tmp_path / "array.gds", tmp_path / "copy.gds", "copy") == 1
    layout = db.Layout()
    layout.read(str(tmp_path / "copy.gds"))
    top = layout.top_cell()
    assert top.name == "copy"
    for spec in pad_path.REMOVED:
        left = db.Region(top.shapes(layout.layer(*spec)))
        assert left.count() == 1 and left.bbox().left == 40000
    assert db.Region(top.shapes(layout.layer(8, 0))).count() == 2


def test_schematic_copy_counts_its_dantenna():
    text = "x1 a b bovra_clamp_bus\nXD1 iovss padp dantenna w=1u l=1u\n.subckt bovra_slice_pad a b\n"
    out, count = pad_path.schematic_without_dn(text, "copy")
    assert count == 1
    assert "dantenna" not in out and ".subckt copy a b" in out


# STAND-IN FOR THE REFUSED ROW
# signoff refuses pad_path_resistance (see signoff/pending): its rc
# extraction stops on a flattened dantenna, and a bench sees one cell's
# netlist. This runs the bench on the built slice array and holds each
# pad's figure to the row's limit.

ROOT = Path(__file__).resolve().parents[1]


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "bovra.limits.toml").read_text())["spec"]
    found = [r for r in rows if r["name"] == name]
    assert len(found) == 1 and "max" in found[0], f"no row {name} with a max in the specification"
    return found[0]["max"]


def over(figures, limit):
    """The figures that do not meet a max, in their order; NaN never meets it."""
    return [figure for figure in figures if not figure <= limit]


def test_over_limit():
    assert over([1.0], 1.0) == []
    assert over([1.0001], 1.0) == [1.0001]
    assert over([0.5, 1.2], 1.0) == [1.2]
    assert over([1.2, 0.5], 1.0) == [1.2]
    assert over([float("nan")], 1.0) != []


def test_stand_in_for_the_refused_row(tmp_path):
    gds = ROOT / "build" / "gds" / f"{pad_path.ARRAY}.gds"
    schematic = ROOT / "build" / "schematic" / f"{pad_path.ARRAY}.spice"
    figures = pad_path.measure(tmp_path, gds, schematic)
    assert set(figures) == set(pad_path.PADS)
    assert over(figures.values(), row_limit("pad_path_resistance")) == [], figures
