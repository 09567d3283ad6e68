"""The Liberty characteriser and the Verilog delays taken from it."""

import itertools
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path
from types import SimpleNamespace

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


# PIN CAPACITANCE

def good_charges():
    return (CASES / "good.out").read_text()


def test_pin_capacitance_of_each_edge():
    t0, end, lo, hi, _ = charlib.levels("tt", charlib.LOW, charlib.HIGH)
    found = charlib.read_measures(good_charges(), charlib.charge_names(charlib.CELL))
    # inp rising, by hand from the case's lines: charge less the settled base currents over the swing
    middle = t0 + 25e-12
    into = -(-4.00466e-15 - 5.92965e-15 - (-2.787565e-09 * (middle - t0) - 2.921139e-06 * (end - middle)))
    rise = charlib.capacitance(found, "inp", "rise", t0, end, 30.0, hi - lo)
    assert rise == pytest.approx(into / (hi - lo))
    assert rise == pytest.approx(44.19e-15, rel=1e-3)
    assert charlib.capacitance(found, "inp", "fall", t0, end, 30.0, hi - lo) == pytest.approx(43.78e-15, rel=1e-3)


def test_pin_capacitance_of_the_wrong_sense_fails():
    t0, end, lo, hi, _ = charlib.levels("tt", charlib.LOW, charlib.HIGH)
    found = charlib.read_measures(good_charges(), charlib.charge_names(charlib.CELL))
    # a falling edge's charges read as a rising one
    swapped = {key.replace("fall", "rise"): value for key, value in found.items() if "_fall_" in key}
    with pytest.raises(charlib.CharError, match="not a pin capacitance"):
        charlib.capacitance(swapped, "inp", "rise", t0, end, 30.0, hi - lo)


def test_pin_capacitance_past_a_picofarad_fails():
    t0, end, lo, hi, _ = charlib.levels("tt", charlib.LOW, charlib.HIGH)
    found = charlib.read_measures(good_charges(), charlib.charge_names(charlib.CELL))
    found["inp_rise_qb"] -= 1e-12 * (hi - lo)
    with pytest.raises(charlib.CharError, match="not a pin capacitance"):
        charlib.capacitance(found, "inp", "rise", t0, end, 30.0, hi - lo)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^inn_fall_qb .*\n", "", text, flags=re.M), "measured no inn_fall_qb"),
    (lambda text: text.replace("inp_rise_i1         =  -2.921139e-06", "inp_rise_i1         =  -2.9x1139e-06"),
     "unreadable measure"),
])
def test_bad_charge_measures_fail(change, message):
    with pytest.raises(charlib.CharError, match=message):
        charlib.read_measures(change(good_charges()), charlib.charge_names(charlib.CELL))


def test_liberty_writes_each_input_capacitance():
    points = grid()
    for (s, load), found in points.items():
        for k, pin in enumerate(("inp", "inn")):
            found[f"{pin}_rise_c"] = (40 + k + s / 1000 + load / 100) * 1e-15
            found[f"{pin}_fall_c"] = (30 + k + s / 1000 + load / 100) * 1e-15
    text = charlib.liberty("tt", points)

    def read(pin, name):
        part = text[text.index(f"pin ({pin})"):]
        return float(re.search(rf"\b{name} : ([0-9.]+) ;", part).group(1))

    # the middle grid point's, in pF, rise and fall each its own edge's
    assert read("inn", "rise_capacitance") == pytest.approx(0.04123)
    assert read("inn", "fall_capacitance") == pytest.approx(0.03123)
    assert read("inn", "capacitance") == pytest.approx(0.03623)
    assert read("inp", "capacitance") == pytest.approx(0.03523)


def test_empty_output_fails():
    with pytest.raises(charlib.CharError, match="measured no"):
        charlib.measures("")


def grid(cell=charlib.CELL):
    """Every grid point of a cell from the good run."""
    return {(s, load): charlib.point(good_charges(), cell, "tt", s) for s in charlib.SLEWS_PS
            for load in charlib.LOADS_FF}


def test_each_output_takes_its_own_pin_delays():
    points = grid()
    text = charlib.liberty("tt", points)

    def first(pin, group):
        part = text[text.index(f"pin ({pin})"):]
        return float(re.search(group + r' \(bovra_grid\) \{\s*values \( "([0-9.]+)', part).group(1))

    assert first("outp", "cell_rise") == pytest.approx(7.99e-3)
    assert first("outp", "cell_fall") == pytest.approx(5.82e-3)
    assert first("outn", "cell_rise") == pytest.approx(6.11e-3)
    assert first("outn", "cell_fall") == pytest.approx(5.91e-3)


def test_a_failed_corner_leaves_no_file(tmp_path):
    out = tmp_path / "lib"
    out.mkdir()
    stale = out / "bovra_tt.lib"
    stale.write_text("stale")
    code = charlib.main(["--netlists", str(tmp_path / "none"), "--out", str(out), "--work", str(tmp_path / "w"),
                         "--corners", "tt"])
    assert code == 1
    assert not stale.exists()


# RUN FOLDERS

def kit_start_up():
    return (spice.models().parent / ".spiceinit").read_bytes()


def test_jobs_of_one_corner_run_in_different_folders(tmp_path, monkeypatch):
    """ngspice replaced by a stand-in that prints a good run's measures."""
    folders = []
    lock = threading.Lock()

    def stand_in(command, cwd, **options):
        with lock:
            folders.append(Path(cwd))
        return subprocess.CompletedProcess(command, 0, (CASES / "good.out").read_text(), "")

    monkeypatch.setattr(spice, "subprocess", SimpleNamespace(run=stand_in))
    corner = tmp_path / "tt"
    charlib.characterise("tt", tmp_path / "buffer.spice", tmp_path / "bias.spice", corner, 2,
                         tmp_path / "converter.spice")
    assert len(folders) == len(set(folders)) == 2 * len(charlib.SLEWS_PS) * len(charlib.LOADS_FF)
    for folder in folders:
        assert folder.parent == corner.resolve()
        assert (folder / ".spiceinit").read_bytes() == kit_start_up()
    assert not (corner / ".spiceinit").exists()


def test_two_workers_on_one_corner(tmp_path, monkeypatch):
    """The full tt grid on the schematics, which have the extracted cells'
    names and ports, with two runs side by side."""
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name in (charlib.CELL, charlib.BIAS, charlib.CONVERTER):
        shutil.copy(ROOT / "schematic" / f"{name}.spice", netlists / f"{name}.spice")
    runs = []
    ngspice = spice.ngspice

    def timed(deck, folder, name):
        start = time.monotonic()
        log = ngspice(deck, folder, name)
        runs.append((start, time.monotonic(), spice.run_folder(folder, name)))
        return log

    monkeypatch.setattr(spice, "ngspice", timed)
    out, work = tmp_path / "lib", tmp_path / "runs"
    assert charlib.main(["--netlists", str(netlists), "--out", str(out), "--work", str(work),
                         "--workers", "2", "--corners", "tt", "--converter"]) == 0

    # side by side, each in its own folder with the whole start-up file
    assert any(a[0] < b[1] and b[0] < a[1] for a, b in itertools.combinations(runs, 2))
    folders = [folder for _, _, folder in runs]
    assert len(folders) == len(set(folders)) == 2 * len(charlib.SLEWS_PS) * len(charlib.LOADS_FF)
    for folder in folders:
        assert folder.parent == (work / "tt").resolve()
        assert (folder / ".spiceinit").read_bytes() == kit_start_up()

    # every point in every table
    text = (out / "bovra_tt.lib").read_text()
    tables = re.findall(r"values \((.*?)\) ;", text, re.S)
    assert len(tables) == 3 * len(charlib.TABLES["outp"])
    for rows in tables:
        values = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
        assert len(values) == len(charlib.SLEWS_PS)
        assert all(len(row) == len(charlib.LOADS_FF) and min(row) > 0 for row in values)


def test_committed_liberty_reads_in_opensta(tmp_path):
    script = tmp_path / "read.tcl"
    libs = sorted((ROOT / "liberty").glob("bovra_*.lib"))
    assert [p.name for p in libs] == [f"bovra_{c}.lib" for c in sorted(charlib.CORNERS)]
    script.write_text("".join(f"read_liberty {p}\n" for p in libs) + "puts bovra-read-done\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "bovra-read-done" in log
    assert not re.search(r"\b(Warning|Error)\b", log), log


def crossing(times, values, level, rising):
    """First time a sampled waveform crosses level in the given sense, by
    linear interpolation."""
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            return times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a)
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def test_middle_delays_against_a_second_measure(tmp_path):
    """The typical corner's middle grid point: each output's rising and
    falling delay taken again in Python from the waveforms of both edges,
    with each pin's levels read from the samples at the edge's start."""
    netlists = ROOT / "build" / "liberty" / "netlists"
    paths = [netlists / f"{name}.spice" for name in (charlib.CELL, charlib.BIAS)]
    assert all(p.is_file() for p in paths), "make liberty first"
    deck = charlib.deck("tt", *paths, charlib.SLEWS_PS[1], charlib.LOADS_FF[1])
    vectors = "v(inp) v(inn) v(outp) v(outn)"
    deck = deck.replace(".endc", f"wrdata rising.txt {vectors}\nsetplot tran2\nwrdata falling.txt {vectors}\n.endc")
    spice.run(deck, tmp_path, "second")
    folder = spice.run_folder(tmp_path, "second")

    def waves(name):
        rows = [[float(word) for word in line.split()] for line in (folder / name).read_text().splitlines()]
        return [row[0] for row in rows], {pin: [row[2 * k + 1] for row in rows]
                                          for k, pin in enumerate(("inp", "inn", "outp", "outn"))}

    t0 = charlib.START_PS * 1e-12
    middle = spice.corner("tt")["params"]["vddio"] - (charlib.LOW + charlib.HIGH) / 2
    edges = {"rising": waves("rising.txt"), "falling": waves("falling.txt")}

    def start(edge, pin):
        times, wave = edges[edge]
        return wave[pin][max(i for i, t in enumerate(times) if t <= t0)]

    second = {}
    for out, source, up in (("outp", "inp", "rising"), ("outn", "inn", "falling")):
        down = "falling" if up == "rising" else "rising"
        half = (start(up, out) + start(down, out)) / 2
        for edge, rising in ((up, True), (down, False)):
            times, wave = edges[edge]
            second[out, rising] = crossing(times, wave[out], half, rising) - crossing(times, wave[source], middle, rising)

    text = (ROOT / "liberty" / "bovra_tt.lib").read_text()
    for out in ("outp", "outn"):
        part = text[text.index(f"pin ({out})"):]
        for rising, group in ((True, "cell_rise"), (False, "cell_fall")):
            rows = re.search(group + r' \(bovra_grid\) \{\s*values \((.*?)\) ;', part, re.S).group(1)
            table = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
            assert table[1][1] * 1e-9 == pytest.approx(second[out, rising], rel=0.02), (out, group)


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


def both_cells():
    """A library with the buffer's tables and the converter's, each of its own value."""
    converter = grid(charlib.CONVERTER)
    for found in converter.values():
        found.update({name: 40e-12 + k * 1e-12 for k, name in enumerate(charlib.CONVERTER_MEASURES)})
    return charlib.liberty("tt", grid(), converter)


def test_converter_arc_is_read_from_its_own_cell(tmp_path):
    # the buffer's pin outp comes first in the file and must not be taken
    (tmp_path / "both.lib").write_text(both_cells())
    out = tmp_path / "c.v"
    assert verilog_delays.main([str(tmp_path / "both.lib"), "-o", str(out), "--cell", "bovra_cml_to_cmos"]) == 0
    assert "(outp => out) = (40.00, 41.00);" in out.read_text()


def test_converter_without_its_cell_fails(tmp_path):
    (tmp_path / "buffer.lib").write_text(charlib.liberty("tt", grid()))
    out = tmp_path / "c.v"
    assert verilog_delays.main([str(tmp_path / "buffer.lib"), "-o", str(out), "--cell",
                                "bovra_cml_to_cmos"]) == 1
    assert not out.exists()


def test_library_with_both_cells_reads_in_opensta(tmp_path):
    (tmp_path / "both.lib").write_text(both_cells())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {tmp_path / 'both.lib'}\nputs bovra-read-done\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "bovra-read-done" in log
    assert not re.search(r"\b(Warning|Error)\b", log), log
