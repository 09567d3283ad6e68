"""soa_post's margins against a hand calculation and a second measure, on the schematics at tt."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from bovra import spice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "soa_post.py"

spec = importlib.util.spec_from_file_location("soa_post", SCRIPT)
soa_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(soa_post)


def run_bench(tmp_path, bench, cell, measures=()):
    """The bench deck at tt on the cell's schematic, laid out as signoff lays out a run."""
    work = tmp_path / "run"
    work.mkdir()
    shutil.copy(ROOT / "schematic" / f"{cell}.spice", work / "cells.spice")
    deck = spice.bench(bench, "tt", "cells.spice")
    deck = deck.replace(".endc", "\n".join(measures) + "\n.endc") if measures else deck
    return work, spice.figures(spice.ngspice(deck, tmp_path, "run"))


def test_operation_margin_of_a_device_across_the_rail(tmp_path):
    # the clamp device spans iovdd at 3.3 V, so its margin is 3.6 - 3.3 V
    work, _ = run_bench(tmp_path, "clamp_hv_leak", "bovra_clamp_hv")
    name, what, limit, peak, margin = soa_post.judge(work, "operation")
    assert limit == 3.6
    assert margin == pytest.approx(3.6 - 3.3, abs=1e-6)


def test_esd_margin_against_the_clamp_gate_peak(tmp_path):
    # during the zap the clamp gate trig rides up with vdd over a source and
    # bulk at 0, so the worst gate is the clamp's own, at 3.0 V less trig's peak
    measure = ["meas tran trig_peak_v max v(xdut.trig)"]
    work, found = run_bench(tmp_path, "clamp_lv_hbm", "bovra_clamp_lv", measure)
    name, what, limit, peak, margin = soa_post.judge(work, "esd")
    assert name == "xdut.XMC" and what in ("vgs", "vgb")
    assert margin == pytest.approx(3.0 - found["trig_peak_v"], abs=1e-3)
    assert 1.0 < found["trig_peak_v"] < 3.0
