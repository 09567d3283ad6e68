"""cml_to_cmos's figures, which signoff takes as printed, against second
simulations at tt on the schematics.

The bench runs once (benches/cml_to_cmos.py at the corner alone, on the
three cells' schematics). Then, each in its own deck: the delay from
ngspice's trig and targ measures on the same square wave, the duty from
ngspice's measures of out's rising and falling crossings on the same 1010
pattern, the supply current against the operating point with the input
held, and the followers' level shift against the Vbe that the model
reports at that operating point with the drops on the model's emitter and
base resistances.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cml_to_cmos as bench  # noqa: E402

from bovra import spice  # noqa: E402

SCHEMATICS = [ROOT / "schematic" / f"{name}.spice" for name in (bench.CELL, bench.BUFFER, bench.BIAS)]


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cml_to_cmos")
    header = folder / "header.spice"
    header.write_text(spice.header("tt"))
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(SCHEMATICS[0]))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cml_to_cmos.py"), "--nominal-only"], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value and not name.startswith("*"):
            found.setdefault(name, []).append(float(value))
    return folder, found


def deck(folder, name, source, control):
    lines = [f"* {name}", spice.header("tt")] + bench.circuit(SCHEMATICS, source, {}) + [
        ".control", "option noinit noopiter reltol=1e-4"] + control + [".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", folder, name)


def test_delay_against_trig_and_targ(printed):
    folder, figures = printed
    source, stop = bench.square(bench.SMALL)
    found = deck(folder, "delay", bench.pwl(source), [
        f"tran {bench.EDGE / 10:.3e} {stop:.3e}",
        "let vin = v(outp) - v(outn)", "let half = mean(v(vdd)) / 2",
        "meas tran rise trig vin val=0 rise=2 targ v(out) val=$&half rise=2",
        "meas tran fall trig vin val=0 fall=2 targ v(out) val=$&half fall=2",
        "let worst = max(rise, fall) * 1e12", 'echo "delay_meas = $&worst"'])
    assert figures["delay_ps"][0] == pytest.approx(found["delay_meas"], rel=0.03)


def test_duty_against_a_second_crossing_measure(printed):
    # the 1010 run at 200 mV; the bench prints its duty first
    folder, figures = printed
    source, stop = bench.pattern([1, 0] * 12, bench.DUTY_RATE, bench.SMALL)
    period = 2e-9 / bench.DUTY_RATE
    found = deck(folder, "duty", bench.pwl(source), [
        f"tran {period / 80:.3e} {stop:.3e}",
        "let half = mean(v(vdd)) / 2",
        "meas tran up when v(out)=$&half rise=8",
        "meas tran down when v(out)=$&half fall=8",
        "meas tran next when v(out)=$&half rise=9",
        "let share = 100 * (down - up) / (next - up)", 'echo "duty_meas = $&share"'])
    assert figures["duty_pct"][0] == pytest.approx(found["duty_meas"], abs=1.0)


def test_current_against_the_operating_point(printed):
    # most of the current is static, from iovdd, so the mean at 10 Gb/s lies
    # a little above the held input's operating point
    folder, figures = printed
    found = deck(folder, "current", "0 0", [
        "alter vd dc = 0.1", "op", "let i_up = (i(vconvio) + i(vconvdd)) * 1e3", 'echo "i_up = $&i_up"',
        "alter vd dc = -0.1", "op", "let i_down = (i(vconvio) + i(vconvdd)) * 1e3", 'echo "i_down = $&i_down"'])
    held = (found["i_up"] + found["i_down"]) / 2
    assert held < figures["i_supply_ma"][0] < 1.3 * held


def test_level_shift_against_the_follower_vbe(printed):
    folder, _ = printed
    # the junction's Vbe and the drops on the model's emitter and base
    # resistances; at about 1.1 mA the emitter's 28.5 ohm adds some 31 mV
    model = "@xconv.xqf2:npn13g2_nx_vbic"
    device = "@q.xconv.xqf2.qnpn13g2"
    found = deck(folder, "shift", "0 0", [
        "alter vd dc = 0.1", "op",
        "let shift = v(xconv.c2) - v(xconv.e2)", 'echo "shift = $&shift"',
        f"let junction = {device}[vbe]", 'echo "vbe = $&junction"',
        f"let drops = -{device}[ie] * {model}[re] + {device}[ib] * ({model}[rbx] + {model}[rbi])",
        'echo "drops = $&drops"'])
    assert 0.7 < found["shift"] < 1.0
    assert 0.01 < found["drops"] < 0.1
    assert found["shift"] == pytest.approx(found["vbe"] + found["drops"], abs=0.005)
