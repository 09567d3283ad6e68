"""cml_to_cmos: delay, maximum rate, duty, supply current and SOA of bovra_cml_to_cmos.

The converter takes outp and outn of bovra_cml_buffer, which bovra_cml_bias
feeds, and drives 20 fF from out; the buffer is driven from 50 ohm on each
side by a differential source about vcm. Prints

    delay_ps        the converter's own delay, from the crossing of outp and
                    outn to out at half vdd, the slower edge of a 200 mV
                    peak to peak differential square wave (1 GHz, 10 ps edges)
    duty_pct        out's share of time above half vdd for 1010 at 10 Gb/s,
                    printed at 200 mV and at 1200 mV for every condition
    i_supply_ma     the converter's mean current from iovdd and vdd
                    together, over one pass of PRBS7 at 10 Gb/s and 200 mV
    max_rate_gbps   the highest whole rate at which PRBS7, sent twice,
                    passes bovra.maxrate at 200 mV and at 1200 mV, read on
                    out less half vdd against a swing of vdd; the eye is
                    sampled at the measured delay from the source to out
                    plus half a unit interval
    soa_margin_v    the least margin of the converter's devices (bovra.soa)
                    over every run

Each figure is the worst of the corner and of the corner with iovdd (3.0
and 3.6 V), vdd (1.08 and 1.32 V) and temperature (-40 and 125 C) stepped
on their own (second review, R2-3). The rate is searched once, at the
corner itself at 200 mV; every other condition and amplitude runs one
PRBS7 at that rate and is searched below it only where it fails
(bovra.maxrate.worst_rate). A swallowed or added bit is a wrong bit there,
so it fails the rate (R2-5). --nominal-only runs the corner alone.

Run by signoff as a command bench on the converter's extracted netlist
($SIGNOFF_NETLIST); the buffer's and the bias cell's netlists come from
`signoff extract` into the run's folder, or their schematics when the
converter's netlist is its schematic. Exits non-zero when a run fails or
does not converge, or a figure cannot be measured.
"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bovra import maxrate, soa  # noqa: E402
from bovra.cmlbench import BenchError, companion, signoff_inputs, transient  # noqa: E402
from bovra.netlist import NetlistError, subckt  # noqa: E402

CELL = "bovra_cml_to_cmos"
BUFFER = "bovra_cml_buffer"
BIAS = "bovra_cml_bias"
PORTS = ["convio", "0", "convdd", "0", "esd", "bias", "outp", "outn", "out"]
SOURCE_OHM = 50
LOAD_F = 20e-15
EDGE = 10e-12
SQUARE_PERIOD = 1e-9
DUTY_RATE = 10       # Gb/s, 1010
CURRENT_RATE = 10    # Gb/s, PRBS7
SMALL = 0.2          # V peak to peak differential at the buffer's input
LARGE = 1.2
RATES = (4, 40)      # Gb/s, bisection range
TAIL = 0.3e-9        # s after the last bit, more than the delay from the source
SQUARE_STEP = EDGE
RATE_STEPS = 10      # time step cap, per unit interval
STEP_VDDIO = (3.0, 3.6)
STEP_VDD = (1.08, 1.32)
STEP_TEMP = (-40.0, 125.0)


# THE CIRCUIT

def circuit(includes, source, condition):
    """The bench around the three cells; a condition replaces the corner's
    vddio or vdd with its own."""
    supply = f"{condition['vddio']}" if "vddio" in condition else "{vddio}"
    bus = f"{condition['vddio'] - 0.5:.4g}" if "vddio" in condition else "{vddio - 0.5}"
    core = f"{condition['vdd']}" if "vdd" in condition else "{vdd}"
    lines = [f".include {path}" for path in includes]
    lines += [
        f"xbias iovdd 0 vdd 0 esd vcm bias inp inn {BIAS}",
        f"xbuf iovdd 0 vdd 0 esd bias outp outn inp inn {BUFFER}",
        "vconvio iovdd convio 0",
        "vconvdd vdd convdd 0",
        f"xconv {' '.join(PORTS)} {CELL}",
        f"vio iovdd 0 {supply}",
        f"vcore vdd 0 {core}",
        f"vesd esd 0 {bus}",
        "ep ip vcm vd 0 0.5",
        "en in vcm vd 0 -0.5",
        f"rsp ip inp {SOURCE_OHM}",
        f"rsn in inn {SOURCE_OHM}",
        f"cout out 0 {LOAD_F:.3g}",
        f"vd vd 0 pwl({source})",
    ]
    return lines


# SOURCES
# Each source starts at the 200 mV low level, where the operating point is
# found, and moves into its pattern after one edge.

def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def chain(parts):
    """Parts (bits, rate in Gb/s, amplitude, edge or None for a fifth of a
    unit interval) one after another: the points, each part's start and the
    run's end time, which leaves the output TAIL after the last bit."""
    points, level, t, starts = [(0.0, -SMALL / 2)], -SMALL / 2, 0.0, []
    for bits, rate_gbps, amplitude, edge in parts:
        unit = 1e-9 / rate_gbps
        edge = 0.2 * unit if edge is None else edge
        starts.append(t)
        for k, bit in enumerate(bits):
            new = amplitude / 2 if bit else -amplitude / 2
            if new == level:
                continue
            at = t + k * unit
            if at == 0.0:
                points.append((edge, new))
            else:
                points += [(at - edge / 2, level), (at + edge / 2, new)]
            level = new
        t += len(bits) * unit
    stop = t + TAIL
    points.append((stop, level))
    return points, starts, stop


def pattern(bits, rate_gbps, amplitude, edge=None):
    """bits at rate_gbps, and the run's end time."""
    points, _, stop = chain([(bits, rate_gbps, amplitude, edge)])
    return points, stop


def square(amplitude):
    """Three periods of the delay square wave, low first."""
    return pattern([0, 1] * 3, 1e-9 / (SQUARE_PERIOD / 2), amplitude, EDGE)


# RUNS

class Runner:
    def __init__(self, folder, includes, soa_nodes):
        self.folder = folder
        self.includes = includes
        self.soa_nodes = soa_nodes
        self.count = 0
        self.margins = []

    def run(self, source, stop, step, condition):
        """One transient: times, v(out), v(outp) - v(outn), v(vd), the
        converter's supply current and v(vdd)."""
        self.count += 1
        name = f"run{self.count}"
        vectors = ["v(out)", "v(outp)", "v(outn)", "v(vd)", "i(vconvio)", "i(vconvdd)", "v(vdd)"]
        head = [f"* cml_to_cmos {name}"] + circuit(self.includes, pwl(source), condition)
        # straight into gmin stepping, as in cml_buffer. The bias cell's
        # replica HBT stopped 1200 mV runs with "timestep too small" under
        # the default reltol of 1e-3, and at 4 Gb/s and ffhot under the
        # trapezoidal method at any step cap tried; gear integration runs
        # them.
        options = ["option noinit noopiter reltol=1e-4 method=gear"]
        options += [f"option temp={condition['temp']}"] if "temp" in condition else []
        (times, (out, outp, outn, vd, iio, idd, vdd)), waves = transient(
            self.folder, name, head, options, step, stop, vectors, self.soa_nodes)
        self.margins.append(waves)
        return {"t": times, "out": out, "in": [p - n for p, n in zip(outp, outn)], "vd": vd,
                "current": [a + b for a, b in zip(iio, idd)], "vdd": sum(vdd) / len(vdd)}


# MEASURES

def crossing(times, values, level, start, rising):
    """First crossing of level after start in the given sense."""
    for i in range(1, len(times)):
        if times[i] <= start:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            return times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a)
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g} s")


def delays(wave):
    """From the square-wave run: the converter's delay (outp - outn crossing
    to out at half vdd) and the source-to-out delay, each the slower edge,
    over the period that starts at the second rising edge."""
    half = SQUARE_PERIOD / 2
    start = 3 * half - EDGE
    middle = wave["vdd"] / 2
    rise_vd = crossing(wave["t"], wave["vd"], 0.0, start, True)
    rise_in = crossing(wave["t"], wave["in"], 0.0, start, True)
    rise_out = crossing(wave["t"], wave["out"], middle, rise_in, True)
    fall_vd = crossing(wave["t"], wave["vd"], 0.0, start + half / 2, False)
    fall_in = crossing(wave["t"], wave["in"], 0.0, start + half / 2, False)
    fall_out = crossing(wave["t"], wave["out"], middle, fall_in, False)
    own = max(rise_out - rise_in, fall_out - fall_in)
    total = max(rise_out - rise_vd, fall_out - fall_vd)
    return own, total


def duty(wave, rate_gbps, periods, end):
    """Out's share of time above half vdd over the `periods` periods of a
    1010 pattern before end, from its rising crossings, in percent."""
    period = 2e-9 / rate_gbps
    middle = wave["vdd"] / 2
    first = end - periods * period
    rises, falls = [], []
    t = first
    while True:
        try:
            rise = crossing(wave["t"], wave["out"], middle, t, True)
        except BenchError:
            break
        if rise > end:
            break
        fall = crossing(wave["t"], wave["out"], middle, rise, False)
        rises.append(rise)
        falls.append(fall)
        t = rise + period / 4
    if len(rises) < 2:
        raise BenchError(f"out does not toggle through the 1010 pattern ({len(rises)} rising crossings)")
    high = sum(f - r for r, f in zip(rises, falls)) / len(rises)
    spans = [b - a for a, b in zip(rises, rises[1:])]
    return 100 * high / (sum(spans) / len(spans))


def mean_current(wave, start, stop):
    window = [(t, i) for t, i in zip(wave["t"], wave["current"]) if start <= t <= stop]
    if len(window) < 2:
        raise BenchError("the current run holds no window")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    return charge / (window[-1][0] - window[0][0])


# CONDITIONS

def conditions(nominal_only):
    """The corner itself, then iovdd, vdd and temperature stepped on their own."""
    found = [("corner", {})]
    if nominal_only:
        return found
    corner = {}
    for key, variable in (("vddio", "SIGNOFF_VDDIO"), ("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        try:
            corner[key] = float(os.environ.get(variable, "nan"))
        except ValueError:
            corner[key] = math.nan
        if math.isnan(corner[key]):
            raise BenchError(f"{variable} must give the corner's {key}")
    for key, steps, unit in (("vddio", STEP_VDDIO, "V iovdd"), ("vdd", STEP_VDD, "V vdd"),
                             ("temp", STEP_TEMP, "C")):
        found += [(f"{value:g} {unit}", {key: value}) for value in steps if abs(value - corner[key]) > 1e-9]
    return found


def measure(runner, condition):
    """Delays, duty at both amplitudes and the current under one condition,
    in one run: the square wave, 1010 at each amplitude, then PRBS7."""
    toggles = [1, 0] * 12
    bits = maxrate.prbs7()
    source, starts, stop = chain([([0, 1] * 3, 1e-9 / (SQUARE_PERIOD / 2), SMALL, EDGE),
                                  (toggles, DUTY_RATE, SMALL, None), (toggles, DUTY_RATE, LARGE, None),
                                  (bits, CURRENT_RATE, SMALL, None)])
    wave = runner.run(source, stop, SQUARE_STEP, condition)
    own, total = delays(wave)
    length = len(toggles) * 1e-9 / DUTY_RATE
    duties = [duty(wave, DUTY_RATE, 4, start + length) for start in starts[1:3]]
    current = mean_current(wave, starts[3], starts[3] + len(bits) * 1e-9 / CURRENT_RATE)
    return {"delay": own, "latency": total, "duty": duties, "current": current}


def rates(runner, measured):
    """The rates at 200 and 1200 mV of every condition, into each result's
    "rates", from one search at the corner's own point; returns the runs tried."""
    bits = maxrate.prbs7()
    points = {f"{label} at {amplitude * 1e3:.0f} mV": (condition, result, amplitude)
              for label, condition, result in measured for amplitude in (SMALL, LARGE)}

    def passes(rate, point):
        condition, result, amplitude = points[point]
        source, stop = pattern(bits + bits, rate, amplitude)
        wave = runner.run(source, stop, 1e-9 / rate / RATE_STEPS, condition)
        values = [v - wave["vdd"] / 2 for v in wave["out"]]
        return maxrate.judge(wave["t"], values, bits, rate, result["latency"], wave["vdd"])["passed"]

    _, found, tried = maxrate.worst_rate(passes, list(points), *RATES)
    for point, (_, result, _) in points.items():
        result.setdefault("rates", []).append(found[point])
    return tried


def worst_of(results):
    """The greatest delay and current and the least rate over the results."""
    if not results:
        raise BenchError("no condition was measured")
    return (max(r["delay"] for r in results), max(r["current"] for r in results),
            min(min(r["rates"]) for r in results))


# NETLISTS

def soa_nodes(netlist_text):
    cell_ports, body = subckt(netlist_text, CELL)
    found = soa.devices(body, "xconv.", cell_ports, PORTS)
    nodes = sorted({n for _, _, terminals in found if terminals for n in terminals.values()} - {"0"})
    return found, nodes


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--nominal-only", action="store_true", help="the corner alone, without the steps")
    args = parser.parse_args(arguments)
    try:
        folder, netlist, header = signoff_inputs(os.environ)
        text = netlist.read_text()
        found, nodes = soa_nodes(text)
        includes = [header, netlist] + [companion(c, text, folder) for c in (BUFFER, BIAS)]
        runner = Runner(folder, includes, nodes)
        measured = [(label, condition, measure(runner, condition))
                    for label, condition in conditions(args.nominal_only)]
        tried = rates(runner, measured)
        worst = min((soa.worst(soa.margins(found, waves)[0]) for waves in runner.margins), key=lambda row: row[4])
    except (BenchError, NetlistError, soa.SoaError, maxrate.RateError) as error:
        print(f"cml_to_cmos: {error}", file=sys.stderr)
        return 1
    results = [(label, result) for label, _, result in measured]
    delay, current, rate = worst_of([r for _, r in results])
    print(f"delay_ps = {delay * 1e12:.6g}")
    print(f"max_rate_gbps = {rate}")
    for _, r in results:
        for value in r["duty"]:
            print(f"duty_pct = {value:.6g}")
    print(f"i_supply_ma = {current * 1e3:.6g}")
    print(f"soa_margin_v = {worst[4]:.6g}")
    for label, r in results:
        print(f"* {label}: delay {r['delay'] * 1e12:.2f} ps ({r['latency'] * 1e12:.2f} ps from the source), "
              f"duty {r['duty'][0]:.2f} and {r['duty'][1]:.2f} %, current {r['current'] * 1e3:.3f} mA, "
              f"rates {r['rates'][0]} and {r['rates'][1]} Gb/s")
    print(f"* least SOA margin: {worst[0]} {worst[1]} {worst[3]:.4g} V against {worst[2]} V; "
          f"{runner.count} runs, {len(tried)} of them PRBS7")
    return 0


if __name__ == "__main__":
    sys.exit(main())
