import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bovra import lef

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "lef"


# TEST CELL

def box(x0, y0, x1, y1):
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def add(layout, cell, number, datatype, shape):
    cell.shapes(layout.layer(number, datatype)).insert(shape)


def label(layout, cell, number, net, x, y):
    add(layout, cell, number, 25, db.Text(net, db.Trans(db.Point(round(x * 1000), round(y * 1000)))))


def rail():
    polygon = db.Polygon(box(0, 40, 10, 60))
    polygon.insert_hole(box(4, 48, 6, 52))
    return polygon


def cell(name="bovra_test", width=10, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if boundary:
        add(layout, top, 189, 4, box(0, 0, width, 180))

    # Metal3 rails
    for datatype in (0, 2):
        add(layout, top, 30, datatype, box(0, 10, 10, 30))
        add(layout, top, 30, datatype, rail())
    label(layout, top, 30, "iovdd", 5, 20)
    label(layout, top, 30, "vss", 1, 50)

    # TopMetal2 track, drawn wider than its pin
    add(layout, top, 134, 0, box(0, 100, 10, 106))
    add(layout, top, 134, 2, box(0, 100, 10, 104))
    label(layout, top, 134, "padp", 5, 102)

    # unlabelled metal
    add(layout, top, 30, 0, box(0, 70, 10, 72))
    add(layout, top, 8, 0, box(2, 150, 8, 160))

    # kit device with its own pin shape and texts
    device = layout.create_cell("device")
    add(layout, device, 8, 0, box(0, 0, 2, 1))
    add(layout, device, 8, 2, box(0, 0, 2, 1))
    add(layout, device, 63, 0, db.Text("d", db.Trans(db.Point(1000, 500))))
    label(layout, device, 8, "gate", 1, 0.5)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Point(3000, 120000))))
    return layout, top


def save(layout, path):
    layout.write(str(path))
    return path


def parse(text):
    pins = {}
    obstructions = set()
    pin = None
    layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = pins.setdefault(words[1], {"rects": set()})
        elif words[0] == "OBS":
            pin = None
        elif words[0] in ("USE", "DIRECTION") and pin is not None:
            pin[words[0]] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rect = (layer, *(float(word) for word in words[1:5]))
            (pin["rects"] if pin is not None else obstructions).add(rect)
    return pins, obstructions


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "bovra.lef", *map(str, arguments)], cwd=REPOSITORY,
                          capture_output=True, text=True, timeout=120)


# WRITER

def test_abstract(tmp_path):
    text = lef.abstract(save(cell()[0], tmp_path / "test.gds"))
    pins, obstructions = parse(text)

    assert "    SIZE 10.000 BY 180.000 ;" in text.splitlines()
    assert "    SITE sg13g2_ioSite ;" in text.splitlines()
    assert "    CLASS PAD ;" in text.splitlines()
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert text.endswith("END LIBRARY\n")

    assert sorted(pins) == ["iovdd", "padp", "vss"]
    assert {net: pins[net]["USE"] for net in pins} == {"iovdd": "POWER", "padp": "ANALOG", "vss": "GROUND"}
    assert {pins[net]["DIRECTION"] for net in pins} == {"INOUT"}
    assert pins["iovdd"]["rects"] == {("Metal3", 0, 10, 10, 30)}
    assert pins["padp"]["rects"] == {("TopMetal2", 0, 100, 10, 104)}

    # holed rail as non-overlapping rectangles
    pieces = [box(*rect[1:]) for rect in pins["vss"]["rects"]]
    assert {rect[0] for rect in pins["vss"]["rects"]} == {"Metal3"}
    assert (db.Region(pieces) ^ db.Region(rail())).is_empty()
    assert sum(piece.area() for piece in pieces) == rail().area()

    assert obstructions == {
        ("Metal1", 3, 120, 5, 121),
        ("Metal1", 2, 150, 8, 160),
        ("Metal3", 0, 70, 10, 72),
        ("TopMetal2", 0, 104, 10, 106),
    }


def test_deterministic(tmp_path):
    gds = save(cell()[0], tmp_path / "test.gds")
    first = run(gds, "-o", tmp_path / "first.lef")
    second = run(gds, "-o", tmp_path / "second.lef")
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


@pytest.mark.parametrize("name, line, site", [
    ("bovra_filler_1", "CLASS PAD SPACER ;", "SITE sg13g2_ioSite ;"),
    ("bovra_corner", "CLASS PAD SPACER ;", "SITE sg13g2_cornerSite ;"),
    ("bovra_filler", "CLASS PAD ;", "SITE sg13g2_ioSite ;"),
])
def test_class(tmp_path, name, line, site):
    text = lef.abstract(save(cell(name)[0], tmp_path / "test.gds"))
    assert "    " + line in text.splitlines()
    assert "    " + site in text.splitlines()


def test_label_on_edge(tmp_path):
    layout, top = cell()
    label(layout, top, 30, "iovdd", 10, 30)
    assert "PIN iovdd" in lef.abstract(save(layout, tmp_path / "test.gds"))


# WRITER FAILURES

def garble(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def unbounded(path):
    return save(cell(boundary=False)[0], path)


def nested_boundary(path):
    layout = cell(boundary=False)[0]
    add(layout, layout.cell("device"), 189, 4, box(0, 0, 10, 180))
    return save(layout, path)


def shifted_boundary(path):
    layout, top = cell(boundary=False)
    add(layout, top, 189, 4, box(1, 0, 11, 180))
    return save(layout, path)


def two_tops(path):
    layout = cell()[0]
    layout.create_cell("bovra_other")
    return save(layout, path)


def bare_label(path):
    layout, top = cell()
    label(layout, top, 50, "iovdd", 5, 20)
    return save(layout, path)


def outside_label(path):
    layout, top = cell()
    label(layout, top, 30, "iovdd", 10, 30.001)
    return save(layout, path)


def shorted_label(path):
    layout, top = cell()
    label(layout, top, 30, "vdd", 8, 12)
    return save(layout, path)


def spaced_label(path):
    layout, top = cell()
    add(layout, top, 30, 2, box(0, 70, 10, 72))
    label(layout, top, 30, "pad p", 5, 71)
    return save(layout, path)


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "no such GDS file"),
    (garble, "cannot read GDS"),
    (unbounded, "found 0"),
    (nested_boundary, "found 0"),
    (shifted_boundary, "does not start at the origin"),
    (two_tops, "exactly one top cell"),
    (bare_label, "iovdd on Metal4 at 5,20 um has no pin shape"),
    (outside_label, "iovdd on Metal3 at 10,30.001 um has no pin shape"),
    (shorted_label, "carries labels of iovdd, vdd"),
    (spaced_label, "not a usable pin name"),
], ids=["missing", "garbled", "no_boundary", "nested_boundary", "shifted_boundary", "two_tops",
        "bare_label", "outside_label", "shorted_label", "spaced_label"])
def test_writer_fails(tmp_path, make, message):
    gds = make(tmp_path / "test.gds")
    output = tmp_path / "test.lef"
    output.write_text("stale\n")
    result = run(gds, "-o", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
    assert {path.name for path in tmp_path.iterdir()} <= {"test.gds"}


# OPENROAD READING CHECK

def written(tmp_path, name="bovra_test", width=10):
    gds = save(cell(name, width)[0], tmp_path / f"{name}.gds")
    output = tmp_path / f"{name}.lef"
    lef.write(gds, output)
    return output


def test_check_passes(tmp_path):
    lef.check([written(tmp_path), written(tmp_path, "bovra_filler_1")])


def test_check_corner_class(tmp_path):
    corner = written(tmp_path, "bovra_corner", 180)
    lef.check([corner])
    text = corner.read_text()
    assert "CLASS PAD SPACER ;" in text
    corner.write_text(text.replace("CLASS PAD SPACER ;", "CLASS PAD CORNER ;"))
    with pytest.raises(lef.LefError, match="ODB-0292") as failure:
        lef.check([corner])
    assert "LEFPARS-1" in str(failure.value)


@pytest.mark.parametrize("name, message", [
    ("garbled.lef", "LEFPARS-1"),
    ("empty.lef", "no macro read"),
    ("site.lef", "WARNING ODB-0186"),
    ("missing.lef", "ORD-0001"),
])
def test_check_fails(tmp_path, name, message):
    with pytest.raises(lef.LefError, match=message):
        lef.check([written(tmp_path), CASES / name])


def test_check_random_bytes(tmp_path):
    with pytest.raises(lef.LefError, match="ODB-0292"):
        lef.check([garble(tmp_path / "random.lef")])


def test_check_without_lef():
    with pytest.raises(lef.LefError, match="no LEF given"):
        lef.check([])
    result = run("--check")
    assert result.returncode != 0
    assert "no LEF given" in result.stderr


def test_check_without_kit(tmp_path, monkeypatch):
    path = written(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(lef.LefError, match="ORD-0001"):
        lef.check([path])
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(lef.LefError, match="PDK_ROOT"):
        lef.check([path])


def test_check_without_openroad(tmp_path, monkeypatch):
    path = written(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lef.LefError, match="openroad is not on PATH"):
        lef.check([path])


def test_check_timeout(tmp_path):
    with pytest.raises(lef.LefError, match="did not finish"):
        lef.check([written(tmp_path)], timeout=0.001)


def test_repository_lef():
    paths = sorted((REPOSITORY / "lef").glob("*.lef"))
    assert paths, "lef/ holds no LEF"
    lef.check(paths)
