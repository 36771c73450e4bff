import pytest

from odring.cells import get_cell
from odring.constraints import (FOUND, Search, constraint_bench, constraint_deck, deck_job, judge_deck, judged,
                                read_found, settle_time)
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
