import klayout.db as kdb
import klayout.rdb as krdb
import pytest

from bovra import rules_standin

METALS = {"M1.e": (8, 0.3, 0.22), "M2.e": (10, 0.39, 0.24), "M3.e": (30, 0.39, 0.24), "M4.e": (50, 0.39, 0.24),
          "M5.e": (67, 0.39, 0.24)}
ACTIV, PSD, NWELL = 1, 14, 31


def write(path, boxes, name="TOP"):
    """boxes: [(layer, x0, y0, x1, y1)] in um"""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in boxes:
        cell.shapes(layout.layer(layer, 0)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path):
    return rules_standin.check(path, rules_standin.kit_rules(), path.parent)[1]


def lines(layer, width, space, run_length=2.0, other_width=None):
    other_width = width if other_width is None else other_width
    return [(layer, 0, 0, 4, width), (layer, 0, width + space, run_length, width + space + other_width)]


# WIDE-LINE SPACE
@pytest.mark.parametrize("rule", sorted(METALS))
def test_space_just_under_the_rule_is_found(tmp_path, rule):
    layer, wide, space = METALS[rule]
    write(tmp_path / "a.gds", lines(layer, wide + 0.1, space - 0.01))
    found = run(tmp_path / "a.gds")
    assert len(found[rule]) == 1
    assert not any(places for other, places in found.items() if other != rule)


@pytest.mark.parametrize("rule", sorted(METALS))
def test_space_at_the_rule_is_clean(tmp_path, rule):
    layer, wide, space = METALS[rule]
    write(tmp_path / "a.gds", lines(layer, wide + 0.1, space))
    assert not any(run(tmp_path / "a.gds").values())


def test_lines_not_wider_than_the_width_are_clean(tmp_path):
    write(tmp_path / "a.gds", lines(8, 0.3, 0.2))
    assert not run(tmp_path / "a.gds")["M1.e"]


def test_one_wide_line_is_enough(tmp_path):
    write(tmp_path / "a.gds", lines(8, 0.2, 0.21, other_width=0.4))
    assert len(run(tmp_path / "a.gds")["M1.e"]) == 1


@pytest.mark.parametrize("run_length, count", [(0.9, 0), (1.1, 1)])
def test_parallel_run_limit(tmp_path, run_length, count):
    write(tmp_path / "a.gds", lines(8, 0.4, 0.2, run_length=run_length))
    assert len(run(tmp_path / "a.gds")["M1.e"]) == count


# LATCH-UP
def tie_and(*boxes):
    return [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), *boxes]


def test_n_active_within_reach_is_clean(tmp_path):
    write(tmp_path / "a.gds", tie_and((ACTIV, 15.0, 0, 20.9, 1)))
    assert not run(tmp_path / "a.gds")["LU.b"]


def test_part_of_n_active_out_of_reach_is_found(tmp_path):
    # the shape's near end is within reach; its last 0.2 um is not
    write(tmp_path / "a.gds", tie_and((ACTIV, 15.0, 0, 21.2, 1)))
    found = run(tmp_path / "a.gds")["LU.b"]
    assert len(found) == 1
    assert found[0][0] == pytest.approx(21.1, abs=0.01)


def test_n_active_in_nwell_is_not_judged(tmp_path):
    write(tmp_path / "a.gds", tie_and((ACTIV, 30.0, 0, 31.0, 1), (NWELL, 29.0, -1, 32.0, 2)))
    assert not run(tmp_path / "a.gds")["LU.b"]


# INPUTS
def test_missing_gds_fails(tmp_path):
    assert rules_standin.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "a.gds").write_bytes(b"not a layout\n")
    assert rules_standin.main([str(tmp_path / "a.gds")]) == 2


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("A")
    layout.create_cell("B")
    layout.write(str(tmp_path / "a.gds"))
    assert rules_standin.main([str(tmp_path / "a.gds")]) == 2


def test_report_without_a_rule_fails(tmp_path):
    database = krdb.ReportDatabase("x")
    database.create_category("M1.e")
    database.save(str(tmp_path / "a.lyrdb"))
    with pytest.raises(rules_standin.InputError, match="no result for"):
        rules_standin.markers(tmp_path / "a.lyrdb")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    write(tmp_path / "a.gds", lines(8, 0.4, 0.3))
    assert rules_standin.main([str(tmp_path / "a.gds")]) == 2


def test_same_top_cell_in_two_files(tmp_path, capsys):
    good = write(tmp_path / "good.gds", lines(8, 0.4, 0.22))
    bad = write(tmp_path / "bad.gds", lines(8, 0.4, 0.2))
    for order in ([good, bad], [bad, good]):
        assert rules_standin.main(order) == 1
        out = capsys.readouterr().out
        assert f"{bad}: TOP/M1.e: 1 at" in out
        assert f"{good}: TOP clean" in out


def test_markers_fail_and_clean_passes(tmp_path):
    bad = write(tmp_path / "bad.gds", lines(8, 0.4, 0.2))
    good = write(tmp_path / "good.gds", lines(8, 0.4, 0.22), name="GOOD")
    assert rules_standin.main([bad]) == 1
    assert rules_standin.main([good]) == 0
