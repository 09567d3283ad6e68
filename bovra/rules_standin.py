import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

DECK = Path(__file__).with_name("rules_standin.drc")
RULES = ("M1.e", "M2.e", "M3.e", "M4.e", "M5.e", "LU.b")
ENDED = "bovra stand-in rules ended"
MINUTES = 10


class InputError(Exception):
    pass


def kit_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    if not path.is_file():
        raise InputError(f"the kit's technology JSON is missing: {path}")
    return path


def top_cell(gds):
    if not Path(gds).is_file():
        raise InputError(f"{gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"{gds}: unreadable ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{gds}: {len(tops)} top cells, expected one")
    return tops[0].name


def markers(report):
    """{rule: [(x, y) centre of each marker]}; every rule must have its category."""
    database = krdb.ReportDatabase("")
    database.load(str(report))
    found = {}
    for category in database.each_category():
        found.setdefault(category.name(), [])
    missing = [rule for rule in RULES if rule not in found]
    if missing:
        raise InputError(f"{report}: no result for {', '.join(missing)}")
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            shape = value.polygon() if value.is_polygon() else None
            if shape is None:
                raise InputError(f"{report}: a {rule} marker that is not a polygon")
            box = shape.bbox()
            found[rule].append((round(box.center().x, 3), round(box.center().y, 3)))
    return found


def check(gds, rules, folder):
    top = top_cell(gds)
    report = Path(tempfile.mkdtemp(dir=folder)) / f"{top}.lyrdb"
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"top={top}",
               "-rd", f"report={report}", "-rd", f"rules={rules}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise InputError(f"{gds}: the deck did not end within {MINUTES} minutes")
    if run.returncode != 0 or ENDED not in run.stdout or not report.is_file():
        tail = (run.stderr or run.stdout).strip().splitlines()[-3:]
        raise InputError(f"{gds}: the deck did not run to its end: {' | '.join(tail)}")
    return top, markers(report)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bovra.rules_standin",
        description="Wide-line space (M1.e, M2.e to M5.e) without shielding and LU.b on every part of N+Activ, "
        "the kit's rules in the reading its deck misses.",
    )
    parser.add_argument("gds", nargs="+", metavar="CELL.gds")
    parser.add_argument("--jobs", type=int, default=2, help="deck runs side by side (default 2)")
    arguments = parser.parse_args(argv)

    total = 0
    folder = tempfile.mkdtemp(prefix="rules_standin_")
    try:
        if shutil.which("klayout") is None:
            raise InputError("klayout is not on PATH")
        rules = kit_rules()
        with ThreadPoolExecutor(max(arguments.jobs, 1)) as pool:
            results = list(pool.map(lambda gds: check(gds, rules, folder), arguments.gds))
        for gds, (top, found) in zip(arguments.gds, results):
            broken = [f"{gds}: {top}/{rule}: {len(places)} at {', '.join(f'({x}, {y})' for x, y in places)}"
                      for rule, places in found.items() if places]
            total += sum(len(places) for places in found.values())
            print("\n".join(broken) if broken else f"{gds}: {top} clean in {', '.join(RULES)}", flush=True)
    except InputError as error:
        print(f"rules_standin: {error}", file=sys.stderr)
        return 2
    except Exception:
        # a crash must never read as a clean check
        traceback.print_exc()
        print("rules_standin: check failed", file=sys.stderr)
        return 2
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    print(f"markers = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
