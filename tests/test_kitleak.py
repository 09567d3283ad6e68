"""The kit pad comparison: the wrapper, and missing inputs that must fail."""

import pytest

from bovra import kitleak


def test_wrapper_takes_the_clamp_name_and_ties_the_kit_bulk():
    text = kitleak.wrapper("bovra_clamp_hv", "sg13g2_IOPadIOVdd")
    assert text.splitlines() == [
        ".global sub!",
        ".subckt bovra_clamp_hv iovdd iovss vdd vss",
        "xpad vss vdd iovss iovdd sg13g2_IOPadIOVdd",
        "vsub sub! iovss 0",
        ".ends bovra_clamp_hv",
    ]


def test_a_run_without_the_figure_fails():
    with pytest.raises(kitleak.KitLeakError, match="no i_leak_na"):
        kitleak.leakage({"v_peak_v": 1.0}, "pad at tt")


def test_no_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitleak.KitLeakError, match="PDK_ROOT is not set"):
        kitleak.kit_netlist()


def test_a_kit_without_the_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitleak.KitLeakError, match="no kit netlist"):
        kitleak.kit_netlist()
