import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from bovra import railtrace

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "railtrace"
WIDTH = 10.0  # test cell width, um
NAMES = ("left", "middle", "right")


@pytest.fixture(scope="module")
def profile():
    return railtrace.read_profile(railtrace.kit_lef())


def rail(profile, net, layer, bottom):
    return next(item for item in profile.rails if (item.net, item.layer, item.bottom) == (net, layer, bottom))


# ARRAY BUILDER

def metal(layout, name):
    return layout.layer(railtrace.METALS[name], 0)


def remove(layout, cell, name, box):
    shapes = cell.shapes(metal(layout, name))
    region = kdb.Region(shapes) - kdb.Region(box.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(region)


def build(path, profile, edit=None, order=(0, 1, 2), height=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    cells = {}
    for name in NAMES:
        cell = layout.create_cell(name)
        for item in profile.rails:
            cell.shapes(metal(layout, item.layer)).insert(kdb.DBox(0, item.bottom, WIDTH, item.top))
        boundary = kdb.DBox(0, 0, WIDTH, profile.height if height is None else height)
        cell.shapes(layout.layer(*railtrace.BOUNDARY)).insert(boundary)
        cells[name] = cell
    if edit:
        edit(layout, cells)
    for index in order:
        instance = kdb.DCellInstArray(cells[NAMES[index]].cell_index(), kdb.DTrans(kdb.DVector(index * WIDTH, 0)))
        top.insert(instance)
    layout.write(str(path))
    return path


def run(capsys, *paths):
    status = railtrace.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(out):
    lines = out.splitlines()
    return lines[-2:]


# KIT PROFILE

def test_kit_profile(profile):
    assert profile.width == 1.0 and profile.height == 180.0
    assert {item.net for item in profile.rails} == set(railtrace.RAILS)
    assert rail(profile, "iovss", "Metal3", 34.5).top == 60.0
    assert rail(profile, "vdd", "Metal4", 140.0).top == 155.8
    assert rail(profile, "vss", "Metal3", 140.0).top == 158.0


def test_profile_case_skips_other_macros_and_obstructions():
    profile = railtrace.read_profile(CASES / "good.lef")
    assert profile.width == 1.0
    assert [str(item) for item in profile.rails] == [
        "iovdd Metal3 66.000-91.500",
        "iovdd Metal3 93.500-119.000",
        "iovss Metal3 7.000-32.500",
        "vdd Metal4 140.000-155.800",
        "vss Metal3 140.000-158.000",
    ]


@pytest.mark.parametrize("case, reason", [
    ("garbled_rect", "cannot parse number"),
    ("short_rect", "cannot parse 'RECT"),
    ("unknown_statement", "cannot parse 'SHAPE"),
    ("no_macro", "no macro sg13g2_Filler200"),
    ("no_rail", "no rail vss"),
    ("narrow_rail", "does not span"),
    ("unknown_layer", "unknown layer Metal9"),
    ("rect_before_layer", "RECT before any LAYER"),
    ("unclosed", "not closed"),
])
def test_bad_profile_fails(case, reason):
    with pytest.raises(railtrace.InputError, match=reason):
        railtrace.read_profile(CASES / f"{case}.lef")


def test_missing_profile_fails(tmp_path):
    with pytest.raises(railtrace.InputError, match="cannot read kit LEF"):
        railtrace.read_profile(tmp_path / "missing.lef")


# CLEAN ARRAYS

def test_intact_array_passes(tmp_path, profile, capsys):
    path = build(tmp_path / "intact.gds", profile)
    status, out, _ = run(capsys, path)
    assert status == 0
    assert f"{path}: no breaks or shorts" in out
    assert figures(out) == ["breaks = 0", "shorts = 0"]


def test_layer_change_through_vias_passes(tmp_path, profile, capsys):
    def edit(layout, cells):
        middle = cells["middle"]
        remove(layout, middle, "Metal3", kdb.DBox(3, 66, 7, 91.5))
        for left in (2, 7):
            middle.shapes(layout.layer(49, 0)).insert(kdb.DBox(left, 70, left + 1, 88))

    status, out, _ = run(capsys, build(tmp_path / "jumper.gds", profile, edit))
    assert status == 0
    assert figures(out) == ["breaks = 0", "shorts = 0"]


def test_strap_with_one_via_passes(tmp_path, profile, capsys):
    def edit(layout, cells):
        middle = cells["middle"]
        middle.shapes(metal(layout, "Metal2")).insert(kdb.DBox(4, 20, 5, 80))
        middle.shapes(layout.layer(29, 0)).insert(kdb.DBox(4, 20, 5, 21))

    status, out, _ = run(capsys, build(tmp_path / "strap.gds", profile, edit))
    assert status == 0
    assert figures(out) == ["breaks = 0", "shorts = 0"]


def test_rail_just_inside_probe_passes(tmp_path, profile, capsys):
    def edit(layout, cells):
        remove(layout, cells["right"], "Metal4", kdb.DBox(WIDTH - 0.4, 140, WIDTH, 155.8))

    status, out, _ = run(capsys, build(tmp_path / "inside.gds", profile, edit))
    assert status == 0


# BREAKS

def test_cut_rail_breaks(tmp_path, profile, capsys):
    def edit(layout, cells):
        remove(layout, cells["middle"], "Metal4", kdb.DBox(5, 7, 5.1, 32.5))

    path = build(tmp_path / "cut.gds", profile, edit)
    status, out, _ = run(capsys, path)
    assert status == 1
    assert f"{path}: break iovss Metal4 7.000-32.500 (ends not joined)\n" in out
    assert figures(out) == ["breaks = 1", "shorts = 0"]


def test_layer_change_with_one_via_breaks(tmp_path, profile, capsys):
    def edit(layout, cells):
        middle = cells["middle"]
        remove(layout, middle, "Metal3", kdb.DBox(3, 66, 7, 91.5))
        middle.shapes(layout.layer(49, 0)).insert(kdb.DBox(2, 70, 3, 88))

    status, out, _ = run(capsys, build(tmp_path / "half.gds", profile, edit))
    assert status == 1
    assert "break iovdd Metal3 66.000-91.500 (ends not joined)" in out
    assert figures(out) == ["breaks = 1", "shorts = 0"]


@pytest.mark.parametrize("end, shortfall", [("right", 1.0), ("left", 1.0), ("right", 0.6)])
def test_rail_short_of_end_breaks(tmp_path, profile, capsys, end, shortfall):
    def edit(layout, cells):
        if end == "right":
            box = kdb.DBox(WIDTH - shortfall, 140, WIDTH, 155.8)
        else:
            box = kdb.DBox(0, 140, shortfall, 155.8)
        remove(layout, cells[end], "Metal4", box)

    status, out, _ = run(capsys, build(tmp_path / "short.gds", profile, edit))
    assert status == 1
    assert f"break vdd Metal4 140.000-155.800 (no metal at {end} end)" in out
    assert figures(out) == ["breaks = 1", "shorts = 0"]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_extent_spans_every_cell(tmp_path, profile, capsys, order):
    def edit(layout, cells):
        remove(layout, cells["right"], "TopMetal2", kdb.DBox(WIDTH - 1, 127.5, WIDTH, 132.5))
        remove(layout, cells["left"], "TopMetal2", kdb.DBox(0, 8.5, 1, 31))

    status, out, _ = run(capsys, build(tmp_path / "order.gds", profile, edit, order))
    assert status == 1
    assert "break iovss TopMetal2 127.500-132.500 (no metal at right end)" in out
    assert "break iovss TopMetal2 8.500-31.000 (no metal at left end)" in out
    assert figures(out) == ["breaks = 2", "shorts = 0"]


# SHORTS

def test_strap_shorts_rails(tmp_path, profile, capsys):
    def edit(layout, cells):
        middle = cells["middle"]
        middle.shapes(metal(layout, "Metal2")).insert(kdb.DBox(4, 20, 5, 80))
        for bottom in (20, 79):
            middle.shapes(layout.layer(29, 0)).insert(kdb.DBox(4, bottom, 5, bottom + 1))

    status, out, _ = run(capsys, build(tmp_path / "strap.gds", profile, edit))
    assert status == 1
    assert "short iovdd Metal3 66.000-91.500 with iovss Metal3 7.000-32.500" in out
    assert figures(out) == ["breaks = 0", "shorts = 1"]


def test_totals_over_arrays(tmp_path, profile, capsys):
    def cut(layout, cells):
        remove(layout, cells["middle"], "Metal3", kdb.DBox(5, 160, 5.1, 178))

    intact = build(tmp_path / "intact.gds", profile)
    broken = build(tmp_path / "broken.gds", profile, cut)
    status, out, _ = run(capsys, intact, broken, broken)
    assert status == 1
    assert out.splitlines()[0] == f"{intact}: no breaks or shorts"
    assert out.count("break vdd Metal3 160.000-178.000") == 2
    assert figures(out) == ["breaks = 2", "shorts = 0"]


# UNREADABLE INPUTS

def test_missing_gds_fails(tmp_path, capsys):
    status, out, err = run(capsys, tmp_path / "missing.gds")
    assert status == 2
    assert "no such file" in err
    assert "breaks =" not in out and "shorts =" not in out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    status, out, err = run(capsys, path)
    assert status == 2
    assert "cannot read layout" in err
    assert "breaks =" not in out


def test_two_top_cells_fail(tmp_path, profile, capsys):
    path = build(tmp_path / "two.gds", profile)
    layout = kdb.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    status, out, err = run(capsys, path)
    assert status == 2
    assert "2 top cells" in err
    assert "breaks =" not in out


def test_empty_gds_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    status, out, err = run(capsys, path)
    assert status == 2
    assert "breaks =" not in out


def test_missing_boundary_fails(tmp_path, profile, capsys):
    def edit(layout, cells):
        for cell in cells.values():
            cell.shapes(layout.layer(*railtrace.BOUNDARY)).clear()

    status, out, err = run(capsys, build(tmp_path / "bare.gds", profile, edit))
    assert status == 2
    assert "no prBoundary" in err
    assert "breaks =" not in out


def test_wrong_depth_fails(tmp_path, profile, capsys):
    status, out, err = run(capsys, build(tmp_path / "deep.gds", profile, height=180.001))
    assert status == 2
    assert "prBoundary spans y" in err
    assert "breaks =" not in out


def test_unreadable_array_withholds_totals(tmp_path, profile, capsys):
    intact = build(tmp_path / "intact.gds", profile)
    status, out, _ = run(capsys, intact, tmp_path / "missing.gds")
    assert status == 2
    assert "breaks =" not in out and "shorts =" not in out


def test_crash_fails(tmp_path, profile, capsys, monkeypatch):
    def crash(layout, top):
        raise RuntimeError("extractor crashed")

    monkeypatch.setattr(railtrace, "connectivity", crash)
    status, out, err = run(capsys, build(tmp_path / "intact.gds", profile))
    assert status == 2
    assert "extractor crashed" in err
    assert "breaks =" not in out


def test_missing_pdk_root_fails(tmp_path, profile, capsys, monkeypatch):
    path = build(tmp_path / "intact.gds", profile)
    monkeypatch.delenv("PDK_ROOT")
    status, out, err = run(capsys, path)
    assert status == 2
    assert "PDK_ROOT is not set" in err
    assert "breaks =" not in out


def test_wrong_kit_root_fails(tmp_path, profile, capsys, monkeypatch):
    path = build(tmp_path / "intact.gds", profile)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, out, err = run(capsys, path)
    assert status == 2
    assert "cannot read kit LEF" in err
    assert "breaks =" not in out


def test_garbled_kit_lef_fails(tmp_path, profile, capsys, monkeypatch):
    path = build(tmp_path / "intact.gds", profile)
    kit = tmp_path / "nokit"
    lef = kit / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lef" / "sg13g2_io.lef"
    lef.parent.mkdir(parents=True)
    shutil.copy(CASES / "garbled_rect.lef", lef)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    status, out, err = run(capsys, path)
    assert status == 2
    assert "cannot parse number" in err
    assert "breaks =" not in out


# COMMAND LINE

def test_command_line(tmp_path, profile):
    path = build(tmp_path / "intact.gds", profile)
    command = [sys.executable, "-m", "bovra.railtrace"]
    clean = subprocess.run(command + [str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert clean.returncode == 0
    assert clean.stdout.splitlines()[-2:] == ["breaks = 0", "shorts = 0"]

    missing = subprocess.run(command + [str(tmp_path / "missing.gds")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert missing.returncode == 2
    assert missing.stdout == ""

    usage = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert usage.returncode == 2
    assert usage.stdout == ""
