"""soa_post: the safe-operating-area margin of a deck bench, after signoff runs it.

The deck writes its waveforms with `write soa_NAME.raw` and filetype=ascii
into the run's folder. This script reads them with the deck signoff ran
(run.sp) and the extracted netlist (cells.spice), takes each instance of a
cell of that netlist at the deck's top level, and prints

    soa_margin_v   the least margin of any device of those instances, in V

with --limits operation for the plan's normal-operation limits (bovra/soa.py)
or --limits esd for the ESD limits of the datasheet (bovra/zap.py). Devices
that the deck places itself are bench parts and are not judged. Exits
non-zero when a file, an instance or a waveform is missing or garbled, or
when no device is judged.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bovra import soa, spice, zap  # noqa: E402
from bovra.netlist import NetlistError, logical_lines, split_instance, subckt  # noqa: E402


def cell_names(text):
    return {line.split()[1] for line in logical_lines(text)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def top_instances(deck_text, cells):
    """(name, cell, [nodes]) of each instance of a cell at the deck's top level."""
    found, inside = [], None
    for line in logical_lines(deck_text):
        head = line.split()[0].lower()
        if inside:
            if head == inside:
                inside = None
            continue
        if head in (".subckt", ".control"):
            inside = ".ends" if head == ".subckt" else ".endc"
            continue
        if head[0] != "x":
            continue
        name, nodes, model, _ = split_instance(line)
        if model in cells:
            found.append((name.lower(), model, nodes))
    if inside:
        raise NetlistError(f"the deck has no {inside}")
    return found


def rows_of(deck_text, netlist_text, waves, limits):
    cells = cell_names(netlist_text)
    placed = top_instances(deck_text, cells)
    if not placed:
        raise NetlistError("the deck places no cell of the extracted netlist")
    devices = []
    for name, cell, nodes in placed:
        ports, body = subckt(netlist_text, cell)
        if limits == "operation":
            devices += soa.devices(body, name + ".", ports, nodes)
        else:
            devices += soa.instances(body, name + ".", ports, nodes)
    if limits == "operation":
        return soa.margins(devices, waves)[0]
    return zap.deck_margins(devices, waves)


def judge(folder, limits):
    deck, netlist = folder / "run.sp", folder / "cells.spice"
    for path in (deck, netlist):
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
    raws = sorted(folder.glob("soa_*.raw"))
    if not raws:
        raise NetlistError(f"{folder}: the deck wrote no soa_*.raw")
    rows = []
    for raw in raws:
        rows += rows_of(deck.read_text(), netlist.read_text(), soa.read_raw(raw.read_text()), limits)
    return soa.worst(rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", choices=("operation", "esd"), required=True)
    args = parser.parse_args(arguments)
    folder = spice.signoff_dir()
    try:
        if folder is None:
            raise NetlistError(f"SIGNOFF_DIR names no folder: {os.environ.get('SIGNOFF_DIR', '')!r}")
        name, what, limit, peak, margin = judge(folder, args.limits)
    except (NetlistError, soa.SoaError, zap.ZapError) as error:
        print(f"soa_post: {error}", file=sys.stderr)
        return 1
    print(f"soa_margin_v = {margin:.6g}")
    print(f"* worst: {name} {what} {peak:.4g} against {limit:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
