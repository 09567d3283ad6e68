"""Metal resistance from each pad to the bus clamp's drains (pad_path, DR-10).

Measured on the rc extraction of bovra_slice, the slice array, which signoff
hands over as the cell's netlist ($SIGNOFF_NETLIST; built by bovra/slice_rc.py,
whose Dn diodes sit on their port nodes and lie on no path from a pad
through Dp to the bus). Each pad diode Dp (dpantenna, pad to esd) counts as
a short; every finger of the bus clamp has its esd terminal joined to one
sink; all other devices are left out. One ampere into a pad's port then
gives the path's resistance:

    r_path_ohm   printed once for padp and once for padn

With every active device left out, the bench has no device with a voltage
limit and prints no SOA margin.

Run by signoff as a command bench; no corner bears on it (Magic's sheet
resistances are nominal). Exits non-zero when a file or device is missing,
ngspice fails, or a figure is not printed.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bovra import spice  # noqa: E402
from bovra.netlist import NetlistError, on_net, split_instance, subckt, value  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ARRAY = "bovra_slice"
PADS = ("padp", "padn")


class BenchError(Exception):
    pass


# THE ARRAY

def clamp_instance(schematic_text):
    """The instance name of bovra_clamp_bus in the array's schematic."""
    found = []
    for line in schematic_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] == "bovra_clamp_bus":
            found.append(words[0])
    if len(found) != 1:
        raise BenchError(f"the array holds {len(found)} bovra_clamp_bus, not one")
    return found[0]


# THE DC DECK

def path_deck(body, pad, clamp_gate):
    """Resistors that reach the pad through Dp and the clamp fingers, with
    each Dp a short and the fingers' esd terminals joined into ground;
    returns the resistor lines and the pad's node."""
    resistors, shorts = [], []
    diodes = fingers = 0
    for line in body:
        head = line[0].lower()
        if head == "r":
            words = line.split()
            if len(words) < 4:
                raise BenchError(f"cannot read the resistor line: {line}")
            resistors.append((words[0], words[1], words[2], value(words[3])))
        elif head == "x":
            name, nodes, model, _ = split_instance(line)
            if model == "dpantenna" and len(nodes) == 2 and any(on_net(nodes[0], p) for p in PADS):
                shorts.append((nodes[0], nodes[1]))
                diodes += 1
            elif model == "sg13_hv_nmos" and len(nodes) == 4 and on_net(nodes[1], clamp_gate):
                hits = [n for n in (nodes[0], nodes[2]) if on_net(n, "esd")]
                if len(hits) != 1:
                    raise BenchError(f"{name} has {len(hits)} terminals on esd, not one")
                shorts.append((hits[0], "0"))
                fingers += 1
        elif head not in "c*.":
            raise BenchError(f"unexpected netlist line: {line}")
    if diodes != len(PADS):
        raise BenchError(f"found {diodes} pad-to-esd dpantenna, not {len(PADS)}")
    if not fingers:
        raise BenchError(f"no sg13_hv_nmos with its gate on {clamp_gate}")

    # a short joins its two nodes into one, the sink being ground
    joined = {}

    def find(table, node):
        table.setdefault(node, node)
        while table[node] != node:
            table[node] = table[table[node]]
            node = table[node]
        return node

    def join(table, a, b):
        a, b = find(table, a), find(table, b)
        if a != b:
            if a == "0":
                a, b = b, a
            table[a] = b

    for a, b in shorts:
        join(joined, a, b)
    named = []
    for n, a, b, r in resistors:
        a, b = find(joined, a), find(joined, b)
        if a != b:
            named.append((n, a, b, r))

    # keep what the pad reaches; nothing else may float
    reach = {}
    for _, a, b, _ in named:
        join(reach, a, b)
    node = find(joined, pad)
    if node not in reach:
        raise BenchError(f"no resistor reaches the port {pad}")
    if "0" not in reach or find(reach, node) != find(reach, "0"):
        raise BenchError(f"{pad} does not reach the clamp through the resistors and Dp")
    group = find(reach, node)
    kept = [f"{n} {a} {b} {r:.9g}" for n, a, b, r in named if find(reach, a) == group]
    return kept, node


def deck(lines, node, pad):
    return "\n".join(
        [f"* pad_path: 1 A from {pad} into the bus clamp's esd terminals"]
        + lines
        + [f"ipath 0 {node} 1", ".control", "op", f"let r_path = v({node})", 'echo "r_path_ohm = $&r_path"',
           ".endc", ".end"]
    ) + "\n"


def run_deck(text, folder, name):
    try:
        found = spice.run(text, folder, name)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    if "r_path_ohm" not in found:
        raise BenchError(f"ngspice gave no r_path_ohm; see {folder / name}.log")
    return found["r_path_ohm"]


# THE BENCH

def measure(folder, netlist, schematic):
    for path in (netlist, schematic):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    gate = clamp_instance(schematic.read_text()) + "_trig"
    _, body = subckt(netlist.read_text(), ARRAY)
    figures = {}
    for pad in PADS:
        lines, node = path_deck(body, pad, gate)
        figures[pad] = run_deck(deck(lines, node, pad), folder, f"pad_path_{pad}")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", default=str(ROOT / "build" / "schematic" / f"{ARRAY}.spice"))
    args = parser.parse_args(arguments)
    folder = spice.signoff_dir()
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if folder is None:
            raise BenchError(f"SIGNOFF_DIR names no folder: {os.environ.get('SIGNOFF_DIR', '')!r}")
        if not netlist:
            raise BenchError("SIGNOFF_NETLIST is not set")
        figures = measure(folder.resolve(), Path(netlist), Path(args.schematic))
    except (BenchError, NetlistError) as error:
        print(f"pad_path: {error}", file=sys.stderr)
        return 1
    for pad in PADS:
        print(f"r_path_ohm = {figures[pad]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
