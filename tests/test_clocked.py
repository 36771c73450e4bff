import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES
from odring.capacitance import pin_capacitance
from odring.cells import get_cell
from odring.clocked import (LIMIT, SOURCE_RAMP_NS, WINDOW_NS, ClockedEdge, ClockedError, ClockedPoint, EdgeComparison,
                            clocked_deck, clocked_values, diagnose, job_name, run_clocked, simulation_comparisons,
                            straight_ramp, table_comparisons)
from odring.delay_bench import ArcRun, BenchError, window_for
from odring.model import Table
from odring.runner import Job, JobError, Result, job_folder

PERCENT, FLOOR_PS = LIMIT
# tolerance of the Q load against the capacitance bench of the load's own pin
LOAD_TOLERANCE = 0.01


def comparison(bench_ps, reference_ps, edge="rise"):
    return EdgeComparison(edge, 1.8, "simulation", bench_ps, reference_ps)


def nominal_point(rise_ns=0.1993, fall_ns=0.2321):
    return ClockedPoint(1.8, 25.0, ClockedEdge(rise_ns, 0.0194, 0.0327, 0.00206),
                        ClockedEdge(fall_ns, 0.0196, 0.0308, 0.00206))


# limit

def test_percent_limit_in_both_directions():
    reference = 200.0
    limit = PERCENT / 100 * reference
    assert limit > FLOOR_PS
    assert comparison(reference + 0.99 * limit, reference).passed
    assert not comparison(reference + 1.01 * limit, reference).passed
    assert comparison(reference - 0.99 * limit, reference).passed
    assert not comparison(reference - 1.01 * limit, reference).passed


def test_floor_on_short_delays():
    reference = 40.0
    assert PERCENT / 100 * reference < FLOOR_PS
    assert comparison(reference + 0.99 * FLOOR_PS, reference).passed
    assert not comparison(reference + 1.01 * FLOOR_PS, reference).passed
    assert comparison(reference, reference).limit_ps == FLOOR_PS


def test_factor_two_fails_either_way():
    assert not comparison(2 * 199.3, 199.3).passed
    assert not comparison(199.3, 2 * 199.3).passed


def test_other_edge_fails():
    point = nominal_point()
    right = {1.8: {"rise": 0.1977, "fall": 0.2311}}
    swapped = {1.8: {"rise": 0.2311, "fall": 0.1977}}
    assert all(check.passed for check in simulation_comparisons({1.8: point}, right))
    assert not any(check.passed for check in simulation_comparisons({1.8: point}, swapped))


@pytest.mark.parametrize("references", [
    {},
    {1.8: {"rise": 0.1977}},
    {1.8: {"rise": 0.1977, "fall": math.nan}},
    {1.8: {"rise": 0.1977, "fall": None}},
    {1.8: {"rise": 0.1977, "fall": "0.2311"}},
    {1.8: {"rise": 0.1977, "fall": 0.0}},
])
def test_missing_or_garbled_reference_fails(references):
    with pytest.raises(ClockedError):
        simulation_comparisons({1.8: nominal_point()}, references)


def test_non_finite_bench_value_fails():
    with pytest.raises(ClockedError):
        simulation_comparisons({1.8: nominal_point(rise_ns=math.inf)}, {1.8: {"rise": 0.1977, "fall": 0.2311}})
    with pytest.raises(ClockedError):
        simulation_comparisons({}, {})


# nominal tables

def plane(slew, load):
    return 0.18 + 0.5 * slew + 15.0 * load


def plane_table(scale=1.0):
    index_1, index_2 = [0.01, 0.05, 0.2], [0.0005, 0.004, 0.02]
    return Table(index_1, index_2, [[scale * plane(slew, load) for load in index_2] for slew in index_1])


def test_table_is_read_at_the_bench_slew_and_load():
    point = nominal_point(rise_ns=plane(0.0194, 0.00206), fall_ns=1.15 * plane(0.0196, 0.00206))
    rise, fall = table_comparisons(point, {"cell_rise": plane_table(), "cell_fall": plane_table(1.15)})
    assert rise.reference_ps == pytest.approx(rise.bench_ps) and rise.passed
    assert fall.reference_ps == pytest.approx(fall.bench_ps) and fall.passed
    # the rise edge against the fall table
    rise, _ = table_comparisons(point, {"cell_rise": plane_table(1.15), "cell_fall": plane_table(1.15)})
    assert not rise.passed


def test_bad_tables_fail():
    point = nominal_point()
    with pytest.raises(ClockedError, match="cell_fall"):
        table_comparisons(point, {"cell_rise": plane_table()})
    garbled = plane_table()
    garbled.values[1][1] = math.nan
    with pytest.raises(ClockedError, match="not a number"):
        table_comparisons(point, {"cell_rise": garbled, "cell_fall": plane_table()})
    narrow = Table([0.02, 0.05], [0.0005, 0.004], [[0.2, 0.25], [0.21, 0.26]])
    with pytest.raises(ClockedError, match="outside"):
        table_comparisons(point, {"cell_rise": narrow, "cell_fall": narrow})
    off = ClockedPoint(1.6, 25.0, point.rise, point.fall)
    with pytest.raises(ClockedError, match="nominal"):
        table_comparisons(off, {"cell_rise": plane_table(), "cell_fall": plane_table()})


# values from a log

def edge_values(direction, start, charge, before=None, after=None):
    rail = {"rise": (0.0, 1.8), "fall": (1.8, 0.0)}[direction]
    return {f"{direction}_{name}": value for name, value in {
        "clock": start + 70e-12, "clock_first": start + 60e-12, "clock_second": start + 80e-12,
        "output": start + 270e-12, "first": start + 255e-12, "second": start + 285e-12,
        "before": rail[0] if before is None else before, "after": rail[1] if after is None else after,
        "charge": charge,
    }.items()}


def fake_result(rise=None, fall=None):
    values = edge_values("rise", 3.7e-9, 3.6e-15) | edge_values("fall", 8.0e-9, -3.6e-15)
    values.update(rise or {})
    values.update(fall or {})
    return Result("clocked/dfrtp_2/1.80", CASES, {"25C_1v80": values})


def test_values_in_table_units(thresholds):
    point = clocked_values(fake_result(), thresholds, 1.8, 25.0)
    for edge in (point.rise, point.fall):
        assert edge.clock_to_q == pytest.approx(0.2)
        assert edge.clock_slew == pytest.approx(0.02)
        assert edge.q_transition == pytest.approx(0.03)
        assert edge.q_load == pytest.approx(0.002)


def test_output_that_stays_or_does_not_settle_fails(thresholds):
    with pytest.raises(BenchError, match="no transition"):
        clocked_values(fake_result(rise={"rise_after": 0.0}), thresholds, 1.8, 25.0)
    # 1.06% of VDD off the rail at the end of the window, against 1%
    with pytest.raises(BenchError, match="not settled"):
        clocked_values(fake_result(fall={"fall_after": 0.019}), thresholds, 1.8, 25.0)
    clocked_values(fake_result(fall={"fall_after": 0.017}), thresholds, 1.8, 25.0)


def test_missing_or_wrong_signed_measure_fails(thresholds):
    result = fake_result()
    del result.points["25C_1v80"]["fall_clock_second"]
    with pytest.raises(JobError, match="fall_clock_second"):
        clocked_values(result, thresholds, 1.8, 25.0)
    with pytest.raises(BenchError, match="q load"):
        clocked_values(fake_result(rise={"rise_charge": -3.6e-15}), thresholds, 1.8, 25.0)


def test_failed_run_is_named_by_its_levels(thresholds, tmp_path):
    job = Job(job_name(1.8), "* deck")
    folder = job_folder(job, tmp_path)
    folder.mkdir(parents=True)
    lines = ["odring point 25C_1v80"]
    lines += [f"{name} = {value:e}" for name, value in edge_values("rise", 3.7e-9, 1e-18, after=0.0).items()
              if name not in ("rise_output", "rise_first", "rise_second")]
    lines += ["Error: measure  rise_output  when(WHEN) : out of interval",
              " meas tran rise_output when v(q)=0.9 rise=1 td=3.7n failed!", "odring end"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="no transition"):
        diagnose(job, tmp_path, thresholds, 1.8, [25.0])


# deck

def pwl_times(deck, source):
    waveform = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    return [round(float(value) * 1e9, 6) for value in waveform[::2]]


def test_deck_chain_load_and_sequence(kit, thresholds, tmp_path):
    deck = clocked_deck(kit, thresholds, 1.8, [25.0, 125.0])
    assert re.search(r"^xdrive_1 clk_source .* clk_n \S+__inv_1$", deck, re.M)
    assert re.search(r"^xdrive_2 clk_n .* clk \S+__inv_1$", deck, re.M)
    assert re.search(r"^xcell clk d vpwr .* q \S+__dfrtp_2$", deck, re.M)
    assert re.search(r"^vload q q_load 0$", deck, re.M)
    assert re.search(r"^xload q_load .* q_load_out \S+__inv_1$", deck, re.M)
    assert deck.count("q_load_out") == 1
    assert "odring point 25C_1v80" in deck and "odring point 125C_1v80" in deck

    # D as in the table bench, and the clock ramps of SOURCE_RAMP_NS at its times, at a load that gives our window
    cell = get_cell("dfrtp_2")
    slew, load = SOURCE_RAMP_NS * thresholds.ramp_span, 0.0245
    assert window_for(slew, load, thresholds.ramp_span, cell.drive) == WINDOW_NS
    table, _ = ArcRun(kit, thresholds, cell, cell.arcs[0], 1.8, 25.0, tmp_path).deck([(slew, load)], literal=True)
    assert pwl_times(deck, "vin_d") == pwl_times(table, "vin_d")
    clock = pwl_times(deck, "vin_clk")
    assert clock == pwl_times(table, "vin_clk")
    assert clock[-1] - clock[-2] == pytest.approx(SOURCE_RAMP_NS)


# ngspice

@pytest.mark.ngspice
def test_clocked_bench_against_its_own_load_and_a_straight_ramp(kit, thresholds, tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(run_clocked, kit, thresholds, [1.8], 25.0, tmp_path, 1)
        capacitance = pool.submit(pin_capacitance, kit, thresholds, get_cell("inv_1"), "A", 1.8, 25.0, tmp_path)
    point = bench.result()[1.8]
    load = capacitance.result()

    # an inv_1 into one clock pin gives about 20 ps at 1.80 V, alike on both measured edges
    for direction in ("rise", "fall"):
        edge = point.edge(direction)
        assert 0.01 < edge.clock_slew < 0.04
        assert edge.q_load == pytest.approx(load[direction], rel=LOAD_TOLERANCE)
    assert point.rise.clock_slew == pytest.approx(point.fall.clock_slew, rel=0.03)

    references = straight_ramp(kit, thresholds, {1.8: point}, tmp_path, 1)
    for check in simulation_comparisons({1.8: point}, references):
        assert check.passed, (check.edge, check.bench_ps, check.reference_ps, check.error_pct)
    swapped = {1.8: {"rise": references[1.8]["fall"], "fall": references[1.8]["rise"]}}
    assert not any(check.passed for check in simulation_comparisons({1.8: point}, swapped))
