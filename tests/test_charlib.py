"""The Liberty characteriser and the Verilog delays taken from it."""

import re
import subprocess
from pathlib import Path

import pytest

from bovra import charlib, spice, verilog_delays

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "charlib"


def test_reads_every_measure():
    found = charlib.measures((CASES / "good.out").read_text())
    assert found["rise_delay"] == pytest.approx(7.99e-12)
    assert found["fall_tran_n"] == pytest.approx(1.722222e-11)
    assert set(found) == set(charlib.MEASURES)


@pytest.mark.parametrize("case, message", [
    ("missing.out", "measured no fall_tran_n"),
    ("garbled.out", "unreadable measure"),
    ("aborted.out", "too small"),
    ("negative.out", "is not a delay"),
])
def test_bad_runs_fail(case, message):
    with pytest.raises(charlib.CharError, match=message):
        charlib.measures((CASES / case).read_text())


def test_empty_output_fails():
    with pytest.raises(charlib.CharError, match="measured no"):
        charlib.measures("")


def test_outn_takes_the_other_edge():
    points = {(s, load): charlib.measures((CASES / "good.out").read_text())
              for s in charlib.SLEWS_PS for load in charlib.LOADS_FF}
    text = charlib.liberty("tt", points)
    outn = text[text.index("pin (outn)"):]
    rise = re.search(r'cell_rise \(bovra_grid\) \{\s*values \( "([0-9.]+)', outn).group(1)
    assert float(rise) == pytest.approx(5.82e-3)


def test_a_failed_corner_leaves_no_file(tmp_path):
    out = tmp_path / "lib"
    out.mkdir()
    stale = out / "bovra_tt.lib"
    stale.write_text("stale")
    code = charlib.main(["--netlists", str(tmp_path / "none"), "--out", str(out), "--work", str(tmp_path / "w"),
                         "--corners", "tt"])
    assert code == 1
    assert not stale.exists()


def test_committed_liberty_reads_in_opensta(tmp_path):
    script = tmp_path / "read.tcl"
    libs = sorted((ROOT / "liberty").glob("bovra_*.lib"))
    assert [p.name for p in libs] == [f"bovra_{c}.lib" for c in sorted(charlib.CORNERS)]
    script.write_text("".join(f"read_liberty {p}\n" for p in libs) + "puts bovra-read-done\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "bovra-read-done" in log
    assert not re.search(r"\b(Warning|Error)\b", log), log


def test_middle_delay_against_a_second_measure(tmp_path):
    """The typical corner's middle grid point, measured again where the two
    output pins cross (v(outp) = v(outn)) rather than on their difference."""
    netlists = ROOT / "build" / "liberty" / "netlists"
    paths = [netlists / f"{name}.spice" for name in (charlib.CELL, charlib.BIAS)]
    assert all(p.is_file() for p in paths), "make liberty first"
    deck = charlib.deck("tt", *paths, charlib.SLEWS_PS[1], charlib.LOADS_FF[1])
    deck = deck.replace(".endc", "meas tran cross when v(outp)=v(outn) rise=1\n"
                                 "meas tran start when v(inp)=v(inn) rise=1\n"
                                 "let second = cross - start\n"
                                 'echo "second_delay = $&second"\n.endc')
    second = spice.run(deck, tmp_path, "second")["second_delay"]
    text = (ROOT / "liberty" / "bovra_tt.lib").read_text()
    outp = text[text.index("pin (outp)"):]
    rows = re.search(r'cell_rise \(bovra_grid\) \{\s*values \((.*?)\) ;', outp, re.S).group(1)
    table = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
    assert table[1][1] * 1e-9 == pytest.approx(second, rel=0.02)


def test_verilog_delays_from_the_committed_liberty(tmp_path):
    out = tmp_path / "v.v"
    assert verilog_delays.main([str(ROOT / "liberty" / "bovra_tt.lib"), "-o", str(out),
                                "--source", "liberty/bovra_tt.lib"]) == 0
    assert out.read_text() == (ROOT / "verilog" / "bovra_cml_buffer.v").read_text()


def test_verilog_delays_fail_on_a_missing_arc(tmp_path):
    text = (ROOT / "liberty" / "bovra_tt.lib").read_text().replace('related_pin : "inn"', 'related_pin : "x"')
    (tmp_path / "bad.lib").write_text(text)
    assert verilog_delays.main([str(tmp_path / "bad.lib"), "-o", str(tmp_path / "v.v")]) == 1
    assert not (tmp_path / "v.v").exists()


def test_verilog_delays_fail_on_a_missing_file(tmp_path):
    assert verilog_delays.main([str(tmp_path / "none.lib"), "-o", str(tmp_path / "v.v")]) == 1
