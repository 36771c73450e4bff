import json
import math

import pytest

from conftest import CASES
from odring.cells import get_cell
from odring.constraints import (FOUND, NARROW_PER_KELVIN, NARROW_WIDTH, NO_BRACKET, RELAXED_FAILS, RESOLUTION,
                                SETTLE_DELAYS, Bench, ConstraintError, Search, Time, constraint_bench,
                                constraint_deck, deck_job, judge_deck, judged, latch_bench, order_searches,
                                pulse_states, read_found, settle_time)
from odring.model import Thresholds
from odring.runner import run_one

THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
PASS_RULE = json.loads((CASES / "constraint_pass_rule.json").read_text())["cases"]


def recorded(case: dict) -> Bench:
    points = [(Time(time), level) for time, level in case["output"]]
    reference = None if case["reference"] is None else Time(case["reference"])
    return Bench({"q": points}, {}, "q", case["target"], Time(case["start"]), case["end"], reference, -1.0, 1.0)


# the pass rule on recorded waveforms

@pytest.mark.parametrize("name", sorted(PASS_RULE))
def test_pass_rule_case(name, run_root):
    case = PASS_RULE[name]
    job = judge_deck(None, THRESHOLDS, None, 1.8, 25, recorded(case), case["relaxed"], [0.0])
    verdict = judged(run_one(job, run_root).points, [0.0])[0]
    assert verdict == (case["expect"] == "pass"), case["comment"]


def test_pass_rule_without_a_verdict_fails():
    with pytest.raises(ConstraintError, match="no verdict"):
        judged({"o0": {"delay": 0.1}}, [0.0])
    with pytest.raises(ConstraintError, match="no verdict"):
        judged({}, [0.0, 0.1])


def test_latch_hold_window_reaches_past_a_late_loss():
    # second review, case 1: data lost at +60 ps shows on Q 250 ps later, so the window must reach past it
    cell = get_cell("dlxtp_1")
    check = next(item for item in cell.constraints if item.timing_type == "hold_falling")
    settle = settle_time(1.8, [25])
    bench = latch_bench(cell, check, "rise_constraint", 0.01, 0.01, 0.6, settle)
    gate = bench.sources["gate"]
    closing = (gate[-2][0].base + gate[-1][0].base) / 2
    for offset in (bench.low, 0.06, bench.high):
        last_data = bench.sources["d"][-1][0].at(offset)
        assert bench.end >= max(closing, last_data) + SETTLE_DELAYS * 0.4
        assert bench.end >= closing + 0.06 + 0.25 + 0.5


def test_clock_gate_window_ends_where_clock_falls():
    cell = get_cell("dlclkp_1")
    check = next(item for item in cell.constraints if item.timing_type == "hold_rising")
    bench = constraint_bench(cell, check, "fall_constraint", 0.5, 0.5, 0.6, 1.0)
    clock = bench.sources["clk"]
    assert clock[-2] == (Time(bench.end), 1) and clock[-1][1] == 0
    assert bench.target == 1 and bench.reference is not None


# benches

@pytest.mark.parametrize("cell_name", ["dlxtp_1", "dlxtn_2", "dlclkp_1", "sdlclkp_4", "dfrtp_2"])
def test_every_bench_keeps_its_points_in_order(cell_name):
    cell = get_cell(cell_name)
    for check in cell.constraints:
        for table in check.tables:
            for related in (0.01, 0.5, 1.5):
                for constrained in ((None,) if check.is_pulse else (0.01, 1.5)):
                    for state in pulse_states(cell, check):
                        bench = constraint_bench(cell, check, table, related, constrained, 0.6, 1.3, state)
                        assert bench.low < bench.high
                        assert set(bench.sources) | {pin.lower() for pin in bench.held} == \
                            {pin.lower() for pin in cell.inputs}


def test_setup_and_hold_senses():
    cell = get_cell("dfrtp_2")
    setup = next(item for item in cell.constraints if item.timing_type == "setup_rising")
    hold = next(item for item in cell.constraints if item.timing_type == "hold_rising")
    # a setup's rising data is captured as 1, a hold's rising data leaves a captured 0
    assert constraint_bench(cell, setup, "rise_constraint", 0.1, 0.1, 0.6, 1.0).target == 1
    assert constraint_bench(cell, setup, "fall_constraint", 0.1, 0.1, 0.6, 1.0).target == 0
    assert constraint_bench(cell, hold, "rise_constraint", 0.1, 0.1, 0.6, 1.0).target == 0
    assert constraint_bench(cell, hold, "fall_constraint", 0.1, 0.1, 0.6, 1.0).target == 1
    # a later data edge is a larger setup offset's opposite
    bench = constraint_bench(cell, setup, "rise_constraint", 0.1, 0.1, 0.6, 1.0)
    assert bench.sources["d"][1][0].sign == -1
    bench = constraint_bench(cell, hold, "rise_constraint", 0.1, 0.1, 0.6, 1.0)
    assert bench.sources["d"][-1][0].sign == 1


def test_bench_refuses_a_bad_entry():
    cell = get_cell("dlxtp_1")
    setup, pulse = cell.constraints[0], cell.constraints[2]
    with pytest.raises(ConstraintError, match="no fall_constraint"):
        constraint_bench(cell, pulse, "fall_constraint", 0.1, None, 0.6, 1.0)
    with pytest.raises(ConstraintError, match="both slews"):
        constraint_bench(cell, setup, "rise_constraint", 0.1, None, 0.6, 1.0)
    with pytest.raises(ConstraintError, match="not a positive number"):
        constraint_bench(cell, setup, "rise_constraint", -0.1, 0.1, 0.6, 1.0)
    with pytest.raises(ConstraintError, match="not a positive number"):
        constraint_bench(cell, setup, "rise_constraint", 0.1, math.nan, 0.6, 1.0)


# bisection on a synthetic pass function

def synthetic(low: float, high: float) -> Bench:
    # Q reaches 90% at 2.09 ns less the offset and the window ends at 1.5 ns, so offsets from 0.59 ns pass
    points = [(Time(0), 0), (Time(2.0, -1), 0), (Time(2.1, -1), 1)]
    return Bench({"q": points}, {}, "q", 1, Time(0), 1.5, None, low, high)


def run_synthetic(searches, run_root):
    deck = constraint_deck(None, THRESHOLDS, None, 1.8, searches)
    return deck, read_found(deck, run_one(deck_job(deck), run_root).points)


def test_bisection_finds_a_known_edge(run_root):
    deck, found = run_synthetic([Search("synthetic/Q/setup_rising", "rise_constraint", (0.1,), 25.0,
                                        synthetic(0.0, 1.0))], run_root)
    item = found[0]
    assert item.outcome == FOUND
    assert 0.59 <= item.value <= 0.59 + 2 * RESOLUTION
    assert item.steps == 12


def test_a_narrow_bracket_from_the_neighbouring_temperature_takes_fewer_steps(run_root):
    searches = [Search("synthetic/Q/setup_rising", "rise_constraint", (0.1,), temp, synthetic(0.0, 1.0))
                for temp in (25.0, 30.0)]
    deck, found = run_synthetic(searches, run_root)
    assert [search.temp for search in deck.searches] == [25.0, 30.0]
    assert deck.searches[1].width == pytest.approx(NARROW_WIDTH + 5 * NARROW_PER_KELVIN)
    assert found[1].outcome == FOUND and found[1].steps < found[0].steps
    assert found[1].value == pytest.approx(0.59, abs=2 * RESOLUTION)


def test_a_bracket_that_does_not_bracket_gets_no_value(run_root):
    searches = [Search("synthetic/Q/setup_rising", "rise_constraint", (0.1,), 25.0, synthetic(0.7, 1.0)),
                Search("synthetic/Q/setup_rising", "rise_constraint", (0.2,), 25.0, synthetic(0.0, 0.5))]
    _, found = run_synthetic(searches, run_root)
    assert (found[0].outcome, found[0].value) == (NO_BRACKET, None)
    assert (found[1].outcome, found[1].value) == (RELAXED_FAILS, None)


def test_a_bracket_in_the_wrong_order_is_refused():
    with pytest.raises(ConstraintError, match="not in order"):
        constraint_deck(None, THRESHOLDS, None, 1.8,
                        [Search("synthetic/Q/setup_rising", "rise_constraint", (0.1,), 25.0, synthetic(1.0, 0.0))])


def test_search_order_starts_nearest_25_and_seeds_from_the_nearest_done():
    searches = [Search("a/D/setup_rising", "rise_constraint", (0.1, 0.1), temp, synthetic(0.0, 1.0))
                for temp in (-40.0, 70.0, 20.0, 25.0, 30.0, 125.0)]
    ordered = order_searches(searches)
    temps = [search.temp for search in ordered]
    assert temps[0] == 25.0 and set(temps) == {-40.0, 70.0, 20.0, 25.0, 30.0, 125.0}
    cold = next(search for search in ordered if search.temp == -40.0)
    assert ordered[cold.seed].temp == 20.0 and ordered[cold.trend].temp == 25.0
    assert cold.ratio == pytest.approx((-40 - 20) / (20 - 25))
    hot = next(search for search in ordered if search.temp == 125.0)
    assert ordered[hot.seed].temp == 70.0


def test_read_found_refuses_a_missing_or_garbled_result():
    deck = constraint_deck(None, THRESHOLDS, None, 1.8,
                           [Search("synthetic/Q/setup_rising", "rise_constraint", (0.1,), 25.0, synthetic(0.0, 1.0))])
    with pytest.raises(ConstraintError, match="no result"):
        read_found(deck, {})
    with pytest.raises(ConstraintError, match="gives no hi"):
        read_found(deck, {"s0": {"status": 0, "lo": 0.1, "drel": 0, "n": 3}})
    with pytest.raises(ConstraintError, match="unknown state"):
        read_found(deck, {"s0": {"status": 7, "lo": 0.1, "hi": 0.2, "drel": 0, "n": 3, "seeded": 0}})
    # a search with no committed value cannot say that one seeded it
    with pytest.raises(ConstraintError, match="seed state 1"):
        read_found(deck, {"s0": {"status": 0, "lo": 0.1, "hi": 0.2, "drel": 0, "n": 3, "seeded": 1}})
    with pytest.raises(ConstraintError, match="seed state 3"):
        read_found(deck, {"s0": {"status": 0, "lo": 0.1, "hi": 0.2, "drel": 0, "n": 3, "seeded": 3}})
