"""Liberty characteriser for bovra_cml_buffer and bovra_cml_to_cmos.

For each corner of the specification, on the netlists that `signoff extract`
writes, it runs ngspice once for each cell, input slew and output load
(three by three), one thread a run, several runs side by side, each in a
folder of its own, and writes bovra_CORNER.lib; the converter is taken in
with --converter. The buffer is fed by bovra_cml_bias; its inputs are
driven as a complementary pair of straight ramps between the logic check's
levels (vddio - 0.7 and vddio - 0.5), and each output carries the load.
The converter's inputs are driven the same way between the levels that the
logic check holds the buffer's outputs to (vddio - 0.2 and vddio - 0.1),
and out carries the load.

Each input pin's capacitance is its charge over its swing, taken from the
current of its own source through each edge of the middle grid point, less
the source's settled current before and after the edge (the HBT base
currents and the converter's input dividers), as the complementary pin
moves the other way.

Each arc is timed pin by pin, as Liberty reads it: delay from the related
input pin's mid level to the output pin's 50% point, and transition as 20%
to 80%, both of the buffer's settled swing on the pin itself and of the
rails of vdd on the converter's out. A run
that fails, does not converge or leaves a measure out fails the whole
corner; the characteriser then exits non-zero and leaves no Liberty file
for that corner, and none is left from an earlier run.
"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

from bovra import spice

CELL = "bovra_cml_buffer"
BIAS = "bovra_cml_bias"
CONVERTER = "bovra_cml_to_cmos"
CORNERS = ("tt", "ss", "ff", "ffhot")
SLEWS_PS = (10.0, 30.0, 60.0)       # input 20% to 80% of the step, as the library declares
LOADS_FF = (5.0, 20.0, 50.0)        # on each output
LOW = 0.7                           # input levels below vddio
HIGH = 0.5
AREA = 3600.0
STEP_PS = 0.2
MAX_STEP_PS = 0.5                   # a step cap; ngspice ended some runs at the stop time without it
START_PS = 100.0
STOP_PS = 400.0                     # from the edge to the end of each transient
MEASURES = ("rise_delay", "fall_delay", "rise_delay_n", "fall_delay_n",
            "rise_tran", "fall_tran", "rise_tran_n", "fall_tran_n")
CONVERTER_LOW = 0.2                 # converter input levels below vddio
CONVERTER_HIGH = 0.1
CONVERTER_AREA = 5400.0
CONVERTER_MEASURES = ("rise_delay", "fall_delay", "rise_tran", "fall_tran")
INPUTS = {CELL: ("inp", "inn"), CONVERTER: ("outp", "outn")}
CHARGE_POINT = (30.0, 20.0)         # the grid point whose edges give the pin capacitance
# each output's tables, from its own related pin: outp from inp, outn from inn
TABLES = {
    "outp": {"cell_rise": "rise_delay", "cell_fall": "fall_delay",
             "rise_transition": "rise_tran", "fall_transition": "fall_tran"},
    "outn": {"cell_rise": "rise_delay_n", "cell_fall": "fall_delay_n",
             "rise_transition": "rise_tran_n", "fall_transition": "fall_tran_n"},
    "out": {"cell_rise": "rise_delay", "cell_fall": "fall_delay",
            "rise_transition": "rise_tran", "fall_transition": "fall_tran"},
}


class CharError(Exception):
    pass


def edge(first, second, slew_ps):
    """A pwl from first to second: a straight ramp at START_PS, held past the stop."""
    ramp = slew_ps / 0.6 * 1e-12          # 0% to 100% from a 20%-80% slew
    t0 = START_PS * 1e-12
    hold = t0 + STOP_PS * 1e-12 + 1e-9
    return f"0 {first:.4f} {t0:.4e} {first:.4f} {t0 + ramp:.4e} {second:.4f} {hold:.4e} {second:.4f}"


def timing(pin, source, middle, low, high, edges):
    """Measures on the current plot; low and high are the pin's settled
    levels, middle the source's mid level."""
    lines = [
        f"let {pin}20 = {low} + 0.2 * ({high} - {low})",
        f"let {pin}50 = {low} + 0.5 * ({high} - {low})",
        f"let {pin}80 = {low} + 0.8 * ({high} - {low})",
    ]
    for name, sense in edges:
        if name.endswith("delay") or name.endswith("delay_n"):
            lines.append(f"meas tran {name} trig v({source}) val={middle:.4f} {sense}=1 "
                         f"targ v({pin}) val=$&{pin}50 {sense}=1")
        else:
            a, b = (20, 80) if sense == "rise" else (80, 20)
            lines.append(f"meas tran {name} trig v({pin}) val=$&{pin}{a} {sense}=1 "
                         f"targ v({pin}) val=$&{pin}{b} {sense}=1")
    return lines


def ramp_middle(t0, slew_ps):
    return t0 + slew_ps / 0.6 * 1e-12 / 2


def charge(pin, source, edge, t0, end, slew_ps):
    """Measures on the current plot for the charge into pin over one edge:
    its source's current before the edge and at the end, and the integral
    of that current up to the ramp's middle and after it."""
    middle = ramp_middle(t0, slew_ps)
    name = f"{pin}_{edge}"
    return [
        f"meas tran {name}_i0 find i({source}) at={t0:.4e}",
        f"meas tran {name}_i1 find i({source}) at={end:.4e}",
        f"meas tran {name}_qa integ i({source}) from={t0:.4e} to={middle:.4e}",
        f"meas tran {name}_qb integ i({source}) from={middle:.4e} to={end:.4e}",
    ]


def charge_names(cell):
    return tuple(f"{pin}_{edge}_{part}" for pin in INPUTS[cell] for edge in ("rise", "fall")
                 for part in ("i0", "i1", "qa", "qb"))


def capacitance(found, pin, edge, t0, end, slew_ps, swing):
    """A pin's capacitance in F over one edge from the measures of charge():
    the source's current runs out of the pin, so the charge into the pin is
    minus its integral, with the settled current before the ramp's middle
    and after it taken off."""
    middle = ramp_middle(t0, slew_ps)
    name = f"{pin}_{edge}"
    settled = found[f"{name}_i0"] * (middle - t0) + found[f"{name}_i1"] * (end - middle)
    into = -(found[f"{name}_qa"] + found[f"{name}_qb"] - settled)
    value = into / swing if edge == "rise" else -into / swing
    if not 0 < value < 1e-12:
        raise CharError(f"{pin} takes {value * 1e15:.4g} fF on its {edge} edge, not a pin capacitance")
    return value


def levels(corner, low, high):
    """The edge's start, the run's end, the input's low and high levels and
    its mid level, for input levels low and high below vddio."""
    vddio = spice.corner(corner)["params"]["vddio"]
    t0 = START_PS * 1e-12
    return t0, t0 + STOP_PS * 1e-12, vddio - low, vddio - high, vddio - (low + high) / 2


def deck(corner, buffer_netlist, bias_netlist, slew_ps, load_ff):
    """A run of the buffer at one grid point: two transients, each from the
    operating point with one input edge at START_PS (inp rising and inn
    falling, then the other way), with delay and transition measures for
    outp and outn, each from its own input pin's mid level to its own 50%
    point."""
    t0, end, lo, hi, middle = levels(corner, LOW, HIGH)
    lines = [
        f"* {CELL} at {corner}, slew {slew_ps} ps, load {load_ff} fF",
        spice.header(corner).rstrip(),
        f".include {buffer_netlist}",
        f".include {bias_netlist}",
        f"xbias iovdd 0 vdd 0 esd vcm bias inp inn {BIAS}",
        f"xbuf iovdd 0 vdd 0 esd bias outp outn inp inn {CELL}",
        "vio iovdd 0 {vddio}",
        "vcore vdd 0 {vdd}",
        "vesd esd 0 {vddio - 0.5}",
        f"vinp inp 0 pwl({edge(lo, hi, slew_ps)})",
        f"vinn inn 0 pwl({edge(hi, lo, slew_ps)})",
        f"cp outp 0 {load_ff}f",
        f"cn outn 0 {load_ff}f",
        ".control",
        "option noinit",
        # Each edge starts from the operating point: after an edge the HBTs'
        # self-heating takes far longer than a transient to settle, and an
        # edge run 400 ps after another was 1.8 ps faster than from rest.
        f"tran {STEP_PS}p {end:.4e} 0 {MAX_STEP_PS}p",
        f"meas tran vol find v(outp) at={t0:.4e}",
        f"meas tran vohn find v(outn) at={t0:.4e}",
        f"alter @vinp[pwl] = [ {edge(hi, lo, slew_ps)} ]",
        f"alter @vinn[pwl] = [ {edge(lo, hi, slew_ps)} ]",
        f"tran {STEP_PS}p {end:.4e} 0 {MAX_STEP_PS}p",
        f"meas tran voh find v(outp) at={t0:.4e}",
        f"meas tran voln find v(outn) at={t0:.4e}",
        *charge("inp", "vinp", "fall", t0, end, slew_ps),
        *charge("inn", "vinn", "rise", t0, end, slew_ps),
        *timing("outp", "inp", middle, "tran1.vol", "voh", [("fall_delay", "fall"), ("fall_tran", "fall")]),
        *timing("outn", "inn", middle, "voln", "tran1.vohn", [("rise_delay_n", "rise"), ("rise_tran_n", "rise")]),
        "setplot tran1",
        *charge("inp", "vinp", "rise", t0, end, slew_ps),
        *charge("inn", "vinn", "fall", t0, end, slew_ps),
        *timing("outp", "inp", middle, "vol", "tran2.voh", [("rise_delay", "rise"), ("rise_tran", "rise")]),
        *timing("outn", "inn", middle, "tran2.voln", "vohn", [("fall_delay_n", "fall"), ("fall_tran_n", "fall")]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def converter_deck(corner, netlist, slew_ps, load_ff):
    """A run of the converter at one grid point: as the buffer's, with outp
    rising and outn falling first, and measures of out from outp against
    the rails of vdd. At ffhot out settles some tens of mV short of vdd, and
    the library's thresholds are shares of vdd, not of that swing."""
    t0, end, lo, hi, middle = levels(corner, CONVERTER_LOW, CONVERTER_HIGH)
    vdd = spice.corner(corner)["vdd"]
    lines = [
        f"* {CONVERTER} at {corner}, slew {slew_ps} ps, load {load_ff} fF",
        spice.header(corner).rstrip(),
        f".include {netlist}",
        f"xconv iovdd 0 vdd 0 esd bias outp outn out {CONVERTER}",
        "vio iovdd 0 {vddio}",
        "vcore vdd 0 {vdd}",
        "vesd esd 0 {vddio - 0.5}",
        "vbias bias 0 {vddio - 1.2}",
        f"voutp outp 0 pwl({edge(lo, hi, slew_ps)})",
        f"voutn outn 0 pwl({edge(hi, lo, slew_ps)})",
        f"cout out 0 {load_ff}f",
        ".control",
        "option noinit",
        f"tran {STEP_PS}p {end:.4e} 0 {MAX_STEP_PS}p",
        f"alter @voutp[pwl] = [ {edge(hi, lo, slew_ps)} ]",
        f"alter @voutn[pwl] = [ {edge(lo, hi, slew_ps)} ]",
        f"tran {STEP_PS}p {end:.4e} 0 {MAX_STEP_PS}p",
        *charge("outp", "voutp", "fall", t0, end, slew_ps),
        *charge("outn", "voutn", "rise", t0, end, slew_ps),
        *timing("out", "outp", middle, "0", f"{vdd}", [("fall_delay", "fall"), ("fall_tran", "fall")]),
        "setplot tran1",
        *charge("outp", "voutp", "rise", t0, end, slew_ps),
        *charge("outn", "voutn", "fall", t0, end, slew_ps),
        *timing("out", "outp", middle, "0", f"{vdd}", [("rise_delay", "rise"), ("rise_tran", "rise")]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_measures(log, names):
    """The named measures of a run's log; any missing or unreadable is an error."""
    try:
        spice.check(log, "a characterisation run")
    except RuntimeError as error:
        raise CharError(str(error)) from error
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in names and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise CharError(f"unreadable measure: {line.strip()}") from None
    missing = [m for m in names if m not in found]
    if missing:
        raise CharError(f"the run measured no {', '.join(missing)}")
    return found


def measures(log, names=MEASURES):
    """The delays and transitions of a run's log, in seconds."""
    found = read_measures(log, names)
    for name, value in found.items():
        if not 0 < value < 1e-9:
            raise CharError(f"{name} = {value} s is not a delay of this cell")
    return found


def run_point(args):
    """One grid point of one cell: the buffer with netlists (buffer, bias),
    the converter with (converter,)."""
    cell, corner, netlists, slew, load, folder = args
    if cell == CELL:
        name, text = f"{corner}_s{slew:g}_l{load:g}", deck(corner, *netlists, slew, load)
    else:
        name, text = f"{corner}_conv_s{slew:g}_l{load:g}", converter_deck(corner, *netlists, slew, load)
    try:
        log = spice.ngspice(text, folder, name)
    except RuntimeError as error:
        raise CharError(str(error)) from error
    return (cell, slew, load), point(log, cell, corner, slew)


def point(log, cell, corner, slew):
    """A run's delays and transitions, and each input pin's capacitance on
    each edge (PIN_EDGE_c, in F)."""
    if cell == CELL:
        found = measures(log, MEASURES)
        t0, end, lo, hi, _ = levels(corner, LOW, HIGH)
    else:
        found = measures(log, CONVERTER_MEASURES)
        t0, end, lo, hi, _ = levels(corner, CONVERTER_LOW, CONVERTER_HIGH)
    charges = read_measures(log, charge_names(cell))
    for pin in INPUTS[cell]:
        for edge in ("rise", "fall"):
            found[f"{pin}_{edge}_c"] = capacitance(charges, pin, edge, t0, end, slew, hi - lo)
    return found


def table(values):
    """Liberty values rows: one row per slew, one column per load, in ns."""
    rows = []
    for slew in SLEWS_PS:
        rows.append(", ".join(f"{values[(slew, load)] * 1e9:.6f}" for load in LOADS_FF))
    return " \\\n            ".join(f'"{row}"' for row in rows)


def arc(related, output, points, sense="positive_unate"):
    tables = []
    for group, key in TABLES[output].items():
        values = {p: m[key] for p, m in points.items()}
        tables.append(f"""        {group} (bovra_grid) {{
          values ( {table(values)} ) ;
        }}
""")
    return f"""      timing () {{
        related_pin : "{related}" ;
        timing_sense : {sense} ;
        timing_type : combinational ;
{"".join(tables)}      }}
"""


def pg_pins(*pins):
    """Liberty pg_pin groups, each (name, primary_power or primary_ground)."""
    return "".join(f"""    pg_pin ({name}) {{
      pg_type : {kind} ;
      voltage_name : {name} ;
    }}
""" for name, kind in pins)


def input_pins(voltage, point, *names):
    """Liberty input pins on iovdd and iovss at the input_voltage group
    given, with the capacitances of the grid point's measures, in pF."""
    def value(name, edge):
        return point[f"{name}_{edge}_c"] * 1e12

    return "".join(f"""    pin ({name}) {{
      direction : input ;
      capacitance : {(value(name, "rise") + value(name, "fall")) / 2:.5f} ;
      rise_capacitance : {value(name, "rise"):.5f} ;
      fall_capacitance : {value(name, "fall"):.5f} ;
      input_voltage : {voltage} ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
    }}
""" for name in names)


def converter_cell(points):
    return f"""  cell ({CONVERTER}) {{
    area : {CONVERTER_AREA} ;
{pg_pins(("iovdd", "primary_power"), ("iovss", "primary_ground"), ("vdd", "primary_power"), ("vss", "primary_ground"))}\
{input_pins("cml_pair", points[CHARGE_POINT], "outp", "outn")}\
    pin (out) {{
      direction : output ;
      function : "outp" ;
      related_power_pin : vdd ;
      related_ground_pin : vss ;
{arc("outp", "out", points)}    }}
  }}
"""


def liberty(corner, points, converter_points=None):
    """The library of one corner: the buffer from points, and the converter
    from converter_points where given."""
    c = spice.corner(corner)
    vddio = c["params"]["vddio"]
    slews = ", ".join(f"{s / 1000:.4f}" for s in SLEWS_PS)
    loads = ", ".join(f"{load / 1000:.4f}" for load in LOADS_FF)
    lo, hi = vddio - LOW, vddio - HIGH
    pair = f"""  input_voltage (cml_pair) {{
    vil : {vddio - CONVERTER_LOW:.3f} ;
    vih : {vddio - CONVERTER_HIGH:.3f} ;
    vimin : {vddio - CONVERTER_LOW:.3f} ;
    vimax : {vddio - CONVERTER_HIGH:.3f} ;
  }}
""" if converter_points else ""
    cells = "bovra_cml_buffer and bovra_cml_to_cmos" if converter_points else "bovra_cml_buffer"
    netlists = "cells' extracted\n   netlists" if converter_points else "cell's extracted\n   netlist"
    supplies = ("The converter's out is timed\n   against the rails of vdd. The buffer runs on iovdd, the converter's output\n"
                "   on vdd; the library's voltage is the corner's vdd, as in the kit's\n   sg13g2_io." if converter_points else
                "The cell runs on iovdd; the\n   library's voltage is the corner's vdd, as in the kit's sg13g2_io.")
    return f"""/* bovra_{corner}: Liberty view of {cells} at the specification's
   corner {corner} ({c['process']}, iovdd {vddio} V, vdd {c['vdd']} V, {c['temp']} C).
   Generated by bovra/charlib.py (make liberty) from the {netlists}; do not edit. Delays run from the related input pin's mid level
   to the output pin's 50% point, and transitions from 20% to 80%, both of
   the output pin's own settled swing. An input pin's capacitance is its
   charge over its swing as the pair switches, at {CHARGE_POINT[0]:g} ps and {CHARGE_POINT[1]:g} fF. {supplies} */
library (bovra_{corner}) {{
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  voltage_map (vdd, {c['vdd']}) ;
  voltage_map (iovdd, {vddio}) ;
  voltage_map (iovss, 0) ;
  voltage_map (vss, 0) ;
  nom_process : 1 ;
  nom_voltage : {c['vdd']} ;
  nom_temperature : {c['temp']} ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  operating_conditions ({corner}) {{
    process : 1 ;
    voltage : {c['vdd']} ;
    temperature : {c['temp']} ;
  }}
  default_operating_conditions : {corner} ;
  input_voltage (cml_in) {{
    vil : {lo:.3f} ;
    vih : {hi:.3f} ;
    vimin : {lo:.3f} ;
    vimax : {hi:.3f} ;
  }}
{pair}  lu_table_template (bovra_grid) {{
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("{slews}") ;
    index_2 ("{loads}") ;
  }}
  cell (bovra_cml_buffer) {{
    area : {AREA} ;
{pg_pins(("iovdd", "primary_power"), ("iovss", "primary_ground"))}\
{input_pins("cml_in", points[CHARGE_POINT], "inp", "inn")}\
    pin (outp) {{
      direction : output ;
      function : "inp" ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
{arc("inp", "outp", points)}    }}
    pin (outn) {{
      direction : output ;
      function : "inn" ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
{arc("inn", "outn", points)}    }}
  }}
{converter_cell(converter_points) if converter_points else ""}}}
"""


def characterise(corner, buffer_netlist, bias_netlist, folder, workers, converter_netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()
    grid = [(s, load) for s in SLEWS_PS for load in LOADS_FF]
    jobs = [(CELL, corner, (buffer_netlist, bias_netlist), s, load, folder) for s, load in grid]
    points = {CELL: {}}
    if converter_netlist is not None:
        jobs += [(CONVERTER, corner, (converter_netlist,), s, load, folder) for s, load in grid]
        points[CONVERTER] = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for (cell, slew, load), found in pool.map(run_point, jobs):
            points[cell][slew, load] = found
    for cell, found in points.items():
        if len(found) != len(grid):
            raise CharError(f"{corner}: {len(found)} grid points of {cell} measured, not {len(grid)}")
    return liberty(corner, points[CELL], points.get(CONVERTER))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", required=True, help="folder of the extracted netlists")
    parser.add_argument("--out", required=True, help="folder for bovra_CORNER.lib")
    parser.add_argument("--work", required=True, help="folder for the runs")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--converter", action="store_true", help=f"characterise {CONVERTER} too")
    args = parser.parse_args(arguments)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        (out / f"bovra_{corner}.lib").unlink(missing_ok=True)
    status = 0
    for corner in args.corners:
        try:
            names = (CELL, BIAS, CONVERTER) if args.converter else (CELL, BIAS)
            netlists = [Path(args.netlists) / f"{name}.spice" for name in names]
            for path in netlists:
                if not path.is_file():
                    raise CharError(f"{path}: no extracted netlist")
            netlists = [p.resolve() for p in netlists]
            text = characterise(corner, *netlists[:2], Path(args.work) / corner, args.workers,
                                netlists[2] if args.converter else None)
        except CharError as error:
            print(f"charlib: {corner}: {error}", file=sys.stderr)
            status = 1
            continue
        (out / f"bovra_{corner}.lib").write_text(text)
    if status:
        for corner in args.corners:
            (out / f"bovra_{corner}.lib").unlink(missing_ok=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
