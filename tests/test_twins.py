"""hdll against hd at one middle point: the same input edge and load in both libraries, each read against the
bilinear formula written out in the test."""

import pytest

from odring.kit import open_kit
from odring.model import Table
from odring.twins import TABLES, TwinError, at_point, twin_rows

from conftest import ROOT


def tables(base: float) -> dict:
    """Four tables of 3 by 3 whose corners all differ, each table its own."""
    found = {}
    for number, name in enumerate(TABLES):
        offset = base + 0.01 * number
        found[name] = Table([0.1, 0.2, 0.4], [0.001, 0.002, 0.004],
                            [[offset + 0.010, offset + 0.020, offset + 0.050],
                             [offset + 0.030, offset + 0.045, offset + 0.080],
                             [offset + 0.070, offset + 0.100, offset + 0.160]])
    return found


def test_both_libraries_are_read_at_the_same_edge_by_hand():
    hd, hdll = tables(0.100), tables(0.200)
    # hd's table slew of 0.24 ns is an edge of 0.24 ns between the thresholds, which hdll states as 0.32 ns: both
    # lie in the last interval of index_1, and the load of 3 fF lies between the last two loads
    hd_read, hdll_read = at_point(hd, hdll, 1.0, 0.75, 0.24, 0.003)
    # hd cell_rise: u = (0.24 - 0.2) / 0.2 = 0.2, v = 0.5 over rows 0.2 and 0.4
    rows = [0.1 + 0.045, 0.1 + 0.080, 0.1 + 0.100, 0.1 + 0.160]
    by_hand = 0.8 * 0.5 * rows[0] + 0.8 * 0.5 * rows[1] + 0.2 * 0.5 * rows[2] + 0.2 * 0.5 * rows[3]
    assert hd_read["cell_rise"] == pytest.approx(by_hand, abs=1e-12)
    # hdll cell_fall at 0.32 ns: u = 0.6
    rows = [0.21 + 0.045, 0.21 + 0.080, 0.21 + 0.100, 0.21 + 0.160]
    by_hand = 0.4 * 0.5 * rows[0] + 0.4 * 0.5 * rows[1] + 0.6 * 0.5 * rows[2] + 0.6 * 0.5 * rows[3]
    assert hdll_read["cell_fall"] == pytest.approx(by_hand, abs=1e-12)
    # a transition is compared as time between the thresholds: hdll's table value times 0.75
    rows = [0.23 + 0.045, 0.23 + 0.080, 0.23 + 0.100, 0.23 + 0.160]
    table_value = 0.4 * 0.5 * rows[0] + 0.4 * 0.5 * rows[1] + 0.6 * 0.5 * rows[2] + 0.6 * 0.5 * rows[3]
    assert hdll_read["fall_transition"] == pytest.approx(0.75 * table_value, abs=1e-12)
    # the rise and fall tables are not taken for each other
    assert hd_read["cell_rise"] != hd_read["cell_fall"] and hd_read["rise_transition"] != hd_read["fall_transition"]


def test_the_derates_are_not_taken_for_each_other():
    hd, hdll = tables(0.100), tables(0.200)
    straight = at_point(hd, hdll, 1.0, 0.75, 0.24, 0.003)
    swapped = at_point(hdll, hd, 0.75, 1.0, 0.24 / 0.75, 0.003)
    assert straight[0] == swapped[1] and straight[1] == swapped[0]
    wrong = at_point(hd, hdll, 0.75, 1.0, 0.24, 0.003)
    assert wrong[1]["cell_rise"] != pytest.approx(straight[1]["cell_rise"], rel=1e-3)


def test_a_point_off_the_table_or_a_missing_table_fails():
    hd, hdll = tables(0.100), tables(0.200)
    with pytest.raises(ValueError, match="index_2 value 0.005"):
        at_point(hd, hdll, 1.0, 0.75, 0.2, 0.005)
    # 0.35 ns is inside hd's index but 0.467 ns is past hdll's
    with pytest.raises(ValueError, match="index_1 value 0.466"):
        at_point(hd, hdll, 1.0, 0.75, 0.35, 0.002)
    del hdll["rise_transition"]
    with pytest.raises(TwinError, match="the hdll arc has no rise_transition table"):
        at_point(hd, hdll, 1.0, 0.75, 0.2, 0.002)


def test_a_missing_library_or_an_arc_that_hd_lacks_fails(tmp_path):
    hd = ROOT / "liberty" / "plain" / "tt_025C_1v80.lib"
    hdll = ROOT / "liberty" / "hdll" / "tt_025C_1v80.lib"
    with pytest.raises(TwinError, match="is missing"):
        twin_rows(tmp_path / "none.lib", hdll, open_kit("sky130hd"))
    # the extracted library holds only dlxtp_1 and dlclkp_1
    with pytest.raises(TwinError, match="has no arc .*inv_1/A->Y"):
        twin_rows(ROOT / "liberty" / "extracted" / "tt_025C_1v80.lib", hdll, open_kit("sky130hd"))
    rows = twin_rows(hd, hdll, open_kit("sky130hd"))
    assert {row.key.split("/")[0] for row in rows} == {"dlxtn_2", "sdlclkp_4", "dfrtp_2", "inv_1", "nand2_1",
                                                       "nor2_1", "xor2_1", "buf_1"}
