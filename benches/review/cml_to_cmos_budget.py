"""Vce and headroom budget of bovra_cml_to_cmos, on its schematic.

The converter divides outp and outn to 0.85 of their level into an
npn13G2 pair with a resistor tail and rppd loads on iovdd, follows the
pair's collectors with an npn13G2 a side, and shifts each follower's
emitter down through an rppd to a node that a degenerated sg13_lv_nmos
sink holds; a loop sets the sinks' current so that the shifted nodes'
common mode sits near the output inverter's trip point, through an
sg13_lv_pmos source into the sinks' diode. The buffer and its bias cell
are their schematics, driven with a static differential input of -600,
-100, 100 and 600 mV.

At 3.0 V and -40 C and at 3.6 V and 125 C, at the ss, tt and ff models
(each with its own vdd), it prints each HBT's largest Vce, each source's
least headroom (its drain-to-source voltage less the model's saturation
voltage, vdss), the range of the shifted common mode and the current from
iovdd. Not a gate; `make review` runs it.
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

MEASURES = {
    "vce_pair": "v(xs.c1) - v(xs.et)",
    "vce_pair_n": "v(xs.c2) - v(xs.et)",
    "vce_follower": "v(xs.fc) - v(xs.e1)",
    "vce_follower_n": "v(xs.fc) - v(xs.e2)",
    "headroom_sink": "v(xs.d1) - v(xs.s1) - @n.xs.xms1.nsg13_lv_nmos[vdss]",
    "headroom_sink_n": "v(xs.d2) - v(xs.s2) - @n.xs.xms2.nsg13_lv_nmos[vdss]",
    "headroom_source": "v(vdd) - v(xs.kd) - @n.xs.xmc.nsg13_lv_pmos[vdss]",
    "common_mode": "v(xs.g)",
    "current_ma": "i(vshift) * 1000",
}
GREATEST = {"vce_pair", "vce_follower", "current_ma"}


def deck(process, vddio, temp, vin):
    corner = spice.corner(process)
    lines = [
        f"* converter budget at {process}, {vddio} V, {temp} C, {vin} V in",
        spice.header(process).rstrip(),
        f".include {ROOT / 'schematic' / 'bovra_cml_buffer.spice'}",
        f".include {ROOT / 'schematic' / 'bovra_cml_bias.spice'}",
        f".include {ROOT / 'schematic' / 'bovra_cml_to_cmos.spice'}",
        "xbias iovdd 0 vdd 0 esd vcm bias inp inn bovra_cml_bias",
        "xbuf iovdd 0 vdd 0 esd bias outp outn inp inn bovra_cml_buffer",
        "vshift iovdd shiftsup 0",
        "xs shiftsup 0 vdd 0 esd bias outp outn out bovra_cml_to_cmos",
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
