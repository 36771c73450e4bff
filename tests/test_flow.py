import math
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from odring.checks import Comparison
from odring.config import Config
from odring.flow import sample_grids
from odring.liberty_reader import table_transitions
from odring.loop_rows import LoopRow, left_out_from
from odring.pending import open_list_problems

PREFIXES = ("odring:left_out:", "odring:stage5:")


def row(cell, ring_ps, bench_ps, failed=""):
    result = LoopRow(cell, 1.8, 25.0, "inv_2", {}, {}, failed=failed)
    if not failed:
        result.comparisons = [Comparison(f"{cell}/d/25C_1v80", ring_ps, bench_ps)]
    return result


def test_passing_loops_leave_nothing_out():
    assert left_out_from([row("dlxtp_1", 190.0, 191.0), row("dlclkp_1", 80.0, 81.0)], {}) == {}


def test_a_data_arc_miss_drops_the_arc_only():
    left_out = left_out_from([row("dlxtp_1", 180.0, 191.0)], {})
    assert list(left_out) == ["dlxtp_1/D->Q"] and "-5.76%" in left_out["dlxtp_1/D->Q"]


def test_an_enable_arc_miss_drops_the_latch():
    left_out = left_out_from([], {"dlxtp_1/GATE->Q": "interpolation 2% off"})
    assert set(left_out) == {"dlxtp_1/GATE->Q", "dlxtp_1"}


def test_a_clock_arc_miss_drops_the_flip_flop():
    left_out = left_out_from([], {"dfrtp_2/CLK->Q": "clocked bench against table +3.4%"})
    assert set(left_out) == {"dfrtp_2/CLK->Q", "dfrtp_2"}


def test_one_xor_sense_missed_keeps_the_others():
    left_out = left_out_from([], {"xor2_1/B->X/positive_unate": "interpolation 2% off"})
    assert set(left_out) == {"xor2_1/B->X/positive_unate"}


def test_a_cell_with_every_arc_missed_is_dropped():
    left_out = left_out_from([row("dlclkp_1", 0.0, 0.0, failed="ring not settled after 32 cycles")], {})
    assert set(left_out) == {"dlclkp_1/CLK->GCLK", "dlclkp_1"}


def test_open_list_must_follow_the_misses():
    expected = {"odring:left_out:dlxtp_1/D->Q"}
    assert open_list_problems(expected, {"odring:left_out:dlxtp_1/D->Q": "5.8% off"}, PREFIXES) == []
    assert open_list_problems(expected, {}, PREFIXES) == ["odring:left_out:dlxtp_1/D->Q is not on the open list"]
    stale = open_list_problems(set(), {"odring:stage5:dlclkp_1": "10.8%", "odring:cell:dfrtp_2": "not built"},
                               PREFIXES)
    assert stale == ["the open list holds odring:stage5:dlclkp_1, which no longer misses"]


def test_a_sample_takes_its_grids_from_the_named_library(tmp_path):
    config = Config.load(CASES / "configs" / "sample.toml")
    with pytest.raises(FileNotFoundError, match="tt_025C_1v80.lib"):
        sample_grids(config, tmp_path)
    library = tmp_path / "liberty" / "plain" / "tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    text = (ROOT / "liberty" / "plain" / "tt_025C_1v80.lib").read_text()
    library.write_text(text)
    grids, rules = sample_grids(config, tmp_path)
    assert set(grids) == {"dlxtp_1/D->Q", "dlxtp_1/GATE->Q", "dlxtn_2/D->Q", "sdlclkp_4/CLK->GCLK"}
    assert set(rules) == set(grids)

    # the step of a kit breakpoint is 1% of the faster committed transition there, on the 0.1 ps grid
    tables = table_transitions(text, "library")["dlxtp_1/D->Q"]
    fastest = min(tables["rise_transition"].values[-1][-1], tables["fall_transition"].values[-1][-1])
    slew, load = tables["rise_transition"].index_1[-1], tables["rise_transition"].index_2[-1]
    assert rules["dlxtp_1/D->Q"](slew, load) == min(20.0, math.floor(round(fastest * 100, 6)) / 10)
    # a library without sdlclkp_4 cannot give its grid
    library.write_text(text[:text.index('    cell ("sky130_fd_sc_hd__sdlclkp_4")')] + "}\n")
    with pytest.raises(ValueError, match="no grid for sdlclkp_4/CLK->GCLK"):
        sample_grids(config, tmp_path)


def test_report_shows_the_clocked_bench_beside_both_references(tmp_path):
    from odring.clocked import ClockedEdge, ClockedPoint, EdgeComparison
    from odring.report import write_reports
    point = ClockedPoint(1.8, 25.0, ClockedEdge(0.2, 0.0194, 0.0327, 0.00206), ClockedEdge(0.25, 0.0196, 0.0308, 0.00206))
    rows = [EdgeComparison("rise", 1.8, "simulation", 200.0, 198.0), EdgeComparison("rise", 1.8, "table", 200.0, 196.0),
            EdgeComparison("fall", 1.8, "simulation", 250.0, 251.0)]
    write_reports(tmp_path, Path("configs/x.toml"), {}, [], {}, {}, {}, {25.0: {1.8: point}}, rows)
    text = (tmp_path / "first_cells.md").read_text()
    assert "| 1.80 | 25 | rise | 200.00 | 19.40 | 2.060 | 32.70 | 198.00 | +1.01% | 196.00 | +2.04% |" in text
    # the fall edge has no table comparison, and its cells stay empty
    assert "| 1.80 | 25 | fall | 250.00 | 19.60 | 2.060 | 30.80 | 251.00 | -0.40% |  |  |" in text
