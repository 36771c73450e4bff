import pytest

from odring.cells import CELLS, DelayArc, arc_key
from odring.refinement import refine


def test_arc_keys_of_a_latch_enable_and_a_clock_gate():
    enable = next(arc for arc in CELLS["dlxtp_1"].arcs if arc.is_edge)
    assert enable.key == "dlxtp_1/GATE->Q" and enable.name == "GATE->Q"
    assert CELLS["dlclkp_1"].arcs[0].key == "dlclkp_1/CLK->GCLK"
    assert CELLS["dlclkp_1"].loop_arc.key == "dlclkp_1/CLK->GCLK"
    assert arc_key("sky130_fd_sc_hd__dlxtp_1", "GATE", "Q") == enable.key


def test_a_miss_carries_the_key():
    enable = next(arc for arc in CELLS["dlxtp_1"].arcs if arc.is_edge)
    step = refine([0.0, 1.0], [0.0, 1.0], lambda points: [{"delay": 1.0 if x < 0.3 else 2.0} for x, _ in points],
                  rounds=0, key=enable.key)
    assert {miss.key for miss in step.misses} == {"dlxtp_1/GATE->Q"}
    assert str(step.misses[0]).startswith("dlxtp_1/GATE->Q delay at")


def test_an_arc_without_a_cell_has_no_key():
    with pytest.raises(ValueError, match="no cell"):
        DelayArc("D", "Q", "combinational", "positive_unate").key
