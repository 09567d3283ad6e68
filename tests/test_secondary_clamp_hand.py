"""The secondary clamp's node capacitance against a hand calculation at tt.

The bench (benches/secondary_clamp.sp) reads the capacitance on each
protected node by C-V at 10 MHz on the extracted netlist. By hand, from
the same netlist: the wiring on the node, the upper diode at the 0.65 V
between the common mode and iovdd, the lower diode at the common mode,
and each series string to the other node as its two junctions at zero
bias in series, the middle node's own wiring beside the far junction. The
junctions come from each strip's extracted w and l with the kit's area
and sidewall coefficients, as the pad capacitance check takes them.
"""

import re
from pathlib import Path

import pytest

from bovra import spice as kit
from bovra.netlist import split_instance, subckt, value
from tests.test_pad_cap_hand import extract, junction

CELL = "bovra_secondary_clamp"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extract(tmp_path_factory, CELL)


def strip(model, params, reverse):
    sizes = dict(p.split("=") for p in params)
    w, l = value(sizes["w"]) * 1e6, value(sizes["l"]) * 1e6
    prefix = "d" if model == "dantenna" else "dp"
    return junction(f"{prefix}area", w * l, reverse) + junction(f"{prefix}perim", 2 * (w + l), reverse)


def series(a, b):
    return a * b / (a + b)


def hand(netlist, node, other, vddio):
    common = vddio - 0.65
    _, body = subckt(netlist.read_text(), CELL)
    wiring = {}
    diodes = []
    for line in body:
        words = line.split()
        if words[0][0] in "cC":
            for n in words[1:3]:
                wiring[n] = wiring.get(n, 0.0) + value(words[3]) * 1e15
        elif words[0][0] in "xX":
            _, nodes, model, params = split_instance(line)
            if model in ("dantenna", "dpantenna"):
                diodes.append((model, nodes, params))
    total = wiring.get(node, 0.0)
    found = 0
    for model, (anode, cathode), params in diodes:
        if model == "dpantenna" and anode == node and cathode == "iovdd":
            total += strip(model, params, vddio - common)
            found += 1
        elif model == "dantenna" and cathode == node:
            total += strip(model, params, common)
            found += 1
        elif model == "dpantenna" and anode == node:
            # string to the other node: this junction, then the far one from its well
            far = [d for d in diodes if d[1][0] == cathode and d[1][1] == other]
            assert len(far) == 1, f"no single far diode from {cathode} to {other}"
            total += series(strip(model, params, 0.0), strip(far[0][0], far[0][2], 0.0) + wiring.get(cathode, 0.0))
            found += 1
        elif model == "dpantenna" and cathode == node and anode not in ("iovss", other):
            near = [d for d in diodes if d[1][0] == other and d[1][1] == anode]
            assert len(near) == 1, f"no single diode from {other} to {anode}"
            total += series(strip(model, params, 0.0), strip(near[0][0], near[0][2], 0.0) + wiring.get(anode, 0.0))
            found += 1
    assert found == 4, f"{node}: found {found} of the four diode paths"
    return total


def test_bench_against_hand(extracted):
    folder, netlist = extracted
    deck = kit.bench("secondary_clamp", "tt", netlist.resolve())
    kit.run(deck, folder, "secondary_clamp")
    log = (folder / "secondary_clamp.log").read_text()
    bench = [float(v) for v in re.findall(r"^c_node_ff\s*=\s*([-+0-9.eE]+)", log, re.M)]
    assert len(bench) == 2
    vddio = kit.corner("tt")["params"]["vddio"]
    for (node, other), measured in zip((("inp", "inn"), ("inn", "inp")), bench):
        total = hand(netlist, node, other, vddio)
        assert total > 10, f"{node}: the hand calculation found {total:.1f} fF"
        assert measured == pytest.approx(total, rel=0.10), f"{node}: bench {measured:.1f} fF, hand {total:.1f} fF"


# WELL JUNCTIONS
# Magic's extraction has no NWell-to-substrate junction, so the wells of
# XS4 and XS2, which are inp and inn themselves, and the middle wells s1 and
# s2 add capacitance that neither the bench nor the check above sees. The
# node's own well is taken at the least the PCell draws, the strip grown by
# its 0.31 um enclosure, with the area coefficient of the kit's dsub_2kv_mod
# and no sidewall term, a lower bound. The middle wells are seen through a
# junction and are estimated at half of one well, not bounded.
DSUB_CJ = 99.77e-18 * 1e15      # fF per um2
DSUB_VJ = 0.4547
DSUB_M = 0.5


def well(params, reverse):
    sizes = dict(p.split("=") for p in params)
    w, l = value(sizes["w"]) * 1e6, value(sizes["l"]) * 1e6
    return DSUB_CJ * (w + 0.62) * (l + 0.62) / (1 + reverse / DSUB_VJ) ** DSUB_M


@pytest.mark.xfail(strict=True, reason="listed miss: with its wells the clamp adds more than 30 fF at ffhot")
def test_with_the_wells_at_ffhot(extracted):
    folder, netlist = extracted
    deck = kit.bench("secondary_clamp", "ffhot", netlist.resolve())
    kit.run(deck, folder, "secondary_clamp_ffhot")
    log = (folder / "secondary_clamp_ffhot.log").read_text()
    bench = max(float(v) for v in re.findall(r"^c_node_ff\s*=\s*([-+0-9.eE]+)", log, re.M))
    common = kit.corner("ffhot")["params"]["vddio"] - 0.65
    _, body = subckt(netlist.read_text(), CELL)
    strings = [split_instance(line) for line in body if line[0] in "xX" and split_instance(line)[2] == "dpantenna"
               and "iovdd" not in split_instance(line)[1]]
    assert len(strings) == 4
    own = well(strings[0][3], common)
    middle = 0.5 * well(strings[0][3], common)
    total = bench + own + middle
    assert total <= 30.0, f"bench {bench:.2f} fF, own well at least {own:.2f} fF, middle wells about {middle:.2f} fF, {total:.2f} fF"
