import re
from dataclasses import replace

import pytest

from conftest import CASES
from odring import delay_bench
from odring.capacitance import capacitance_deck
from odring.cells import CELLS, DelayArc
from odring.delay_bench import ArcRun, BenchError, Moment, check_levels
from odring.kit import subckt_ports
from odring.liberty_reader import parse_header
from odring.runner import JobError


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
    with pytest.raises(BenchError, match="no transition"):
        run.values(fake_result({"p0_0": measured("rise", 1.8, 1.8), "p0_1": measured("fall", 1.8, 0.0)}),
                   "p0", (0.01, 0.0005))
    # not settled: 1.06% of VDD off the rail at the end of the window, against 1%; 0.94% passes
    with pytest.raises(BenchError, match="end of the fall window"):
        run.values(fake_result({"p0_0": measured("rise", 0.0, 1.8), "p0_1": measured("fall", 1.8, 0.019)}),
                   "p0", (0.01, 0.0005))
    run.values(fake_result({"p0_0": measured("rise", 0.0, 1.8), "p0_1": measured("fall", 1.8, 0.017)}),
               "p0", (0.01, 0.0005))


# output levels around an edge

VDD = 1.8


def inside(rail: float, share: float) -> float:
    """A level share * VDD from the rail toward mid-supply, or beyond the rail for a negative share."""
    return rail + share * VDD if rail == 0 else rail - share * VDD


LEVEL_CASES = [
    (("start", 0.0099), ("start", 0.0099), "no transition"),
    (("finish", 0.0099), ("finish", 0.0099), "no transition"),
    (("start", 0.0), ("start", 0.0101), "has not settled"),
    (("finish", 0.0099), ("start", 0.0099), "against the arc's sense"),
    (("finish", 0.0101), ("start", 0.0), "before the {direction} edge"),
    (("start", 0.0101), ("finish", 0.0), "before the {direction} edge"),
    (("start", -0.0101), ("finish", 0.0), "before the {direction} edge"),
    (("start", 0.0), ("finish", 0.0101), "has not settled"),
    (("start", 0.0), ("finish", -0.0101), "has not settled"),
    (("start", 0.0099), ("finish", 0.0099), None),
    (("start", -0.0099), ("finish", -0.0099), None),
]


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("before, after, message", LEVEL_CASES)
def test_output_levels_around_an_edge(direction, before, after, message):
    rails = {"start": 0.0, "finish": VDD} if direction == "rise" else {"start": VDD, "finish": 0.0}
    levels = inside(rails[before[0]], before[1]), inside(rails[after[0]], after[1])
    if message is None:
        check_levels(*levels, direction, VDD, "here")
        return
    with pytest.raises(BenchError, match=r"^here: .*" + message.format(direction=direction)):
        check_levels(*levels, direction, VDD, "here")


def test_no_transition_names_the_rail():
    with pytest.raises(BenchError, match="stays at 1.8 V across the rise window"):
        check_levels(1.79, 1.8, "rise", VDD, "here")
    with pytest.raises(BenchError, match="stays at 1.8 V across the fall window"):
        check_levels(1.8, 1.79, "fall", VDD, "here")


# flip-flop waveforms

def waveforms(deck: str) -> dict[str, list[tuple[float, float]]]:
    found = {}
    for node, pairs in re.findall(r"^vin_\w+ (\w+) 0 pwl\(([^)]*)\)$", deck, re.M):
        numbers = [float(number) for number in pairs.split()]
        found[node] = list(zip(numbers[::2], numbers[1::2]))
    return found


def level_at(wave: list[tuple[float, float]], time: float) -> float:
    for (start, first), (end, second) in zip(wave, wave[1:]):
        if start <= time <= end:
            return first if end == start else first + (second - first) * (time - start) / (end - start)
    return wave[-1][1]


def ramps(wave: list[tuple[float, float]]) -> list[tuple[float, float, float]]:
    """(start, end, sign) of every segment that moves."""
    return [(start, end, 1 if second > first else -1)
            for (start, first), (end, second) in zip(wave, wave[1:]) if second != first]


@pytest.mark.parametrize("point", [(0.01, 0.0005), (0.05, 0.01), (1.5, 0.2)])
def test_flip_flop_bench_loads_the_old_value_first(kit, thresholds, tmp_path, point):
    cell = CELLS["dfrtp_2"]
    run = ArcRun(kit, thresholds, cell, cell.arcs[0], VDD, 25, tmp_path)
    deck, _ = run.deck([point], literal=True)
    waves = waveforms(deck)
    clock, data = waves["clk"], waves["d"]
    measured = [float(f"{time}e-9") for time in re.findall(r"meas tran \w+_input when v\(clk\)=\S+ rise=1 td=(\S+)n", deck)]
    assert len(measured) == 2
    rising = [(start, end) for start, end, sign in ramps(clock) if sign > 0]
    assert [start for start, _ in rising if start in measured] == measured

    # clock low at the start, then a load edge with D still at 0
    assert clock[0] == (0.0, 0.0)
    loads = [(start, end) for start, end in rising if end < measured[0]]
    assert loads
    assert all(level_at(data, start) == level_at(data, end) == 0.0 for start, end in loads)

    # D settled 1 ns ahead of each measured edge, and at the other value from the edge before
    for edge in measured:
        _, ramp_end = next(ramp for ramp in rising if ramp[0] == edge)
        assert all(end <= edge - 1e-9 or start >= ramp_end for start, end, _ in ramps(data))
        previous = max(start for start, _ in rising if start < edge)
        assert level_at(data, edge) == VDD - level_at(data, previous)

    # reset held off on the supply
    line = next(line for line in deck.splitlines() if line.startswith("xcell "))
    nets = dict(zip(subckt_ports(kit, "dfrtp_2"), line.split()[1:-1]))
    assert nets["RESET_B"] == "vpwr" and "vdd vpwr 0 {vdd}" in deck
    assert run.bench.held == {"RESET_B": "vpwr"}


# flip-flop and xor benches in ngspice

FLIP_FLOP_POINT = (0.05, 0.01)


def flip_flop_run(kit, thresholds, root):
    cell = CELLS["dfrtp_2"]
    return ArcRun(kit, thresholds, cell, cell.arcs[0], VDD, 25, root)


@pytest.mark.ngspice
def test_flip_flop_point(kit, thresholds, tmp_path):
    values = flip_flop_run(kit, thresholds, tmp_path)([FLIP_FLOP_POINT])[0]
    assert set(values) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert all(value > 0 for value in values.values()), values


@pytest.mark.ngspice
def test_flip_flop_with_data_at_the_output_value_fails(kit, thresholds, tmp_path):
    run = flip_flop_run(kit, thresholds, tmp_path)
    run.bench.sources["d"] = [(Moment(0), 0)]
    with pytest.raises(BenchError, match="no transition, the output stays at 0 V across the rise window") as caught:
        run([FLIP_FLOP_POINT])
    # the crossing measures fail, so only the diagnosis of the failed run can name the cause
    assert isinstance(caught.value.__context__, JobError)


@pytest.mark.ngspice
def test_flip_flop_output_still_moving_at_the_window_end_fails(kit, thresholds, tmp_path, monkeypatch):
    # We cut the window to 1 ns against the 5.9 ns it would get at 0.2 pF. Q is then near half
    # supply at the window's end, clear of both rails.
    monkeypatch.setattr(delay_bench, "window_for", lambda slew, load, span, drive=1, *point: 1.0)
    with pytest.raises(BenchError, match="at the end of the rise window, so it has not settled"):
        flip_flop_run(kit, thresholds, tmp_path)([(0.05, 0.2)])


@pytest.mark.ngspice
def test_xor_arc_with_its_side_input_swapped_fails_the_sense_check(kit, thresholds, tmp_path):
    point = (0.05, 0.01)
    cell = CELLS["xor2_1"]
    values = ArcRun(kit, thresholds, cell, cell.arcs[0], VDD, 25, tmp_path)([point])[0]
    assert all(value > 0 for value in values.values()), values

    # with B high, A rising takes X low
    swapped = replace(cell, arcs=(DelayArc("A", "X", "combinational", "positive_unate", side={"B": "vdd"}),))
    run = ArcRun(kit, thresholds, swapped, swapped.arcs[0], VDD, 25, tmp_path)
    with pytest.raises(BenchError, match="from 1.8 V to 0 V, against the arc's sense"):
        run([point])


def test_only_aborts_at_a_stop_time_count(tmp_path):
    from odring.delay_bench import aborted_at_stop
    from odring.runner import Job, job_folder
    job = Job("aborted", "* deck\n")
    folder = job_folder(job, tmp_path)
    folder.mkdir(parents=True)
    log = folder / "run.log"
    line = "doAnalyses: TRAN:  Timestep too small; time = {}, timestep = 1.25e-24: trouble with node \"vin_a#branch\"\n"
    log.write_text(line.format("3.00037e-09") + line.format("3.10037e-09"))
    assert aborted_at_stop(job, tmp_path, [3.00037, 3.10037])
    # one abort away from every stop, no abort at all, or no log
    assert not aborted_at_stop(job, tmp_path, [3.00037])
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-24\n")
    assert not aborted_at_stop(job, tmp_path, [3.00037])
    log.write_text("ngspice exit 1\n")
    assert not aborted_at_stop(job, tmp_path, [3.00037])
    log.unlink()
    assert not aborted_at_stop(job, tmp_path, [3.00037])


@pytest.mark.ngspice
def test_a_run_aborted_at_its_stop_runs_again_with_the_next_stop(kit, thresholds, tmp_path, monkeypatch):
    # stopped at exactly 3 ns, ngspice aborts this point with timestep too small at 3 ns
    monkeypatch.setattr(delay_bench, "STOP_SHIFTS", (0.0, 0.00037))
    cell = CELLS["inv_1"]
    values = ArcRun(kit, thresholds, cell, cell.arcs[0], VDD, 25, tmp_path)([(0.7569, 0.0005)])[0]
    # a slow input into no load lets Y fall before A reaches half supply, so cell_fall may be negative
    assert values["rise_transition"] > 0 and values["fall_transition"] > 0 and values["cell_rise"] > 0, values
    runs = sorted(folder.name.split("-")[0] for folder in tmp_path.iterdir())
    assert runs == ["tables_inv_1_A_Y_25C_1v80_0_0", "tables_inv_1_A_Y_25C_1v80_0_0_stop1"]
    assert "tran 1p 3.00037n 0 1p" in (next(tmp_path.glob("*_stop1-*")) / "deck.sp").read_text()


@pytest.mark.ngspice
def test_a_run_still_aborted_at_its_last_stop_fails(kit, thresholds, tmp_path, monkeypatch):
    monkeypatch.setattr(delay_bench, "STOP_SHIFTS", (0.0,))
    cell = CELLS["inv_1"]
    with pytest.raises(JobError, match="Timestep too small; time = 3e-09"):
        ArcRun(kit, thresholds, cell, cell.arcs[0], VDD, 25, tmp_path)([(0.7569, 0.0005)])


# the window at each point's own supply and temperature

def test_window_at_the_nominal_point_is_the_nominal_window():
    # 10 ps over a 0.6 span, 1 ns, and four times (0.1 + 11 * 0.086) ns: 5.2007 ns, up to 5.3 ns
    assert delay_bench.slowdown(1.80, 25.0) == 1.0
    assert delay_bench.window_for(0.01, 0.086, 0.6) == delay_bench.window_for(0.01, 0.086, 0.6, 1, 1.80, 25.0) == 5.3


def test_window_stretches_at_low_supply_and_away_from_25_c():
    # by hand: (1.6 / 1.8) * (1.0 / 0.8) ** 1.5 = 1.2423, times 1 + 0.004 * 65 = 1.26 at -40 °C
    assert delay_bench.slowdown(1.60, -40.0) == pytest.approx(1.2423 * 1.26, abs=1e-3)
    assert delay_bench.slowdown(1.60, 20.0) == pytest.approx(1.2423 * 1.02, abs=1e-3)
    # cold and hot by the same distance stretch alike; the fast corner keeps the nominal window
    assert delay_bench.slowdown(1.60, -15.0) == pytest.approx(delay_bench.slowdown(1.60, 65.0))
    assert delay_bench.slowdown(1.95, 25.0) == 1.0
    # 5.2007 - 0.0167 = 5.1840 ns of the window is stretched: 0.0167 + 5.1840 * 1.5653 = 8.13 ns, up to 8.2 ns
    assert delay_bench.window_for(0.01, 0.086, 0.6, 1, 1.60, -40.0) == 8.2


@pytest.mark.parametrize("vdd, temp", [(float("nan"), 25.0), (1.8, float("inf")), (0.8, 25.0)])
def test_window_of_a_garbled_point_fails(vdd, temp):
    with pytest.raises(BenchError, match="no window"):
        delay_bench.window_for(0.01, 0.086, 0.6, 1, vdd, temp)


@pytest.mark.ngspice
def test_nor2_at_low_supply_and_large_load_settles(kit, thresholds, tmp_path):
    # The whole build of issue 12 could not settle this point at 1.60 V (27 mV to 54 mV off the rail at the
    # window's end at 20 and -40 °C) with the window sized at the nominal point.
    cell = CELLS["nor2_1"]
    run = ArcRun(kit, thresholds, cell, cell.arcs[0], 1.60, -40.0, tmp_path, temps=(-40.0, 20.0))
    values = run([(0.01, 0.086)])[0]
    assert set(values) == {-40.0, 20.0}
    # the pull-up through two p-channel devices is slower when cold at 1.60 V
    assert values[-40.0]["cell_rise"] > values[20.0]["cell_rise"] > 1.0
