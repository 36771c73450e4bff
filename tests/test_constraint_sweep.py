import math

import pytest

from odring.cells import get_cell
from odring.checks import Comparison, worst
from conftest import CASES, ROOT
from odring.constraint_sweep import (ConstraintFits, ConstraintPlan, ConstraintRuns, committed_seeds,
                                     constraint_by_name, entries, every_table, fit_constraint, fit_constraints,
                                     judge_constraints, nominal_constraints, seed_searches, sweep_points,
                                     unseen_constraints)
from odring.constraints import DISABLING, FOUND, NO_BRACKET, Bench, ConstraintError, Found, Search, Time
from odring.fit import FitError
from odring.forms import AdditiveFit
from odring.model import ConstraintTable
from odring.sweep import Plan

TEMPS = [20.0, 30.0, 45.0, 60.0, 70.0]


# tables

def test_interpolation_off_the_grid_and_in_the_last_interval():
    # every corner differs
    table = ConstraintTable([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], [[0.1, 0.2, 0.35], [0.15, 0.27, 0.41],
                                                                  [-0.05, 0.08, 0.3]])
    assert table.interpolate(0.5, 0.5) == pytest.approx(0.27)
    # off the grid in both axes, in the last interval of each
    x, y = 1.0, 1.0
    u, v = (x - 0.5) / 1.0, (y - 0.5) / 1.0
    expected = (1 - u) * (1 - v) * 0.27 + u * (1 - v) * 0.08 + (1 - u) * v * 0.41 + u * v * 0.3
    assert table.interpolate(x, y) == pytest.approx(expected)
    # off the grid in the first interval
    u, v = (0.2 - 0.01) / 0.49, (0.3 - 0.01) / 0.49
    expected = (1 - u) * (1 - v) * 0.1 + u * (1 - v) * 0.15 + (1 - u) * v * 0.2 + u * v * 0.27
    assert table.interpolate(0.2, 0.3) == pytest.approx(expected)
    with pytest.raises(ValueError, match="outside"):
        table.interpolate(1.6, 0.5)


def test_pulse_width_table_interpolates_in_one_axis():
    table = ConstraintTable([0.01, 0.5, 1.5], [], [[0.12], [0.83], [2.5]])
    assert table.interpolate(1.0) == pytest.approx(0.83 + 0.5 * (2.5 - 0.83))
    assert table.interpolate(0.1) == pytest.approx(0.12 + (0.09 / 0.49) * (0.83 - 0.12))


def test_table_from_values_keeps_rows_by_related_slew():
    table = ConstraintTable.from_values(([0.01, 1.5], [0.01, 0.5, 1.5]), [1, 2, 3, 4, 5, 6])
    assert table.values == [[1, 2, 3], [4, 5, 6]]
    with pytest.raises(ValueError, match="5 values"):
        ConstraintTable.from_values(([0.01, 1.5], [0.01, 0.5, 1.5]), [1, 2, 3, 4, 5])


# the additive fit

def test_fit_follows_an_entry_that_changes_sign():
    truth = AdditiveFit(0.003, -0.0011, 0.000004)
    values = [truth.predict(temp) for temp in TEMPS]
    assert values[0] > 0 > values[-1]
    fit = fit_constraint(TEMPS, values)
    assert max(abs(fit.predict(temp) - value) for temp, value in zip(TEMPS, values)) < 1e-9
    # a hand value at -40 °C: 3 ps + 71.5 ps + 16.9 ps
    assert fit.predict(-40.0) == pytest.approx(0.003 + 0.0011 * 65 + 0.000004 * 65 ** 2)


@pytest.mark.parametrize("temps, values, message", [
    (TEMPS[:4], [0.1, 0.1, 0.1, 0.1], "5 or more"),
    (TEMPS, [0.1, 0.1, math.nan, 0.1, 0.1], "not a number"),
    ([20.0, 20.0, 45.0, 60.0, 70.0], [0.1] * 5, "distinct"),
    (TEMPS, [0.1] * 4, "temperatures for"),
])
def test_fit_refuses_bad_points(temps, values, message):
    with pytest.raises(FitError, match=message):
        fit_constraint(temps, values)


# names and plans

def test_every_table_and_its_name():
    names = every_table(["dlxtp_1"])
    assert names == ["dlxtp_1/D/setup_falling/rise_constraint", "dlxtp_1/D/setup_falling/fall_constraint",
                     "dlxtp_1/D/hold_falling/rise_constraint", "dlxtp_1/D/hold_falling/fall_constraint",
                     "dlxtp_1/GATE/min_pulse_width/rise_constraint"]
    cell, check, table = constraint_by_name(names[2])
    assert (cell.name, check.timing_type, table) == ("dlxtp_1", "hold_falling", "rise_constraint")
    with pytest.raises(ConstraintError, match="no constraint table"):
        constraint_by_name("dlxtp_1/D/hold_rising/rise_constraint")
    with pytest.raises(ConstraintError, match="is not CELL"):
        constraint_by_name("dlxtp_1/D/hold_falling")


def test_swept_block_by_position():
    plan = ConstraintPlan(("x",), (1, 2), (0,))
    assert plan.swept(([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])) == ([0.5, 1.5], [0.01])
    assert plan.swept(([0.01, 0.5, 1.5], [])) == ([0.5, 1.5], [])
    assert entries(([0.5, 1.5], [])) == [(0.5,), (1.5,)]
    with pytest.raises(ConstraintError, match="past"):
        ConstraintPlan(("x",), (3,), None).swept(([0.01, 0.5, 1.5], []))


def plan(**changes):
    values = dict(arcs=("dlxtp_1/D->Q",), positions=None, supplies=(1.6, 1.8), temps=tuple(TEMPS),
                  unseen_supplies=(1.6, 1.7), unseen_temps=(-40.0, 125.0))
    values.update(changes)
    return Plan(**values)


def test_sweep_points_start_every_supply_at_25():
    points = sweep_points(plan())
    assert points == {1.6: [-40.0, 20.0, 25.0, 30.0, 45.0, 60.0, 70.0, 125.0],
                      1.7: [-40.0, 25.0, 125.0],
                      1.8: [20.0, 25.0, 30.0, 45.0, 60.0, 70.0]}
    # a sample's own supplies
    points = sweep_points(plan(), ConstraintPlan((NAME,), supplies=(1.6,), unseen_supplies=(1.6,)))
    assert points == {1.6: [-40.0, 20.0, 25.0, 30.0, 45.0, 60.0, 70.0, 125.0]}


# fit and unseen check on recorded values

NAME = "dlxtp_1/D/hold_falling/rise_constraint"
ENTRY = (1.5, 0.01)


def recorded_runs(truths: dict[float, AdditiveFit], missing=()) -> ConstraintRuns:
    runs = ConstraintRuns(index={NAME: ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])}, swept={NAME: ([1.5], [0.01])})
    for vdd, truth in truths.items():
        for temp in TEMPS + [-40.0, 125.0, 25.0]:
            if (vdd, temp) in missing:
                runs.found[NAME, ENTRY, vdd, temp] = Found("x", None, NO_BRACKET, 0, None, 1.0)
                continue
            runs.found[NAME, ENTRY, vdd, temp] = Found("x", truth.predict(temp), FOUND, 6, 0.3, 1e-4)
    return runs


def test_unseen_check_reads_the_fit_between_supplies():
    low, high = AdditiveFit(0.01, -0.0003, 0.000002), AdditiveFit(0.02, -0.0002, 0.000001)
    runs = recorded_runs({1.6: low, 1.8: high})
    # the unseen run at 1.7 V lies halfway between, and misses by 3 ps at 125 °C
    for temp in (-40.0, 125.0):
        middle = 0.5 * (low.predict(temp) + high.predict(temp))
        runs.found[NAME, ENTRY, 1.7, temp] = Found("x", middle + (0.003 if temp == 125.0 else 0.0), FOUND, 6, 0.3,
                                                   1e-4)
    sweep = plan()
    fits = fit_constraints(runs, sweep, ConstraintPlan((NAME,)))
    assert worst(fits.residuals[NAME][1.6]).error_ps == pytest.approx(0.0, abs=1e-3)
    checked = unseen_constraints(runs, fits, sweep, ConstraintPlan((NAME,)))
    assert checked[NAME][1.7, -40.0][0].passed
    miss = checked[NAME][1.7, 125.0][0]
    assert miss.error_ps == pytest.approx(-3.0, abs=1e-3) and not miss.passed
    assert checked[NAME][1.6, 125.0][0].passed


def test_a_failed_search_leaves_the_table_unfitted():
    runs = recorded_runs({1.6: AdditiveFit(0.01, -0.0003, 0.000002), 1.8: AdditiveFit(0.01, 0.0, 0.0)},
                         missing=[(1.8, 45.0)])
    runs.failed[NAME] = "x at 1.80 V: the bracket does not bracket"
    fits = fit_constraints(runs, plan(), ConstraintPlan((NAME,)))
    assert NAME in fits.failed and NAME not in fits.residuals
    assert unseen_constraints(runs, fits, plan(), ConstraintPlan((NAME,))) == {}


def test_nominal_tables_need_every_entry():
    runs = ConstraintRuns(index={NAME: ([0.01, 1.5], [0.01, 1.5])}, swept={})
    for entry in [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)]:
        runs.found[NAME, entry, 1.8, 25.0] = Found("x", 0.1 * entry[0] + entry[1], FOUND, 12, 0.3, 1e-3)
    models, misses = nominal_constraints(runs, "dlxtp_1")
    assert misses == {}
    assert [value for row in models[0].tables["rise_constraint"].values for value in row] == \
        pytest.approx([0.011, 1.501, 0.16, 1.65])
    runs.found[NAME, (1.5, 1.5), 1.8, 25.0] = Found("x", None, NO_BRACKET, 0, None, 1.0)
    runs.failed[NAME] = "no bracket"
    models, misses = nominal_constraints(runs, "dlxtp_1")
    assert models == [] and misses == {"dlxtp_1/D/hold_falling": "no bracket"}


def test_runs_survive_their_file(tmp_path):
    runs = recorded_runs({1.6: AdditiveFit(0.01, -0.0003, 0.000002)})
    runs.save(tmp_path / "runs.json")
    again = ConstraintRuns.load(tmp_path / "runs.json")
    assert again.found == runs.found and again.swept == {NAME: ([1.5], [0.01])}
    with pytest.raises(FileNotFoundError):
        ConstraintRuns.load(tmp_path / "none.json")


# the report's summary and the judge

def test_summary_gives_the_largest_entry_and_its_change_from_nominal():
    from odring.unseen import Judgement
    from odring.use_cases import constraint_summary
    runs = ConstraintRuns(index={NAME: ([0.01, 1.5], [0.01, 1.5])}, swept={NAME: ([0.01, 1.5], [0.01])})
    # the largest nominal entry is the second, 20 ps; the largest fitted at 125 °C is the first, 31 ps
    runs.found[NAME, (0.01, 0.01), 1.8, 25.0] = Found("x", 0.010, FOUND, 12, 0.3, 1e-4)
    runs.found[NAME, (1.5, 0.01), 1.8, 25.0] = Found("x", 0.020, FOUND, 12, 0.3, 1e-4)
    fits = ConstraintFits(supplies=(1.6, 1.95))
    for vdd in (1.6, 1.95):
        fits.entries[NAME, (0.01, 0.01), vdd] = AdditiveFit(0.010, 0.0002, 0.0)
        fits.entries[NAME, (1.5, 0.01), vdd] = AdditiveFit(0.020, 0.0, 0.0)
    written = Judgement("tt_125C_1v60", "unseen", [(1.6, 125.0)])
    dropped = Judgement("tt_n40C_1v60", "unseen", [(1.6, -40.0)], misses={"dlxtp_1/D/hold_falling": "missed"},
                        failed={"dlxtp_1/D/hold_falling": "missed"})
    runs.found[NAME, (0.01, 0.01), 1.6, -40.0] = Found("x", 0.045, FOUND, 6, 0.3, 1e-4)
    runs.found[NAME, (1.5, 0.01), 1.6, -40.0] = Found("x", 0.040, FOUND, 6, 0.3, 1e-4)
    lines = constraint_summary(runs, fits, {"tt_125C_1v60": written, "tt_n40C_1v60": dropped}, ["dlxtp_1"], {})
    # 10 ps + 0.2 ps a kelvin for 100 K is 30 ps, 10 ps over the nominal 20 ps
    assert lines[-1] == f"| {NAME} | +20.0 | +30.0 (+10.0) | out [+45.0] |"


def test_judge_takes_the_worst_table_of_a_constraint_and_names_its_miss():
    from odring.unseen import Judgement
    other = "dlxtp_1/D/hold_falling/fall_constraint"
    runs = ConstraintRuns(swept={NAME: ([1.5], [0.01]), other: ([1.5], [0.01])})
    fits = ConstraintFits(supplies=(1.6,))
    passing = Comparison(f"{NAME}/n40C_1v60/(1.5, 0.01)", 51.0, 50.0, point=(1.5, 0.01))
    failing = Comparison(f"{other}/n40C_1v60/(1.5, 0.01)", 47.0, 50.0, point=(1.5, 0.01))
    for order in ((passing, failing), (failing, passing)):
        unseen = {NAME: {(1.6, -40.0): [order[0]]}, other: {(1.6, -40.0): [order[1]]}}
        judgement = Judgement("tt_n40C_1v60", "unseen", [(1.6, -40.0)])
        judge_constraints(judgement, runs, fits, unseen)
        assert judgement.worst["dlxtp_1/D/hold_falling"] is failing
        assert "-3.00 ps, limit 2.50 ps" in judgement.misses["dlxtp_1/D/hold_falling"]
        assert "dlxtp_1" in judgement.left_out()
    judgement = Judgement("tt_n40C_1v60", "unseen", [(1.6, -40.0)])
    with pytest.raises(ConstraintError, match="no unseen comparison"):
        judge_constraints(judgement, runs, fits, {NAME: {}})


# committed values that seed a search

SEED_LIBRARY = "tests/cases/seeds/tt_025C_1v80.lib"
HOLD = "dlxtp_1/D/hold_falling/rise_constraint"
PULSE = "dlxtp_1/GATE/min_pulse_width/rise_constraint"


def seed_plan(*libraries) -> ConstraintPlan:
    return ConstraintPlan((HOLD, PULSE), seeds=libraries)


def test_committed_values_are_read_by_entry_at_the_library_point():
    seeds = committed_seeds(seed_plan(SEED_LIBRARY), ROOT)
    # index_1 is the related ramp and index_2 the constrained one
    assert seeds[HOLD, (0.5, 0.01), 1.8, 25.0] == -0.21
    assert seeds[HOLD, (0.01, 1.5), 1.8, 25.0] == -0.13
    assert seeds[PULSE, (1.5,), 1.8, 25.0] == 2.5
    assert len(seeds) == 12


def garbled(tmp_path, old: str, new: str) -> str:
    (tmp_path / "seed.lib").write_text((CASES / "seeds" / "tt_025C_1v80.lib").read_text().replace(old, new, 1))
    return "seed.lib"


def test_a_missing_or_garbled_committed_value_fails(tmp_path):
    with pytest.raises(ConstraintError, match="is missing"):
        committed_seeds(seed_plan("tests/cases/seeds/nokit.lib"), ROOT)
    with pytest.raises(ConstraintError, match="cannot read the table dlxtp_1/D/hold_falling/rise_constraint"):
        committed_seeds(seed_plan(garbled(tmp_path, "-0.22", "-0.2x2")), tmp_path)
    with pytest.raises(ConstraintError, match="8 values for 9 index points"):
        committed_seeds(seed_plan(garbled(tmp_path, "-0.22, ", "")), tmp_path)
    with pytest.raises(ConstraintError, match="not a value to seed from"):
        committed_seeds(seed_plan(garbled(tmp_path, "-0.22", "nan")), tmp_path)
    with pytest.raises(ConstraintError, match="has no table dlxtp_1/GATE/min_pulse_width"):
        committed_seeds(seed_plan(garbled(tmp_path, "min_pulse_width", "recovery_rising")), tmp_path)
    with pytest.raises(ConstraintError, match="no nom_voltage"):
        committed_seeds(seed_plan(garbled(tmp_path, "nom_voltage : 1.8;", "")), tmp_path)
    with pytest.raises(ConstraintError, match="a second seed library"):
        committed_seeds(seed_plan(SEED_LIBRARY, SEED_LIBRARY.replace("tests/", "tests/../tests/")), ROOT)


def dummy(entry, temp, key="dlxtp_1/D/hold_falling", table="rise_constraint", state=""):
    bench = Bench({"q": [(Time(0), 0)]}, {}, "q", 1, Time(0), 1.5, None, 0.0, 1.0)
    return Search(key, table, entry, temp, bench, state=state)


def test_searches_at_the_library_point_take_its_values_and_others_do_not():
    seeds = committed_seeds(seed_plan(SEED_LIBRARY), ROOT)
    nominal, warm, other = dummy((0.5, 1.5), 25.0), dummy((0.5, 1.5), 30.0), dummy((0.5, 1.5), 25.0)
    gate = dummy((0.01,), 25.0, "dlclkp_1/CLK/min_pulse_width", "fall_constraint", DISABLING)
    assert seed_searches({("dlxtp_1", 1.8): [nominal, warm], ("dlxtp_1", 1.6): [other],
                          ("dlclkp_1", 1.8): [gate]}, seeds) == 1
    assert nominal.committed == -0.23
    assert warm.committed is None and other.committed is None and gate.committed is None
    # an entry off the committed index has no value there, and none is made up for it
    with pytest.raises(ConstraintError, match=r"\(0.2, 1.5\)/25C at 1.80 V has no committed value"):
        seed_searches({("dlxtp_1", 1.8): [dummy((0.2, 1.5), 25.0)]}, seeds)
