"""Vce and headroom budget of the converter's level shift, on a stand-in.

One npn13G2 follower a side, a 1.5 kohm rppd from each emitter down to the
shifted node, and an sg13_lv_nmos sink under each shifted node. The sinks
are biased apart from the bias track: an npn13G2 on the bias track draws
its current through an sg13_hv_pmos diode, which a second sg13_hv_pmos
mirrors into an sg13_lv_nmos diode. The sink current then follows iovdd
less Vbe, as the buffer's common mode does, so the shifted common mode
moves by less than iovdd does and the full swing is kept. The buffer and
its bias cell are their schematics, driven with a static differential
input of -600, -100, 100 and 600 mV.

At 3.0 V and -40 C and at 3.6 V and 125 C, at the ss, tt and ff models,
it prints each HBT's largest Vce, each source's least headroom (its
drain-to-source voltage less the model's saturation voltage, vdss) and
the range of the shifted common mode. Not a gate; `make review` runs it.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bovra import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONDITIONS = ((3.0, -40.0), (3.6, 125.0))
PROCESSES = ("ss", "tt", "ff")
INPUTS = (-0.6, -0.1, 0.1, 0.6)

FRONT = """
.subckt shift iovdd iovss vss bias outp outn dp dn
* followers and level-shift resistors
XQF1 iovdd outp ep iovss npn13G2 Nx=1
XQF2 iovdd outn en iovss npn13G2 Nx=1
XRSP ep dp iovss rppd w=2u l=11.4u
XRSN en dn iovss rppd w=2u l=11.4u
* sinks
XMSP dp nr vss vss sg13_lv_nmos w=11u l=0.5u
XMSN dn nr vss vss sg13_lv_nmos w=11u l=0.5u
* reference from the bias track
XQR pr bias er iovss npn13G2 Nx=1
XRER er iovss iovss rppd w=0.5u l=32u
XMPR pr pr iovdd iovdd sg13_hv_pmos w=10u l=0.5u
XMPM nr pr iovdd iovdd sg13_hv_pmos w=10u l=0.5u
XMR nr nr vss vss sg13_lv_nmos w=1u l=0.5u
.ends shift
"""

MEASURES = {
    "vce_follower": "v(iovdd) - v(xs.ep)",
    "vce_follower_n": "v(iovdd) - v(xs.en)",
    "vce_reference": "v(xs.pr) - v(xs.er)",
    "headroom_pmos_diode": "v(iovdd) - v(xs.pr) - @n.xs.xmpr.nsg13_hv_pmos[vdss]",
    "headroom_pmos_mirror": "v(iovdd) - v(xs.nr) - @n.xs.xmpm.nsg13_hv_pmos[vdss]",
    "headroom_sink": "v(dp) - @n.xs.xmsp.nsg13_lv_nmos[vdss]",
    "headroom_sink_n": "v(dn) - @n.xs.xmsn.nsg13_lv_nmos[vdss]",
    "common_mode": "(v(dp) + v(dn)) / 2",
    "current_ma": "i(vshift) * 1000",
}
GREATEST = {"vce_follower", "vce_reference", "current_ma"}


def deck(process, vddio, temp, vin):
    corner = spice.corner(process)
    lines = [
        f"* level-shift budget at {process}, {vddio} V, {temp} C, {vin} V in",
        spice.header(process).rstrip(),
        f".include {ROOT / 'schematic' / 'bovra_cml_buffer.spice'}",
        f".include {ROOT / 'schematic' / 'bovra_cml_bias.spice'}",
        FRONT,
        "xbias iovdd 0 vdd 0 esd vcm bias inp inn bovra_cml_bias",
        "xbuf iovdd 0 vdd 0 esd bias outp outn inp inn bovra_cml_buffer",
        "vshift iovdd shiftsup 0",
        "xs shiftsup 0 0 bias outp outn dp dn shift",
        f"vio iovdd 0 {vddio}",
        f"vcore vdd 0 {corner['vdd']}",
        f"vesd esd 0 {vddio - 0.5}",
        "ep inp vcm vd 0 0.5",
        "en inn vcm vd 0 -0.5",
        f"vd vd 0 {vin}",
        ".control",
        "option noinit noopiter",
        f"set temp={temp}",
        "op",
    ]
    for name, expression in MEASURES.items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class BudgetError(Exception):
    pass


def fold(worst, found, name):
    """Takes one run's measures into the worst so far: the greatest Vce and
    current, the least headroom, and the common mode's range."""
    missing = [m for m in MEASURES if m not in found]
    if missing:
        raise BudgetError(f"{name} measured no {', '.join(missing)}")
    for key in MEASURES:
        value = found[key]
        key = key.removesuffix("_n")
        if key == "common_mode":
            for bound, pick in (("common_mode_low", min), ("common_mode_high", max)):
                worst[bound] = value if bound not in worst else pick(worst[bound], value)
        else:
            pick = max if key in GREATEST else min
            worst[key] = value if key not in worst else pick(worst[key], value)
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/review/cml_to_cmos_budget")
    args = parser.parse_args(arguments)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for vddio, temp in CONDITIONS:
        tag = f"{vddio:.1f}".replace(".", "v") + f"_{'m' if temp < 0 else ''}{abs(temp):g}c"
        worst = {}
        for process in PROCESSES:
            for index, vin in enumerate(INPUTS):
                name = f"{process}_{tag}_{index}"
                try:
                    fold(worst, spice.run(deck(process, vddio, temp, vin), folder, name), name)
                except (RuntimeError, BudgetError) as error:
                    print(f"cml_to_cmos_budget: {error}", file=sys.stderr)
                    return 1
        for key, value in worst.items():
            print(f"{key}_{tag} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
