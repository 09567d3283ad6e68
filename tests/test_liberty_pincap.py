"""Input pin capacitance of every committed Liberty file against a second
simulation on the extraction.

Each input pin is ramped between its input_voltage group's vil and vih as
its partner of the pair moves the other way. The source's current, written
by wrdata, is integrated here with the trapezoid rule, less a straight line
through its settled values before and after the edge, and the charge over
the swing must lie within 5% of the Liberty's capacitance, rise_capacitance
and fall_capacitance. The ramp, load and settling differ from the
characteriser's.
"""

import re
from pathlib import Path

import pytest

from bovra import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pincap"
NETLISTS = ROOT / "build" / "liberty" / "netlists"
CORNERS = ("tt", "ss", "ff", "ffhot")
PAIRS = {"bovra_cml_buffer": ("inp", "inn"), "bovra_cml_to_cmos": ("outp", "outn")}
EDGE = 50e-12                      # edge start
RAMP = 80e-12                      # 0% to 100%
STOP = 600e-12
LOAD = "10f"
TOLERANCE = 0.05


class PinError(Exception):
    pass


# READING LIBERTY

def group(text, kind, name):
    """The body of `kind (name) { ... }`, braces matched."""
    match = re.search(rf"\b{kind}\s*\(\s*{re.escape(name)}\s*\)\s*\{{", text)
    if not match:
        raise PinError(f"no {kind} ({name})")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise PinError(f"{kind} ({name}) is not closed")


def number(body, attribute, where):
    match = re.search(rf"^\s*{attribute}\s*:\s*([^;]*);", body, re.M)
    if not match:
        raise PinError(f"{where} has no {attribute}")
    try:
        return float(match.group(1))
    except ValueError:
        raise PinError(f"{where}: {attribute} reads {match.group(1).strip()!r}") from None


def input_pins(text, cell):
    """Each input pin of the cell: its capacitances in F and its levels in V."""
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(pf|ff)\s*\)", text)
    if not unit:
        raise PinError("the library states no capacitive_load_unit of 1 pf or 1 ff")
    scale = 1e-12 if unit.group(1) == "pf" else 1e-15
    body = group(text, "cell", cell)
    pins = {}
    for name in re.findall(r"\bpin\s*\(\s*(\w+)\s*\)", body):
        pin = group(body, "pin", name)
        if not re.search(r"direction\s*:\s*input\s*;", pin):
            continue
        where = f"{cell}/{name}"
        levels = re.search(r"input_voltage\s*:\s*(\w+)\s*;", pin)
        if not levels:
            raise PinError(f"{where} has no input_voltage")
        voltage = group(text, "input_voltage", levels.group(1))
        pins[name] = {
            "capacitance": number(pin, "capacitance", where) * scale,
            "rise": number(pin, "rise_capacitance", where) * scale,
            "fall": number(pin, "fall_capacitance", where) * scale,
            "vil": number(voltage, "vil", levels.group(1)),
            "vih": number(voltage, "vih", levels.group(1)),
        }
    if not pins:
        raise PinError(f"{cell} has no input pin")
    return pins


def compare(liberty, simulated):
    """Misses of the Liberty's three capacitances against a simulation's
    rise and fall, beyond TOLERANCE; empty when all agree."""
    expected = {"rise": simulated["rise"], "fall": simulated["fall"],
                "capacitance": (simulated["rise"] + simulated["fall"]) / 2}
    misses = []
    for key, value in expected.items():
        if not value > 0:
            raise PinError(f"the simulation gives {value} F for {key}")
        if abs(liberty[key] - value) > TOLERANCE * value:
            misses.append(f"{key}: Liberty {liberty[key] * 1e15:.2f} fF, simulated {value * 1e15:.2f} fF")
    return misses


# THE SECOND SIMULATION

def charge(times, current, swing):
    """Charge into a pin over its edge, in F times the swing's sign: minus
    the source current's integral, less a line through its settled values
    before the edge and over the last 100 ps."""
    before = [i for t, i in zip(times, current) if t <= EDGE]
    after = [i for t, i in zip(times, current) if t >= STOP - 100e-12]
    if len(before) < 2 or len(after) < 2:
        raise PinError("the waveform does not cover the settled stretches")
    low, high = sum(before) / len(before), sum(after) / len(after)

    def settled(t):
        if t <= EDGE:
            return low
        if t >= EDGE + RAMP:
            return high
        return low + (high - low) * (t - EDGE) / RAMP

    total = 0.0
    for k in range(1, len(times)):
        if times[k] <= EDGE:
            continue
        a = current[k - 1] - settled(times[k - 1])
        b = current[k] - settled(times[k])
        total += (a + b) / 2 * (times[k] - times[k - 1])
    return -total / swing


def simulate(corner, cell, pins, folder):
    """Rise and fall capacitance in F of each pin of the pair."""
    first, second = PAIRS[cell]
    low, high = pins[first]["vil"], pins[first]["vih"]
    if (pins[second]["vil"], pins[second]["vih"]) != (low, high):
        raise PinError(f"{cell}: the pair's pins have different levels")

    def ramp(a, b):
        return f"pwl(0 {a} {EDGE:.4e} {a} {EDGE + RAMP:.4e} {b} 1 {b})"

    if cell == "bovra_cml_buffer":
        body = [f".include {NETLISTS / 'bovra_cml_buffer.spice'}", f".include {NETLISTS / 'bovra_cml_bias.spice'}",
                "xbias iovdd 0 vdd 0 esd vcm bias inp inn bovra_cml_bias",
                "xdut iovdd 0 vdd 0 esd bias outp outn inp inn bovra_cml_buffer",
                f"cp outp 0 {LOAD}", f"cn outn 0 {LOAD}"]
    else:
        body = [f".include {NETLISTS / 'bovra_cml_to_cmos.spice'}",
                "xdut iovdd 0 vdd 0 esd bias outp outn out bovra_cml_to_cmos",
                "vbias bias 0 {vddio - 1.2}", f"cout out 0 {LOAD}"]
    found = {}
    for edge, (a, b) in (("rise", (low, high)), ("fall", (high, low))):
        name = f"{corner}_{cell}_{edge}"
        deck = [f"* {cell} input charge at {corner}, {first} {edge}", spice.header(corner).rstrip(), *body,
                "vio iovdd 0 {vddio}", "vcore vdd 0 {vdd}", "vesd esd 0 {vddio - 0.5}",
                f"vfirst {first} 0 {ramp(a, b)}", f"vsecond {second} 0 {ramp(b, a)}",
                ".control", "option noinit", f"tran 0.25p {STOP:.4e} 0 0.5p",
                "set wr_singlescale", f"wrdata {name}.txt i(vfirst) i(vsecond)", ".endc", ".end"]
        spice.ngspice("\n".join(deck) + "\n", folder, name)
        rows = (spice.run_folder(folder, name) / f"{name}.txt").read_text().split("\n")
        table = [[float(word) for word in row.split()] for row in rows if row.strip()]
        times = [row[0] for row in table]
        found[first, edge] = charge(times, [row[1] for row in table], b - a)
        # the partner moves the other way
        other = "fall" if edge == "rise" else "rise"
        found[second, other] = charge(times, [row[2] for row in table], a - b)
    return {pin: {"rise": found[pin, "rise"], "fall": found[pin, "fall"]} for pin in (first, second)}


# TESTS OF THE READING AND THE COMPARISON

def test_reads_a_pin_and_its_levels():
    pins = input_pins((CASES / "good.lib").read_text(), "pair")
    assert pins["a"]["capacitance"] == pytest.approx(40e-15)
    assert pins["b"]["fall"] == pytest.approx(39e-15)
    assert (pins["a"]["vil"], pins["a"]["vih"]) == (2.6, 2.8)
    assert set(pins) == {"a", "b"}


@pytest.mark.parametrize("case, message", [
    ("missing.lib", "pair/b has no capacitance"),
    ("garbled.lib", "rise_capacitance reads '0.04x'"),
    ("no_levels.lib", "no input_voltage"),
])
def test_bad_libraries_fail(case, message):
    with pytest.raises(PinError, match=message):
        input_pins((CASES / case).read_text(), "pair")


def test_a_library_without_its_load_unit_fails():
    text = (CASES / "good.lib").read_text().replace("  capacitive_load_unit (1, pf) ;\n", "")
    with pytest.raises(PinError, match="no capacitive_load_unit"):
        input_pins(text, "pair")


def test_a_missing_cell_fails():
    with pytest.raises(PinError, match="no cell"):
        input_pins((CASES / "good.lib").read_text(), "other")


@pytest.mark.parametrize("scale, misses", [(1.0, 0), (1.049, 0), (1.051, 3), (0.951, 0), (0.949, 3)])
def test_tolerance_edges(scale, misses):
    liberty = {"capacitance": 40e-15 * scale, "rise": 41e-15 * scale, "fall": 39e-15 * scale}
    assert len(compare(liberty, {"rise": 41e-15, "fall": 39e-15})) == misses


def test_swapped_edges_are_caught():
    liberty = {"capacitance": 40e-15, "rise": 35e-15, "fall": 45e-15}
    misses = compare(liberty, {"rise": 45e-15, "fall": 35e-15})
    assert [m.split(":")[0] for m in misses] == ["rise", "fall"]


def test_a_charge_of_the_wrong_sign_fails():
    with pytest.raises(PinError, match="simulation gives"):
        compare({"capacitance": 40e-15, "rise": 40e-15, "fall": 40e-15}, {"rise": -40e-15, "fall": 40e-15})


def test_charge_of_a_plain_capacitor():
    # a 30 fF capacitor ramped by 0.2 V over RAMP, with 2 uA of settled current throughout
    times = [k * 1e-12 for k in range(int(STOP / 1e-12) + 1)]
    current = [-(2e-6 + (30e-15 * 0.2 / RAMP if EDGE < t <= EDGE + RAMP else 0.0)) for t in times]
    assert charge(times, current, 0.2) == pytest.approx(30e-15, rel=0.02)


def test_a_short_waveform_fails():
    with pytest.raises(PinError, match="settled stretches"):
        charge([0.0, 1e-12], [0.0, 0.0], 0.2)


# THE COMMITTED LIBERTY

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_capacitance_against_a_second_simulation(corner, tmp_path):
    assert all((NETLISTS / f"{cell}.spice").is_file() for cell in (*PAIRS, "bovra_cml_bias")), "make liberty first"
    text = (ROOT / "liberty" / f"bovra_{corner}.lib").read_text()
    misses = []
    for cell, pair in PAIRS.items():
        pins = input_pins(text, cell)
        assert set(pins) == set(pair), f"{cell}: input pins {sorted(pins)}"
        simulated = simulate(corner, cell, pins, tmp_path)
        for pin in pair:
            misses += [f"{cell}/{pin} at {corner}: {m}" for m in compare(pins[pin], simulated[pin])]
    assert not misses, "\n".join(misses)
