"""pad_zap's figures against ngspice's own measures, on the schematics at tt.

Two zaps of the bench, built as benches/pad_zap.py builds them but from the
hand-written schematics. In the positive padp-to-iovdd zap, the largest HBT
current per emitter from the bench's ammeters is compared with the input
HBT's own terminal currents (VBIC's ic and ib, divided by its two
emitters by hand). In the positive padp-to-iovss zap, the termination's
decoupling gate margin from bovra.zap is compared with 6.0 V less a max
measure of v(vcm) over the same run. The flattened Dp of one strip is
compared with the kit's diodevdd_mod at the 2 kV diode's area and
perimeter times the strip's m, at 0.8 V.
"""

import re
import sys
from pathlib import Path

import pytest

from bovra import spice, zap

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pad_zap  # noqa: E402

CELLS = [cell for cell, _ in pad_zap.CELLS]


@pytest.fixture(scope="module")
def circuit():
    text = "\n".join((ROOT / "schematic" / f"{cell}.spice").read_text() for cell in CELLS)
    return pad_zap.slice_circuit(text)


def run(circuit, folder, one, control, saved=()):
    flat, extra, _ = circuit
    header = folder / "header.spice"
    header.write_text(spice.header("tt"))
    deck = zap.deck(flat, [header, pad_zap.BONDPAD], one, extra, ["vcm"])
    deck = deck.replace("option noinit", "\n".join(["option noinit", *saved]))
    deck = deck.replace(".endc", "\n".join(control) + "\n.endc")
    log = spice.ngspice(deck, folder, one[0])
    work = spice.run_folder(folder, one[0])
    voltages = zap.read_table((work / f"{one[0]}.v.txt").read_text())
    currents = zap.read_table((work / f"{one[0]}.i.txt").read_text())
    return zap.margins(flat, voltages, currents, 25.0), spice.figures(log)


def test_hbt_current_against_the_device(circuit, tmp_path):
    one = ("padp_iovdd_pos", "padp", "iovdd", 1)
    probe = "@q.xbuf_q1.qnpn13g2"
    assert "Xbuf_Q1" in [name for name, *_ in circuit[0].hbt]
    control = [
        f"let ic_own = abs({probe}[ic]) / 2",
        f"let ib_own = abs({probe}[ib]) / 2",
        "let own = max(vecmax(ic_own), vecmax(ib_own)) * 1e3",
        'echo "own_ma = $&own"',
    ]
    rows, figures = run(circuit, tmp_path, one, control, [f"save all {probe}[ic] {probe}[ib]"])
    ours = max(row[3] for row in rows if row[0] == "Xbuf_Q1" and row[1] == "current per emitter") * 1e3
    assert ours > 0.1
    assert ours == pytest.approx(figures["own_ma"], rel=0.03)


def test_gate_margin_against_a_max_measure(circuit, tmp_path):
    one = ("padp_iovss_pos", "padp", "iovss", 1)
    rows, figures = run(circuit, tmp_path, one, ["meas tran vcm_peak max v(vcm)"])
    gates = [row for row in rows if row[0] == "Xterm_C1" and row[1] == "vgs"]
    assert len(gates) == 1
    assert figures["vcm_peak"] > 1.0
    assert gates[0][4] == pytest.approx(6.0 - figures["vcm_peak"], abs=0.02)


def test_every_cell_of_the_bench_is_zapped(circuit):
    flat = circuit[0]
    prefixes = {re.match(r"\w(\w+?)_", name).group(1) for name, *_ in flat.mos + flat.hbt}
    assert {"term", "bus", "hv", "bias", "buf"} <= prefixes


def test_substituted_diode_against_the_kit_model(tmp_path):
    # second simulation of the scaling: the flattened Dp of a 28.6 um strip
    # against the kit's diodevdd_mod at 35 um2 and 58.08 um times its m
    flat = zap.Flat()
    flat.add((ROOT / "tests" / "cases" / "zap" / "cell.spice").read_text(), "cell", "c")
    m = 2 * (28.6 + 0.64) / 58.08
    deck = "\n".join([
        "* substituted diode",
        spice.header("tt"),
        *[line for line in flat.lines if line.startswith("Xc_1 ")],
        "vpad pad 0 0.8",
        "vesd esd 0 0",
        "viovss iovss 0 0",
        f"dkit kpad kesd diodevdd_mod area={35 * m:.6g} pj={58.08 * m:.6g}",
        "vkpad kpad 0 0.8",
        "vkesd kesd 0 0",
        ".control",
        "op",
        "let ours = -i(vpad) * 1e6",
        "let kit = -i(vkpad) * 1e6",
        'echo "ours_ua = $&ours"',
        'echo "kit_ua = $&kit"',
        ".endc",
        ".end",
    ]) + "\n"
    figures = spice.run(deck, tmp_path, "diode")
    assert figures["kit_ua"] > 1.0
    assert figures["ours_ua"] == pytest.approx(figures["kit_ua"], rel=1e-3)
