"""soa_post: a deck bench's margin from signoff's run folder."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from bovra import zap

CASES = Path(__file__).parent / "cases" / "soa_post"
SCRIPT = Path(__file__).parents[1] / "benches" / "soa_post.py"

spec = importlib.util.spec_from_file_location("soa_post", SCRIPT)
soa_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(soa_post)


@pytest.fixture
def folder(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run(folder, monkeypatch, capsys, limits):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = soa_post.main(["--limits", limits])
    return code, capsys.readouterr()


# FIGURES

def test_operation_limits(folder):
    # X1, sg13_hv_nmos, drain on vcc at 3.3 V and source on 0; the deck's
    # own xfinger would read -1.98 V if it were judged
    name, what, limit, peak, margin = soa_post.judge(folder, "operation")
    assert (name, what, limit) == ("xdut.X1", "vds", 3.6)
    assert margin == pytest.approx(0.3)


def test_esd_limits(folder):
    # X2, sg13_lv_nmos, gate at 0.5 V against 3.0 V; X1's gate sees 2.8 V against 6.0 V
    name, what, limit, peak, margin = soa_post.judge(folder, "esd")
    assert (name, limit) == ("xdut.X2", 3.0)
    assert margin == pytest.approx(2.5)


def test_rppd_current_from_its_voltage(folder):
    rows = soa_post.rows_of((folder / "run.sp").read_text(), (folder / "cells.spice").read_text(),
                            soa_post.soa.read_raw((folder / "soa_op.raw").read_text()), "esd")
    found = [row for row in rows if row[0] == "xdut.X0"]
    assert len(found) == 1
    ohm = zap.rppd_ohm(0.5, 42.0)
    assert found[0][3] == pytest.approx(2.8 / ohm)
    assert found[0][4] == pytest.approx(ohm * 0.6e-3 - 2.8)


@pytest.mark.parametrize("volts, sign", [("3.590000000000000e+00", 1), ("3.610000000000000e+00", -1)])
def test_just_inside_and_just_past_the_hv_limit(folder, volts, sign):
    rewrite(folder / "soa_op.raw", "3.300000000000000e+00", volts)
    margin = soa_post.judge(folder, "operation")[4]
    assert margin == pytest.approx(0.01 * sign)


@pytest.mark.parametrize("worse", ["soa_a.raw", "soa_b.raw"])
def test_worst_of_two_raw_files_in_both_orders(folder, worse):
    better = "soa_b.raw" if worse == "soa_a.raw" else "soa_a.raw"
    text = (folder / "soa_op.raw").read_text()
    (folder / "soa_op.raw").unlink()
    (folder / better).write_text(text)
    (folder / worse).write_text(text.replace("3.300000000000000e+00", "3.400000000000000e+00"))
    assert soa_post.judge(folder, "operation")[4] == pytest.approx(0.2)


def test_prints_the_margin(folder, monkeypatch, capsys):
    code, out = run(folder, monkeypatch, capsys, "operation")
    assert code == 0
    assert out.out.splitlines()[0] == "soa_margin_v = 0.3"


# BAD INPUT

@pytest.mark.parametrize("missing", ["run.sp", "cells.spice", "soa_op.raw"])
def test_missing_file_fails(folder, monkeypatch, capsys, missing):
    (folder / missing).unlink()
    code, out = run(folder, monkeypatch, capsys, "operation")
    assert code == 1 and "soa_margin_v" not in out.out


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert soa_post.main(["--limits", "esd"]) == 1


@pytest.mark.parametrize("file, old, new", [
    ("soa_op.raw", "1.000000000000000e+00", "one"),
    ("soa_op.raw", "\tv(xdut.out)\tvoltage", "\tv(xdut.other)\tvoltage"),
    ("run.sp", "xdut vcc 0 cell", "xdut vcc 0 nocell"),
    ("run.sp", ".endc", "* no end of control"),
    ("cells.spice", "sg13_lv_nmos w=1u", "jfetmodel w=1u"),
])
@pytest.mark.parametrize("limits", ["operation", "esd"])
def test_garbled_input_fails(folder, monkeypatch, capsys, file, old, new, limits):
    rewrite(folder / file, old, new)
    code, out = run(folder, monkeypatch, capsys, limits)
    assert code == 1 and "soa_margin_v" not in out.out


def test_hbt_under_esd_limits_fails(folder):
    rewrite(folder / "cells.spice", "X2 out trig vee vee sg13_lv_nmos w=1u l=0.13u",
            "X2 out trig vee vee npn13G2 Nx=1")
    with pytest.raises(zap.ZapError, match="ammeters"):
        soa_post.judge(folder, "esd")
