"""What the CML command benches share: their inputs from signoff, the other
cells' netlists, and their waveform files."""

import re
import subprocess
from pathlib import Path

from bovra import soa, spice

ROOT = Path(__file__).resolve().parents[1]


class BenchError(Exception):
    pass


def signoff_inputs(env):
    """The run's folder, the cell's netlist and the corner's header that
    signoff names; any of them missing is an error."""
    folder = spice.signoff_dir(env)
    if folder is None:
        raise BenchError(f"SIGNOFF_DIR names no folder: {env.get('SIGNOFF_DIR', '')!r}")
    netlist = Path(env.get("SIGNOFF_NETLIST", ""))
    header = Path(env.get("SIGNOFF_HEADER", ""))
    for name, path in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", header)):
        if not str(path) or not path.is_file():
            raise BenchError(f"{name} names no file: {path}")
    return folder.resolve(), netlist.resolve(), header.resolve()


def companion(cell, own_text, folder):
    """Another cell's netlist for the deck: extracted by `signoff extract`
    into folder/CELL when the bench's own netlist is Magic's (signoff's cells
    file opens with its own comment line, then Magic's), else its schematic."""
    if not re.search(r"extracted by Magic", "\n".join(own_text.splitlines()[:5])):
        return (ROOT / "schematic" / f"{cell}.spice").resolve()
    log = folder / f"{cell}_extract.log"
    result = subprocess.run(["signoff", "extract", "signoff/bovra.toml", cell, "--out", str(folder / f"{cell}_extract"),
                             "--to", str(folder / cell)], cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    path = folder / cell / f"{cell}.spice"
    if result.returncode != 0 or not path.is_file():
        raise BenchError(f"signoff extract of {cell} failed; see {log}")
    return path


def read_table(text, columns):
    """Columns of a wrdata file with one time column: (times, [values...])."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("a waveform file is empty")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != columns + 1:
            raise BenchError(f"a waveform row has {len(words)} columns, not {columns + 1}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise BenchError("a waveform row is not numbers") from None
    if len(rows) < 2:
        raise BenchError("a waveform holds fewer than two time points")
    return [r[0] for r in rows], [[r[i + 1] for r in rows] for i in range(columns)]


def transient(folder, name, head, options, step, stop, vectors, soa_nodes):
    """One transient of the deck lines `head` with the control `options`:
    the table of `vectors` (as read_table gives it) and the node voltages of
    `soa_nodes` for the SOA check, both written by wrdata."""
    deck = head + [".control", *options, f"tran {step:.4e} {stop:.4e}", "set wr_singlescale", "set wr_vecnames",
                   f"wrdata {name}.txt {' '.join(vectors)}",
                   f"wrdata {name}.soa.txt {' '.join(f'v({n})' for n in soa_nodes)}", ".endc", ".end"]
    try:
        spice.ngspice("\n".join(deck) + "\n", folder, name)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    written = spice.run_folder(folder, name)
    table = read_table((written / f"{name}.txt").read_text(), len(vectors))
    try:
        waves = soa.read_waves((written / f"{name}.soa.txt").read_text())
    except soa.SoaError as error:
        raise BenchError(str(error)) from error
    return table, waves
