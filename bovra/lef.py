import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

METALS = [  # LEF name, GDS layer
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
DRAWING = 0
PIN = 2
LABEL = 25
BOUNDARY = (189, 4)  # prBoundary

POWER = {"iovdd", "vdd", "esd"}
GROUND = {"iovss", "vss"}
LOGIC = {"out"}                   # full-swing CMOS, routed as a signal in the core
# signal pins of cells with logic, as their Verilog and Liberty give them;
# every other pin is INOUT
DIRECTIONS = {
    "bovra_cml_buffer": {"inp": "INPUT", "inn": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT"},
    "bovra_cml_to_cmos": {"outp": "INPUT", "outn": "INPUT", "out": "OUTPUT"},
}

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
IO_LEF = "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"
PROBLEM = re.compile(r"\[(ERROR|WARNING) |^Error")
MARKER = "bovra-lef-check"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")


class LefError(Exception):
    pass


# GDS INPUT

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LefError(f"{path}: expected exactly one top cell, found {names}")
    top = tops[0]
    if not NAME.fullmatch(top.name):
        raise LefError(f"{path}: cell name {top.name!r} is not usable in LEF")
    return layout, top


def boundary(layout, top):
    index = layout.find_layer(*BOUNDARY)
    shapes = [] if index is None else [shape for shape in top.shapes(index).each() if not shape.is_text()]
    if len(shapes) != 1:
        raise LefError(f"{top.name}: expected one prBoundary shape in the top cell, found {len(shapes)}")
    polygon = shapes[0].polygon
    if not polygon.is_box():
        raise LefError(f"{top.name}: prBoundary is not a rectangle")
    box = polygon.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{top.name}: prBoundary does not start at the origin ({box.to_dtype(layout.dbu)} um)")
    return box


def region(layout, top, number, datatype, flat):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    if flat:
        return db.Region(top.begin_shapes_rec(index))
    return db.Region(top.shapes(index))


def labels(layout, top, number):
    index = layout.find_layer(number, LABEL)
    if index is None:
        return []
    found = []
    for shape in top.shapes(index).each():
        if shape.is_text():
            text = shape.text
            found.append((text.string, db.Point(text.x, text.y)))
    return found


# PINS AND OBSTRUCTIONS

def pins(layout, top):
    ports = {}  # net: [(layer, polygon)]
    covered = {}  # layer: pin region
    for name, number in METALS:
        polygons = list(region(layout, top, number, PIN, flat=False).merged().each())
        nets = [set() for _ in polygons]
        for net, point in labels(layout, top, number):
            if not NAME.fullmatch(net):
                raise LefError(f"{top.name}: label {net!r} on {name} is not a usable pin name")
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                where = point.to_dtype(layout.dbu)
                raise LefError(f"{top.name}: label {net} on {name} at {where} um has no pin shape")
            for index in hits:
                nets[index].add(net)
        used = db.Region()
        for polygon, names in zip(polygons, nets):
            if len(names) > 1:
                where = polygon.bbox().to_dtype(layout.dbu)
                raise LefError(f"{top.name}: pin shape on {name} at {where} um carries labels of "
                               f"{', '.join(sorted(names))}")
            if names:
                ports.setdefault(names.pop(), []).append((name, polygon))
                used.insert(polygon)
        covered[name] = used
    return ports, covered


def obstructions(layout, top, covered):
    found = {}
    for name, number in METALS:
        metal = region(layout, top, number, DRAWING, flat=True) - covered[name]
        metal.merge()
        if not metal.is_empty():
            found[name] = metal
    return found


def rectangles(polygon, exact, dbu):
    boxes = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not piece.is_box():
            # A slanted obstruction is widened to its bounding box, which only blocks
            # more; a pin is never widened because that would claim metal not drawn.
            if exact:
                raise LefError(f"pin shape at {polygon.bbox().to_dtype(dbu)} um is not Manhattan")
        boxes.append(piece.bbox())
    return sorted(boxes, key=key)


def key(box):
    return box.bottom, box.left, box.top, box.right


# LEF OUTPUT

def number(value, dbu):
    nanometres = value * dbu * 1000
    whole = round(nanometres)
    if abs(nanometres - whole) > 1e-6:
        raise LefError(f"coordinate {value * dbu} um is off the 1 nm grid")
    sign = "-" if whole < 0 else ""
    return f"{sign}{abs(whole) // 1000}.{abs(whole) % 1000:03d}"


def rect(box, dbu):
    values = " ".join(number(value, dbu) for value in (box.left, box.bottom, box.right, box.top))
    return f"RECT {values} ;"


def use(net):
    if net in POWER:
        return "POWER"
    if net in GROUND:
        return "GROUND"
    if net in LOGIC:
        return "SIGNAL"
    return "ANALOG"


def abstract(path):
    layout, top = load(path)
    dbu = layout.dbu
    outline = boundary(layout, top)
    ports, covered = pins(layout, top)
    blocked = obstructions(layout, top, covered)

    name = top.name
    corner = name == "bovra_corner"
    spacer = corner or name.startswith("bovra_filler_")
    order = {layer: index for index, (layer, _) in enumerate(METALS)}

    lines = [
        "# Generated by bovra/lef.py from the cell's GDS; rebuilt by make lef.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        f"    CLASS {'PAD SPACER' if spacer else 'PAD'} ;",
        "    ORIGIN 0.000 0.000 ;",
        f"    FOREIGN {name} 0.000 0.000 ;",
        f"    SIZE {number(outline.width(), dbu)} BY {number(outline.height(), dbu)} ;",
        "    SYMMETRY X Y R90 ;",
        f"    SITE {'sg13g2_cornerSite' if corner else 'sg13g2_ioSite'} ;",
    ]

    # PINS
    for net in sorted(ports):
        direction = DIRECTIONS.get(name, {}).get(net, "INOUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use(net)} ;"]
        shapes = []
        for layer, polygon in ports[net]:
            boxes = rectangles(polygon, exact=True, dbu=dbu)
            shapes.append((order[layer], [key(box) for box in boxes], layer, boxes))
        for _, _, layer, boxes in sorted(shapes, key=lambda shape: shape[:2]):
            lines += ["    PORT", f"      LAYER {layer} ;"]
            lines += [f"        {rect(box, dbu)}" for box in boxes]
            lines.append("    END")
        lines.append(f"  END {net}")

    # OBSTRUCTIONS
    if blocked:
        lines.append("  OBS")
        for layer, _ in METALS:
            if layer not in blocked:
                continue
            boxes = []
            for polygon in blocked[layer].each():
                boxes += rectangles(polygon, exact=False, dbu=dbu)
            boxes.sort(key=key)
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {rect(box, dbu)}" for box in boxes]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, output):
    output = Path(output)
    try:
        text = abstract(path)
    except Exception:
        output.unlink(missing_ok=True)
        raise
    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=f".{output.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, output)
    except BaseException:
        os.unlink(temporary)
        raise


# OPENROAD READING CHECK

def tcl_string(text):
    return '"' + re.sub(r'([\\$\[\]"])', r"\\\1", text) + '"'


def check(paths):
    paths = [Path(path).resolve() for path in paths]
    if not paths:
        raise LefError("no LEF given")
    if "PDK_ROOT" not in os.environ:
        raise LefError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"])
    openroad = shutil.which("openroad")
    if openroad is None:
        raise LefError("openroad is not on PATH")

    # OpenROAD reads a file without macros quietly, so each LEF must add masters.
    script = [
        "proc masters {} {",
        "  set count 0",
        "  foreach lib [[ord::get_db] getLibs] { incr count [llength [$lib getMasters]] }",
        "  return $count",
        "}",
        f"read_lef {tcl_string(str(root / TECH_LEF))}",
        f"read_lef {tcl_string(str(root / IO_LEF))}",
    ]
    for index, path in enumerate(paths):
        script += [
            "set before [masters]",
            f"read_lef {tcl_string(str(path))}",
            f'puts "{MARKER} {index} [expr {{[masters] - $before}}]"',
        ]
    script.append(f'puts "{MARKER} end"')

    with tempfile.TemporaryDirectory(prefix="bovra-lef-") as directory:
        tcl = Path(directory) / "check.tcl"
        tcl.write_text("\n".join(script) + "\n")
        try:
            result = subprocess.run([openroad, "-exit", "-no_init", str(tcl)], cwd=directory,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            raise LefError(f"cannot run openroad ({error})") from error
    log = result.stdout.decode("utf-8", errors="replace").splitlines()

    problems = [line for line in log if PROBLEM.search(line)]
    if result.returncode != 0:
        problems.append(f"openroad exited with status {result.returncode}")
    counts = {}
    for line in log:
        fields = line.split()
        if len(fields) == 3 and fields[0] == MARKER:
            counts[int(fields[1])] = int(fields[2])
    if f"{MARKER} end" not in log:
        problems.append("openroad stopped before reading every LEF")
    for index, path in enumerate(paths):
        if counts.get(index, 0) < 1:
            problems.append(f"{path}: no macro read")
    if problems:
        raise LefError("LEF reading check failed:\n" + "\n".join(problems))
    return log


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bovra.lef",
                                     description="Write a LEF abstract of a Bovra cell, or check LEF files in OpenROAD.")
    parser.add_argument("paths", nargs="*", metavar="FILE", help="GDS to abstract, or LEF files with --check")
    parser.add_argument("-o", "--output", help="LEF to write")
    parser.add_argument("--check", action="store_true", help="read the given LEF files in OpenROAD")
    options = parser.parse_args(arguments)

    try:
        if options.check:
            if options.output:
                parser.error("--check takes no output")
            check(options.paths)
            print(f"{len(options.paths)} LEF read by OpenROAD without errors or warnings")
        else:
            if len(options.paths) != 1 or not options.output:
                parser.error("give one GDS and -o LEF")
            write(options.paths[0], options.output)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
