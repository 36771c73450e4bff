import pytest

from odring.kit import KitError, kit_breakpoints, kit_header, open_kit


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
