from dataclasses import replace

import pytest

from odring.capacitance import capacitance_deck, capacitance_state
from odring.cells import CELLS, DelayArc, arc_key
from odring.kit import subckt_ports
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


# arcs that share their pins

def test_xor_arcs_carry_their_sense_in_the_key():
    arcs = CELLS["xor2_1"].arcs
    assert [arc.key for arc in arcs] == ["xor2_1/A->X/positive_unate", "xor2_1/A->X/negative_unate",
                                         "xor2_1/B->X/positive_unate", "xor2_1/B->X/negative_unate"]
    assert [arc.variant for arc in arcs] == [arc.timing_sense for arc in arcs]
    assert [arc.side for arc in arcs] == [{"B": "0"}, {"B": "vdd"}, {"A": "0"}, {"A": "vdd"}]


def test_arcs_on_their_own_pins_keep_the_plain_key():
    keys = {name: [arc.key for arc in cell.arcs] for name, cell in CELLS.items() if name != "xor2_1"}
    assert keys == {
        "dlxtp_1": ["dlxtp_1/D->Q", "dlxtp_1/GATE->Q"],
        "dlxtn_2": ["dlxtn_2/D->Q", "dlxtn_2/GATE_N->Q"],
        "dlclkp_1": ["dlclkp_1/CLK->GCLK"],
        "sdlclkp_4": ["sdlclkp_4/CLK->GCLK"],
        "dfrtp_2": ["dfrtp_2/CLK->Q"],
        "inv_1": ["inv_1/A->Y"],
        "buf_1": ["buf_1/A->X"],
        "nand2_1": ["nand2_1/A->Y", "nand2_1/B->Y"],
        "nor2_1": ["nor2_1/A->Y", "nor2_1/B->Y"],
    }
    assert all(arc.variant == "" for name, cell in CELLS.items() if name != "xor2_1" for arc in cell.arcs)


def test_two_arcs_of_one_identity_are_refused():
    low = DelayArc("A", "X", "combinational", "positive_unate", side={"B": "0"})
    high = DelayArc("A", "X", "combinational", "positive_unate", side={"B": "vdd"})
    assert low.identity == high.identity == ("A", "X", "positive_unate")
    with pytest.raises(ValueError, match="share their pins and sense"):
        replace(CELLS["xor2_1"], arcs=(low, high))
    with pytest.raises(ValueError, match="share their pins and sense"):
        replace(CELLS["xor2_1"], arcs=(low, low))


def test_cells_outside_the_rings_have_no_loop_arc():
    assert [name for name, cell in CELLS.items() if cell.has_loop] == ["dlxtp_1", "dlxtn_2", "dlclkp_1", "sdlclkp_4"]
    for name in ("dfrtp_2", "inv_1", "nand2_1", "nor2_1", "xor2_1"):
        with pytest.raises(ValueError, match="does not sit in a ring"):
            CELLS[name].loop_arc


# capacitance states

def test_flip_flop_pins_are_measured_out_of_reset(kit, thresholds):
    cell = CELLS["dfrtp_2"]
    assert capacitance_state(cell, "D") == {"CLK": "0", "RESET_B": "vdd"}
    assert capacitance_state(cell, "CLK") == {"D": "0", "RESET_B": "vdd"}
    for pin in ("D", "CLK"):
        deck = capacitance_deck(kit, thresholds, cell, pin, 1.8, 25.0)
        line = next(line for line in deck.splitlines() if line.startswith("xcell "))
        nets = dict(zip(subckt_ports(kit, "dfrtp_2"), line.split()[1:-1]))
        assert nets["RESET_B"] == "vpwr" and nets[pin] == pin.lower()
