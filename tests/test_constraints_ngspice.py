import json

import pytest

from conftest import CASES
from odring.cells import get_cell
from odring.constraint_sweep import entry_searches, written_values
from odring.constraints import (DISABLING, ENABLING, FOUND, Search, constraint_bench, constraint_deck, deck_job,
                                judge_deck, judged, read_found, settle_time)
from odring.runner import run_one


@pytest.mark.ngspice
def test_hold_against_a_second_simulation_2_ps_either_side(kit, thresholds, run_root):
    # dlxtp_1's hold of a rising D at 10 ps ramps, 1.80 V and 25 °C: the latch must keep its 0 at the searched
    # value plus 2 ps and lose it 2 ps short of it, in runs apart from the search
    cell = get_cell("dlxtp_1")
    check = next(item for item in cell.constraints if item.timing_type == "hold_falling")
    bench = constraint_bench(cell, check, "rise_constraint", 0.01, 0.01, thresholds.ramp_span, settle_time(1.8, [25]))
    search = Search(check.key, "rise_constraint", (0.01, 0.01), 25.0, bench)
    deck = constraint_deck(kit, thresholds, cell, 1.8, [search])
    found = read_found(deck, run_one(deck_job(deck), run_root).points)[0]
    assert found.outcome == FOUND and found.steps == 12
    # a latch hold at fast ramps lies well before the closing edge
    assert -0.3 < found.value < 0.0
    offsets = [found.value + 0.002, found.value - 0.002]
    job = judge_deck(kit, thresholds, cell, 1.8, 25.0, bench, found.relaxed, offsets)
    assert judged(run_one(job, run_root).points, offsets) == [True, False]


@pytest.mark.ngspice
def test_written_pulse_width_holds_from_the_disabling_state(kit, thresholds, run_root):
    # The written min_pulse_width of dlclkp_1 comes from both captures. Two runs apart from the search, from
    # CLK=1 GATE=0 GCLK=1, must keep GCLK low with a pulse 2% over it and let GCLK rise again 2% under it.
    case = json.loads((CASES / "pulse_dlclkp_1.json").read_text())
    cell, vdd, temp = get_cell(case["cell"]), case["vdd"], case["temp"]
    check = next(item for item in cell.constraints if item.is_pulse)
    table = check.tables[0]
    settle = settle_time(vdd, [temp])
    searches = entry_searches(cell, check, table, (case["related"],), temp, thresholds.ramp_span, settle)
    deck = constraint_deck(kit, thresholds, cell, vdd, searches)
    found = read_found(deck, run_one(deck_job(deck), run_root).points)
    chosen, states = written_values(deck.searches, found, vdd)
    (key, value), = chosen.items()
    by_state = states.get(key, {})
    assert set(by_state) == {ENABLING, DISABLING}
    assert all(item.outcome == FOUND for item in by_state.values())
    assert by_state[ENABLING].value == pytest.approx(case["enabling_ns"], abs=0.001)
    assert by_state[DISABLING].value == pytest.approx(case["disabling_ns"], abs=0.001)
    assert value is by_state[case["larger"]]

    bench = constraint_bench(cell, check, table, case["related"], None, thresholds.ramp_span, settle, DISABLING)
    offsets = [value.value * 1.02, value.value * 0.98]
    job = judge_deck(kit, thresholds, cell, vdd, temp, bench, 1e3, offsets)
    assert judged(run_one(job, run_root).points, offsets) == [True, False]
