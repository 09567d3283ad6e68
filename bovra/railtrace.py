import argparse
import itertools
import os
import sys
import traceback
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as kdb

MACRO = "sg13g2_Filler200"
RAILS = ("iovss", "iovdd", "vdd", "vss")
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
VIAS = (
    ("Metal1", "Via1", 19, "Metal2"),
    ("Metal2", "Via2", 29, "Metal3"),
    ("Metal3", "Via3", 49, "Metal4"),
    ("Metal4", "Via4", 66, "Metal5"),
    ("Metal5", "TopVia1", 125, "TopMetal1"),
    ("TopMetal1", "TopVia2", 133, "TopMetal2"),
)
BOUNDARY = (189, 4)
INSET = 0.5  # probe distance from each array end, um
TOLERANCE = 1e-6


class InputError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Rail:
    net: str
    layer: str
    bottom: float
    top: float

    def __str__(self):
        return f"{self.net} {self.layer} {self.bottom:.3f}-{self.top:.3f}"


@dataclass(frozen=True)
class Profile:
    width: float
    height: float
    rails: tuple


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef")


# LEF PROFILE

def values(words, where):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise InputError(f"{where}: cannot parse number in {' '.join(words)!r}") from None


def read_profile(path, macro=MACRO):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read kit LEF {path}: {error}") from None

    start = next((number for number, line in enumerate(lines) if line.split()[:2] == ["MACRO", macro]), None)
    if start is None:
        raise InputError(f"{path}: no macro {macro}")

    size = None
    ports = defaultdict(list)
    pin = layer = None
    in_port = in_obstruction = closed = False
    for number in range(start + 1, len(lines)):
        words = lines[number].split()
        where = f"{path}:{number + 1}"
        unparsed = InputError(f"{where}: cannot parse {lines[number].strip()!r}")
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]

        # port and obstruction geometry
        if in_port or in_obstruction:
            if keyword == "LAYER" and len(words) == 3 and words[2] == ";":
                layer = words[1]
            elif keyword == "RECT" and len(words) == 6 and words[5] == ";":
                if layer is None:
                    raise InputError(f"{where}: RECT before any LAYER")
                if in_port:
                    ports[pin].append((layer, *values(words[1:5], where), where))
            elif words == ["END"]:
                in_port = in_obstruction = False
            else:
                raise unparsed

        # pin header
        elif pin is not None:
            if keyword in ("DIRECTION", "USE") and len(words) == 3 and words[2] == ";":
                pass
            elif words == ["PORT"]:
                in_port = True
                layer = None
            elif words == ["END", pin]:
                pin = None
            else:
                raise unparsed

        # macro header
        elif keyword in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE") and words[-1] == ";":
            pass
        elif keyword == "SIZE" and len(words) == 5 and words[2] == "BY" and words[4] == ";":
            size = values([words[1], words[3]], where)
        elif keyword == "PIN" and len(words) == 2:
            pin = words[1]
        elif words == ["OBS"]:
            in_obstruction = True
            layer = None
        elif words == ["END", macro]:
            closed = True
            break
        else:
            raise unparsed
    if not closed:
        raise InputError(f"{path}: macro {macro} is not closed")
    if size is None:
        raise InputError(f"{path}: macro {macro} has no SIZE")
    width, height = size

    # rail rectangles
    rails = set()
    for net in RAILS:
        if not ports[net]:
            raise InputError(f"{path}: macro {macro} has no rail {net}")
        for layer, left, bottom, right, top, where in ports[net]:
            if layer not in METALS:
                raise InputError(f"{where}: rail {net} on unknown layer {layer}")
            if abs(left) > TOLERANCE or abs(right - width) > TOLERANCE:
                raise InputError(f"{where}: rail {net} does not span the macro width")
            if not 0 <= bottom < top <= height:
                raise InputError(f"{where}: rail {net} y range {bottom}-{top} is outside the macro")
            rails.add(Rail(net, layer, bottom, top))
    return Profile(width, height, tuple(sorted(rails)))


# ARRAY CONNECTIVITY

def load(path, profile):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"{path}: cannot read layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected exactly one")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)

    boundary_layer = layout.find_layer(*BOUNDARY)
    if boundary_layer is None or top.shapes(boundary_layer).is_empty():
        raise InputError(f"{path}: no prBoundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    extent = kdb.Region(top.shapes(boundary_layer)).bbox().to_dtype(layout.dbu)
    if abs(extent.bottom) > TOLERANCE or abs(extent.top - profile.height) > TOLERANCE:
        raise InputError(
            f"{path}: prBoundary spans y {extent.bottom:.3f}-{extent.top:.3f}, "
            f"the kit rows span 0-{profile.height:.3f}"
        )
    if extent.width() <= 2 * INSET:
        raise InputError(f"{path}: array is only {extent.width():.3f} um wide")
    return layout, top, extent


def connectivity(layout, top):
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.layer(number, 0), name) for name, number in METALS.items()}
    for region in regions.values():
        extractor.connect(region)
    for lower, name, number, upper in VIAS:
        via = extractor.make_layer(layout.layer(number, 0), name)
        extractor.connect(via)
        extractor.connect(regions[lower], via)
        extractor.connect(via, regions[upper])
    extractor.extract_netlist()
    return extractor, regions


def trace(path, profile):
    layout, top, extent = load(path, profile)
    extractor, regions = connectivity(layout, top)

    # probe both ends of every rail
    ends = (("left", extent.left + INSET), ("right", extent.right - INSET))
    probes = {}
    for rail in profile.rails:
        middle = (rail.bottom + rail.top) / 2
        for end, x in ends:
            net = extractor.probe_net(regions[rail.layer], kdb.DPoint(x, middle))
            probes[rail, end] = None if net is None else net.cluster_id

    breaks = []
    for rail in profile.rails:
        left, right = probes[rail, "left"], probes[rail, "right"]
        missing = [end for end, _ in ends if probes[rail, end] is None]
        if missing:
            breaks.append(f"break {rail} (no metal at {' and '.join(missing)} end)")
        elif left != right:
            breaks.append(f"break {rail} (ends not joined)")

    # rails of different nets on one connected net
    members = defaultdict(set)
    for (rail, end), cluster in probes.items():
        if cluster is not None:
            members[cluster].add(rail)
    shorts = []
    for cluster in sorted(members):
        first = {}
        for rail in sorted(members[cluster]):
            first.setdefault(rail.net, rail)
        for one, other in itertools.combinations(sorted(first), 2):
            shorts.append(f"short {first[one]} with {first[other]}")
    return breaks, shorts


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bovra.railtrace",
        description="Trace the kit ring rails through edge arrays and count breaks and shorts.",
    )
    parser.add_argument("arrays", nargs="+", metavar="ARRAY.gds")
    arguments = parser.parse_args(argv)

    total_breaks = total_shorts = 0
    try:
        profile = read_profile(kit_lef())
        for path in arguments.arrays:
            breaks, shorts = trace(path, profile)
            total_breaks += len(breaks)
            total_shorts += len(shorts)
            print(f"{path}: {'; '.join(breaks + shorts) or 'no breaks or shorts'}", flush=True)
    except InputError as error:
        print(f"railtrace: {error}", file=sys.stderr)
        return 2
    except Exception:
        # A crash must never read as a clean trace, so it takes the unreadable-input status.
        traceback.print_exc()
        print("railtrace: trace failed", file=sys.stderr)
        return 2

    print(f"breaks = {total_breaks}")
    print(f"shorts = {total_shorts}")
    return 1 if total_breaks or total_shorts else 0


if __name__ == "__main__":
    sys.exit(main())
