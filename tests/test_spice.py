"""The small-deck runner: corner headers, figures, and logs that must fail."""

from pathlib import Path

import pytest

from bovra import spice

CASES = Path(__file__).parent / "cases" / "spice"


def test_header_follows_the_specification_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = spice.header("ss")
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert ".temp 125" in text
    assert ".param vdd=1.08" in text
    assert ".param vddio=3.0" in text


def test_unknown_corner_fails():
    with pytest.raises(RuntimeError, match="no corner nokit"):
        spice.corner("nokit")


def test_figures_with_and_without_a_position():
    found = spice.figures((CASES / "good.out").read_text())
    assert found == {"i_leak_na": pytest.approx(13045.3), "v_peak_v": pytest.approx(2.741279)}


def test_a_clean_log_passes():
    spice.check((CASES / "good.out").read_text(), "good.out")


@pytest.mark.parametrize("case, message", [("error.out", "Cannot evaluate"), ("no_convergence.out", "singular matrix")])
def test_an_error_or_a_failed_analysis_fails(case, message):
    with pytest.raises(RuntimeError, match=message):
        spice.check((CASES / case).read_text(), case)
