"""Safe operating area: each device's margin to its voltage limits in a bench.

The plan's limits (section "Safe operating area"): 1.32 V between any two
terminals of an sg13_lv device, 3.6 V for an sg13_hv device, and for
npn13G2 the kit's model card (sg13g2_hbt_mod.lib): 1.6 V Vce, 1.6 V Vbe and
5.1 V Vbc. A device's margin is each limit less the largest magnitude of
its terminal voltage that the bench saw, and one within 1 uV of zero counts
as -1 uV; the bench's soa_margin_v is the least of them. Resistors, diodes and capacitors carry no limit in the plan
and are listed as not judged.

Waveforms come from ngspice's wrdata with wr_singlescale and wr_vecnames
set (a header `time v(a) v(b) ...` and one row of numbers per time point),
or from an ASCII raw file that ngspice's write command leaves with
filetype=ascii. A device's node that has no waveform, an unknown model, an
unreadable row or a bench with no judged device fails the check.
"""

import argparse
import math
import sys
from pathlib import Path

from bovra.netlist import NetlistError, split_instance, subckt

MOS_LV = 1.32
MOS_HV = 3.6
MOS_TERMINALS = ("d", "g", "s", "b")
MOS_PAIRS = [(a, b) for i, a in enumerate(MOS_TERMINALS) for b in MOS_TERMINALS[i + 1:]]

# model: terminal names in netlist order, and the limits of terminal pairs
# model names as lower case; netlists write them either way
LIMITS = {
    "sg13_lv_nmos": (MOS_TERMINALS, {pair: MOS_LV for pair in MOS_PAIRS}),
    "sg13_lv_pmos": (MOS_TERMINALS, {pair: MOS_LV for pair in MOS_PAIRS}),
    "sg13_hv_nmos": (MOS_TERMINALS, {pair: MOS_HV for pair in MOS_PAIRS}),
    "sg13_hv_pmos": (MOS_TERMINALS, {pair: MOS_HV for pair in MOS_PAIRS}),
    "npn13g2": (("c", "b", "e", "bn"), {("c", "e"): 1.6, ("b", "e"): 1.6, ("b", "c"): 5.1}),
}
NOT_JUDGED = {"rppd", "rhigh", "rsil", "dantenna", "dpantenna", "cap_cmim", "cap_rfcmim"}
GROUND = "0"
# A margin within 1 uV of zero, ngspice's absolute voltage tolerance
# (vntol), is given as -1 uV, a miss. At ff a device across a rail whose
# supply is its limit has no margin, and the sign of such a figure follows
# the solution's last digits, which change with the order of the extracted
# nodes from one extraction to the next.
UNDECIDED_V = 1e-6


class SoaError(Exception):
    pass


def read_table(text):
    """Every vector of a wrdata file: {name, lower case: [values]}, with time."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SoaError("the waveform file is empty")
    header = [name.lower() for name in lines[0]]
    if not header or header[0] != "time":
        raise SoaError("the waveform file has no header (set wr_singlescale and wr_vecnames)")
    if len(header) < 2:
        raise SoaError("the waveform file holds no vector")
    table = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise SoaError(f"line {number} of the waveform file has {len(row)} columns, not {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise SoaError(f"line {number} of the waveform file is not numbers") from None
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise SoaError(f"line {number} of the waveform file holds a value that is not finite")
        for name, value in zip(header, values):
            table[name].append(value)
    if len(lines) < 2:
        raise SoaError("the waveform file holds no time point")
    return table


def read_waves(text):
    """Node voltages from a wrdata file: {node: [volts at each time point]}."""
    table = read_table(text)
    waves = {}
    for name, values in table.items():
        if name == "time":
            continue
        if not (name.startswith("v(") and name.endswith(")")):
            raise SoaError(f"the waveform {name} is not a node voltage")
        waves[name[2:-1]] = values
    return waves


def read_raw(text):
    """Node voltages of one plot of an ngspice ASCII raw file: {node: values}."""
    lines = text.splitlines()
    fields = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, rest = lines[index].partition(":")
        if colon:
            fields[key.strip().lower()] = rest.strip()
        index += 1
    if index == len(lines):
        raise SoaError("the raw file has no variable list (write it with filetype=ascii)")
    if fields.get("flags", "").split() != ["real"]:
        raise SoaError(f"the raw file holds {fields.get('flags') or 'no flags'}, not one real plot")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SoaError("the raw file gives no count of variables or points") from None
    names, kinds = [], []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise SoaError(f"unreadable variable line in the raw file: {line.strip()}")
        names.append(words[1].lower())
        kinds.append(words[2])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise SoaError("the raw file's variable list is cut short")
    numbers = " ".join(lines[index + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise SoaError(f"the raw file holds {len(numbers)} numbers, not {points * (count + 1)} for {points} points")
    for name, kind in zip(names, kinds):
        if kind == "voltage" and not (name.startswith("v(") and name.endswith(")")):
            raise SoaError(f"the voltage {name} is not named v(node)")
    waves = {name[2:-1]: [] for name, kind in zip(names, kinds) if kind == "voltage"}
    if points < 1:
        raise SoaError("the raw file holds no point")
    if not waves:
        raise SoaError("the raw file holds no node voltage")
    for point in range(points):
        row = numbers[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise SoaError(f"point {point} of the raw file is numbered {row[0]}")
        for name, kind, word in zip(names, kinds, row[1:]):
            try:
                number = float(word)
            except ValueError:
                raise SoaError(f"point {point} of the raw file is not numbers") from None
            if math.isnan(number) or math.isinf(number):
                raise SoaError(f"point {point} of the raw file holds a value that is not finite")
            if kind == "voltage":
                waves[name[2:-1]].append(number)
    return waves


def instances(body, prefix="", ports=(), outer=()):
    """(name, model in lower case, [nodes], [parameters]) of each X line.
    Inside an instance, a port's node is the outer node it is joined to and
    any other node is named with the instance's prefix, as ngspice names it."""
    if len(ports) != len(outer):
        raise SoaError(f"{len(outer)} outer nodes for {len(ports)} ports")
    joined = dict(zip(ports, outer))

    def node(n):
        if n == GROUND:
            return n
        return joined.get(n, prefix + n)

    found = []
    for line in body:
        if line[0] not in "xX":
            continue
        name, nodes, model, params = split_instance(line)
        found.append((prefix + name, model.lower(), [node(n) for n in nodes], params))
    return found


def devices(body, prefix="", ports=(), outer=()):
    """(name, model, {terminal: node}) of each X line with a limit, or
    (name, model, None) for one that the plan gives none."""
    found = []
    for name, model, nodes, _ in instances(body, prefix, ports, outer):
        if model in NOT_JUDGED:
            found.append((name, model, None))
            continue
        if model not in LIMITS:
            raise SoaError(f"{name}: no limits are known for model {model}")
        terminals, _ = LIMITS[model]
        if len(nodes) != len(terminals):
            raise SoaError(f"{name}: {model} has {len(nodes)} terminals, not {len(terminals)}")
        found.append((name, model, dict(zip(terminals, nodes))))
    return found


def margins(found, waves, limits=LIMITS):
    """Each judged terminal pair's (device, pair, limit, peak, margin), and the
    names of devices not judged."""
    table, skipped = [], []
    for name, model, terminals in found:
        if terminals is None:
            skipped.append(name)
            continue
        for (a, b), limit in limits[model][1].items():
            wave_a, wave_b = (wave(waves, terminals[t], name) for t in (a, b))
            if len(wave_a) != len(wave_b):
                raise SoaError(f"{name}: the waveforms of {a} and {b} differ in length")
            peak = max(abs(x - y) for x, y in zip(wave_a, wave_b))
            margin = limit - peak
            table.append((name, f"v{a}{b}", limit, peak, -UNDECIDED_V if abs(margin) < UNDECIDED_V else margin))
    if not table:
        raise SoaError("no device with a voltage limit in the bench")
    return table, skipped


def wave(waves, node, device):
    if node == GROUND:
        length = len(next(iter(waves.values()))) if waves else 0
        return [0.0] * length
    key = node.lower()
    if key not in waves:
        raise SoaError(f"{device}: node {node} has no waveform")
    return waves[key]


def worst(table):
    """The row of least margin; the first such row where two are equal."""
    return min(table, key=lambda row: row[4])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", required=True, help="the cell's instance name in the bench")
    parser.add_argument("--nodes", required=True, help="the instance's outer nodes, in port order")
    parser.add_argument("--waves", required=True)
    args = parser.parse_args(arguments)
    try:
        for path in (args.netlist, args.waves):
            if not Path(path).is_file():
                raise SoaError(f"{path}: no such file")
        ports, body = subckt(Path(args.netlist).read_text(), args.cell)
        found = devices(body, args.instance + ".", ports, args.nodes.split())
        table, skipped = margins(found, read_waves(Path(args.waves).read_text()))
    except (SoaError, NetlistError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    name, pair, limit, peak, margin = worst(table)
    print(f"soa_margin_v = {margin:.6g}")
    print(f"* worst: {name} {pair} {peak:.4g} V against {limit} V; not judged: {', '.join(skipped) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
