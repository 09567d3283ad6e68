"""The project's bond-pad model against a parallel-plate hand calculation,
and the reading of klayout-pex's output."""

import re
from pathlib import Path

import pytest

from bovra import bondpad

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bondpad"

EPS0 = 8.854e-3          # fF/um
EPS_R = 4.1              # the stack's oxide
SIDE = 70.0              # um, the pad's square side
HEIGHT = 11.23           # um, TopMetal2's underside over the substrate
THICKNESS = 3.0          # um, TopMetal2


def model_ff():
    text = (ROOT / "models" / "bovra_bondpad.lib").read_text()
    match = re.search(r"^Cpad\s+pad\s+sub\s+([0-9.]+)f\s*$", text, re.M)
    assert match, "models/bovra_bondpad.lib holds no Cpad line"
    return float(match.group(1))


def test_model_against_plate_and_edges():
    # The plate alone, eps A / h, is a lower bound; its four edges add a
    # fringe of eps 1.40 (t/h)^0.222 per um of edge (the per-edge half of
    # Yuan and Trick's fit, "A simple formula for the estimation of the
    # capacitance of two-dimensional interconnects in VLSI circuits").
    eps = EPS0 * EPS_R
    plate = eps * SIDE * SIDE / HEIGHT
    edges = eps * 1.40 * (THICKNESS / HEIGHT) ** 0.222 * 4 * SIDE
    model = model_ff()
    assert plate == pytest.approx(15.84, abs=0.01)
    assert model > plate
    assert model == pytest.approx(plate + edges, rel=0.10)


def test_reads_one_capacitor():
    assert bondpad.capacitance((CASES / "good.csv").read_text()) == pytest.approx(24.571)


@pytest.mark.parametrize("case, message", [
    ("two_rows.csv", "one capacitor"),
    ("garbled.csv", "unreadable"),
    ("no_header.csv", "no header"),
    ("wrong_nets.csv", "unexpected"),
    ("zero.csv", "not positive"),
])
def test_bad_extraction_fails(case, message):
    with pytest.raises(bondpad.BondpadError, match=message):
        bondpad.capacitance((CASES / case).read_text())


def test_empty_extraction_fails():
    with pytest.raises(bondpad.BondpadError, match="no header"):
        bondpad.capacitance("")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(bondpad.BondpadError, match="found 0"):
        bondpad.csv_path(tmp_path)
