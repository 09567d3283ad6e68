"""cml_buffer's figures, which signoff takes as printed, against second
simulations at tt on the schematics.

The bench runs once (benches/cml_buffer.py at the corner alone, without
its steps of iovdd and temperature, on the buffer's and the bias cell's
schematics). Then, each in its own deck:
swing and supply current from operating points at +-100 mV of input,
delay from ngspice's own trig and targ measures on the same 200 mV square
wave, and the SOA margin from ngspice's max measures of each HBT's Vce and
Vbe on the 1200 mV square wave; the maximum rate is checked by sampling
the eye at the reported rate and one above it with a finer time step.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cml_buffer as bench  # noqa: E402

from bovra import cmlbench, maxrate, spice  # noqa: E402

SCHEMATICS = [ROOT / "schematic" / "bovra_cml_buffer.spice", ROOT / "schematic" / "bovra_cml_bias.spice"]


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cml_buffer")
    header = folder / "header.spice"
    header.write_text(spice.header("tt"))
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(SCHEMATICS[0]))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cml_buffer.py"), "--nominal-only"], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)
    return folder, figures


def deck(folder, name, source, control):
    lines = [f"* {name}", spice.header("tt")] + bench.circuit(SCHEMATICS, source) + [".control"] + control + [
        ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", folder, name)


def test_swing_and_current_against_operating_points(printed):
    folder, figures = printed
    found = deck(folder, "dc", "0 0", [
        "alter vd dc = 0.1", "op", "let hi = v(outp) - v(outn)", "let ihi = i(vbuf)",
        'echo "hi = $&hi"', 'echo "ihi = $&ihi"',
        "alter vd dc = -0.1", "op", "let lo = v(outp) - v(outn)", 'echo "lo = $&lo"'])
    assert figures["swing_mv"] == pytest.approx((found["hi"] - found["lo"]) * 1e3, rel=0.05)
    assert figures["i_supply_ma"] == pytest.approx(found["ihi"] * 1e3, rel=0.03)


def test_delay_against_trig_and_targ(printed):
    folder, figures = printed
    found = deck(folder, "delay", bench.pwl(bench.square(bench.SMALL)), [
        f"tran {bench.SQUARE_EDGE / 10:.3e} {3 * bench.SQUARE_PERIOD:.3e}",
        "let vout = v(outp) - v(outn)",
        "meas tran rise trig v(vd) val=0 rise=2 targ vout val=0 rise=2",
        "meas tran fall trig v(vd) val=0 fall=2 targ vout val=0 fall=2",
        "let worst = max(rise, fall) * 1e12", 'echo "delay_meas = $&worst"'])
    assert figures["delay_ps"] == pytest.approx(found["delay_meas"], rel=0.05)


def test_soa_margin_against_measures_of_each_vce(printed):
    # the 1200 mV square wave, where the bench meets its least margin at tt,
    # with ngspice's own max measures of each HBT's Vce and Vbe
    folder, figures = printed
    found = deck(folder, "soa", bench.pwl(bench.square(bench.LARGE)), [
        f"tran {bench.SQUARE_EDGE / 10:.3e} {3 * bench.SQUARE_PERIOD:.3e}",
        "let vce1 = v(outn) - v(xbuf.tail)", "let vce2 = v(outp) - v(xbuf.tail)",
        "let vce3 = v(xbuf.tail) - v(xbuf.e3)",
        "let vbe1 = abs(v(inp) - v(xbuf.tail))", "let vbe2 = abs(v(inn) - v(xbuf.tail))",
        "meas tran m1 max vce1", "meas tran m2 max vce2", "meas tran m3 max vce3",
        "meas tran m4 max vbe1", "meas tran m5 max vbe2",
        "let worst = 1.6 - max(max(max(m1, m2), max(m3, m4)), m5)",
        'echo "soa_meas = $&worst"'])
    assert figures["soa_margin_v"] == pytest.approx(found["soa_meas"], abs=0.01)


def test_rate_passes_at_the_figure_and_fails_above_it(printed):
    folder, figures = printed
    rate = int(figures["max_rate_gbps"])
    bits = maxrate.prbs7()
    verdicts = []
    for trial in (rate, rate + 1):
        source, stop = bench.prbs(bits, trial, bench.SMALL)
        unit = 1e-9 / trial
        runner = bench.Runner(folder, None, None, None, [])
        runner.includes = [folder / "header.spice"] + SCHEMATICS
        times, (p, n, _) = runner.run(source, stop, unit / 80)
        out = [a - b for a, b in zip(p, n)]
        verdicts.append(maxrate.judge(times, out, bits, trial, figures["delay_ps"] * 1e-12,
                                      figures["swing_mv"] * 1e-3)["passed"])
    if rate == bench.RATES[1]:
        assert verdicts[0]
    else:
        assert verdicts == [True, False]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_conditions_in_both_orders(order):
    a = {"swing": 0.50, "delay": 9e-12, "current": 2.0e-3, "rates": [70, 80]}
    b = {"swing": 0.60, "delay": 8e-12, "current": 2.5e-3, "rates": [75, 68]}
    swing, delay, current, rate = bench.worst_of([a, b][::order])
    assert (swing, delay, current, rate) == (0.50, 9e-12, 2.5e-3, 68)


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no condition"):
        bench.worst_of([])


def test_bias_netlist_follows_the_buffer_netlist(tmp_path):
    # signoff's cells file opens with its own comment line, then Magic's
    schematic = cmlbench.companion(bench.BIAS, "* bovra_cml_buffer: HBT CML input buffer\n.subckt x\n", tmp_path)
    assert schematic == (ROOT / "schematic" / "bovra_cml_bias.spice").resolve()
    extracted = cmlbench.companion(bench.BIAS, "* The cells of bench cml_buffer\n* bovra_cml_buffer, extracted by Magic\n",
                                   tmp_path)
    assert extracted == tmp_path / "bovra_cml_bias" / "bovra_cml_bias.spice"
    assert extracted.is_file()


def test_unset_folder_fails(tmp_path, monkeypatch, capsys):
    # every file is there and the current folder exists, so only the variable can stop it
    netlist = Path(__file__).resolve().parents[1] / "schematic" / "bovra_cml_buffer.spice"
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt"))
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert bench.main(["--nominal-only"]) == 1
    assert "SIGNOFF_DIR names no folder" in capsys.readouterr().err
