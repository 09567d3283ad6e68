"""The converter's level-shift budget picks the worst of its runs."""

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "review" / "cml_to_cmos_budget.py"
SPEC = importlib.util.spec_from_file_location("cml_to_cmos_budget", PATH)
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)


def run(**changes):
    found = {key: 1.0 for key in budget.MEASURES}
    found.update(changes)
    return found


@pytest.mark.parametrize("first, second", [(1.1, 1.3), (1.3, 1.1)])
def test_greatest_vce_of_either_follower_in_both_orders(first, second):
    worst = budget.fold({}, run(vce_follower=first), "a")
    worst = budget.fold(worst, run(vce_follower_n=second), "b")
    assert worst["vce_follower"] == 1.3


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_least_headroom_in_both_orders(first, second):
    worst = budget.fold({}, run(headroom_sink=first), "a")
    worst = budget.fold(worst, run(headroom_sink_n=second), "b")
    assert worst["headroom_sink"] == 0.1


@pytest.mark.parametrize("first, second", [(0.6, 1.0), (1.0, 0.6)])
def test_common_mode_range_in_both_orders(first, second):
    worst = budget.fold({}, run(common_mode=first), "a")
    worst = budget.fold(worst, run(common_mode=second), "b")
    assert (worst["common_mode_low"], worst["common_mode_high"]) == (0.6, 1.0)


def test_missing_measure_fails():
    found = run()
    del found["headroom_source"]
    with pytest.raises(budget.BudgetError, match="headroom_source"):
        budget.fold({}, found, "a")
