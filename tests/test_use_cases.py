import tomllib
from pathlib import Path

import pytest

from odring import sweep_commands, use_cases
from odring.cells import get_cell
from odring.checks import Comparison
from odring.config import Config
from odring.corners import ArcFit, corner_tables, fit_arc, unseen_comparisons
from odring.fit import FIT_TEMPS, EntryFit
from odring.kit import kit_header, open_kit
from odring.liberty import write_liberty
from odring.model import ArcModel, CellModel, Table, UseCase
from odring.sweep import TABLES, Plan
from odring.sweep_fit import FitResult
from odring.unseen import JudgeError, UnseenResult, judge_use_case, judging_points

CASES = Path(__file__).parent / "cases" / "use_cases"
ROOT = Path(__file__).parents[1]


def plan():
    return Config.load(ROOT / "configs" / "ci.toml").sweep


# extrapolation mark

@pytest.mark.parametrize("name, marked", [("tt_150C_1v80", True), ("tt_n55C_1v60", True),
                                          ("tt_125C_1v95", False), ("tt_100C_1v80", False)])
def test_extrapolation_is_marked_in_report_and_header(name, marked):
    use_case = UseCase.from_name(name)
    report = sweep_commands.use_case_report(use_case, plan(), False, ["dlclkp_1"], {}, "test")
    notes = use_cases.use_case_notes(use_case, plan(), False, [])
    assert ("extrapolation of the models" in report) is marked
    assert any("EXTRAPOLATION" in note for note in notes) is marked


def test_supply_interpolation_is_marked():
    notes = use_cases.use_case_notes(UseCase.from_name("tt_125C_1v87"), plan(), True, [])
    assert any("interpolated linearly in supply" in note for note in notes)


# a missed arc stays out of the library

# the fit grid's temperatures with the two added for the hold-out score
ENTRY_TEMPS = (20.0, 25.0, 30.0, 45.0, 60.0, 65.0, 70.0)


def case_plan(arcs) -> Plan:
    return Plan(tuple(arcs), None, (1.6, 1.8), FIT_TEMPS, (1.6,), (-40.0, 125.0), added_temps=(25.0, 65.0))


def case_inputs(case: dict):
    cell = get_cell(case["cell"])
    index_1, index_2 = case["index_1"], case["index_2"]
    use_case = UseCase.from_name(case["use_case"])
    models, fits, unseen = [], FitResult(), UnseenResult()
    for arc in cell.arcs:
        item = case["arcs"][arc.key]
        law = item["law"]
        columns = len(index_2)
        values = [item["nominal"][row:row + columns] for row in range(0, len(item["nominal"]), columns)]
        slow = item.get("slow", {})
        nominal = {name: Table(index_1, index_2, [row[:] for row in values]) for name in TABLES}
        models.append(ArcModel(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense, nominal))
        records, direct = {}, {}
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                entry = EntryFit(values[i][j], law["sc"], law["m"], law["tc"])
                for vdd in (1.6, 1.8):
                    for temp in ENTRY_TEMPS:
                        records[vdd, temp, x, y] = {name: entry.predict(temp) for name in TABLES}
                share = slow["unseen"] if slow and [x, y] == slow["point"] else item["unseen"]
                direct[use_case.vdd, use_case.temp, x, y] = {name: entry.predict(use_case.temp) * share
                                                             for name in TABLES}
        fits.arcs[arc.key] = fit_arc(arc.key, nominal, index_1, index_2, records, [1.6, 1.8], ENTRY_TEMPS, 0.0)
        written, _ = corner_tables(fits.arcs[arc.key], nominal, use_case.temp, use_case.vdd)
        unseen.tables[arc.key] = {(use_case.vdd, use_case.temp): unseen_comparisons(arc.key, written, direct,
                                                                                    use_case.vdd, use_case.temp)}
    model = CellModel(cell.name, "tt_025C_1v80", "plain", models, {pin: {"rise": 0.002, "fall": 0.002}
                                                                    for pin in cell.inputs})
    return cell, use_case, model, fits, unseen


def test_a_cell_with_a_missed_arc_is_left_out_of_the_use_case_whole(tmp_path):
    case = tomllib.loads((CASES / "nand2_1_b_off.toml").read_text())
    cell, use_case, model, fits, unseen = case_inputs(case)
    judgement = judge_use_case(use_case, case_plan(fits.arcs), fits, unseen)
    left_out = judgement.left_out()
    assert set(left_out) == {"nand2_1/B->Y", "nand2_1"}
    assert "+6.00%" not in left_out["nand2_1/B->Y"] and "-5.66%" in left_out["nand2_1/B->Y"]
    assert judgement.worst["nand2_1/A->Y"].passed



def test_missed_arc_is_left_out_of_the_library(tmp_path):
    # The writer leaves out every arc that left_out names. A use case leaves the whole cell out as well; the
    # nominal library can leave out one arc of a gate and keep its cell, as here.
    case = tomllib.loads((CASES / "nand2_1_b_off.toml").read_text())
    cell, use_case, model, fits, unseen = case_inputs(case)
    misses = judge_use_case(use_case, case_plan(fits.arcs), fits, unseen).misses
    assert set(misses) == {"nand2_1/B->Y"}
    kit = open_kit("sky130hd")
    capacitance = {(cell.name, pin, (use_case.vdd, use_case.temp)): {"rise": 0.0021, "fall": 0.0022}
                   for pin in cell.inputs}
    written, _ = use_cases.use_case_models("plain", {cell.name: model}, fits, use_case, [cell.name], capacitance)
    text = write_liberty(kit, kit_header(kit), written, use_case, tmp_path / "case.lib", left_out=misses)
    timing = text[text.index('pin ("Y")'):]
    assert 'related_pin : "A"' in timing
    assert 'related_pin : "B"' not in timing


def test_arc_within_the_bound_is_written(tmp_path):
    case = tomllib.loads((CASES / "nand2_1_b_off.toml").read_text())
    case["arcs"]["nand2_1/B->Y"]["unseen"] = 1.04
    _, use_case, _, fits, unseen = case_inputs(case)
    assert judge_use_case(use_case, case_plan(fits.arcs), fits, unseen).left_out() == {}


def test_a_slow_entry_past_the_limit_cuts_the_written_range_and_states_it(tmp_path):
    case = tomllib.loads((CASES / "nand2_1_slow_entry.toml").read_text())
    cell, use_case, model, fits, unseen = case_inputs(case)
    judgement = judge_use_case(use_case, case_plan(fits.arcs), fits, unseen)
    assert judgement.left_out() == {} and set(judgement.cuts()) == {"nand2_1/B->Y"}
    assert "B transition to 0.5 of 1.5" in judgement.cuts()["nand2_1/B->Y"]
    kit = open_kit("sky130hd")
    capacitance = {(cell.name, pin, (use_case.vdd, use_case.temp)): {"rise": 0.0021, "fall": 0.0022}
                   for pin in cell.inputs}
    written, _ = use_cases.use_case_models("plain", {cell.name: model}, fits, use_case, [cell.name], capacitance,
                                           boxes=judgement.boxes())
    arcs = {arc.related_pin: arc for arc in written[0].arcs}
    assert arcs["B"].tables["cell_rise"].index_1 == [0.05, 0.5] and arcs["A"].tables["cell_rise"].index_1[-1] == 1.5
    text = write_liberty(kit, kit_header(kit), written, use_case, tmp_path / "case.lib")
    pin_b = text[text.index('pin ("B")'):text.index('pin ("Y")')]
    assert "max_transition : 0.5;" in pin_b


@pytest.mark.parametrize("slow, kept", [(1.0, "0.5"), (1.5, "1")])
def test_a_cut_stops_at_a_written_breakpoint_that_a_run_judged_and_passed(slow, kept):
    # 1.0 ns is a refined breakpoint between the kit's 0.5 and 1.5 ns; a miss there cuts below it, and a miss
    # at 1.5 ns keeps it, because its own run passed
    case = tomllib.loads((CASES / "nand2_1_written_breakpoint.toml").read_text())
    case["arcs"]["nand2_1/B->Y"]["slow"]["point"] = [slow, 0.001]
    _, use_case, _, fits, unseen = case_inputs(case)
    judgement = judge_use_case(use_case, case_plan(fits.arcs), fits, unseen)
    assert judgement.left_out() == {}
    assert f"B transition to {kept} of 1.5" in judgement.cuts()["nand2_1/B->Y"]
    inside = judgement.inside()["nand2_1/B->Y"]
    assert inside.passed and inside.point[0] <= float(kept)
    # the last breakpoint kept was run at both loads and passed
    last = [item for item in judgement.judged["nand2_1/B->Y"] if item.point[0] == float(kept)]
    assert {item.point[1] for item in last} == {0.001, 0.01} and all(item.passed for item in last)


def test_a_written_entry_that_no_run_judges_fails():
    # the written grid holds 0.2 ns, which has unseen runs at 1.60 and 1.70 V but not at 1.65 V
    fits, unseen = judged({})
    for key in ARCS:
        for (vdd, temp), items in unseen.tables[key].items():
            if vdd != 1.65:
                items += [Comparison(item.name.replace("(0.1,", "(0.2,"), 100.0, 100.0, point=(0.2, 0.001))
                          for item in items]
    grids = {key: {name: ([0.1, 0.2], [0.001]) for name in TABLES} for key in ARCS}
    assert judge_use_case(UseCase.from_name("tt_125C_1v60"), judge_plan(), fits, unseen, grids).misses == {}
    with pytest.raises(JudgeError, match=r"nand2_1/A->Y/cell_rise has no unseen comparison at its written entry "
                                         r"\(0.2, 0.001\) at 1.65 V and 125 °C"):
        judge_use_case(UseCase.from_name("tt_125C_1v65"), judge_plan(), fits, unseen, grids)


def test_the_worst_point_inside_a_cut_range_is_the_worst_that_is_written():
    case = tomllib.loads((CASES / "nand2_1_slow_entry.toml").read_text())
    _, use_case, _, fits, unseen = case_inputs(case)
    judgement = judge_use_case(use_case, case_plan(fits.arcs), fits, unseen)
    inside, worst_anywhere = judgement.inside(), judgement.worst
    # the cut arc's worst point lies past its range, and the worst inside it passes
    assert not worst_anywhere["nand2_1/B->Y"].passed and inside["nand2_1/B->Y"].passed
    assert inside["nand2_1/B->Y"].point[0] <= 0.5
    assert inside["nand2_1/A->Y"].name == worst_anywhere["nand2_1/A->Y"].name


def test_a_cell_that_the_configuration_leaves_out_is_out_whole(tmp_path):
    case = tomllib.loads((CASES / "nand2_1_slow_entry.toml").read_text())
    _, use_case, _, fits, unseen = case_inputs(case)
    judgement = judge_use_case(use_case, case_plan(fits.arcs), fits, unseen)
    path = tmp_path / "config.toml"
    path.write_text((CASES.parent / "configs" / "sweep_good.toml").read_text().replace(
        'cells = ["dlxtp_1", "dlclkp_1"]', 'cells = ["dlxtp_1", "dlclkp_1", "nand2_1"]').replace(
        '"tt_125C_1v95"]', f'"tt_125C_1v95", "{use_case.name}"]') + f"""
[[left_out]]
use_case = "{use_case.name}"
cell = "nand2_1"
reason = "a miss found by another run"
""")
    use_cases.configured_left_out(Config.load(path), {use_case.name: judgement})
    out = judgement.left_out()
    assert out["nand2_1"] == f"left out of {use_case.name} whole, because a miss found by another run"
    # the arc that its own judge cuts stands beside it with its miss
    assert set(out) == {"nand2_1", "nand2_1/B->Y"}
    assert judgement.written_cells(["nand2_1"], {}) == [] and judgement.cuts() == {}


# the per-use-case judge on comparisons that the test gives

ARCS = ("nand2_1/A->Y", "nand2_1/B->Y")
SUPPLIES = (1.60, 1.70, 1.80, 1.95)
UNSEEN_SUPPLIES = (1.60, 1.65, 1.70, 1.80, 1.875, 1.95)


def judge_plan(unseen_supplies=UNSEEN_SUPPLIES) -> Plan:
    return Plan(ARCS, None, SUPPLIES, FIT_TEMPS, unseen_supplies, (-40.0, 125.0), added_temps=(25.0, 65.0))


def judged(errors: dict) -> tuple[FitResult, UnseenResult]:
    """errors: {(arc, vdd, temp): measured share of the reference, 100 ps, of cell_rise}; every other point is
    exact. Each arc has one entry, so a miss leaves its cell no range."""
    fits, unseen = FitResult(), UnseenResult()
    for key in ARCS:
        fits.arcs[key] = ArcFit(key, [0.1], [0.001], supply_residuals={
            vdd: [Comparison(f"{key}/{name}/(0.1, 0.001)/{vdd:.2f}V/45C", 100.0, 100.0, 0.3, 0.3, (0.1, 0.001))
                  for name in TABLES] for vdd in SUPPLIES})
        unseen.tables[key] = {(vdd, temp): [
            Comparison(f"{key}/{name}/{vdd:g}_{temp:g}/(0.1, 0.001)",
                       100.0 * (errors.get((key, vdd, temp), 1.0) if name == "cell_rise" else 1.0), 100.0,
                       point=(0.1, 0.001)) for name in TABLES]
            for vdd in UNSEEN_SUPPLIES for temp in (-40.0, 125.0)}
    return fits, unseen


@pytest.mark.parametrize("low, high", [(1.0501, 1.0499), (1.0499, 1.0501)])
def test_one_arc_past_the_limit_at_one_judging_point_and_inside_at_the_other(low, high):
    # tt_125C_1v65 lies between 1.60 and 1.70 V, so 1.60, 1.65 and 1.70 V at 125 °C judge it
    fits, unseen = judged({("nand2_1/B->Y", 1.60, 125.0): low, ("nand2_1/B->Y", 1.70, 125.0): high})
    judgement = judge_use_case(UseCase.from_name("tt_125C_1v65"), judge_plan(), fits, unseen)
    assert judgement.points == [(1.60, 125.0), (1.65, 125.0), (1.70, 125.0)]
    assert set(judgement.misses) == {"nand2_1/B->Y"}
    assert "+5.01%" in judgement.misses["nand2_1/B->Y"]
    assert set(judgement.left_out()) == {"nand2_1/B->Y", "nand2_1"}


def test_a_miss_on_the_other_side_does_not_judge_a_use_case():
    fits, unseen = judged({("nand2_1/B->Y", 1.60, -40.0): 1.2, ("nand2_1/A->Y", 1.95, 125.0): 1.2})
    assert judge_use_case(UseCase.from_name("tt_125C_1v60"), judge_plan(), fits, unseen).misses == {}
    assert set(judge_use_case(UseCase.from_name("tt_n40C_1v60"), judge_plan(), fits, unseen).misses) == {"nand2_1/B->Y"}
    # tt_100C_1v80 is judged at 125 °C on its own supply
    assert judge_use_case(UseCase.from_name("tt_100C_1v80"), judge_plan(), fits, unseen).points == [(1.80, 125.0)]


def test_inside_the_fit_range_the_residual_judges():
    fits, unseen = judged({})
    fits.arcs["nand2_1/A->Y"].supply_residuals[1.80][0] = Comparison("nand2_1/A->Y/cell_rise/x/1.80V/45C", 100.31,
                                                                     100.0, 0.3, 0.3, (0.1, 0.001))
    judgement = judge_use_case(UseCase.from_name("tt_045C_1v80"), judge_plan(), fits, unseen)
    assert judgement.kind == "residual" and judgement.points == [(1.80, None)]
    assert set(judgement.misses) == {"nand2_1/A->Y"}
    assert judge_use_case(UseCase.from_name("tt_045C_1v95"), judge_plan(), fits, unseen).misses == {}


@pytest.mark.parametrize("name, unseen_supplies, reason", [
    # on a fit supply with no unseen run there
    ("tt_100C_1v80", (1.60, 1.875, 1.95), "tt_100C_1v80: no unseen runs at 1.8 V"),
    # between 1.80 and 1.95 V, where the upper neighbour has no unseen run
    ("tt_125C_1v87", (1.60, 1.80, 1.875), "tt_125C_1v87: no unseen runs at 1.95 V"),
    ("tt_125C_1v55", UNSEEN_SUPPLIES, "outside the fit supplies"),
])
def test_a_use_case_with_no_judging_point_is_refused(name, unseen_supplies, reason):
    with pytest.raises(JudgeError, match=reason):
        judging_points(UseCase.from_name(name), judge_plan(unseen_supplies))


def test_a_use_case_with_no_unseen_temperature_on_its_side_is_refused():
    plan = Plan(ARCS, None, SUPPLIES, FIT_TEMPS, UNSEEN_SUPPLIES, (-40.0,))
    with pytest.raises(JudgeError, match="no unseen temperature lies on its side"):
        judging_points(UseCase.from_name("tt_125C_1v80"), plan)


def test_the_corner_command_refuses_an_unjudged_use_case(tmp_path):
    # the CI sample runs no unseen point at 1.80 V, so nothing judges tt_100C_1v80; it is refused before any run
    with pytest.raises(JudgeError, match="tt_100C_1v80: no unseen runs at 1.8 V"):
        sweep_commands.corner_command(ROOT / "configs" / "ci.toml", "tt_100C_1v80", 1, tmp_path)


# inversion over a fitted arc

def test_inversion_report_lists_measured_and_fitted(tmp_path):
    from odring.corners import Operating
    from odring.fit import StudyFit

    # TC turns negative at 1.60 V, so delay falls as temperature rises there
    fit = StudyFit(0.2, 1.0, 0.5, 1.4, 1.0e-3, 6.0e-3)
    delays = {(vdd, temp): fit.predict(temp, vdd) for vdd in (1.6, 1.8) for temp in FIT_TEMPS}
    fits = FitResult(operating={"dlxtp_1/D->Q": Operating("dlxtp_1/D->Q", "ring", {}, {}, {"rise": delays})},
                     study={("dlxtp_1/D->Q", "rise"): fit})
    found = use_cases.inversions(fits, [1.6, 1.8])
    kinds = {(vdd, kind): finding.kind for _, _, vdd, kind, finding in found}
    assert kinds[1.6, "measured"] == "inversion" and kinds[1.6, "fitted"] == "inversion"
    assert kinds[1.8, "measured"] == "none"
    use_cases.write_inversion_report(tmp_path / "inversion.md", "test", found)
    text = (tmp_path / "inversion.md").read_text()
    assert "| dlxtp_1/D->Q | rise | 1.60 | inversion, falls over the whole range" in text


def test_arc_with_a_failed_sweep_run_is_left_out_of_every_use_case():
    fits, unseen = judged({})
    del fits.arcs["nand2_1/B->Y"]
    fits.runs_failed = {"nand2_1/B->Y": "unseen run failed: no transition"}
    for name in ("tt_125C_1v60", "tt_n40C_1v95", "tt_045C_1v80"):
        left_out = judge_use_case(UseCase.from_name(name), judge_plan(), fits, unseen).left_out()
        assert left_out["nand2_1/B->Y"] == "unseen run failed: no transition" and "nand2_1" in left_out


# the forms' score over the sweep

def test_form_row_counts_the_lowest_and_the_worst_in_both_orders():
    from odring.forms import ADDITIVE, PRESENT, Choice, Score

    first = Choice(PRESENT, None, 0.1, {PRESENT: Score(0.2, 0.1), ADDITIVE: Score(0.3, 0.1)})
    second = Choice(ADDITIVE, None, 0.1, {PRESENT: Score(0.1, 0.6), ADDITIVE: Score(0.1, 0.4)}, {"tied": "x"})
    for choices in ([first, second], [second, first]):
        # present: 0.2 and 0.6, median 0.4, lowest once, chosen once; additive: 0.3 and 0.4, median 0.35
        assert use_cases.form_row(PRESENT, choices) == "| present | 2 | 0.4000 | 0.6000 | 0.6000 | 1 | 1 | 0 |"
        assert use_cases.form_row(ADDITIVE, choices) == "| additive | 2 | 0.3500 | 0.4000 | 0.4000 | 1 | 1 | 0 |"
        assert use_cases.form_row("tied", choices) == "| tied | 0 | | | | | 0 | 1 |"


@pytest.mark.parametrize("entry, reason", [
    ("garbled", "is not ARC:TABLE:SLEW:LOAD"),
    ("dlclkp_1/CLK->GCLK:fall_transition:1.5:x", "is not ARC:TABLE:SLEW:LOAD"),
    ("inv_1/A->Y:cell_fall:1.5:0.0005", "inv_1/A->Y is not swept"),
    ("dlclkp_1/CLK->GCLK:fall_delay:1.5:0.0005", "fall_delay is not one of"),
])
def test_the_entry_plot_refuses_a_garbled_entry(tmp_path, entry, reason):
    with pytest.raises(RuntimeError, match=reason):
        sweep_commands.plot_entry_command(ROOT / "configs" / "ci.toml", entry, None, tmp_path)


def test_written_cells_leave_out_a_missed_or_nominally_left_cell():
    fits, unseen = judged({("nand2_1/B->Y", 1.60, 125.0): 1.06})
    judgement = judge_use_case(UseCase.from_name("tt_125C_1v60"), judge_plan(), fits, unseen)
    assert judgement.written_cells(["nand2_1", "inv_1"], {}) == ["inv_1"]
    assert judgement.written_cells(["inv_1"], {"inv_1": "every arc missed"}) == []
    assert judgement.where == "1.6 V 125 °C"


def test_pulse_state_report_gives_each_capture_and_the_written_one():
    from types import SimpleNamespace

    from odring.constraint_sweep import ConstraintRuns
    from odring.constraints import DISABLING, ENABLING, FOUND, RAMP_LIMITED, Found
    from odring.use_cases import pulse_state_report

    name = "dlclkp_1/CLK/min_pulse_width/fall_constraint"

    def found(value, state, outcome=FOUND):
        return Found(f"{name}/(0.01)/25C/{state}", value, outcome, 12, None, 0.0002)

    runs = ConstraintRuns()
    cold = {ENABLING: found(0.1801, ENABLING), DISABLING: found(0.2355, DISABLING)}
    hot = {ENABLING: found(0.1150, ENABLING), DISABLING: found(0.1120, DISABLING)}
    limited = {state: found(2.501, state, RAMP_LIMITED) for state in (ENABLING, DISABLING)}
    for key, by_state in (((name, (0.01,), 1.6, -40.0), cold), ((name, (0.01,), 1.95, 125.0), hot),
                          ((name, (1.5,), 1.6, -40.0), limited)):
        runs.states[key] = by_state
        runs.found[key] = max(by_state.values(), key=lambda item: item.value)
    judgements = {"tt_n40C_1v60": SimpleNamespace(points=[(1.6, -40.0)]),
                  "tt_125C_1v95": SimpleNamespace(points=[(1.95, 125.0)])}
    rows = [line for line in pulse_state_report(runs, judgements) if line.startswith(f"| {name}")]
    assert rows == [f"| {name} | (0.01) | tt_n40C_1v60 | n40C_1v60 | 180.1 | 235.5 | disabling |",
                    f"| {name} | (0.01) | tt_125C_1v95 | 125C_1v95 | 115.0 | 112.0 | enabling |"]
    assert pulse_state_report(ConstraintRuns(), judgements) == []
