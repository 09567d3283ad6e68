"""Hand calculations for bovra_clamp_lv's figures that signoff does not re-simulate.

Both run on the schematic, whose device sizes LVS holds to the layout's, and
take the drawn sizes from the cell's generator call.
"""

import re
from pathlib import Path

import pytest

from bovra import spice as kit

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "schematic" / "bovra_clamp_lv.spice"
GENERATOR = ROOT / "layout" / "bovra_clamp_lv.rb"

RPPD_SHEET = 260.0          # ohm per square, rppd at typical
EPS_OX = 3.9 * 8.854e-12    # F/m
TOX_HV = 7.43e-9            # m, sg13_hv_nmos gate oxide


def drawn(key):
    match = re.search(rf"\b{key}: ([0-9.]+)", GENERATOR.read_text())
    if not match:
        raise AssertionError(f"{key} is not in {GENERATOR.name}")
    return float(match.group(1))


def test_detector_time_constant_against_drawn_r_and_c(tmp_path):
    segments = drawn("segments")
    r_hand = segments * RPPD_SHEET * drawn("segment_l") / 0.5
    gate_area = drawn("cap_rows") * drawn("cap_fingers") * drawn("cap_finger_w") * drawn("cap_l") * 1e-12
    c_hand = gate_area * EPS_OX / TOX_HV
    tau_hand = r_hand * c_hand

    # a 50 mV step on vdd, small enough that the clamp stays off; det follows
    # it through R with the gate capacitor in inversion
    deck = "* detector step\n" + kit.header("tt") + f""".include {SCHEMATIC}
xdut 0 0 vdd 0 bovra_clamp_lv
vcore vdd 0 pwl(0 1.2 1u 1.2 1.001u 1.25)
.control
tran 10n 6u
meas tran t63 when v(xdut.det)={1.2 + 0.05 * (1 - 1 / 2.718281828)} rise=1
let tau_s = t63 - 1u
echo "tau_s = $&tau_s"
meas tran trig_max max v(xdut.trig)
.endc
.end
"""
    found = kit.run(deck, tmp_path)
    assert found["trig_max"] < 0.1
    assert found["tau_s"] == pytest.approx(tau_hand, rel=0.25)


def test_leakage_against_width_times_one_finger(tmp_path):
    width = 2 * 2 * drawn("fingers") * drawn("finger_w")
    finger = drawn("finger_w")
    deck = "* one finger\n" + kit.header("ffhot") + f"""vd d 0 {{vdd}}
xf d 0 0 0 sg13_lv_nmos w={finger}u l=0.13u
.control
op
let per_um_na = -i(vd) / {finger} * 1e9
echo "per_um_na = $&per_um_na"
.endc
.end
"""
    per_um = kit.run(deck, tmp_path, "finger")["per_um_na"]
    leak = kit.run(kit.bench("clamp_lv_leak", "ffhot", SCHEMATIC), tmp_path, "leak")["i_leak_na"]
    assert leak == pytest.approx(width * per_um, rel=0.1)
