"""Pad zaps: extracted cells wired as the slice abuts them, with ESD models in place of the antenna diodes.

The kit's antenna-diode models carry kilo-ohms of series resistance and are
not valid at ESD currents, so each dantenna becomes the kit's diodevss_2kv
and each dpantenna its diodevdd_2kv, with m the strip's junction perimeter
over the 2 kV diode's 58.08 um (the basis of the pad diodes' sizing rule).
Every npn13G2 runs with self-heating off (selft = 0), because the model's
thermal node runs away at tens of milliamperes and the transient stops.

The ESD limits, stated once in the datasheet with their sources:

    gate oxide       gate to drain, source and bulk: 6.0 V sg13_hv, 3.0 V
                     sg13_lv (the specification's rail overshoot limits)
    HBT junctions    reverse Vbe 1.6 V and reverse Vbc 5.1 V (vbe_max and
                     vbc_max of the kit's model card); terminal current
                     3.5 mA per emitter (NPN13G2_ICMAX, process specification)
    rppd             1.2 mA per um of width (IMRPPD, process specification)

Each limit becomes a margin in volts: a voltage limit less the peak seen; a
current limit on rppd as its drawn resistance times the current left below
the limit; on an HBT as kT/q ln(limit / peak current), the rise of an ideal
junction's voltage that would take it to the limit, which is negative as
soon as the current passes it. A zap stops once any HBT's current per
emitter passes the limit.
"""

import math
import re

from bovra import soa
from bovra.netlist import NetlistError, split_instance, subckt, value

KIT_DIODE_PERIMETER = 58.08      # um, diodevdd_2kv and diodevss_2kv
GATE_LIMIT = {"sg13_hv_nmos": 6.0, "sg13_hv_pmos": 6.0, "sg13_lv_nmos": 3.0, "sg13_lv_pmos": 3.0}
VBE_REVERSE = 1.6
VBC_REVERSE = 5.1
HBT_EMITTER_A = 3.5e-3
RPPD_A_PER_UM = 1.2e-3
RPPD_SHEET = 260.0               # ohm per square
RPPD_HEAD = 35.0                 # ohm um, each end
RPPD_DW = 0.006                  # um
BOLTZMANN_Q = 8.617333e-5        # V per K

HBM_VOLTS = 2000
HBM_OHM = 1.5e3
RISE = 10e-9
DECAY = 150e-9
LENGTH = 300e-9
STEP = 0.5e-9
FLOAT_OHM = 1e9

# name, zapped pad, grounded net, sign
ZAPS = [
    ("padp_iovss_pos", "padp", "iovss", 1), ("padp_iovss_neg", "padp", "iovss", -1),
    ("padn_iovss_pos", "padn", "iovss", 1), ("padn_iovss_neg", "padn", "iovss", -1),
    ("padp_iovdd_pos", "padp", "iovdd", 1), ("padp_iovdd_neg", "padp", "iovdd", -1),
    ("padn_iovdd_pos", "padn", "iovdd", 1), ("padn_iovdd_neg", "padn", "iovdd", -1),
    ("padp_padn_pos", "padp", "padn", 1), ("padp_padn_neg", "padp", "padn", -1),
]


class ZapError(Exception):
    pass


# THE FLAT CIRCUIT

def params_of(words):
    found = {}
    for word in words:
        key, _, text = word.partition("=")
        found[key.lower()] = text
    return found


SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def size_um(params, key, name):
    """A size in um; as in SPICE, letters after the scale (27.78um) are a unit."""
    if key not in params:
        raise ZapError(f"{name} has no {key}")
    match = SPICE_NUMBER.match(params[key].lower())
    if not match:
        raise ZapError(f"{name}: unreadable number {params[key]!r}")
    try:
        return value(match.group(1) + (match.group(2) or "")) * 1e6
    except NetlistError as error:
        raise ZapError(f"{name}: {error}") from None


def perimeter_m(params, name):
    """m of the 2 kV subcircuit for a strip: its junction perimeter over the kit diode's."""
    w, l = size_um(params, "w", name), size_um(params, "l", name)
    if w <= 0 or l <= 0:
        raise ZapError(f"{name} has a strip of {w} by {l} um")
    return 2 * (w + l) / KIT_DIODE_PERIMETER


def rppd_ohm(w, l):
    return RPPD_SHEET * l / (w + RPPD_DW) + 2 * RPPD_HEAD / w


class Flat:
    """The cells flattened into one netlist at the top level, with ammeters
    on every npn13G2's collector, base and emitter and on every rppd, and
    the devices that the limits judge."""

    def __init__(self, substrate="iovss", library=""):
        self.lines = []
        self.substrate = substrate
        # subcircuits that instances may name, flattened in their turn (the
        # kit's I/O cells are hierarchical)
        self.library = library
        self.mos = []          # (name, model, {d g s b: node})
        self.hbt = []          # (name, emitters, {c b e: node}, [ammeters])
        self.rppd = []         # (name, ohm, limit A, ammeter)
        self.nets = set()

    def defines(self, model):
        return bool(self.library) and re.search(rf"(?im)^\.subckt\s+{re.escape(model)}\s", self.library)

    def add(self, text, cell, prefix, nets=None, top=True):
        """The subcircuit cell of text, its ports joined to the nets of the
        same name (or as nets maps them) and other nodes named prefix_node."""
        ports, body = subckt(text, cell)
        nets = nets or {}
        joined = {port: nets.get(port, port) for port in ports}
        if top:
            self.nets.update(joined.values())

        def node(n):
            if n == "0":
                return n
            if n.lower() == "sub!":
                return self.substrate
            return joined.get(n, f"{prefix}_{n}")

        def named(word):
            return f"{word[0]}{prefix}_{word[1:]}"

        for line in body:
            head = line[0].lower()
            if head in "rc":
                words = line.split()
                if len(words) < 4:
                    raise ZapError(f"{cell}: cannot read the line: {line}")
                self.lines.append(" ".join([named(words[0]), node(words[1]), node(words[2])] + words[3:]))
            elif head == "x":
                try:
                    name, nodes, model, params = split_instance(line)
                except NetlistError as error:
                    raise ZapError(f"{cell}: {error}") from None
                inner = [node(n) for n in nodes]
                if self.defines(model):
                    ports_inner, _ = subckt(self.library, model)
                    if len(ports_inner) != len(inner):
                        raise ZapError(f"{cell}: {name} gives {len(inner)} nodes to {model}, which has {len(ports_inner)}")
                    self.add(self.library, model, f"{prefix}_{name[1:]}", dict(zip(ports_inner, inner)), top=False)
                else:
                    self.device(named(name), inner, model, params, cell)
            else:
                raise ZapError(f"{cell}: unexpected netlist line: {line}")

    def device(self, name, nodes, model, params, cell):
        kind = model.lower()
        given = params_of(params)
        if kind in ("dantenna", "dpantenna"):
            if len(nodes) != 2:
                raise ZapError(f"{name}: {kind} with {len(nodes)} nodes")
            m = perimeter_m(given, name)
            anode, cathode = nodes
            if kind == "dantenna":
                # anode is the substrate; the subcircuit's well diode is left shorted
                self.lines.append(f"{name} {anode} {cathode} {anode} diodevss_2kv m={m:.6g}")
            else:
                self.lines.append(f"{name} {cathode} {anode} {self.substrate} diodevdd_2kv m={m:.6g}")
        elif kind == "npn13g2":
            if len(nodes) != 4:
                raise ZapError(f"{name}: npn13G2 with {len(nodes)} nodes")
            try:
                emitters = int(given.get("nx", "1"))
            except ValueError:
                raise ZapError(f"{name}: unreadable Nx") from None
            inner, ammeters = [], []
            for terminal, outer in zip("cbe", nodes[:3]):
                ammeter = f"vz{len(self.hbt)}{terminal}"
                self.lines.append(f"{ammeter} {outer} {ammeter}_n 0")
                inner.append(f"{ammeter}_n")
                ammeters.append(ammeter)
            kept = [word for word in params if not word.lower().startswith("selft=")]
            self.lines.append(" ".join([name] + inner + [nodes[3], model] + kept + ["selft=0"]))
            self.hbt.append((name, emitters, dict(zip("cbe", nodes[:3])), ammeters))
        elif kind == "rppd":
            if len(nodes) != 3:
                raise ZapError(f"{name}: rppd with {len(nodes)} nodes")
            w, l = size_um(given, "w", name), size_um(given, "l", name)
            ammeter = f"vr{len(self.rppd)}"
            self.lines.append(f"{ammeter} {nodes[0]} {ammeter}_n 0")
            self.lines.append(" ".join([name, f"{ammeter}_n"] + nodes[1:] + [model] + params))
            self.rppd.append((name, rppd_ohm(w, l), RPPD_A_PER_UM * w, ammeter))
        elif kind in GATE_LIMIT:
            if len(nodes) != 4:
                raise ZapError(f"{name}: {model} with {len(nodes)} nodes")
            self.lines.append(" ".join([name] + nodes + [model] + params))
            self.mos.append((name, kind, dict(zip("dgsb", nodes))))
        else:
            raise ZapError(f"{cell}: no ESD limit is known for model {model} ({name})")

    def voltage_nodes(self, watch=()):
        found = {"0", *watch}
        for _, _, terminals in self.mos:
            found.update(terminals.values())
        for _, _, terminals, _ in self.hbt:
            found.update(terminals.values())
        return sorted(found - {"0"})

    def ammeters(self):
        return [a for _, _, _, group in self.hbt for a in group] + [a for *_, a in self.rppd]


def monitor(flat):
    """A B-source whose voltage is the largest HBT current per emitter over the limit."""
    terms = [f"abs(i({a})) / {emitters}" for _, emitters, _, group in flat.hbt for a in group]
    if not terms:
        return []
    expression = terms[0]
    for term in terms[1:]:
        expression = f"max({expression}, {term})"
    return [f"bzapmon zapmon 0 v = ({expression}) / {HBT_EMITTER_A}", "rzapmon zapmon 0 1"]


def deck(flat, includes, zap, extra=(), watch=()):
    """One zap's deck. includes: files with the models and the bond pad;
    watch: more nodes whose voltages are written."""
    name, pad, ground, sign = zap
    if pad not in flat.nets or ground not in flat.nets:
        raise ZapError(f"zap {name}: the circuit has no net {pad if pad not in flat.nets else ground}")
    lines = [f"* pad_zap {name}"] + [f".include {path}" for path in includes]
    lines += flat.lines + list(extra)
    lines += [
        f"bzap zapsrc 0 v = {sign} * (time < {RISE} ? {HBM_VOLTS} * time / {RISE} : "
        f"{HBM_VOLTS} * exp(-(time - {RISE}) / {DECAY}))",
        f"rhbm zapsrc {pad} {HBM_OHM}",
        f"vground {ground} 0 0",
    ]
    lines += [f"rfloat_{net} {net} 0 {FLOAT_OHM:g}" for net in sorted(flat.nets - {ground, "0"})]
    lines += monitor(flat)
    voltages = " ".join(f"v({n})" for n in flat.voltage_nodes(watch))
    currents = " ".join(f"i({a})" for a in flat.ammeters())
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noinit",
        *(["stop when v(zapmon) > 1"] if flat.hbt else []),
        f"tran {STEP:g} {LENGTH:g}",
        f"wrdata {name}.v.txt {voltages}",
        f"wrdata {name}.i.txt {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# THE MARGINS

def read_table(text):
    """A wrdata file with one time column: {vector name, lower case: values}."""
    try:
        return soa.read_table(text)
    except soa.SoaError as error:
        raise ZapError(str(error)) from None


def column(table, vector, device):
    key = vector.lower()
    if key == "v(0)":
        return [0.0] * len(table["time"])
    if key not in table:
        # ngspice writes a source's current as NAME#branch
        match = re.fullmatch(r"i\((\w+)\)", key)
        if match and f"{match.group(1)}#branch" in table:
            return table[f"{match.group(1)}#branch"]
        raise ZapError(f"{device}: {vector} has no waveform")
    return table[key]


def margins(flat, voltages, currents, temp):
    """Every judged limit's (device, what, limit, peak, margin in V)."""
    rows = []
    for name, model, t in flat.mos:
        gate = column(voltages, f"v({t['g']})", name)
        for other in "dsb":
            wave = column(voltages, f"v({t[other]})", name)
            peak = max(abs(a - b) for a, b in zip(gate, wave))
            rows.append((name, f"vg{other}", GATE_LIMIT[model], peak, GATE_LIMIT[model] - peak))
    thermal = BOLTZMANN_Q * (temp + 273.15)
    for name, emitters, t, ammeters in flat.hbt:
        base = column(voltages, f"v({t['b']})", name)
        for terminal, label, limit in (("e", "vbe reverse", VBE_REVERSE), ("c", "vbc reverse", VBC_REVERSE)):
            wave = column(voltages, f"v({t[terminal]})", name)
            peak = max(a - b for a, b in zip(wave, base))
            rows.append((name, label, limit, peak, limit - peak))
        peak = max(max(abs(x) for x in column(currents, f"i({a})", name)) for a in ammeters) / emitters
        limit = HBT_EMITTER_A
        margin = thermal * math.log(limit / peak) if peak > 0 else math.inf
        rows.append((name, "current per emitter", limit, peak, margin))
    for name, ohm, limit, ammeter in flat.rppd:
        peak = max(abs(x) for x in column(currents, f"i({ammeter})", name))
        rows.append((name, "current", limit, peak, ohm * (limit - peak)))
    if not rows:
        raise ZapError("no device with an ESD limit in the zapped circuit")
    return rows


def deck_margins(instances, waves):
    """ESD rows of the devices in a deck bench, from node voltages alone:
    gate oxide of each MOS, reverse junctions of each HBT, and each rppd's
    current as its terminal voltage over its drawn resistance. An HBT's
    current limit needs ammeters, which a deck does not place, so an HBT
    fails here. instances as soa.instances gives them."""
    rows = []

    def peak(name, a, b, signed=False):
        wave_a, wave_b = soa.wave(waves, a, name), soa.wave(waves, b, name)
        if len(wave_a) != len(wave_b):
            raise ZapError(f"{name}: the waveforms of {a} and {b} differ in length")
        return max((x - y) if signed else abs(x - y) for x, y in zip(wave_a, wave_b))

    for name, model, nodes, params in instances:
        try:
            if model in GATE_LIMIT:
                if len(nodes) != 4:
                    raise ZapError(f"{name}: {model} with {len(nodes)} nodes")
                t = dict(zip("dgsb", nodes))
                for other in "dsb":
                    seen = peak(name, t["g"], t[other])
                    rows.append((name, f"vg{other}", GATE_LIMIT[model], seen, GATE_LIMIT[model] - seen))
            elif model == "rppd":
                if len(nodes) != 3:
                    raise ZapError(f"{name}: rppd with {len(nodes)} nodes")
                given = params_of(params)
                w, l = size_um(given, "w", name), size_um(given, "l", name)
                if w <= 0 or l <= 0:
                    raise ZapError(f"{name} has a strip of {w} by {l} um")
                ohm, limit = rppd_ohm(w, l), RPPD_A_PER_UM * w
                current = peak(name, nodes[0], nodes[1]) / ohm
                rows.append((name, "current", limit, current, ohm * (limit - current)))
            elif model == "npn13g2":
                raise ZapError(f"{name}: an HBT's current under ESD needs the ammeters of a command bench")
            elif model not in soa.NOT_JUDGED:
                raise ZapError(f"{name}: no ESD limit is known for model {model}")
        except soa.SoaError as error:
            raise ZapError(str(error)) from None
    if not rows:
        raise ZapError("no device with an ESD limit in the bench")
    return rows


KINDS = {"gate oxide": ("vgd", "vgs", "vgb"), "HBT reverse junction": ("vbe reverse", "vbc reverse"),
         "HBT current": ("current per emitter",), "rppd current": ("current",)}


def worst(rows):
    """The row of least margin; the first such row where two are equal."""
    return min(rows, key=lambda row: row[4])


def worst_by_kind(rows):
    """{kind: its worst row} for each kind of limit that has a row."""
    found = {}
    for kind, whats in KINDS.items():
        mine = [row for row in rows if row[1] in whats]
        if mine:
            found[kind] = worst(mine)
    return found


def hbt_peak(rows):
    """The largest HBT current per emitter, in A; None with no HBT."""
    found = [row[3] for row in rows if row[1] == "current per emitter"]
    return max(found) if found else None
