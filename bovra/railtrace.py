import argparse
import itertools
import json
import os
import sys
import traceback
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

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
INSET = 0.5  # probe distance from each array end and cell edge, um
TOLERANCE = 1e-6
TABLE = Path(__file__).resolve().parents[1] / "layout" / "tracks.json"
TRACK_LAYER = "TopMetal2"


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


@dataclass(frozen=True, order=True)
class Track:
    net: str
    layer: str
    bottom: float
    top: float
    name: str

    def __str__(self):
        label = self.name if self.name == self.net else f"{self.name} ({self.net})"
        return f"{label} {self.layer} {self.bottom:.3f}-{self.top:.3f}"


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


# TRACK TABLE

@dataclass(frozen=True)
class Table:
    slice: tuple
    tracks: dict
    nets: dict
    runs: dict
    off_slice: dict

    # as BovraRing.tracks_of in the ring macro
    def tracks_of(self, cell):
        if cell in self.off_slice:
            return list(self.off_slice[cell])
        if cell not in self.slice:
            raise InputError(f"{cell} is not a Bovra ring cell")
        index = self.slice.index(cell)
        tracks = ["esd"]
        for track, (first, last) in self.runs.items():
            if self.slice.index(first) <= index <= self.slice.index(last):
                tracks.append(track)
        inputs = "inp" in tracks
        outputs = "padp" in tracks or "outp" in tracks
        if inputs and outputs:
            tracks.append("shield")
        return tracks


def read_table(path=TABLE):
    try:
        with open(path) as file:
            data = json.load(file)
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read track table {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: cannot parse track table ({error})") from None

    def fail(reason):
        return InputError(f"{path}: {reason}")

    def names(value, what, unique=True):
        if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
            raise fail(f"{what} is not a list of names")
        if unique and len(set(value)) != len(value):
            raise fail(f"{what} names a cell or track twice")
        return tuple(value)

    def number(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise fail(f"{what} is not a number")
        return float(value)

    if not isinstance(data, dict):
        raise fail("the track table is not an object")
    for key in ("slice", "tracks", "track_net", "runs", "off_slice"):
        if not isinstance(data.get(key), (list, dict)):
            raise fail(f"no {key} in the track table")
        if key != "slice" and not isinstance(data[key], dict):
            raise fail(f"{key} is not an object")

    # slice order and tracks
    cells = names(data["slice"], "slice")
    if not cells:
        raise fail("slice is empty")
    tracks = {}
    for track, spans in data["tracks"].items():
        if not isinstance(spans, list) or not spans:
            raise fail(f"track {track} has no y spans")
        tracks[track] = []
        for span in spans:
            if not isinstance(span, list) or len(span) != 2:
                raise fail(f"track {track} has a y span that is not a pair")
            bottom, top = (number(value, f"track {track} y") for value in span)
            if not bottom < top:
                raise fail(f"track {track} spans y {bottom}-{top}")
            tracks[track].append((bottom, top))
        tracks[track] = tuple(tracks[track])

    # nets, runs and off-slice cells
    nets = {track: track for track in tracks}
    for track, net in data["track_net"].items():
        if track not in tracks:
            raise fail(f"track_net names unknown track {track}")
        if not isinstance(net, str):
            raise fail(f"track_net of {track} is not a name")
        nets[track] = net
    runs = {}
    for track, run in data["runs"].items():
        if track not in tracks:
            raise fail(f"runs names unknown track {track}")
        run = names(run, f"run of {track}", unique=False)
        if len(run) != 2 or any(cell not in cells for cell in run):
            raise fail(f"run of {track} is not a first and last slice cell")
        if cells.index(run[0]) > cells.index(run[1]):
            raise fail(f"run of {track} ends before it starts")
        runs[track] = run
    for track in ("esd", "shield"):
        if track not in tracks:
            raise fail(f"no {track} track in the track table")
    for track in tracks:
        if track not in runs and track not in ("esd", "shield"):
            raise fail(f"track {track} has no run")
    off_slice = {}
    for cell, carried in data["off_slice"].items():
        if cell in cells:
            raise fail(f"off_slice names slice cell {cell}")
        off_slice[cell] = names(carried, f"off_slice {cell}")
        unknown = [track for track in off_slice[cell] if track not in tracks]
        if unknown:
            raise fail(f"off_slice {cell} names unknown track {unknown[0]}")
    return Table(cells, tracks, nets, runs, off_slice)


# ARRAY CONNECTIVITY

@dataclass(frozen=True)
class Placement:
    name: str
    left: float
    right: float


# cells of the top cell, left to right; read before the array is flattened
def placements(layout, top, path, height):
    boundary_layer = layout.find_layer(*BOUNDARY)
    found = []
    for instance in top.each_inst():
        name = instance.cell.name
        if instance.size() != 1:
            raise InputError(f"{path}: {name} is placed as an array of instances")
        trans = instance.dcplx_trans
        if trans != kdb.DCplxTrans(trans.disp):
            raise InputError(f"{path}: {name} is placed rotated, mirrored or scaled ({trans})")
        shapes = None if boundary_layer is None else kdb.Region(instance.cell.begin_shapes_rec(boundary_layer))
        if shapes is None or shapes.is_empty():
            raise InputError(f"{path}: {name} has no prBoundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
        box = shapes.bbox().to_dtype(layout.dbu).moved(trans.disp)
        if abs(box.bottom) > TOLERANCE or abs(box.top - height) > TOLERANCE:
            raise InputError(f"{path}: {name} spans y {box.bottom:.3f}-{box.top:.3f}, not 0-{height:.3f}")
        found.append(Placement(name, box.left, box.right))
    if not found:
        raise InputError(f"{path}: no instances in the top cell {top.name}")
    found.sort(key=lambda placement: placement.left)
    for before, after in zip(found, found[1:]):
        if abs(after.left - before.right) > TOLERANCE:
            raise InputError(
                f"{path}: {after.name} starts at x {after.left:.3f}, "
                f"{before.name} ends at x {before.right:.3f}; the cells must abut"
            )
    return found


def load(path, profile, with_cells=False):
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
    cells = placements(layout, top, path, profile.height) if with_cells else []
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
    return layout, top, extent, cells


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


def probe(extractor, region, x, y):
    net = extractor.probe_net(region, kdb.DPoint(x, y))
    return None if net is None else net.cluster_id


# RAIL TRACE

def rail_probes(extractor, regions, extent, profile):
    ends = (("left", extent.left + INSET), ("right", extent.right - INSET))
    probes = {}
    breaks = []
    for rail in profile.rails:
        middle = (rail.bottom + rail.top) / 2
        found = {end: probe(extractor, regions[rail.layer], x, middle) for end, x in ends}
        missing = [end for end, _ in ends if found[end] is None]
        if missing:
            breaks.append(f"break {rail} (no metal at {' and '.join(missing)} end)")
        elif found["left"] != found["right"]:
            breaks.append(f"break {rail} (ends not joined)")
        probes[rail] = [cluster for cluster in found.values() if cluster is not None]
    return probes, breaks


# TRACK TRACE

# positions of neighbouring cells that carry the track, one list a piece
def runs_in_array(table, track, cells):
    runs = []
    for position, cell in enumerate(cells):
        if track in table.tracks_of(cell.name):
            if runs and runs[-1][-1] == position - 1:
                runs[-1].append(position)
            else:
                runs.append([position])
    return runs


def check_order(table, cells, path):
    previous = None
    for cell in cells:
        if cell.name not in table.slice:
            raise InputError(
                f"{path}: {cell.name} at x {cell.left:.3f} is not a slice cell (the track trace takes slice cells only)"
            )
        if previous is not None and table.slice.index(cell.name) <= table.slice.index(previous.name):
            raise InputError(f"{path}: {cell.name} at x {cell.left:.3f} is out of slice order after {previous.name}")
        previous = cell


# Every cell on a track's run is probed inside both edges, except the first
# user's left edge and the last user's right edge, where the track starts and
# ends at that user's own stack. Shield pieces are traced apart, because a cell
# without both signal groups between them carries none.
def track_probes(extractor, regions, table, cells):
    probes = {}
    breaks = []
    pieces = []
    for name, spans in table.tracks.items():
        first, last = table.runs.get(name, (None, None))
        for run in runs_in_array(table, name, cells):
            edges = []
            for position in run:
                cell = cells[position]
                if cell.name != first:
                    edges.append((f"{cell.name} left edge", cell.left + INSET))
                if cell.name != last:
                    edges.append((f"{cell.name} right edge", cell.right - INSET))
            for bottom, top in spans:
                track = Track(table.nets[name], TRACK_LAYER, bottom, top, name)
                found = [(edge, probe(extractor, regions[TRACK_LAYER], x, (bottom + top) / 2)) for edge, x in edges]
                missing = [edge for edge, cluster in found if cluster is None]
                split = [
                    f"{one} and {other}"
                    for (one, left), (other, right) in zip(found, found[1:])
                    if left is not None and right is not None and left != right
                ]
                if missing:
                    breaks.append(f"break {track} (no metal at {', '.join(missing)})")
                elif split:
                    breaks.append(f"break {track} (not joined between {', '.join(split)})")
                clusters = [cluster for _, cluster in found if cluster is not None]
                probes.setdefault(track, []).extend(clusters)
                if not missing and not split:
                    pieces.append((track, cells[run[0]].name, clusters))
    return probes, breaks, pieces


# A track on a rail's net (the shield on iovss) must join that rail in every
# piece, or it floats between the signal groups it should screen.
def unjoined_pieces(pieces, rails):
    clusters = defaultdict(set)
    for rail, found in rails.items():
        clusters[rail.net].update(found)
    return [
        f"break {track} (the piece from {first} joins no {track.net} rail)"
        for track, first, found in pieces
        if track.net in RAILS and not clusters[track.net] & set(found)
    ]


# SHORTS

def find_shorts(probes):
    def order(item):
        return item.net, item.layer, item.bottom, item.top, str(item)

    members = defaultdict(set)
    for item, clusters in probes.items():
        for cluster in clusters:
            members[cluster].add(item)
    shorts = []
    for cluster in sorted(members):
        first = {}
        for item in sorted(members[cluster], key=order):
            first.setdefault(item.net, item)
        for one, other in itertools.combinations(sorted(first), 2):
            shorts.append(f"short {first[one]} with {first[other]}")
    return shorts


# rails always, own tracks when given the track table
def trace(path, profile, table=None):
    layout, top, extent, cells = load(path, profile, with_cells=table is not None)
    if table is not None:
        check_order(table, cells, path)
    extractor, regions = connectivity(layout, top)

    probes, breaks = rail_probes(extractor, regions, extent, profile)
    if table is not None:
        tracks, track_breaks, pieces = track_probes(extractor, regions, table, cells)
        breaks += track_breaks + unjoined_pieces(pieces, probes)
        probes.update(tracks)
    return breaks, find_shorts(probes)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bovra.railtrace",
        description="Trace the kit ring rails through edge arrays, and the own tracks through slice arrays, "
        "and count breaks and shorts.",
    )
    parser.add_argument("arrays", nargs="*", metavar="ARRAY.gds", help="array traced for the ring rails")
    parser.add_argument("--slice", action="append", default=[], metavar="SLICE.gds",
                        help="slice array traced for the ring rails and the own tracks (repeatable)")
    parser.add_argument("--tracks", default=str(TABLE), metavar="TABLE.json",
                        help="track table (default: layout/tracks.json)")
    arguments = parser.parse_args(argv)
    if not arguments.arrays and not arguments.slice:
        parser.error("give at least one ARRAY.gds or --slice SLICE.gds")

    total_breaks = total_shorts = 0
    try:
        profile = read_profile(kit_lef())
        table = read_table(arguments.tracks) if arguments.slice else None
        jobs = [(path, None) for path in arguments.arrays] + [(path, table) for path in arguments.slice]
        for path, tracks in jobs:
            breaks, shorts = trace(path, profile, tracks)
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
