import pytest

from odring.kit import KitError, kit_breakpoints, kit_header, open_kit, subckt_ports


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_breakpoints_come_from_the_kit(kit):
    index_1, index_2 = kit_breakpoints(kit, "dlxtp_1", "Q", "D", "cell_rise")
    assert len(index_1) == 7 and len(index_2) == 7
    assert index_1 == sorted(index_1) and index_2 == sorted(index_2)
    with pytest.raises(KitError):
        kit_breakpoints(kit, "dlxtp_1", "Q", "NOPIN", "cell_rise")


def test_breakpoints_by_related_pin(kit):
    # the two clock-gate loads differ from the latch's, so a lookup that ignored the cell would show it
    latch = kit_breakpoints(kit, "dlxtp_1", "Q", "GATE", "cell_rise")
    gate = kit_breakpoints(kit, "dlclkp_1", "GCLK", "CLK", "cell_rise")
    assert latch[1] != gate[1]
    with pytest.raises(KitError, match="CLK to Q"):
        kit_breakpoints(kit, "dlxtp_1", "Q", "CLK", "cell_rise")


def test_kit_header_is_the_tt_header(kit):
    header = kit_header(kit)
    assert header.source == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert header.thresholds.ramp_span == 0.6


def test_ports_run_on_over_continuation_lines(kit, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__two A B VGND\n+ VPWR Y\nX0 Y A VGND VGND nfet w=1 l=1\n+ m=2\n.ends\n"
                       ".subckt sky130_fd_sc_hd__one A Y\n.ends\n")
    assert subckt_ports(kit, "two", netlist) == ["A", "B", "VGND", "VPWR", "Y"]
    assert subckt_ports(kit, "one", netlist) == ["A", "Y"]
    # the kit's own scan flip-flop writes Q and Q_N on a continuation line
    assert subckt_ports(kit, "sdfbbn_1")[-2:] == ["Q", "Q_N"]
