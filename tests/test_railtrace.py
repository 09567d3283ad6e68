import json
import os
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


# SLICE ARRAY BUILDER

WIDTHS = {
    "bovra_clamp_bus": 60.0,
    "bovra_pad_pair": 160.0,
    "bovra_termination": 20.0,
    "bovra_secondary_clamp": 10.0,
    "bovra_cml_bias": 20.0,
    "bovra_cml_buffer": 20.0,
    "bovra_cml_to_cmos": 30.0,
}
BUILT = ("bovra_clamp_bus", "bovra_pad_pair", "bovra_termination", "bovra_secondary_clamp", "bovra_cml_bias",
         "bovra_cml_buffer")
SLICE = tuple(WIDTHS)
BIAS = "bias TopMetal2 152.500-154.500"
VCM = "vcm TopMetal2 148.500-150.500"


@pytest.fixture(scope="module")
def table():
    return railtrace.read_table()


# CUTS = Via2, Via3, Via4, TopVia1, TopVia2
CUTS = (29, 49, 66, 125, 133)
SHIELD_TIES = ("bovra_termination", "bovra_cml_buffer")


# A Metal2 column from the upper iovss rail piece (Via2 into its Metal3) to
# a stack up to the shield, through holes in the vdd and vss rails.
def tie_shield(layout, cell, x):
    cell.shapes(metal(layout, "Metal2")).insert(kdb.DBox(x, 129.5, x + 0.5, 166))
    cell.shapes(layout.layer(29, 0)).insert(kdb.DBox(x + 0.15, 129.8, x + 0.35, 130))
    for name in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        remove(layout, cell, name, kdb.DBox(x - 1, 164.5, x + 1.5, 167))
        cell.shapes(metal(layout, name)).insert(kdb.DBox(x, 165.25, x + 0.5, 165.75))
    for number in CUTS:
        cell.shapes(layout.layer(number, 0)).insert(kdb.DBox(x + 0.15, 165.4, x + 0.35, 165.6))


# Cells abutted from x = 0 with the rails and their own tracks. A track's
# first user starts it and its last user ends it at the cell's middle, as at
# a via stack, and every other cell carries it from edge to edge. The shield
# is tied to iovss in the termination and the buffer, as drawn.
def build_slice(path, profile, table, names=BUILT, edit=None, reverse=False, widths=WIDTHS):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bovra_slice")
    cells = {}
    for name in names:
        cell = layout.create_cell(name)
        width = widths.get(name, 10.0)
        cell.shapes(layout.layer(*railtrace.BOUNDARY)).insert(kdb.DBox(0, 0, width, profile.height))
        for item in profile.rails:
            cell.shapes(metal(layout, item.layer)).insert(kdb.DBox(0, item.bottom, width, item.top))
        if name in table.slice or name in table.off_slice:
            for track in table.tracks_of(name):
                first, last = table.runs.get(track, (None, None))
                left = width / 2 if name == first else 0
                right = width / 2 if name == last else width
                for y0, y1 in table.tracks[track]:
                    cell.shapes(metal(layout, "TopMetal2")).insert(kdb.DBox(left, y0, right, y1))
        if name in SHIELD_TIES:
            tie_shield(layout, cell, width / 2 + 1)
        cells[name] = cell
    if edit:
        edit(layout, cells)
    x = 0.0
    placed = []
    for name in names:
        placed.append(kdb.DCellInstArray(cells[name].cell_index(), kdb.DTrans(kdb.DVector(x, 0))))
        x += widths.get(name, 10.0)
    for instance in reversed(placed) if reverse else placed:
        top.insert(instance)
    layout.write(str(path))
    return path


def run_slice(capsys, *paths, tracks=None):
    argv = []
    for path in paths:
        argv += ["--slice", str(path)]
    if tracks is not None:
        argv += ["--tracks", str(tracks)]
    status = railtrace.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# TRACK TABLE

def test_table_matches_ring_macro(tmp_path, table):
    script = tmp_path / "dump.rb"
    dump = tmp_path / "dump.json"
    script.write_text(
        'require "json"\n'
        f'load "{ROOT / "layout" / "ring.rb"}"\n'
        "B = BovraRing\n"
        "cells = B::SLICE + B::OFF_SLICE.keys\n"
        "data = { \"slice\" => B::SLICE, \"tracks\" => B::TRACKS, \"runs\" => B::RUNS,\n"
        "         \"nets\" => B::TRACKS.keys.map { |track| [track, B::TRACK_NET[track]] }.to_h,\n"
        "         \"tracks_of\" => cells.map { |cell| [cell, B.tracks_of(cell)] }.to_h }\n"
        f'File.write("{dump}", JSON.generate(data))\n'
    )
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, check=True, timeout=120)
    ruby = json.loads(dump.read_text())

    assert tuple(ruby["slice"]) == table.slice
    assert {track: [tuple(span) for span in spans] for track, spans in ruby["tracks"].items()} == {
        track: list(spans) for track, spans in table.tracks.items()
    }
    assert {track: tuple(run) for track, run in ruby["runs"].items()} == table.runs
    assert ruby["nets"] == table.nets
    assert ruby["tracks_of"] == {cell: table.tracks_of(cell) for cell in ruby["tracks_of"]}
    assert ruby["tracks_of"]["bovra_cml_buffer"] == ["esd", "bias", "outp", "outn", "inp", "inn", "shield"]


@pytest.mark.parametrize("case", ["tracks_garbled", None], ids=["garbled", "missing"])
def test_ring_macro_stops_on_bad_table(tmp_path, case):
    shutil.copy(ROOT / "layout" / "ring.rb", tmp_path / "ring.rb")
    if case:
        shutil.copy(CASES / f"{case}.json", tmp_path / "tracks.json")
    script = tmp_path / "load.rb"
    script.write_text(f'load "{tmp_path / "ring.rb"}"\n')
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert "cannot read the track table" in result.stdout + result.stderr


@pytest.mark.parametrize("case, reason", [
    ("tracks_garbled", "cannot parse track table"),
    ("tracks_no_runs", "no runs in the track table"),
    ("tracks_unknown_run_cell", "run of vcm is not a first and last slice cell"),
    ("tracks_reversed_run", "run of bias ends before it starts"),
    ("tracks_text_span", "track vcm y is not a number"),
    ("tracks_empty_span", "track bias spans y 154.5-152.5"),
    ("tracks_track_without_run", "track inn has no run"),
])
def test_bad_table_fails(tmp_path, profile, table, capsys, case, reason):
    path = build_slice(tmp_path / "intact.gds", profile, table)
    status, out, err = run_slice(capsys, path, tracks=CASES / f"{case}.json")
    assert status == 2
    assert reason in err
    assert "breaks =" not in out


def test_missing_table_fails(tmp_path, profile, table, capsys):
    path = build_slice(tmp_path / "intact.gds", profile, table)
    status, out, err = run_slice(capsys, path, tracks=tmp_path / "missing.json")
    assert status == 2
    assert "cannot read track table" in err
    assert "breaks =" not in out


# CLEAN SLICE ARRAYS

@pytest.mark.parametrize("names", [BUILT, SLICE], ids=["built", "whole"])
@pytest.mark.parametrize("reverse", [False, True], ids=["placed left first", "placed right first"])
def test_intact_slice_passes(tmp_path, profile, table, capsys, names, reverse):
    path = build_slice(tmp_path / "intact.gds", profile, table, names, reverse=reverse)
    status, out, _ = run_slice(capsys, path)
    assert status == 0
    assert f"{path}: no breaks or shorts" in out
    assert figures(out) == ["breaks = 0", "shorts = 0"]


def test_joined_esd_tracks_pass(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        cells["bovra_termination"].shapes(metal(layout, "TopMetal2")).insert(kdb.DBox(5, 139.5, 7, 141.5))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "esd.gds", profile, table, edit=edit))
    assert status == 0
    assert figures(out) == ["breaks = 0", "shorts = 0"]


# TRACK BREAKS

@pytest.mark.parametrize("reverse", [False, True], ids=["placed left first", "placed right first"])
def test_track_from_own_stack_in_middle_cell_breaks(tmp_path, profile, table, capsys, reverse):
    def edit(layout, cells):
        remove(layout, cells["bovra_cml_buffer"], "TopMetal2", kdb.DBox(0, 152.5, 14.3, 154.5))

    path = build_slice(tmp_path / "stack.gds", profile, table, edit=edit, reverse=reverse)
    status, out, _ = run_slice(capsys, path)
    assert status == 1
    assert out.splitlines()[0] == f"{path}: break {BIAS} (no metal at bovra_cml_buffer left edge)"
    assert figures(out) == ["breaks = 1", "shorts = 0"]


@pytest.mark.parametrize("cell, box, reason", [
    ("bovra_cml_buffer", (0, 2), "no metal at bovra_cml_buffer left edge"),
    ("bovra_cml_buffer", (0, 0.6), "no metal at bovra_cml_buffer left edge"),
    ("bovra_cml_buffer", (0, 0.4), "not joined between bovra_cml_bias right edge and bovra_cml_buffer left edge"),
    ("bovra_cml_bias", (19.4, 20), "no metal at bovra_cml_bias right edge"),
    ("bovra_cml_bias", (19.6, 20), "not joined between bovra_cml_bias right edge and bovra_cml_buffer left edge"),
])
def test_track_stopping_at_shared_edge_breaks(tmp_path, profile, table, capsys, cell, box, reason):
    def edit(layout, cells):
        remove(layout, cells[cell], "TopMetal2", kdb.DBox(box[0], 152.5, box[1], 154.5))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "edge.gds", profile, table, edit=edit))
    assert status == 1
    assert f"break {BIAS} ({reason})" in out
    assert figures(out) == ["breaks = 1", "shorts = 0"]


@pytest.mark.parametrize("names, track, cell, box, status, reason", [
    # bias runs on to bovra_cml_to_cmos, which this array does not hold
    (BUILT, BIAS, "bovra_cml_buffer", (19.6, 20), 0, None),
    (BUILT, BIAS, "bovra_cml_buffer", (19.4, 20), 1, "no metal at bovra_cml_buffer right edge"),
    # inp comes from bovra_pad_pair, which this array does not hold
    (BUILT[2:], "inp TopMetal2 168.500-170.500", "bovra_termination", (0, 0.4), 0, None),
    (BUILT[2:], "inp TopMetal2 168.500-170.500", "bovra_termination", (0, 0.6), 1,
     "no metal at bovra_termination left edge"),
], ids=["right end inside", "right end past", "left end inside", "left end past"])
def test_track_at_array_end(tmp_path, profile, table, capsys, names, track, cell, box, status, reason):
    bottom = float(track.split()[-1].split("-")[0])

    def edit(layout, cells):
        remove(layout, cells[cell], "TopMetal2", kdb.DBox(box[0], bottom, box[1], bottom + 2))

    result, out, _ = run_slice(capsys, build_slice(tmp_path / "end.gds", profile, table, names, edit=edit))
    assert result == status
    if reason:
        assert f"break {track} ({reason})" in out
        assert figures(out) == ["breaks = 1", "shorts = 0"]
    else:
        assert figures(out) == ["breaks = 0", "shorts = 0"]


@pytest.mark.parametrize("cell, box, reason", [
    ("bovra_termination", (0, 9), None),
    ("bovra_termination", (15, 20), "no metal at bovra_termination right edge"),
    ("bovra_cml_bias", (11, 20), None),
    ("bovra_cml_bias", (0, 5), "no metal at bovra_cml_bias left edge"),
], ids=["first user left", "first user right", "last user right", "last user left"])
def test_track_ends_only_in_its_users(tmp_path, profile, table, capsys, cell, box, reason):
    def edit(layout, cells):
        remove(layout, cells[cell], "TopMetal2", kdb.DBox(box[0], 148.5, box[1], 150.5))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "users.gds", profile, table, edit=edit))
    if reason:
        assert status == 1
        assert f"break {VCM} ({reason})" in out
        assert figures(out) == ["breaks = 1", "shorts = 0"]
    else:
        assert status == 0


def test_shield_traced_in_each_piece(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        remove(layout, cells["bovra_termination"], "TopMetal2", kdb.DBox(0, 164.5, 1, 166.5))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "shield.gds", profile, table, edit=edit))
    assert status == 1
    assert "break shield (iovss) TopMetal2 164.500-166.500 (no metal at bovra_termination left edge)" in out
    assert figures(out) == ["breaks = 1", "shorts = 0"]


def test_floating_shield_piece_breaks(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        remove(layout, cells["bovra_cml_buffer"], "Metal2", kdb.DBox(0, 129, 20, 167))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "float.gds", profile, table, edit=edit))
    assert status == 1
    assert ("break shield (iovss) TopMetal2 164.500-166.500 (the piece from bovra_cml_buffer joins no iovss rail)"
            in out)
    assert figures(out) == ["breaks = 1", "shorts = 0"]


@pytest.mark.parametrize("tied", ["bovra_pad_pair", "bovra_termination"])
def test_shield_tied_in_one_cell_of_its_piece_passes(tmp_path, profile, table, capsys, tied):
    def edit(layout, cells):
        remove(layout, cells["bovra_termination"], "Metal2", kdb.DBox(0, 129, 20, 167))
        tie_shield(layout, cells[tied], 5)

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "tied.gds", profile, table, edit=edit))
    assert status == 0, out


def test_shield_tied_to_another_rail_shorts(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        remove(layout, cells["bovra_cml_buffer"], "Metal2", kdb.DBox(0, 129, 20, 167))
        cells["bovra_cml_buffer"].shapes(layout.layer(133, 0)).insert(kdb.DBox(3, 165, 4, 166))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "vss.gds", profile, table, edit=edit))
    assert status == 1
    assert "short shield (iovss) TopMetal2 164.500-166.500 with vss TopMetal1 160.000-178.000" in out
    assert "the piece from bovra_cml_buffer joins no iovss rail" in out


def test_rail_break_in_slice_array(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        remove(layout, cells["bovra_pad_pair"], "Metal4", kdb.DBox(50, 7, 50.1, 32.5))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "rail.gds", profile, table, edit=edit))
    assert status == 1
    assert "break iovss Metal4 7.000-32.500 (ends not joined)" in out
    assert figures(out) == ["breaks = 1", "shorts = 0"]


# TRACK SHORTS

def test_bridge_between_tracks_shorts(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        cells["bovra_cml_bias"].shapes(metal(layout, "TopMetal2")).insert(kdb.DBox(5, 150.5, 15, 152.5))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "bridge.gds", profile, table, edit=edit))
    assert status == 1
    assert f"short {BIAS} with {VCM}" in out
    assert figures(out) == ["breaks = 0", "shorts = 1"]


def test_tracks_at_one_height_shorted(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        for name in ("bovra_termination", "bovra_secondary_clamp", "bovra_cml_bias", "bovra_cml_buffer"):
            cells[name].shapes(metal(layout, "TopMetal2")).insert(kdb.DBox(0, 156.5, WIDTHS[name], 158.5))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "same.gds", profile, table, SLICE, edit=edit))
    assert status == 1
    assert "short outp TopMetal2 156.500-158.500 with padp TopMetal2 156.500-158.500" in out
    assert figures(out) == ["breaks = 0", "shorts = 1"]


def test_track_on_rail_shorts(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        cells["bovra_cml_bias"].shapes(layout.layer(133, 0)).insert(kdb.DBox(14, 153, 15, 154))

    status, out, _ = run_slice(capsys, build_slice(tmp_path / "rail.gds", profile, table, edit=edit))
    assert status == 1
    assert f"short {BIAS} with vdd TopMetal1 140.000-158.000" in out
    assert figures(out) == ["breaks = 0", "shorts = 1"]


def test_totals_over_rails_and_slices(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        remove(layout, cells["bovra_cml_buffer"], "TopMetal2", kdb.DBox(0, 152.5, 14.3, 154.5))

    edge = build(tmp_path / "edge.gds", profile)
    broken = build_slice(tmp_path / "broken.gds", profile, table, edit=edit)
    status = railtrace.main([str(edge), "--slice", str(broken), "--slice", str(broken)])
    out = capsys.readouterr().out
    assert status == 1
    assert out.splitlines()[0] == f"{edge}: no breaks or shorts"
    assert out.count(f"break {BIAS}") == 2
    assert figures(out) == ["breaks = 2", "shorts = 0"]


# UNREADABLE SLICE ARRAYS

def test_missing_slice_fails(tmp_path, capsys):
    status, out, err = run_slice(capsys, tmp_path / "missing.gds")
    assert status == 2
    assert "no such file" in err
    assert "breaks =" not in out


def test_garbled_slice_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(2).randbytes(4096))
    status, out, err = run_slice(capsys, path)
    assert status == 2
    assert "cannot read layout" in err
    assert "breaks =" not in out


@pytest.mark.parametrize("names, reason", [
    (("bovra_pad_pair", "bovra_clamp_bus", "bovra_termination"), "bovra_clamp_bus at x 160.000 is out of slice order"),
    (("bovra_cml_bias", "bovra_cml_buffer", "bovra_cml_bias"), "bovra_cml_bias at x 40.000 is out of slice order"),
    (("bovra_termination", "bovra_filler_10", "bovra_cml_bias"), "bovra_filler_10 at x 20.000 is not a slice cell"),
    (("bovra_termination", "bovra_spare"), "bovra_spare at x 20.000 is not a slice cell"),
], ids=["swapped", "twice", "filler", "unknown"])
def test_cells_outside_slice_order_fail(tmp_path, profile, table, capsys, names, reason):
    def build_named(path):
        # cell names must be unique in a layout, so a repeated cell is placed twice
        layout = kdb.Layout()
        layout.read(str(build_slice(path, profile, table, tuple(dict.fromkeys(names)))))
        top = layout.top_cells()[0]
        top.clear_insts()
        x = 0.0
        for name in names:
            top.insert(kdb.DCellInstArray(layout.cell(name).cell_index(), kdb.DTrans(kdb.DVector(x, 0))))
            x += WIDTHS.get(name, 10.0)
        layout.write(str(path))
        return path

    status, out, err = run_slice(capsys, build_named(tmp_path / "order.gds"))
    assert status == 2
    assert reason in err
    assert "breaks =" not in out


def test_no_instances_fails(tmp_path, profile, table, capsys):
    path = build_slice(tmp_path / "flat.gds", profile, table)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    layout.flatten(top.cell_index(), -1, True)
    layout.write(str(path))
    status, out, err = run_slice(capsys, path)
    assert status == 2
    assert "no instances" in err
    assert "breaks =" not in out


@pytest.mark.parametrize("placement, reason", [
    (kdb.DTrans(kdb.DTrans.M90, kdb.DVector(80, 0)), "placed rotated, mirrored or scaled"),
    (kdb.DTrans(kdb.DVector(61, 0)), "bovra_termination starts at x 61.000"),
], ids=["mirrored", "gap"])
def test_misplaced_cell_fails(tmp_path, profile, table, capsys, placement, reason):
    path = build_slice(tmp_path / "placed.gds", profile, table, ("bovra_clamp_bus", "bovra_termination"))
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    for instance in list(top.each_inst()):
        if instance.cell.name == "bovra_termination":
            instance.delete()
    top.insert(kdb.DCellInstArray(layout.cell("bovra_termination").cell_index(), placement))
    layout.write(str(path))
    status, out, err = run_slice(capsys, path)
    assert status == 2
    assert reason in err
    assert "breaks =" not in out


def test_cell_without_boundary_fails(tmp_path, profile, table, capsys):
    def edit(layout, cells):
        cells["bovra_cml_bias"].shapes(layout.layer(*railtrace.BOUNDARY)).clear()

    status, out, err = run_slice(capsys, build_slice(tmp_path / "bare.gds", profile, table, edit=edit))
    assert status == 2
    assert "bovra_cml_bias has no prBoundary" in err
    assert "breaks =" not in out


def test_slice_command_line(tmp_path, profile, table):
    def edit(layout, cells):
        remove(layout, cells["bovra_cml_buffer"], "TopMetal2", kdb.DBox(0, 152.5, 14.3, 154.5))

    intact = build_slice(tmp_path / "intact.gds", profile, table)
    broken = build_slice(tmp_path / "broken.gds", profile, table, edit=edit)
    command = [sys.executable, "-m", "bovra.railtrace"]

    def run_command(*arguments):
        return subprocess.run(command + list(arguments), cwd=ROOT, capture_output=True, text=True, timeout=60)

    clean = run_command("--slice", str(intact))
    assert clean.returncode == 0
    assert clean.stdout.splitlines()[-2:] == ["breaks = 0", "shorts = 0"]

    failing = run_command("--slice", str(broken))
    assert failing.returncode == 1
    assert failing.stdout.splitlines()[-2:] == ["breaks = 1", "shorts = 0"]

    missing = run_command("--slice", str(tmp_path / "missing.gds"))
    assert missing.returncode == 2
    assert missing.stdout == ""

    bare = run_command("--slice")
    assert bare.returncode == 2
    assert bare.stdout == ""
