import pytest

from odring.fit import FIT_TEMPS
from odring.model import Table
from odring.sweep import (JudgeError, Plan, SweepError, added_entries, centres, entries, judged_temps,
                          written_index)

SUPPLIES = (1.60, 1.70, 1.80, 1.95)
UNSEEN_SUPPLIES = (1.60, 1.65, 1.70, 1.80, 1.875, 1.95)


def nominal(index_1, index_2) -> Table:
    return Table(list(index_1), list(index_2), [[0.1 + x + 10 * y for y in index_2] for x in index_1])


def plan(unseen_supplies=UNSEEN_SUPPLIES) -> Plan:
    return Plan(("inv_1/A->Y",), None, SUPPLIES, FIT_TEMPS, unseen_supplies, (-40.0, 125.0))


def test_the_written_index_runs_from_the_first_to_the_last_swept_kit_breakpoint():
    # the nominal grid holds refined breakpoints between the kit's 0.0100, 0.282311, 0.650743 and 1.5 ns
    table = nominal([0.01, 0.2, 0.282311, 0.466527, 0.650743, 1.07537, 1.5], [0.0005, 0.000908275, 0.0013])
    assert written_index(([0.650743, 1.5], [0.0005, 0.0013]), table) == (
        [0.650743, 1.07537, 1.5], [0.0005, 0.000908275, 0.0013])
    # a swept breakpoint given to six digits finds the nominal one
    assert written_index(([0.2823110004, 0.6507430004], [0.0005, 0.0013]), table)[0] == [0.282311, 0.466527, 0.650743]


def test_a_written_index_without_a_swept_breakpoint_fails():
    table = nominal([0.01, 0.2, 0.65], [0.0005, 0.0013])
    with pytest.raises(SweepError, match="index_1 lacks the swept breakpoints"):
        written_index(([0.01, 0.282311], [0.0005, 0.0013]), table)


def test_added_entries_are_the_written_ones_off_the_kit_grid():
    grid = ([0.65, 1.5], [0.0005, 0.0013])
    written = ([0.65, 1.07, 1.5], [0.0005, 0.0009, 0.0013])
    added = added_entries(grid, written)
    assert len(added) == 9 - 4 and set(added).isdisjoint(entries(*grid))
    assert set(added) | set(entries(*grid)) == set(entries(*written))
    # a refined breakpoint on the kit cell's centre on both axes is an added entry and a centre at once
    assert (1.07, 0.0009) in added and centres(*grid) == [(1.075, 0.0009)]
    assert added_entries(grid, grid) == []


def test_the_written_breakpoints_run_at_the_points_that_judge_the_use_cases():
    names = ["tt_025C_1v80", "tt_100C_1v80", "tt_n40C_1v60", "tt_125C_1v60", "tt_125C_1v95"]
    assert judged_temps(plan(), names) == {1.60: (-40.0, 125.0), 1.80: (125.0,), 1.95: (125.0,)}
    # between fit supplies both neighbours and the unseen supplies between them judge
    assert judged_temps(plan(), ["tt_n40C_1v65"]) == {1.60: (-40.0,), 1.65: (-40.0,), 1.70: (-40.0,)}
    # inside the fit range the residual judges, at the written entries of the fit grid
    assert judged_temps(plan(), ["tt_025C_1v80", "tt_045C_1v95"]) == {}


def test_a_use_case_that_no_unseen_run_judges_is_refused_before_any_run():
    with pytest.raises(JudgeError, match="tt_100C_1v80: no unseen runs at 1.8 V"):
        judged_temps(plan((1.60, 1.95)), ["tt_n40C_1v60", "tt_100C_1v80"])
