import pytest

from conftest import ROOT
from odring.cells import CELLS
from odring.delay_bench import ArcRun, arc_bench, clear_step, ramp_spans
from odring.liberty_reader import table_transitions
from odring.sweep import sweep_step

ARC = "sdlclkp_4/CLK->GCLK"
# the point of chunk 0_1 of the 1.60 V sweep that stopped at 45 °C, as the nominal tables hold it
POINT = (1.5, 0.166724)
VDD = 1.60
TEMP = 45.0


def sweep_rule():
    library = ROOT / "liberty" / "plain" / "tt_025C_1v80.lib"
    return sweep_step(table_transitions(library.read_text(), library.name)[ARC])


def test_a_ramp_start_on_the_time_points_lowers_the_step(thresholds):
    cell = CELLS["sdlclkp_4"]
    spans = ramp_spans(arc_bench(cell, cell.arcs[0], thresholds), POINT[0], 6.9)
    # the ramp starts 6.9 ns after the end of the aux ramp, 4312.5 steps of 1.6 ps
    assert spans == [pytest.approx(6.9)]
    assert clear_step(1.6, spans) == 1.5
    assert clear_step(1.5, spans) == 1.5
    assert clear_step(1.0, spans) == 1.0


@pytest.mark.ngspice
def test_sweep_point_runs_past_its_ramp_start(kit, thresholds, tmp_path):
    cell = CELLS["sdlclkp_4"]
    rule = sweep_rule()
    assert rule(*POINT) == 1.6
    run = ArcRun(kit, thresholds, cell, cell.arcs[0], VDD, TEMP, tmp_path, step=rule,
                 name="sweep_sdlclkp_4_CLK_GCLK_1.600V", temps=(TEMP,))
    deck, _ = run.deck([POINT])
    assert "alterparam window=6.9\n" in deck and "tran 1.5p 14.30037n 0 1.5p" in deck

    values = run([POINT])[0][TEMP]
    assert set(values) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert all(value > 0 for value in values.values()), values
