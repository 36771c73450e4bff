import tomllib
from pathlib import Path

import pytest

from odring import sweep_commands, use_cases
from odring.cells import get_cell
from odring.config import Config
from odring.corners import corner_tables, fit_arc, unseen_comparisons
from odring.fit import FIT_TEMPS, EntryFit
from odring.kit import kit_header, open_kit
from odring.liberty import write_liberty
from odring.model import ArcModel, CellModel, Table, UseCase
from odring.sweep import TABLES
from odring.sweep_fit import FitResult
from odring.unseen import UnseenResult, use_case_left_out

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

def case_inputs(case: dict):
    cell = get_cell(case["cell"])
    index_1, index_2 = case["index_1"], case["index_2"]
    use_case = UseCase.from_name(case["use_case"])
    models, fits, unseen = [], FitResult(), UnseenResult()
    for arc in cell.arcs:
        item = case["arcs"][arc.key]
        law = item["law"]
        values = [item["nominal"][:2], item["nominal"][2:]]
        nominal = {name: Table(index_1, index_2, [row[:] for row in values]) for name in TABLES}
        models.append(ArcModel(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense, nominal))
        records, direct = {}, {}
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                entry = EntryFit(values[i][j], law["sc"], law["m"], law["tc"])
                for vdd in (1.6, 1.8):
                    for temp in FIT_TEMPS:
                        records[vdd, temp, x, y] = {name: entry.predict(temp) for name in TABLES}
                direct[use_case.vdd, use_case.temp, x, y] = {name: entry.predict(use_case.temp) * item["unseen"]
                                                             for name in TABLES}
        fits.arcs[arc.key] = fit_arc(arc.key, nominal, index_1, index_2, records, [1.6, 1.8], FIT_TEMPS)
        written, _ = corner_tables(fits.arcs[arc.key], nominal, use_case.temp, use_case.vdd)
        unseen.tables[arc.key] = {(use_case.vdd, use_case.temp): unseen_comparisons(arc.key, written, direct,
                                                                                    use_case.vdd, use_case.temp)}
    model = CellModel(cell.name, "tt_025C_1v80", "plain", models, {pin: {"rise": 0.002, "fall": 0.002}
                                                                    for pin in cell.inputs})
    return cell, use_case, model, fits, unseen


def test_missed_arc_is_left_out_of_the_library(tmp_path):
    case = tomllib.loads((CASES / "nand2_1_b_off.toml").read_text())
    cell, use_case, model, fits, unseen = case_inputs(case)
    left_out = use_case_left_out(fits, unseen)
    assert set(left_out) == {"nand2_1/B->Y"}
    assert "+6.00%" not in left_out["nand2_1/B->Y"] and "-5.66%" in left_out["nand2_1/B->Y"]

    kit = open_kit("sky130hd")
    capacitance = {(cell.name, pin, (use_case.vdd, use_case.temp)): {"rise": 0.0021, "fall": 0.0022}
                   for pin in cell.inputs}
    written, _ = use_cases.use_case_models("plain", {cell.name: model}, fits, use_case, [cell.name], capacitance)
    text = write_liberty(kit, kit_header(kit), written, use_case, tmp_path / "case.lib", left_out=left_out)
    timing = text[text.index('pin ("Y")'):]
    assert 'related_pin : "A"' in timing
    assert 'related_pin : "B"' not in timing


def test_arc_within_the_bound_is_written(tmp_path):
    case = tomllib.loads((CASES / "nand2_1_b_off.toml").read_text())
    case["arcs"]["nand2_1/B->Y"]["unseen"] = 1.04
    _, _, _, fits, unseen = case_inputs(case)
    assert use_case_left_out(fits, unseen) == {}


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


def test_arc_with_a_failed_sweep_run_is_left_out():
    fits = FitResult(runs_failed={"nand2_1/B->Y": "unseen run failed: no transition"})
    left_out = use_case_left_out(fits, UnseenResult())
    assert left_out == {"nand2_1/B->Y": "unseen run failed: no transition"}
    fits.runs_failed["nand2_1/A->Y"] = "fit run failed: not settled"
    assert "nand2_1" in use_case_left_out(fits, UnseenResult())
