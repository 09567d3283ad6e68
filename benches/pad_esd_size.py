"""pad_esd_size: the smallest junction perimeter of any pad diode.

Run by signoff after each run of benches/pad_esd_size.sp. It reads the
extracted netlist that signoff wrote into the run's folder (cells.spice),
takes every dantenna and dpantenna of bovra_pad_pair with a terminal on a
pad (padp or padn, or a piece of one), and prints

    perimeter_um   the least 2 (w + l) among them, in um

Exits non-zero when the file or the cell is missing, a pad diode's size
cannot be read, a primitive diode stands in the cell, or no pad diode is
found.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bovra import spice  # noqa: E402
from bovra.netlist import NetlistError, on_net, split_instance, subckt, value  # noqa: E402

CELL = "bovra_pad_pair"
PADS = ("padp", "padn")
MODELS = ("dantenna", "dpantenna")


def pad_diodes(body):
    """(name, perimeter in um) of each diode with a terminal on a pad."""
    found = []
    for line in body:
        head = line[0].lower()
        if head == "d":
            raise NetlistError(f"a primitive diode has no w and l to read: {line}")
        if head != "x":
            continue
        name, nodes, model, params = split_instance(line)
        if model not in MODELS:
            continue
        if not any(on_net(node, pad) for node in nodes for pad in PADS):
            continue
        sizes = {}
        for param in params:
            key, _, text = param.partition("=")
            sizes[key.lower()] = text
        if "w" not in sizes or "l" not in sizes:
            raise NetlistError(f"{name} has no w or l: {line}")
        w, l = value(sizes["w"]), value(sizes["l"])
        if not (w > 0 and l > 0):
            raise NetlistError(f"{name} has a size that is not positive: {line}")
        found.append((name, 2 * (w + l) * 1e6))
    if not found:
        raise NetlistError(f"no dantenna or dpantenna of {CELL} has a terminal on {' or '.join(PADS)}")
    return found


def smallest(netlist_text):
    _, body = subckt(netlist_text, CELL)
    return min(perimeter for _, perimeter in pad_diodes(body))


def main():
    folder = spice.signoff_dir()
    try:
        if folder is None:
            raise NetlistError(f"SIGNOFF_DIR names no folder: {os.environ.get('SIGNOFF_DIR', '')!r}")
        path = folder / "cells.spice"
        if not path.is_file():
            raise NetlistError(f"{path}: no extracted netlist")
        perimeter = smallest(path.read_text())
    except NetlistError as error:
        print(f"pad_esd_size: {error}", file=sys.stderr)
        return 1
    print(f"perimeter_um = {perimeter:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
