import re

import pytest

from conftest import CASES
from odring.capacitance import capacitance_deck
from odring.cells import CELLS
from odring.delay_bench import ArcRun, BenchError
from odring.liberty_reader import parse_header


def header_30_70():
    return parse_header((CASES / "header_thresholds_30_70.lib").read_text(), "header_thresholds_30_70.lib")


def measure_levels(deck: str) -> dict[str, float]:
    return {name: float(level) for name, level in re.findall(r"meas tran (\w+) when v\(\w+\)=([\d.]+)", deck)}


# thresholds

def test_kit_thresholds_reach_the_measures(kit, thresholds, tmp_path):
    assert (thresholds.input_rise, thresholds.slew_lower_fall, thresholds.slew_upper_rise) == (50.0, 20.0, 80.0)
    cell = CELLS["dlxtp_1"]
    deck, _ = ArcRun(kit, thresholds, cell, cell.arcs[0], 1.8, 25, tmp_path).deck([(0.01, 0.0005)])
    found = measure_levels(deck)
    assert found["rise_input"] == found["fall_output"] == 0.9
    assert (found["rise_first"], found["rise_second"]) == (0.36, 1.44)
    assert "slew/0.6" in deck


def test_header_thresholds_reach_the_measures(kit, tmp_path):
    thresholds = header_30_70().thresholds
    cell = CELLS["dlxtp_1"]
    deck, _ = ArcRun(kit, thresholds, cell, cell.arcs[0], 1.8, 25, tmp_path).deck([(0.01, 0.0005)])
    found = measure_levels(deck)
    # 40% and 45% of 1.8 V on the input, 55% and 60% on the output
    assert (found["rise_input"], found["fall_input"]) == (0.72, 0.81)
    assert (found["rise_output"], found["fall_output"]) == (0.99, 1.08)
    # a falling output crosses 65% first and 25% last
    assert (found["rise_first"], found["rise_second"]) == (0.54, 1.26)
    assert (found["fall_first"], found["fall_second"]) == (1.17, 0.45)
    assert "slew/0.4" in deck and "slew/0.6" not in deck


def test_header_thresholds_set_the_capacitance_ramp(kit):
    deck = capacitance_deck(kit, header_30_70().thresholds, CELLS["dlxtp_1"], "D", 1.8, 25.0)
    # 0.1 ns between 30% and 70% is a 0.25 ns ramp from 0.2 ns
    assert "0.2n 0 0.45n {vdd}" in deck


# ngspice

@pytest.mark.ngspice
def test_batched_point_matches_written_in_deck(kit, thresholds, tmp_path):
    cell = CELLS["dlxtp_1"]
    run = ArcRun(kit, thresholds, cell, cell.arcs[0], 1.8, 25, tmp_path)
    point = (0.0531329, 0.0034216)
    # the first point sets the declared defaults, so the second only comes out right if alterparam works
    batched = run([(0.01, 0.0612504), point])
    written = run([point], literal=True)[0]
    assert batched[0]["cell_rise"] > 2 * batched[1]["cell_rise"]
    for name, value in written.items():
        assert batched[1][name] == pytest.approx(value, rel=1e-3), name
    assert 0.1 < written["cell_rise"] < 1.0
    assert 0.005 < written["rise_transition"] < 0.2


# edges from their own operating points

def fake_result(label_values: dict):
    from odring.runner import Result
    return Result("fake", CASES, {label: dict(values) for label, values in label_values.items()})


def measured(direction, before, after, start=0.2e-9):
    return {f"{direction}_input": start + 0.01e-9, f"{direction}_output": start + 0.11e-9,
            f"{direction}_first": start + 0.10e-9, f"{direction}_second": start + 0.13e-9,
            f"{direction}_before": before, f"{direction}_after": after}


def test_each_combinational_edge_has_its_own_deck_point(kit, thresholds, tmp_path):
    cell = CELLS["dlxtn_2"]
    run = ArcRun(kit, thresholds, cell, cell.arcs[0], 1.8, 25, tmp_path)
    deck, labels = run.deck([(0.01, 0.0005)])
    assert labels == ["p0"] and "odring point p0_0" in deck and "odring point p0_1" in deck
    # the falling edge starts from the operating point with D at VDD
    assert "{phase*vdd}" in deck and "alterparam phase=1" in deck
    values = run.values(fake_result({"p0_0": measured("rise", 0.0, 1.8), "p0_1": measured("fall", 1.8, 0.0)}),
                        "p0", (0.01, 0.0005))
    assert values["cell_rise"] == pytest.approx(0.1) and values["fall_transition"] == pytest.approx(0.03)


def test_an_output_off_its_rail_fails(kit, thresholds, tmp_path):
    cell = CELLS["dlxtn_2"]
    run = ArcRun(kit, thresholds, cell, cell.arcs[0], 1.8, 25, tmp_path)
    # no transition: the output already sits at VDD before the rising edge
    with pytest.raises(BenchError, match="before the rise edge"):
        run.values(fake_result({"p0_0": measured("rise", 1.8, 1.8), "p0_1": measured("fall", 1.8, 0.0)}),
                   "p0", (0.01, 0.0005))
    # not settled: 1.06% of VDD off the rail at the end of the window, against 1%; 0.94% passes
    with pytest.raises(BenchError, match="end of the fall window"):
        run.values(fake_result({"p0_0": measured("rise", 0.0, 1.8), "p0_1": measured("fall", 1.8, 0.019)}),
                   "p0", (0.01, 0.0005))
    run.values(fake_result({"p0_0": measured("rise", 0.0, 1.8), "p0_1": measured("fall", 1.8, 0.017)}),
               "p0", (0.01, 0.0005))
