"""Stand-in for the hv and bus clamps' HBM rows, which signoff does not judge.

signoff refuses clamp_hv_overshoot, clamp_hv_hold and clamp_bus_overshoot,
since their decks do not use the corner's vdd (see signoff/pending). This
runs the same decks on the schematics at ss, the corner of the highest
overshoot, and holds them to the rows' limits. It sees no wiring.
"""

import tomllib
from pathlib import Path

import pytest

from bovra import spice

ROOT = Path(__file__).resolve().parents[1]


def row(name):
    rows = tomllib.loads((ROOT / "signoff" / "bovra.limits.toml").read_text())["spec"]
    found = [r for r in rows if r["name"] == name]
    assert len(found) == 1, f"no row {name} in the specification"
    return found[0]


@pytest.mark.parametrize("name, cell, rows", [
    ("clamp_hv_hbm", "bovra_clamp_hv", ["clamp_hv_overshoot", "clamp_hv_hold"]),
    ("clamp_bus_hbm", "bovra_clamp_bus", ["clamp_bus_overshoot"]),
])
def test_hbm_rows_on_the_schematic_at_ss(tmp_path, name, cell, rows):
    found = spice.run(spice.bench(name, "ss", ROOT / "schematic" / f"{cell}.spice"), tmp_path)
    for spec in map(row, rows):
        value = found[spec["figure"].split(".")[1]]
        if "max" in spec:
            assert value <= spec["max"], spec["name"]
        if "min" in spec:
            assert value >= spec["min"], spec["name"]
