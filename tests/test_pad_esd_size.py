"""The pad diode perimeter read from an extracted netlist."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pad_esd_size  # noqa: E402

from bovra.netlist import NetlistError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pad_esd_size"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "pad_esd_size.py"


@pytest.mark.parametrize("case", ["good.spice", "reversed.spice"])
def test_smallest_of_unequal_perimeters_in_both_orders(case):
    # pad diodes 2 (28.6 + 0.64), 2 (28.5 + 0.64), 2 (30 + 0.64), 2 (29 + 0.64);
    # D1 (2 (10 + 1) = 22) is off the pads and not counted
    assert pad_esd_size.smallest((CASES / case).read_text()) == pytest.approx(58.28)


@pytest.mark.parametrize("case, message", [
    ("no_diode.spice", "no dantenna or dpantenna"),
    ("garbled.spice", "unreadable number"),
    ("no_width.spice", "no w or l"),
    ("primitive.spice", "primitive diode"),
    ("other_cell.spice", "no .subckt bovra_pad_pair"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        pad_esd_size.smallest((CASES / case).read_text())


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no extracted netlist" in result.stderr
    assert "perimeter_um" not in result.stdout


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "garbled.spice").read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert "perimeter_um" not in result.stdout


def test_prints_the_figure(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "good.spice").read_text())
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "perimeter_um = 58.28"


def test_unset_folder_fails(tmp_path):
    # the current folder holds a good netlist, so only the variable can stop it
    (tmp_path / "cells.spice").write_text((CASES / "good.spice").read_text())
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR names no folder" in result.stderr
    assert "perimeter_um" not in result.stdout
