"""Hand calculations for the clamps' figures that signoff does not re-simulate.

They run on the schematics, whose device sizes LVS holds to the layouts',
and take the drawn sizes from each cell's generator call.
"""

import re
from pathlib import Path

import pytest

from bovra import spice as kit

ROOT = Path(__file__).resolve().parents[1]

RPPD_SHEET = 260.0          # ohm per square, rppd at typical
EPS_OX = 3.9 * 8.854e-12    # F/m
TOX_HV = 7.43e-9            # m, sg13_hv_nmos gate oxide

# cell, clamped rail and its supply, the instance line, the clamp's model
CELLS = [
    ("bovra_clamp_lv", "vdd", "vdd", "xdut 0 0 vdd 0 bovra_clamp_lv", "sg13_lv_nmos"),
    ("bovra_clamp_hv", "iovdd", "vddio", "xdut iovdd 0 0 0 bovra_clamp_hv", "sg13_hv_nmos"),
    ("bovra_clamp_bus", "esd", "vddio", "xdut 0 0 0 0 esd bovra_clamp_bus", "sg13_hv_nmos"),
]


class Drawn:
    def __init__(self, cell):
        self.path = ROOT / "layout" / f"{cell}.rb"
        self.text = self.path.read_text()

    def __call__(self, key):
        match = re.search(rf"\b{key}: ([0-9.]+)", self.text)
        if not match:
            raise AssertionError(f"{key} is not in {self.path.name}")
        return float(match.group(1))

    def width(self):
        """Total clamp width: bands of two columns, or blocks of columns."""
        if "style: :bands" in self.text:
            bands = len(re.findall(r"direct: :", self.text))
            return bands * 2 * self("fingers") * self("finger_w")
        return self("blocks") * self("fingers") * self("finger_w")


@pytest.mark.parametrize("cell, rail, supply, instance, model", CELLS)
def test_detector_time_constant_against_drawn_r_and_c(tmp_path, cell, rail, supply, instance, model):
    drawn = Drawn(cell)
    r_hand = drawn("segments") * RPPD_SHEET * drawn("segment_l") / 0.5
    gate_area = drawn("cap_rows") * drawn("cap_fingers") * drawn("cap_finger_w") * drawn("cap_l") * 1e-12
    tau_hand = r_hand * gate_area * EPS_OX / TOX_HV

    # a 50 mV step on the rail, small enough that the clamp stays off; det
    # follows it through R with the gate capacitor in inversion
    schematic = ROOT / "schematic" / f"{cell}.spice"
    deck = "* detector step\n" + kit.header("tt") + f""".include {schematic}
{instance}
vrail {rail} 0 pwl(0 {{{supply}}} 1u {{{supply}}} 1.001u {{{supply} + 0.05}})
.control
tran 10n 6u
meas tran v0 find v(xdut.det) at=0.9u
let th = v0 + 0.05 * (1 - 1 / 2.718281828)
meas tran t63 when v(xdut.det)=$&th rise=1
let tau_s = t63 - 1u
echo "tau_s = $&tau_s"
meas tran trig_max max v(xdut.trig)
.endc
.end
"""
    found = kit.run(deck, tmp_path)
    assert found["trig_max"] < 0.1
    assert found["tau_s"] == pytest.approx(tau_hand, rel=0.25)


@pytest.mark.parametrize("cell, rail, supply, instance, model", CELLS)
def test_leakage_against_width_times_one_finger(tmp_path, cell, rail, supply, instance, model):
    drawn = Drawn(cell)
    finger = drawn("finger_w")
    length = drawn("l")
    deck = "* one finger\n" + kit.header("ffhot") + f"""vd d 0 {{{supply}}}
xf d 0 0 0 {model} w={finger}u l={length}u
.control
op
let per_um_na = -i(vd) / {finger} * 1e9
echo "per_um_na = $&per_um_na"
.endc
.end
"""
    per_um = kit.run(deck, tmp_path, "finger")["per_um_na"]
    bench = cell.replace("bovra_", "") + "_leak"
    leak = kit.run(kit.bench(bench, "ffhot", ROOT / "schematic" / f"{cell}.spice"), tmp_path, "leak")["i_leak_na"]
    assert leak == pytest.approx(drawn.width() * per_um, rel=0.1)
