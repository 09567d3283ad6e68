"""cml_buffer: swing, delay, supply current, maximum rate and SOA of bovra_cml_buffer.

The buffer is fed by bovra_cml_bias (vcm and the bias track), driven from
50 ohm on each side by a differential source about vcm, and loaded by 20 fF
on each side. Prints

    swing_mv        output peak to peak differential for a 200 mV peak to
                    peak differential square wave (500 MHz, 10 ps edges)
    delay_ps        input to output differential crossing, the slower of
                    the rising and the falling edge, in that run
    i_supply_ma     the buffer's mean current from iovdd in that run
    max_rate_gbps   the highest whole rate at which PRBS7, sent twice, passes
                    bovra.maxrate at 200 mV and at 1200 mV peak to peak
                    differential (edges a fifth of a unit interval), the
                    lower of the two; the eye is sampled at the measured
                    delay plus half a unit interval
    soa_margin_v    the least margin of the buffer's devices (bovra.soa)
                    over every run, with the square wave at 1200 mV too

Each figure is the worst of the corner itself and of the corner with iovdd
(3.0 and 3.6 V) and temperature (-40 and 125 C) stepped on their own, the
second review's R2-3; vdd reaches no device of either cell and is not
stepped. --nominal-only runs the corner alone. The rate is searched only
at the corner itself at 200 mV; every other condition and amplitude runs
one PRBS7 at that rate and is searched below it only where it fails
(bovra.maxrate.worst_rate), which finds the same least rate wherever pass
or fail is monotonic in rate.

Run by signoff as a command bench on the buffer's extracted netlist
($SIGNOFF_NETLIST); the bias cell's netlist comes from `signoff extract`
of the same configuration into the run's folder, or its schematic when the
buffer's netlist is its schematic. Exits non-zero when a run fails or does
not converge, or a figure cannot be measured.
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

CELL = "bovra_cml_buffer"
BIAS = "bovra_cml_bias"
SOURCE_OHM = 50
LOAD_F = 20e-15
SQUARE_PERIOD = 2e-9
SQUARE_EDGE = 10e-12
SMALL = 0.2          # V peak to peak differential
LARGE = 1.2
RATES = (1, 128)     # Gb/s, bisection range
STEP_VDDIO = (3.0, 3.6)
STEP_TEMP = (-40.0, 125.0)


def circuit(includes, source, vddio=None):
    """The bench around the cells; vddio as the corner's parameter unless
    a value is given."""
    supply = "{vddio}" if vddio is None else f"{vddio}"
    bus = "{vddio - 0.5}" if vddio is None else f"{vddio - 0.5:.4g}"
    lines = [f".include {path}" for path in includes]
    lines += [
        f"xbias iovdd 0 vdd 0 esd vcm bias inp inn {BIAS}",
        "vbuf iovdd bufsup 0",
        f"xbuf bufsup 0 vdd 0 esd bias outp outn inp inn {CELL}",
        f"vio iovdd 0 {supply}",
        "vcore vdd 0 {vdd}",
        f"vesd esd 0 {bus}",
        "ep ip vcm vd 0 0.5",
        "en in vcm vd 0 -0.5",
        f"rsp ip inp {SOURCE_OHM}",
        f"rsn in inn {SOURCE_OHM}",
        f"cp outp 0 {LOAD_F:.3g}",
        f"cn outn 0 {LOAD_F:.3g}",
        f"vd vd 0 pwl({source})",
    ]
    return lines


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def square(amplitude, periods=3):
    half = SQUARE_PERIOD / 2
    points = [(0.0, -amplitude / 2)]
    for k in range(1, 2 * periods + 1):
        t = k * half
        before = -amplitude / 2 if k % 2 else amplitude / 2
        points += [(t - SQUARE_EDGE / 2, before), (t + SQUARE_EDGE / 2, -before)]
    return points


def prbs(bits, rate_gbps, amplitude):
    unit = 1e-9 / rate_gbps
    edge = 0.2 * unit
    sent = bits + bits
    level = lambda b: amplitude / 2 if b else -amplitude / 2  # noqa: E731
    # from the square wave's starting level, where the operating point is
    # found as in the first run, into the first bit; only the second pass
    # is judged
    points = [(0.0, -SMALL / 2), (edge, level(sent[0]))]
    for k in range(1, len(sent)):
        if sent[k] != sent[k - 1]:
            points += [(k * unit - edge / 2, level(sent[k - 1])), (k * unit + edge / 2, level(sent[k]))]
    points.append(((len(sent) + 2) * unit, level(sent[-1])))
    return points, (len(sent) + 2) * unit


class Runner:
    def __init__(self, folder, header, buffer_netlist, bias_netlist, soa_nodes):
        self.folder = folder
        self.includes = [header, buffer_netlist, bias_netlist]
        self.soa_nodes = soa_nodes
        self.count = 0
        self.margins = []

    def run(self, source, stop, step, extra_vectors=(), condition=None):
        """One transient; condition holds a vddio and a temperature that
        replace the corner's, either or both."""
        condition = condition or {}
        self.count += 1
        name = f"run{self.count}"
        vectors = ["v(outp)", "v(outn)", "v(vd)"] + list(extra_vectors)
        head = [f"* cml_buffer {name}"] + circuit(self.includes, pwl(source), condition.get("vddio"))
        # straight into gmin stepping: the first plain Newton step of the
        # operating point meets a singular matrix at some corners
        options = ["option noinit noopiter"] + ([f"option temp={condition['temp']}"] if "temp" in condition else [])
        table, waves = transient(self.folder, name, head, options, step, stop, vectors, self.soa_nodes)
        self.margins.append(waves)
        return table


def crossing(times, values, start, rising):
    """First zero crossing after start in the given sense."""
    for i in range(1, len(times)):
        if times[i] <= start:
            continue
        a, b = values[i - 1], values[i]
        if (a < 0 <= b) if rising else (a >= 0 > b):
            return times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a)
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing after {start:.4g} s")


def square_figures(times, vout, vin, current):
    """Swing (V), delay (s), mean current (A) from the square-wave run, over
    the period that starts at its second rising edge."""
    half = SQUARE_PERIOD / 2
    start = 3 * half - SQUARE_EDGE
    highs = [v for t, v in zip(times, vout) if start + 0.7 * half <= t <= start + half - SQUARE_EDGE]
    lows = [v for t, v in zip(times, vout) if start + half + 0.7 * half <= t <= start + 2 * half - SQUARE_EDGE]
    if not highs or not lows:
        raise BenchError("the square-wave run holds no settled levels")
    swing = sum(highs) / len(highs) - sum(lows) / len(lows)
    rise_in = crossing(times, vin, start, True)
    rise_out = crossing(times, vout, rise_in, True)
    fall_in = crossing(times, vin, start + half / 2, False)
    fall_out = crossing(times, vout, fall_in, False)
    delay = max(rise_out - rise_in, fall_out - fall_in)
    window = [(t, i) for t, i in zip(times, current) if start <= t <= start + SQUARE_PERIOD]
    if len(window) < 2:
        raise BenchError("the square-wave run holds no last period")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    return swing, delay, charge / (window[-1][0] - window[0][0])


def soa_nodes(netlist_text, ports):
    """Device terminals of the buffer as ngspice names them in the bench."""
    cell_ports, body = subckt(netlist_text, CELL)
    found = soa.devices(body, "xbuf.", cell_ports, ports)
    nodes = sorted({n for _, _, terminals in found if terminals for n in terminals.values()} - {"0"})
    return found, nodes


def conditions(nominal_only):
    """The corner itself, then iovdd and temperature stepped on their own
    (second review, R2-3); vdd reaches no device of either cell."""
    found = [("corner", {})]
    if nominal_only:
        return found
    vddio = float(os.environ.get("SIGNOFF_VDDIO", "nan"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if math.isnan(vddio) or math.isnan(temp):
        raise BenchError("SIGNOFF_VDDIO and SIGNOFF_TEMP must give the corner's iovdd and temperature")
    found += [(f"iovdd {v} V", {"vddio": v}) for v in STEP_VDDIO if abs(v - vddio) > 1e-9]
    found += [(f"{t} C", {"temp": t}) for t in STEP_TEMP if abs(t - temp) > 1e-9]
    return found


def measure(runner, condition):
    """Swing, delay and current under one condition; the 1200 mV square wave
    after them counts for the SOA margin alone."""
    times, (vout_p, vout_n, vin, current) = runner.run(
        square(SMALL), 3 * SQUARE_PERIOD, SQUARE_EDGE / 10, extra_vectors=["i(vbuf)"], condition=condition)
    vout = [p - n for p, n in zip(vout_p, vout_n)]
    swing, delay, i_supply = square_figures(times, vout, vin, current)
    runner.run(square(LARGE), 3 * SQUARE_PERIOD, SQUARE_EDGE / 10, condition=condition)
    return {"swing": swing, "delay": delay, "current": i_supply}


def rates(runner, measured):
    """The rates at 200 and 1200 mV of every condition, as "rates" in its
    result, from one search at the corner's own point; measured holds
    (label, condition, result) with the corner first. Returns the PRBS7
    runs as (point, rate)."""
    bits = maxrate.prbs7()
    points = {f"{label} at {amplitude * 1e3:.0f} mV": (condition, result, amplitude)
              for label, condition, result in measured for amplitude in (SMALL, LARGE)}

    def passes(rate, point):
        condition, result, amplitude = points[point]
        source, stop = prbs(bits, rate, amplitude)
        unit = 1e-9 / rate
        t, (p, n, _) = runner.run(source, stop, unit / 40, condition=condition)
        out = [a - b for a, b in zip(p, n)]
        return maxrate.judge(t, out, bits, rate, result["delay"], result["swing"])["passed"]

    _, found, tried = maxrate.worst_rate(passes, list(points), *RATES)
    for point, (_, result, _) in points.items():
        result.setdefault("rates", []).append(found[point])
    return tried


def worst_of(results):
    """The least swing, the greatest delay and current, and the least rate
    over the conditions' results."""
    if not results:
        raise BenchError("no condition was measured")
    return (min(r["swing"] for r in results), max(r["delay"] for r in results),
            max(r["current"] for r in results), min(min(r["rates"]) for r in results))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--nominal-only", action="store_true", help="the corner alone, without the steps")
    args = parser.parse_args(arguments)
    try:
        folder, netlist, header = signoff_inputs(os.environ)
        text = netlist.read_text()
        bias = companion(BIAS, text, folder)
        ports = ["bufsup", "0", "vdd", "0", "esd", "bias", "outp", "outn", "inp", "inn"]
        found, nodes = soa_nodes(text, ports)
        runner = Runner(folder, header, netlist, bias, nodes)
        measured = [(label, condition, measure(runner, condition))
                    for label, condition in conditions(args.nominal_only)]
        tried = rates(runner, measured)
        worst = min((soa.worst(soa.margins(found, waves)[0]) for waves in runner.margins), key=lambda row: row[4])
    except (BenchError, NetlistError, soa.SoaError, maxrate.RateError) as error:
        print(f"cml_buffer: {error}", file=sys.stderr)
        return 1
    results = [(label, result) for label, _, result in measured]
    swing, delay, current, rate = worst_of([r for _, r in results])
    print(f"swing_mv = {swing * 1e3:.6g}")
    print(f"delay_ps = {delay * 1e12:.6g}")
    print(f"i_supply_ma = {current * 1e3:.6g}")
    print(f"max_rate_gbps = {rate}")
    print(f"soa_margin_v = {worst[4]:.6g}")
    corner = results[0][1]["rates"][0]
    for index, (label, r) in enumerate(results):
        words = []
        for amplitude, reached in zip((SMALL, LARGE), r["rates"]):
            if index == 0 and amplitude == SMALL:
                how = f"{reached} Gb/s, searched" + (" (the top of the search)" if reached == RATES[1] else "")
            elif reached == corner:
                how = f"at least {reached} Gb/s, checked at the corner's rate"
            else:
                how = f"{reached} Gb/s, searched below the corner's rate"
            words.append(f"at {amplitude * 1e3:.0f} mV {how}")
        print(f"* {label}: swing {r['swing'] * 1e3:.1f} mV, delay {r['delay'] * 1e12:.2f} ps, "
              f"current {r['current'] * 1e3:.3f} mA; " + "; ".join(words))
    print(f"* least SOA margin: {worst[0]} {worst[1]} {worst[3]:.4g} V against {worst[2]} V; "
          f"{runner.count} runs, {len(tried)} of them PRBS7")
    return 0


if __name__ == "__main__":
    sys.exit(main())
