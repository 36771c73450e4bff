import json
import math

import pytest

from conftest import CASES
from odring.cells import get_cell
from odring.constraints import (DISABLING, ENABLING, FOUND, NARROW_PER_KELVIN, NARROW_WIDTH,
                                NO_BRACKET, OUTCOMES, RELAXED_FAILS, RESOLUTION, SEED_FELL_BACK, SEED_HELD,
                                SEED_NONE, SETTLE_DELAYS, Bench, ConstraintError, Found, Search, Time,
                                constraint_bench, constraint_deck, deck_job, judge_deck, judged, latch_bench,
                                last_bracket, order_searches, pulse_states, read_found, settle_time,
                                written)
from odring.constraint_sweep import written_values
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


# searches seeded from a committed value; the synthetic edge lies at 0.59 ns

EDGE = 0.59


def seeded(committed: float, number: int) -> Search:
    search = Search("synthetic/Q/setup_rising", "rise_constraint", (0.1 * number,), 25.0, synthetic(0.0, 1.0))
    search.committed = committed
    return search


def test_a_committed_value_seeds_the_last_bracket_or_falls_back(run_root):
    full = run_synthetic([Search("synthetic/Q/setup_rising", "rise_constraint", (0.0,), 25.0,
                                 synthetic(0.0, 1.0))], run_root)[1][0]
    assert full.seeded == SEED_NONE and full.outcome == FOUND and full.steps == 12
    step = 1.0 / 2 ** 12
    # the committed value itself, one last step too high or too low, a value moved by 290 ps either way, and
    # values outside the full bracket at either end
    committed = [full.value, full.value + step, full.value - step, full.value - 0.29, full.value + 0.29, 1.5, -0.5]
    _, found = run_synthetic([seeded(value, number + 1) for number, value in enumerate(committed)], run_root)
    assert found[0].seeded == SEED_HELD and found[0].steps == 0
    assert found[0].value == pytest.approx(full.value, abs=1e-9)
    assert [found[number].seeded for number in range(1, 7)] == [SEED_FELL_BACK] * 6
    for number in range(1, 7):
        # the fallback is the full search
        assert found[number].outcome == FOUND and found[number].steps == 12
        assert found[number].value == pytest.approx(full.value, abs=1e-9)
    assert EDGE <= full.value <= EDGE + RESOLUTION


def test_the_last_bracket_of_a_full_search():
    search = seeded(0.5901, 1)
    low, high, steps = last_bracket(search)
    assert steps == 12 and high == 0.5901 and high - low == pytest.approx(1 / 4096)
    # at the floor of a pulse the bracket starts at the full bracket's bottom
    search = seeded(0.6, 1)
    search.bench = synthetic(0.6, 1.0)
    low, high, steps = last_bracket(search)
    assert low == 0.6 and high == pytest.approx(0.6 + 0.4 / 2 ** 11) and steps == 11
    # a search that ran out of steps before its resolution leaves a wider last bracket
    search = seeded(0.5, 1)
    search.steps = 3
    assert last_bracket(search) == (0.375, 0.5, 3)
    # no full search of this bench ends outside its bracket; within one last step of an end still counts
    assert last_bracket(seeded(1.0 + 0.9 / 4096, 1)) is not None
    assert last_bracket(seeded(1.0 + 1.1 / 4096, 1)) is None
    assert last_bracket(seeded(-1.1 / 4096, 1)) is None


def test_a_committed_value_at_the_floor_of_a_pulse_ends_as_the_full_bracket_would(run_root):
    # a bench that passes everywhere: the full search meets its floor, and so does one seeded at the floor
    bench = synthetic(0.6, 1.0)
    bench.floor = True
    plain = Search("synthetic/CLK/min_pulse_width", "fall_constraint", (0.1,), 25.0, bench)
    floor = Search("synthetic/CLK/min_pulse_width", "fall_constraint", (0.2,), 25.0, synthetic(0.6, 1.0))
    floor.bench.floor = True
    floor.committed = 0.6
    _, found = run_synthetic([plain, floor], run_root)
    assert found[0].value == found[1].value == pytest.approx(0.6)
    assert found[0].outcome == found[1].outcome != FOUND
    assert found[1].seeded == SEED_HELD


# a clock gate's two pulse widths

def pulse_found(value: float | None, state: str, outcome: int = FOUND) -> Found:
    return Found(f"dlclkp_1/CLK/min_pulse_width/fall_constraint/(0.01)/25C/{state}", value, outcome, 12, None,
                 0.0002)


def test_the_larger_pulse_width_is_written_whichever_state_it_comes_from():
    assert written({ENABLING: pulse_found(0.136, ENABLING), DISABLING: pulse_found(0.157, DISABLING)}).value == 0.157
    assert written({ENABLING: pulse_found(0.134, ENABLING), DISABLING: pulse_found(0.130, DISABLING)}).value == 0.134
    assert written({DISABLING: pulse_found(0.157, DISABLING), ENABLING: pulse_found(0.136, ENABLING)}).value == 0.157
    assert written({"": pulse_found(0.1, "")}).value == 0.1
    with pytest.raises(ConstraintError, match="no search"):
        written({})


def test_a_disabling_search_that_never_settles_leaves_its_entry_without_a_value(run_root):
    # GCLK never comes back into its band from either state here, and the reason names the disabling search
    cell = get_cell("dlclkp_1")
    check = next(item for item in cell.constraints if item.is_pulse)
    never = Bench({"q": [(Time(0), 0), (Time(0.2), 1)]}, {}, "q", 0, Time(0), 1.5, None, 0.0, 1.0, floor=True)
    settles = synthetic(0.0, 1.0)
    searches = [Search(check.key, "fall_constraint", (0.01,), 25.0, settles, state=ENABLING),
                Search(check.key, "fall_constraint", (0.01,), 25.0, never, state=DISABLING)]
    deck, found = run_synthetic(searches, run_root)
    assert found[0].outcome == FOUND and found[1].outcome == RELAXED_FAILS
    chosen, states = written_values(deck.searches, found, 1.8)
    (item,) = chosen.values()
    assert item.value is None and item.label.endswith("/disabling")
    assert OUTCOMES[item.outcome] == "the relaxed end of the bracket fails"
    assert set(next(iter(states.values()))) == {ENABLING, DISABLING}


def test_a_clock_gate_pulse_needs_a_state_and_nothing_else_takes_one():
    gate, latch = get_cell("dlclkp_1"), get_cell("dlxtp_1")
    pulse = next(item for item in gate.constraints if item.is_pulse)
    assert pulse_states(gate, pulse) == (ENABLING, DISABLING)
    with pytest.raises(ConstraintError, match="no state ''"):
        constraint_bench(gate, pulse, "fall_constraint", 0.01, None, 0.6, 1.0)
    latch_pulse = next(item for item in latch.constraints if item.is_pulse)
    with pytest.raises(ConstraintError, match="no state 'disabling'"):
        constraint_bench(latch, latch_pulse, latch_pulse.tables[0], 0.01, None, 0.6, 1.0, DISABLING)
    enabling = constraint_bench(gate, pulse, "fall_constraint", 0.01, None, 0.6, 1.0, ENABLING)
    disabling = constraint_bench(gate, pulse, "fall_constraint", 0.01, None, 0.6, 1.0, DISABLING)
    # the same clock, GATE from 0 up against from 1 down, and GCLK kept high against kept low
    assert enabling.sources["clk"] == disabling.sources["clk"]
    assert [level for _, level in enabling.sources["gate"]] == [0, 0, 1]
    assert [level for _, level in disabling.sources["gate"]] == [1, 1, 0]
    assert (enabling.target, disabling.target) == (1, 0)
    assert enabling.reference is not None and disabling.reference is None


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
