"""pad_zap: HBM zaps of both signs from each pad to iovss, to iovdd and to the other pad, on the slice.

The extracted cells of the slice and bovra_clamp_hv, which signoff hands
over in $SIGNOFF_NETLIST, are wired by net name as the slice abuts them,
with the bond-pad model on each pad, and flattened by bovra.zap, which
puts the kit's 2 kV ESD diode in place of every antenna diode and turns
the HBTs' self-heating off. Each zap is the clamp benches' 2 kV waveform
behind 1.5 kohm (1.33 A peak, 10 ns rise, 150 ns decay) for 300 ns, with
the grounded net at 0 and every other net floating. Prints

    soa_margin_v   least margin of any device against its ESD limit over
                   all zaps (bovra.zap)
    i_hbt_ma       largest current per emitter of any HBT terminal over
                   all zaps

and for each zap a comment line with its end, its worst device and the
peak pad and protected-node voltages. With --kit the same zaps run on two
of the kit's sg13g2_IOPadIn beside its sg13g2_IOPadIOVdd, from the kit's
own netlist, at --corner (make kitzap); the protected node is the kit's
padres, behind its secondary protection.

Exits non-zero when a netlist or device is missing, ngspice fails, or a
waveform cannot be read.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bovra import spice, zap  # noqa: E402
from bovra.netlist import NetlistError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BONDPAD = ROOT / "models" / "bovra_bondpad.lib"
CELLS = [("bovra_clamp_bus", "bus"), ("bovra_pad_pair", "pads"), ("bovra_termination", "term"),
         ("bovra_secondary_clamp", "sec"), ("bovra_cml_bias", "bias"), ("bovra_cml_buffer", "buf"),
         ("bovra_clamp_hv", "hv")]
BOND_PADS = ["xbondp padp iovss bovra_bondpad", "xbondn padn iovss bovra_bondpad"]
KIT_PAD = "sg13g2_IOPadIn"
KIT_CLAMP = "sg13g2_IOPadIOVdd"


# THE CIRCUITS

def slice_circuit(text):
    flat = zap.Flat()
    for cell, prefix in CELLS:
        flat.add(text, cell, prefix)
    if not flat.hbt:
        raise zap.ZapError("the slice's netlists hold no npn13G2")
    return flat, BOND_PADS, {"padp": "inp", "padn": "inn"}


def kit_circuit(text):
    flat = zap.Flat(library=text)
    for pad, prefix in (("padp", "kitp"), ("padn", "kitn")):
        flat.add(text, KIT_PAD, prefix, {"pad": pad, "p2c": f"{prefix}_core"})
    flat.add(text, KIT_CLAMP, "kitclamp")
    return flat, BOND_PADS, {"padp": "kitp_leveldown_padres", "padn": "kitn_leveldown_padres"}


# THE ZAPS

def run_zap(flat, includes, extra, protected, one, folder, temp):
    name = one[0]
    watch = ["padp", "padn", *protected.values()]
    log = spice.ngspice(zap.deck(flat, includes, one, extra, watch), folder, name)
    work = spice.run_folder(folder, name)
    try:
        voltages = zap.read_table((work / f"{name}.v.txt").read_text())
        currents = zap.read_table((work / f"{name}.i.txt").read_text())
    except OSError as error:
        raise zap.ZapError(f"zap {name} wrote no waveform ({error}); see {folder / name}.log") from None
    rows = zap.margins(flat, voltages, currents, temp)
    end = voltages["time"][-1]
    pad, node = one[1], protected[one[1]]

    def peak(net):
        return max(zap.column(voltages, f"v({net})", name), key=abs)

    return {
        "rows": rows,
        "ended_ns": end * 1e9,
        "stopped": "interrupted" in log or end < zap.LENGTH * (1 - 1e-6),
        "pad_v": peak(pad),
        "protected_v": peak(node),
    }


def measure(flat, includes, extra, protected, folder, temp):
    results = {}
    for one in zap.ZAPS:
        results[one[0]] = run_zap(flat, includes, extra, protected, one, folder, temp)
    return results


def report(results):
    everything = [row for result in results.values() for row in result["rows"]]
    worst = zap.worst(everything)
    print(f"soa_margin_v = {worst[4]:.6g}")
    if zap.hbt_peak(everything) is not None:
        print(f"i_hbt_ma = {zap.hbt_peak(everything) * 1e3:.6g}")
    for name, result in results.items():
        end = "stopped on HBT current" if result["stopped"] else "ran"
        print(f"* {name}: {end} to {result['ended_ns']:.1f} ns, pad {result['pad_v']:.3f} V, "
              f"protected node {result['protected_v']:.3f} V")
        for kind, (device, what, limit, peak, margin) in zap.worst_by_kind(result["rows"]).items():
            print(f"*   {kind}: {device} {what} {peak:.4g} against {limit:g}, margin {margin:.4g} V")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", action="store_true", help="zap the kit's sg13g2_IOPadIn instead")
    parser.add_argument("--corner", default="tt", help="the corner of a --kit run")
    parser.add_argument("--folder", help="work folder of a --kit run")
    args = parser.parse_args(arguments)
    env = os.environ
    try:
        if args.kit:
            folder = Path(args.folder or ROOT / "build" / "kitzap").resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(spice.header(args.corner))
            netlist = spice.models().parents[2] / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
            temp = float(spice.corner(args.corner)["temp"])
            build = kit_circuit
        else:
            folder = spice.signoff_dir(env)
            if folder is None:
                raise zap.ZapError(f"SIGNOFF_DIR names no folder: {env.get('SIGNOFF_DIR', '')!r}")
            folder = folder.resolve()
            header = Path(env.get("SIGNOFF_HEADER", ""))
            netlist = Path(env.get("SIGNOFF_NETLIST", ""))
            try:
                temp = float(env.get("SIGNOFF_TEMP", ""))
            except ValueError:
                raise zap.ZapError("SIGNOFF_TEMP gives no temperature") from None
            build = slice_circuit
        for path in (header, netlist, BONDPAD):
            if not str(path) or not path.is_file():
                raise zap.ZapError(f"{path}: no such file")
        flat, extra, protected = build(netlist.read_text())
        # signoff's header already holds the bond-pad model, from [spice]
        includes = [header] + ([] if "bovra_bondpad" in header.read_text() else [BONDPAD])
        results = measure(flat, includes, extra, protected, folder, temp)
    except (zap.ZapError, NetlistError, RuntimeError) as error:
        print(f"pad_zap: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
