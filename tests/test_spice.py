"""The small-deck runner: corner headers, figures, and logs that must fail."""

from pathlib import Path

import pytest

from bovra import spice

CASES = Path(__file__).parent / "cases" / "spice"


def test_header_follows_the_specification_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = spice.header("ss")
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert ".temp 125" in text
    assert ".param vdd=1.08" in text
    assert ".param vddio=3.0" in text


def test_unknown_corner_fails():
    with pytest.raises(RuntimeError, match="no corner nokit"):
        spice.corner("nokit")


def test_figures_with_and_without_a_position():
    found = spice.figures((CASES / "good.out").read_text())
    assert found == {"i_leak_na": pytest.approx(13045.3), "v_peak_v": pytest.approx(2.741279)}


def test_a_clean_log_passes():
    spice.check((CASES / "good.out").read_text(), "good.out")


@pytest.mark.parametrize("case, message", [("error.out", "Cannot evaluate"), ("no_convergence.out", "singular matrix")])
def test_an_error_or_a_failed_analysis_fails(case, message):
    with pytest.raises(RuntimeError, match=message):
        spice.check((CASES / case).read_text(), case)


# RUN FOLDERS

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "half_v = $&half"
.endc
.end
"""


def kit_start_up():
    return (spice.models().parent / ".spiceinit").read_bytes()


def test_a_run_works_in_its_own_folder_and_keeps_its_log_beside_it(tmp_path):
    assert spice.run(DIVIDER, tmp_path, "divider") == {"half_v": pytest.approx(0.5)}
    work = tmp_path / "divider"
    assert (work / ".spiceinit").read_bytes() == kit_start_up()
    assert (work / "divider.sp").read_text() == DIVIDER
    assert "half_v = 0.5" in (tmp_path / "divider.log").read_text()
    assert not (tmp_path / ".spiceinit").exists()


def test_a_run_of_the_same_name_runs_again_once_the_first_is_done(tmp_path):
    spice.run(DIVIDER, tmp_path, "divider")
    assert spice.run(DIVIDER, tmp_path, "divider") == {"half_v": pytest.approx(0.5)}


def test_a_run_folder_in_use_fails_and_is_left_alone(tmp_path):
    work = spice.run_folder(tmp_path, "busy")
    work.mkdir()
    with spice.claim(work):
        with pytest.raises(RuntimeError, match="in use by another ngspice run"):
            spice.ngspice(DIVIDER, tmp_path, "busy")
    assert list(work.iterdir()) == []
    assert not (tmp_path / "busy.log").exists()


def test_a_failed_run_names_a_log_that_exists(tmp_path):
    with pytest.raises(RuntimeError) as caught:
        spice.ngspice(DIVIDER.replace("r2 b 0 1k", "r2 b 0 {nothere}"), tmp_path, "broken")
    named = Path(str(caught.value).rsplit("see ", 1)[1].rstrip(")"))
    assert named == tmp_path.resolve() / "broken.log"
    assert named.read_text()


def test_a_kit_without_a_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no ngspice start-up file"):
        spice.ngspice(DIVIDER, tmp_path, "divider")


def test_signoff_dir(tmp_path):
    assert spice.signoff_dir({"SIGNOFF_DIR": str(tmp_path)}) == tmp_path
    # an empty or missing value would read as the current folder
    assert spice.signoff_dir({"SIGNOFF_DIR": ""}) is None
    assert spice.signoff_dir({}) is None
    assert spice.signoff_dir({"SIGNOFF_DIR": str(tmp_path / "absent")}) is None
