"""The ESD-ramp bench script: netlist reading, ammeters, figures, and one run against device probes."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clamp_esd  # noqa: E402

from bovra import spice as kit  # noqa: E402

CASES = Path(__file__).parent / "cases" / "clamp_esd"
ROOT = Path(__file__).resolve().parents[1]


def body(case):
    return clamp_esd.subckt((CASES / case).read_text(), "clampcell")


def test_ammeters_go_on_the_rail_side_of_each_clamp_finger_either_way_round():
    ports, lines = body("two_fingers.spice")
    assert ports == ["iovdd", "iovss", "vdd", "vss"]
    out, clamp, driver = clamp_esd.insert_ammeters(lines, "sg13_lv_nmos", "sg13_lv_pmos", "trig", "vdd")
    assert clamp == ["vam0", "vam1"]
    assert driver == ["vam2"]
    text = "\n".join(out)
    assert "vam0 vdd__p1 vam0_n 0" in text
    assert "X0 vam0_n trig__p0 vss iovss sg13_lv_nmos" in text
    assert "vam1 vdd__p3 vam1_n 0" in text
    assert "X1 vss__p2 trig vam1_n iovss sg13_lv_nmos" in text
    assert "vam2 trig__p5 vam2_n 0" in text
    # the keeper's gate is not on trig, so it is no clamp finger
    assert "X2 trig__p4 det vss iovss sg13_lv_nmos w=1u l=0.5u" in text


def test_continuation_lines_are_joined():
    _, lines = body("two_fingers.spice")
    assert "X3 trig__p5 det vdd vdd sg13_lv_pmos w=4u l=0.13u" in lines


@pytest.mark.parametrize("case, message", [
    ("no_driver.spice", "no sg13_lv_pmos"),
    ("driver_shorted.spice", "2 terminals on trig"),
])
def test_a_netlist_without_the_devices_fails(case, message):
    _, lines = body(case)
    with pytest.raises(clamp_esd.BenchError, match=message):
        clamp_esd.insert_ammeters(lines, "sg13_lv_nmos", "sg13_lv_pmos", "trig", "vdd")


def test_a_netlist_cut_short_fails():
    with pytest.raises(clamp_esd.BenchError, match="no .ends"):
        body("no_ends.spice")


def test_a_missing_cell_fails():
    with pytest.raises(clamp_esd.BenchError, match="no .subckt othercell"):
        clamp_esd.subckt((CASES / "two_fingers.spice").read_text(), "othercell")


def test_a_garbled_instance_fails():
    _, lines = body("garbled_instance.spice")
    with pytest.raises(clamp_esd.BenchError, match="cannot read"):
        clamp_esd.insert_ammeters(lines, "sg13_lv_nmos", "sg13_lv_pmos", "trig", "vdd")


def test_figures_are_read_in_milliamps():
    assert clamp_esd.figures((CASES / "good.out").read_text()) == pytest.approx((205.548, 0.234))


@pytest.mark.parametrize("case", ["no_figure.out", "garbled_figure.out"])
def test_a_missing_or_garbled_figure_fails(case):
    with pytest.raises(clamp_esd.BenchError, match="no i_drive_a"):
        clamp_esd.figures((CASES / case).read_text())


ARGS = ["--cell", "bovra_clamp_lv", "--rail", "vdd", "--clamp-model", "sg13_lv_nmos",
        "--driver-model", "sg13_lv_pmos", "--volts", "3.0"]


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "good.out"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clamp_esd.main(ARGS) == 1
    assert "SIGNOFF_NETLIST names no file" in capsys.readouterr().err


def test_unset_folder_fails(tmp_path, monkeypatch, capsys):
    # netlist and header are there and the current folder exists, so only the variable can stop it
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt"))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "schematic" / "bovra_clamp_lv.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert clamp_esd.main(ARGS) == 1
    assert "SIGNOFF_DIR names no folder" in capsys.readouterr().err


@pytest.mark.parametrize("cell, rail, family, volts, instance", [
    ("bovra_clamp_lv", "vdd", "lv", 3.0, "xdut 0 0 vdd 0 bovra_clamp_lv"),
    ("bovra_clamp_hv", "iovdd", "hv", 6.0, "xdut iovdd 0 0 0 bovra_clamp_hv"),
])
def test_ammeter_figures_equal_the_device_currents_of_a_second_simulation(tmp_path, monkeypatch, capsys,
                                                                          cell, rail, family, volts, instance):
    """At tt on the schematic: the script's figures against the model's own drain currents."""
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt"))
    schematic = ROOT / "schematic" / f"{cell}.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    nmos, pmos = f"sg13_{family}_nmos", f"sg13_{family}_pmos"
    args = ["--cell", cell, "--rail", rail, "--clamp-model", nmos, "--driver-model", pmos, "--volts", str(volts)]
    assert clamp_esd.main(args) == 0
    printed = kit.figures(capsys.readouterr().out)

    probe = tmp_path / "probe"
    probe.mkdir()
    deck = kit.header("tt") + f""".include {schematic}
* the same ramp, read from the devices' own drain currents
{instance}
vsrc src 0 pwl(0 0 10n {volts})
rseries src {rail} 10
.control
save all @n.xdut.xmc.n{nmos}[ids] @n.xdut.xmp.n{pmos}[ids]
tran 20p 10n
meas tran clamp_a find @n.xdut.xmc.n{nmos}[ids] at=10n
meas tran drive_a max @n.xdut.xmp.n{pmos}[ids]
.endc
.end
"""
    probed = kit.run(deck, probe)
    assert printed["i_clamp_ma"] == pytest.approx(probed["clamp_a"] * 1e3, rel=0.02)
    assert printed["i_drive_ma"] == pytest.approx(probed["drive_a"] * 1e3, rel=0.02)
