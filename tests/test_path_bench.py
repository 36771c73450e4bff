import re
from dataclasses import replace

import pytest

from conftest import CASES, ROOT
from odring.cells import get_cell
from odring.counter import SETTING, worst_path
from odring.liberty_reader import table_transitions
from odring.netlist import read_netlist
from odring.path_bench import PathError, build_bench, compare, path_stages
from odring.sta_report import read_paths
from odring.timing import run_sta

NETLIST = CASES / "counter" / "counter_nominal.v"
REPORT = CASES / "sta" / "counter_nominal.txt"


@pytest.fixture(scope="module")
def counter():
    return read_netlist(NETLIST), read_paths(REPORT)


@pytest.fixture(scope="module")
def longest(kit, thresholds, counter):
    netlist, paths = counter
    return build_bench(kit, thresholds, paths["longest"], netlist, 1.8, 25.0, 0.15, 0.15, 0.005)


def bench_values(bench, scale: float = 1.0, stage_scale: dict | None = None) -> dict:
    """Measures as the bench would print them (s), from OpenSTA's own delays scaled."""
    values = {name: stage.delay * 1e-9 * (stage_scale or {}).get(number, scale)
              for number, (stage, name) in enumerate(zip(bench.stages, bench.measures))}
    values["arrival"] = bench.path.arrival * 1e-9 * scale
    return values


def test_stages_follow_the_netlist(counter):
    netlist, paths = counter
    stages = path_stages(paths["longest"], netlist)
    assert [(stage.instance, stage.cell, stage.input_pin, stage.output_pin) for stage in stages] == [
        ("_14_", "dfrtp_2", "CLK", "Q"), ("_09_", "nand2_1", "A", "Y"), ("_10_", "nor2_1", "B", "Y"),
        ("_12_", "xor2_1", "B", "X")]
    assert [stage.output_net for stage in stages] == ["q[0]", "_05_", "_06_", "_03_"]


def test_side_inputs_sensitise_each_stage(longest):
    lines = {line.split()[0]: line.split() for line in longest.deck.splitlines() if line.startswith("x")}
    # nand2_1 A B VGND VNB VPB VPWR Y: B high; nor2_1 A low; xor2_1 falling B to falling X: A low
    assert lines["xn__09_"][1:3] == ["n_q_0_", "vpwr"]
    assert lines["xn__10_"][1:3] == ["0", "n__05_"]
    assert lines["xn__12_"][1:3] == ["0", "n__06_"]
    # the launching flip-flop takes its D from a source, the capturing one from the path
    assert lines["xn__14_"][1:4] == ["clk", "launch_d", "clear"]
    assert lines["xn__17_"][2] == "n__03_"
    assert "cload_0 n_q_0_ 0 0.005p" in longest.deck


def test_each_stage_is_measured_on_its_reported_edges(longest):
    measures = [line for line in longest.deck.splitlines() if line.startswith("meas tran")]
    edges = [re.findall(r"\b(rise|fall)=1", line) for line in measures]
    assert edges == [["rise", "fall"], ["fall", "rise"], ["rise", "fall"], ["fall", "fall"], ["rise", "fall"]]


def test_the_launching_flip_flop_makes_the_reported_edge(kit, thresholds, counter, longest):
    netlist, paths = counter
    # Q falls on the longest path: D is high at the first clock edge and low at the second
    assert "vd launch_d 0 pwl(0n {vdd} " in longest.deck
    shortest = build_bench(kit, thresholds, paths["shortest"], netlist, 1.8, 25.0, 0.15, 0.15, 0.005)
    assert "vd launch_d 0 pwl(0n 0 " in shortest.deck
    # the shortest path ends on the launching flip-flop's own D, so a copy of it is the load
    assert re.search(r"^xcopy_0 clk n__00_ clear ", shortest.deck, re.M)


def test_a_path_just_inside_and_just_past_ten_percent(longest):
    inside = compare(longest, bench_values(longest, 1 / 1.099))
    past = compare(longest, bench_values(longest, 1 / 1.101))
    assert inside.arrival.passed and not past.arrival.passed
    assert not past.passed


def test_a_stage_past_its_bound_fails_a_path_that_meets_ten_percent(longest):
    # the nor2_1 stage of 41.43 ps takes 2 ps, its floor, and fails just past it
    nor = longest.stages[2].delay * 1e3
    inside = compare(longest, bench_values(longest, stage_scale={2: (nor - 1.99) / nor}))
    past = compare(longest, bench_values(longest, stage_scale={2: (nor - 2.01) / nor}))
    assert inside.passed
    assert past.arrival.passed and not past.stages[2].passed and not past.passed
    # the flip-flop stage at 306.55 ps takes 5%
    clock = compare(longest, bench_values(longest, stage_scale={0: 1 / 1.051}))
    assert not clock.stages[0].passed


def test_a_gate_after_a_flip_flop_takes_the_wider_figure(kit, thresholds, counter, longest):
    # the nand2_1 stage of 77.68 ps after Q takes 10%, and the nor2_1 after it keeps the arc bound (above)
    inside = compare(longest, bench_values(longest, stage_scale={1: 1 / 1.099}))
    past = compare(longest, bench_values(longest, stage_scale={1: 1 / 1.101}))
    assert inside.stages[1].passed and not past.stages[1].passed
    assert past.arrival.passed and not past.passed
    # the inv_1 stage of 26.04 ps after Q on the shortest path takes the 4 ps floor
    netlist, paths = counter
    shortest = build_bench(kit, thresholds, paths["shortest"], netlist, 1.8, 25.0, 0.15, 0.15, 0.005)
    gate = shortest.stages[1].delay * 1e3
    assert shortest.stages[1].cell == "inv_1" and 0.1 * gate < 4.0
    inside = compare(shortest, bench_values(shortest, stage_scale={1: (gate - 3.99) / gate}))
    past = compare(shortest, bench_values(shortest, stage_scale={1: (gate - 4.01) / gate}))
    assert inside.stages[1].passed and not past.stages[1].passed


def test_the_worse_path_is_found_in_both_orders(longest):
    better = compare(longest, bench_values(longest, 1 / 1.02))
    worse = compare(longest, bench_values(longest, 1 / 0.95))
    assert worst_path([better, worse]) is worse
    assert worst_path([worse, better]) is worse
    with pytest.raises(ValueError):
        worst_path([])


def test_a_missing_measure_fails(longest):
    values = bench_values(longest)
    del values["stage2"]
    with pytest.raises(PathError, match="stage2"):
        compare(longest, values)


def test_a_path_that_is_not_in_the_netlist_fails(kit, thresholds, counter):
    netlist, paths = counter
    path = paths["longest"]
    renamed = replace(path, steps=tuple(replace(step, pin=step.pin.replace("_09_", "_99_")) for step in path.steps))
    with pytest.raises(PathError):
        build_bench(kit, thresholds, renamed, netlist, 1.8, 25.0, 0.15, 0.15, 0.005)


def test_opensta_arrival_is_the_sum_of_the_library_tables_at_its_slews_and_loads(tmp_path):
    """OpenSTA on the committed nominal library, and each stage's table interpolated in the test at the reported
    input slew and load. The rise and fall tables differ by far more than the 0.1 ps allowed, so a stage read from
    the wrong edge shows."""
    library = ROOT / "liberty" / "plain" / "tt_025C_1v80.lib"
    path = run_sta(library, NETLIST, "counter", SETTING, tmp_path / "paths.txt")["longest"]
    tables = table_transitions(library.read_text(), str(library), names=("cell_rise", "cell_fall"))
    total, other = 0.0, 0.0
    for start, output in path.stages:
        cell = get_cell(output.cell)
        sense = "positive_unate" if start.edge == output.edge else "negative_unate"
        arc = [arc for arc in cell.arcs if (arc.related_pin, arc.pin) == (start.pin_name, output.pin_name)
               and arc.timing_sense in (sense, "non_unate") or arc.is_edge and arc.pin == output.pin_name]
        table = tables[arc[0].key]
        total += table[f"cell_{output.edge}"].interpolate(start.slew, output.cap)
        other += table["cell_fall" if output.edge == "rise" else "cell_rise"].interpolate(start.slew, output.cap)
    assert total == pytest.approx(path.arrival, abs=1e-4)
    assert abs(other - path.arrival) > 1e-2


def test_the_step_meets_no_source_corner_half_way():
    from odring.path_bench import source_step
    # hdll's clock fell 812.5 steps of 1 ps after the data source's last corner, where ngspice's step collapsed
    clock = [(0, 0), (1.1875, 0), (1.375, 1), (3.375, 1), (3.5625, 0)]
    data = [(0, 1), (2.375, 1), (2.5625, 0)]
    step = source_step(clock, data)
    assert step == 0.9
    corners = sorted({time for time, _ in clock + data})
    for earlier, later in zip(corners, corners[1:]):
        steps = (later - earlier) * 1e3 / step
        assert abs(steps - int(steps) - 0.5) > 1e-6
    # corners a whole number of steps apart keep the decks' step, as the hd benches had it
    assert source_step([(0, 0), (1.0, 0), (1.25, 1)], [(0, 1), (2.0, 1)]) == 1.0
