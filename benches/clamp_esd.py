"""ESD-like ramp onto a clamped rail, with the supply floating.

A ramp of --volts in --rise-ns through --series ohm drives the cell's --rail
port; the --ground port, iovss and the other rails are at 0, and no supply
holds the rail. Prints

    i_clamp_ma   current into the clamp devices' terminals on the rail at the end of the ramp
    i_drive_ma   peak current the driver sends into the clamp gate
    soa_margin_v least margin of any device to its ESD limit (bovra/zap.py)

Both are read from zero-volt sources that this script puts in series with
those terminals, in a flat copy of the cell's netlist: the clamp devices are
the instances of --clamp-model whose gate is on --gate, and the driver the
instances of --driver-model with a source or drain on --gate. A net of an rc
extraction keeps its name with pieces NET__*, so a terminal is on NET when
its node is NET or begins with NET__.

Run by signoff as a command bench: it reads SIGNOFF_HEADER and
SIGNOFF_NETLIST, works in SIGNOFF_DIR, and exits non-zero when the netlist
does not hold the devices, ngspice fails, or a figure is missing.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bovra import soa, spice, zap  # noqa: E402
from bovra.netlist import NetlistError as BenchError, on_net, split_instance, subckt  # noqa: E402,F401

NGSPICE_STEPS = 500


def insert_ammeters(body, clamp_model, driver_model, gate, rail):
    """Body lines with ammeters, and the ammeter names of the clamp and the driver."""
    out = []
    clamp, driver = [], []
    for line in body:
        if not line[0] in "xX":
            out.append(line)
            continue
        name, nodes, model, params = split_instance(line)
        target = None
        if model == clamp_model and len(nodes) == 4 and on_net(nodes[1], gate):
            target, group = rail, clamp
        elif model == driver_model and len(nodes) == 4:
            target, group = gate, driver
        if target is None:
            out.append(line)
            continue
        hits = [i for i in (0, 2) if on_net(nodes[i], target)]
        if len(hits) != 1:
            raise BenchError(f"{name} ({model}) has {len(hits)} terminals on {target}, not one")
        ammeter = f"vam{len(clamp) + len(driver)}"
        inner = f"{ammeter}_n"
        out.append(f"{ammeter} {nodes[hits[0]]} {inner} 0")
        nodes = list(nodes)
        nodes[hits[0]] = inner
        out.append(" ".join([name] + nodes + [model] + params))
        group.append(ammeter)
    if not clamp:
        raise BenchError(f"no {clamp_model} with its gate on {gate}")
    if not driver:
        raise BenchError(f"no {driver_model} in the cell")
    return out, clamp, driver


def current_sum(name, ammeters, sign=""):
    """ngspice lines summing the ammeter currents, ten to a line."""
    lines = [f"let {name} = 0 * time"]
    for start in range(0, len(ammeters), 10):
        terms = " + ".join(f"i({a})" for a in ammeters[start:start + 10])
        lines.append(f"let {name} = {name} {sign or '+'} ({terms})")
    return lines


def deck(includes, ports, args, clamp, driver):
    others = [p for p in ports if p != args.rail]
    rise = args.rise_ns * 1e-9
    lines = [f"* clamp_esd: 0 to {args.volts} V in {args.rise_ns} ns through {args.series} ohm onto {args.rail}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f"vsrc clamp_esd_src 0 pwl(0 0 {rise:.6g} {args.volts})",
        f"rseries clamp_esd_src {args.rail} {args.series}",
    ]
    lines += [f"vgnd_{p} {p} 0 0" for p in others]
    lines += [".control", "set filetype=ascii", f"tran {rise / NGSPICE_STEPS:.6g} {rise:.6g}", "write soa_esd.raw"]
    lines += current_sum("iclamp", clamp)
    lines += current_sum("idrive", driver, "-")
    lines += [
        f"meas tran i_clamp_a find iclamp at={rise:.6g}",
        "meas tran i_drive_a max idrive",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^(i_clamp_a|i_drive_a)\s*=\s*([-+0-9.eE]+)")


def figures(log):
    """The two measures from an ngspice log, in mA."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable figure: {line.strip()}") from error
    for key in ("i_clamp_a", "i_drive_a"):
        if key not in found:
            raise BenchError(f"ngspice gave no {key}")
    return found["i_clamp_a"] * 1e3, found["i_drive_a"] * 1e3


def run(args, env):
    netlist = Path(env.get("SIGNOFF_NETLIST", ""))
    header = Path(env.get("SIGNOFF_HEADER", ""))
    folder = spice.signoff_dir(env)
    for name, path in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", header)):
        if not str(path) or not path.is_file():
            raise BenchError(f"{name} names no file: {path}")
    if folder is None:
        raise BenchError(f"SIGNOFF_DIR names no folder: {env.get('SIGNOFF_DIR', '')!r}")

    ports, body = subckt(netlist.read_text(), args.cell)
    if args.rail not in ports:
        raise BenchError(f"{args.rail} is not a port of {args.cell}")
    body, clamp, driver = insert_ammeters(body, args.clamp_model, args.driver_model, args.gate, args.rail)

    # the rest of the netlist (kit subcircuits it may hold) and the cell's body, flat
    text = netlist.read_text()
    flat = folder / "clamp_esd_flat.spice"
    flat.write_text(f"* {args.cell} flattened with ammeters by benches/clamp_esd.py\n" + "\n".join(body) + "\n")
    others = folder / "clamp_esd_rest.spice"
    others.write_text(strip_cell(text, args.cell))
    text = deck([header.resolve(), others.resolve(), flat.resolve()], ports, args, clamp, driver)
    raw = folder / "clamp_esd" / "soa_esd.raw"
    raw.unlink(missing_ok=True)
    try:
        log = spice.ngspice(text, folder, "clamp_esd")
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    clamp_ma, drive_ma = figures(log)
    return clamp_ma, drive_ma, esd_margin(body, raw)


def esd_margin(body, raw):
    """The worst ESD row of the flat cell's devices, from the run's raw file."""
    if not raw.is_file():
        raise BenchError(f"{raw}: ngspice wrote no waveforms")
    try:
        return zap.worst(zap.deck_margins(soa.instances(body), soa.read_raw(raw.read_text())))
    except (soa.SoaError, zap.ZapError) as error:
        raise BenchError(str(error)) from None


def strip_cell(text, cell):
    """The netlist without the cell's own subcircuit."""
    out, skip = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            skip = True
        if not skip:
            out.append(line)
        if skip and words and words[0].lower() == ".ends":
            skip = False
    return "\n".join(out) + "\n"


def parse(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--rail", required=True)
    parser.add_argument("--gate", default="trig")
    parser.add_argument("--clamp-model", required=True)
    parser.add_argument("--driver-model", required=True)
    parser.add_argument("--volts", type=float, required=True)
    parser.add_argument("--rise-ns", type=float, default=10.0)
    parser.add_argument("--series", type=float, default=10.0)
    return parser.parse_args(arguments)


def main(arguments=None):
    args = parse(arguments)
    try:
        clamp_ma, drive_ma, worst = run(args, os.environ)
    except BenchError as error:
        print(f"clamp_esd: {error}", file=sys.stderr)
        return 1
    name, what, limit, peak, margin = worst
    print(f"i_clamp_ma = {clamp_ma:.6g}")
    print(f"i_drive_ma = {drive_ma:.6g}")
    print(f"soa_margin_v = {margin:.6g}")
    print(f"* worst: {name} {what} {peak:.4g} against {limit:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
