"""Standby leakage of the kit's supply pads with the Bovra clamps' own leakage benches.

Each kit pad stands in for the Bovra clamp of the same rails: a wrapper
subcircuit with the clamp's name and ports instantiates the pad from the
kit's SPICE netlist, and the clamp's bench deck runs on it unchanged at
each of the specification's corners. Prints a Markdown table of i_leak_na;
exits non-zero when a run fails or gives no figure.

    python3 -m bovra.kitleak [--folder build/kitleak]
"""

import argparse
import os
import sys
from pathlib import Path

from bovra import spice

CORNERS = ("tt", "ss", "ff", "ffhot")

# bench, the Bovra clamp it was written for, the kit pad on the same rails
PAIRS = (
    ("clamp_hv_leak", "bovra_clamp_hv", "sg13g2_IOPadIOVdd"),
    ("clamp_lv_leak", "bovra_clamp_lv", "sg13g2_IOPadVdd"),
)
KIT_PORTS = "vss vdd iovss iovdd"


class KitLeakError(Exception):
    pass


def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitLeakError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    if not path.is_file():
        raise KitLeakError(f"no kit netlist at {path}")
    return path


def wrapper(clamp, pad):
    """A subcircuit named and ported as the clamp that holds the kit pad; the
    kit's resistors take their bulk from the global sub!, tied here to iovss."""
    return (f".global sub!\n"
            f".subckt {clamp} iovdd iovss vdd vss\n"
            f"xpad {KIT_PORTS} {pad}\n"
            f"vsub sub! iovss 0\n"
            f".ends {clamp}\n")


def deck(bench, clamp, pad, corner, netlist):
    return spice.bench(bench, corner, netlist, wrapper(clamp, pad), f" (on the kit's {pad})")


def leakage(figures, where):
    if "i_leak_na" not in figures:
        raise KitLeakError(f"{where}: the bench printed no i_leak_na")
    return figures["i_leak_na"]


def table(folder):
    netlist = kit_netlist()
    rows = []
    for bench, clamp, pad in PAIRS:
        values = []
        for corner in CORNERS:
            run_folder = Path(folder) / f"{pad}_{corner}"
            run_folder.mkdir(parents=True, exist_ok=True)
            try:
                figures = spice.run(deck(bench, clamp, pad, corner, netlist), run_folder)
            except RuntimeError as error:
                raise KitLeakError(str(error)) from error
            values.append(leakage(figures, f"{pad} at {corner}"))
        rows.append((pad, bench, values))
    out = ["| kit cell | bench | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for pad, bench, values in rows:
        out.append(f"| {pad} | {bench} | " + " | ".join(f"{v:.4g}" for v in values) + " |")
    return "\n".join(out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/kitleak")
    args = parser.parse_args(arguments)
    try:
        print(table(args.folder))
    except KitLeakError as error:
        print(f"kitleak: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
