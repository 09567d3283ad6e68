"""The pad capacitance bench against a hand calculation at tt.

The bench (benches/pad_cap.sp) reads each pad's capacitance by C-V at
10 MHz on the extracted netlist. By hand: the bond-pad model, the wiring
capacitance on the pad's net in the same netlist, and each pad diode's
junction from its extracted area and perimeter with the kit's area and
sidewall coefficients (diodes.lib) at its bias: Dn reverse-biased by the
common mode, Dp forward-biased by the 50 mV between the common mode and
the esd bus. R_ESD's first segment adds the capacitance that the kit's
rppd card puts at its pad end (90 aF/um2 on half the body and head, 25
aF/um along it); the far end sits behind the segment on the held input.
"""

import re
import subprocess
from pathlib import Path

import pytest

from bovra import spice as kit
from bovra.netlist import split_instance, subckt, value

ROOT = Path(__file__).resolve().parents[1]
CELL = "bovra_pad_pair"


def card(name):
    """A diode model's cj (or cj0), m and vj from the kit's diodes.lib."""
    text = (kit.models() / "diodes.lib").read_text()
    line = re.search(rf"^\.MODEL\s+{name}\s+D\s*\((.*)\)", text, re.M | re.I)
    assert line, f"no model {name} in diodes.lib"
    params = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line.group(1)))
    cj = float(params.get("cj0", params.get("cj")))
    return cj, float(params["m"]), float(params["vj"])


def junction(name, size, reverse):
    """Junction capacitance in fF: size in um2 or um, reverse bias in V."""
    cj, m, vj = card(name)
    return cj * size / (1 + reverse / vj) ** m * 1e15


def extract(factory, cell):
    """A folder and the cell's netlist from `signoff extract`."""
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built (make layout)"
    folder = factory.mktemp(cell)
    result = subprocess.run(["signoff", "extract", "signoff/bovra.toml", cell, "--out", str(folder / "x"),
                             "--to", str(folder / "ex")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, folder / "ex" / f"{cell}.spice"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extract(tmp_path_factory, CELL)


RPPD_HEAD = 0.86                 # um, lhead of the kit's rppd card
RPPD_AREA_AF = 90.0
RPPD_EDGE_AF = 25.0


def rppd_end(w, l):
    """The capacitance, in fF, at one end of an rppd of w and l in um."""
    return (RPPD_AREA_AF * 0.5 * (l + RPPD_HEAD) * w + RPPD_EDGE_AF * (l + RPPD_HEAD + w)) * 1e-3


def hand(netlist, pad, vddio):
    common = vddio - 0.65
    esd = vddio - 0.7
    _, body = subckt(netlist.read_text(), CELL)
    wiring = 0.0
    diodes = 0.0
    resistor = 0.0
    for line in body:
        words = line.split()
        if words[0][0] in "cC" and pad in words[1:3]:
            wiring += value(words[3]) * 1e15
        if words[0][0] in "xX":
            _, nodes, model, params = split_instance(line)
            if pad not in nodes or model not in ("dantenna", "dpantenna", "rppd"):
                continue
            sizes = dict(p.split("=") for p in params)
            w, l = value(sizes["w"]) * 1e6, value(sizes["l"]) * 1e6
            if model == "rppd":
                resistor += rppd_end(w, l)
                continue
            area, perimeter = w * l, 2 * (w + l)
            if model == "dantenna":
                diodes += junction("darea", area, common) + junction("dperim", perimeter, common)
            else:
                diodes += junction("dparea", area, esd - common) + junction("dpperim", perimeter, esd - common)
    model = (ROOT / "models" / "bovra_bondpad.lib").read_text()
    bond = float(re.search(r"^Cpad\s+pad\s+sub\s+([0-9.]+)f", model, re.M).group(1))
    return bond + wiring + diodes + resistor, diodes


def test_bench_against_hand(extracted):
    folder, netlist = extracted
    deck = kit.bench("pad_cap", "tt", netlist.resolve(), extra=f".include {ROOT / 'models' / 'bovra_bondpad.lib'}\n")
    kit.run(deck, folder, "pad_cap")
    log = (folder / "pad_cap.log").read_text()
    bench = [float(v) for v in re.findall(r"^c_pad_ff\s*=\s*([-+0-9.eE]+)", log, re.M)]
    assert len(bench) == 2
    vddio = kit.corner("tt")["params"]["vddio"]
    for pad, measured in zip(("padp", "padn"), bench):
        total, diodes = hand(netlist, pad, vddio)
        assert diodes > 20, f"{pad}: the hand calculation found {diodes:.1f} fF of junction"
        assert measured == pytest.approx(total, rel=0.10), f"{pad}: bench {measured:.1f} fF, hand {total:.1f} fF"
