"""Liberty of every use case beyond the nominal one, from the fitted sweep, and the reports of the sweep and fit."""

import math
import statistics
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .capacitance import pin_capacitances
from .cells import get_cell
from .checks import worst
from .config import NOMINAL_USE_CASE, Config
from .constraint_sweep import (ConstraintFits, ConstraintRuns, entries, every_table, fit_constraints,
                               judge_constraints, unseen_constraints, use_case_constraints)
from .constraints import DISABLING, ENABLING, OUTCOMES, RAMP_LIMITED
from .corners import corner_tables, written_grid
from .decks import point_label
from .forms import FORMS
from .inversion import Inversion, find_inversion
from .kit import Kit
from .liberty import pin_limits, write_liberty
from .model import NOMINAL, TEMP_RANGE, ArcModel, CellModel, UseCase
from .ranges import Box, cut_cell
from .sweep import TABLES, Plan, arc_by_key, arc_tables
from .sweep_fit import FitResult, fit_sweep
from .unseen import Judgement, UnseenResult, check_unseen, judge_use_case

# twice the settling resolution of a ring, 0.005% of a 1 ns loop (R9)
INVERSION_RESOLUTION_PS = 0.05
# the fitted model is searched for its minimum on this grid, in °C
MODEL_TEMPS = tuple(float(temp) for temp in range(-40, 126, 5))


def swept_cells(plan: Plan, cells: list[str]) -> list[str]:
    """Cells whose every arc is swept, so that a use case library can hold them."""
    return [name for name in cells if all(arc.key in plan.arcs for arc in get_cell(name).arcs)]


# inversion

def inversions(fits: FitResult, supplies) -> list[tuple[str, str, float, str, Inversion]]:
    """(arc, edge, vdd, measured or fitted, finding) for every swept arc."""
    found = []
    for (key, edge), fit in sorted(fits.study.items()):
        delays = fits.operating[key].delays[edge]
        for vdd in supplies:
            temps = sorted(temp for point_vdd, temp in delays if point_vdd == vdd)
            measured = [1e3 * delays[vdd, temp] for temp in temps]
            found.append((key, edge, vdd, "measured", find_inversion(temps, measured, INVERSION_RESOLUTION_PS)))
            model = [1e3 * fit.predict(temp, vdd) for temp in MODEL_TEMPS]
            found.append((key, edge, vdd, "fitted", find_inversion(list(MODEL_TEMPS), model, INVERSION_RESOLUTION_PS)))
    return found


# Liberty of a use case

def use_case_notes(use_case: UseCase, plan: Plan, between: bool, left: list[str],
                   unswept: list[str] | None = None, cuts: dict | None = None) -> list[str]:
    notes = [f"Each delay and transition entry is that entry's own fit over {plan.temps[0]:g} to "
             f"{plan.temps[-1]:g} C at this use case, on the breakpoints of our {NOMINAL_USE_CASE} tables. Pin "
             "capacitances are direct runs at this use case.",
             "Setup, hold and pulse width entries are each entry's own additive fit over the same range, on the "
             "swept entries of each table."]
    if unswept:
        notes.append("Constraint tables outside this configuration's sweep are not written: " + ", ".join(unswept)
                     + ".")
    if between:
        notes.append(f"{use_case.vdd:g} V lies between fit supplies, so the delays of the two neighbouring "
                     "supplies are interpolated linearly in supply.")
    if not TEMP_RANGE[0] <= use_case.temp <= TEMP_RANGE[1]:
        notes.append(extrapolation_note(use_case.temp))
    if left:
        notes.append("Cells outside this configuration's sweep are not written: " + ", ".join(left) + ".")
    if cuts:
        notes.append("Written over a smaller range than the nominal library, with max_transition and "
                     "max_capacitance saying so:")
        notes += [f"  {key}: {reason}" for key, reason in sorted(cuts.items())]
    return notes


def extrapolation_note(temp: float) -> str:
    return (f"EXTRAPOLATION: {temp:g} C lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C, so these tables "
            "are an extrapolation of the models.")


def use_case_capacitances(kit: Kit, thresholds, cells: list[str], points: list[tuple[float, float]], root: Path,
                          lock: threading.Semaphore) -> dict[tuple, dict]:
    """Direct pin capacitances of every input at every (vdd, temp), one ngspice process a pin."""
    pins = [(name, pin) for name in cells for pin in get_cell(name).inputs]
    if not pins:
        return {}
    with ThreadPoolExecutor(max_workers=len(pins)) as pool:
        futures = {item: pool.submit(pin_capacitances, kit, thresholds, get_cell(item[0]), item[1], points, root, lock)
                   for item in pins}
    return {(name, pin, point): values for (name, pin), future in futures.items()
            for point, values in future.result().items()}


def use_case_models(view: str, models: dict[str, CellModel], fits: FitResult, use_case: UseCase, cells: list[str],
                    capacitance: dict[tuple, dict], constraints: tuple | None = None,
                    boxes: dict[str, Box] | None = None) -> tuple[list[CellModel], bool]:
    """Fitted tables, each cut to its range in the cell's box, and the directly simulated pin capacitances of
    the cells at one use case."""
    out, between = [], False
    point = (use_case.vdd, use_case.temp)
    for name in cells:
        cell = get_cell(name)
        arcs = []
        # the writer leaves out what left_out names
        for arc in cell.arcs:
            if arc.key not in fits.arcs:
                continue
            tables, interpolated = corner_tables(fits.arcs[arc.key], arc_tables(models[name], arc),
                                                 use_case.temp, use_case.vdd)
            between |= interpolated
            arcs.append(ArcModel(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense, tables))
        checks = use_case_constraints(*constraints, name, use_case) if constraints else []
        model = CellModel(name, use_case.name, view, arcs, {pin: capacitance[name, pin, point] for pin in cell.inputs},
                          checks)
        out.append(cut_cell(model, boxes[name]) if boxes and name in boxes else model)
    return out, between


def written_grids(fits: FitResult, models: dict[str, CellModel]) -> dict[str, dict]:
    """Each fitted arc's written breakpoints by table: the nominal grid inside its swept range."""
    grids = {}
    for key, fit in fits.arcs.items():
        arc = arc_by_key(key)
        nominal = arc_tables(models[arc.cell], arc)
        grids[key] = {table: written_grid(fit, nominal[table]) for table in TABLES}
    return grids


# the stage of the main job after the sweep

def report_folder(config: Config, root: Path) -> Path:
    """Reports of a full build are committed; a sample's go to build/reports. A view other than hd's plain one
    keeps its reports in a folder of its own."""
    folder = root / "reports" if config.full_build else root / "build" / "reports"
    return folder if config.folder == "plain" else folder / config.folder


def finish(config: Config, config_path: Path, kit: Kit, header, models: dict[str, CellModel], sweep_rows: list,
           left_out: dict, workers: int, build: Path, reports: Path,
           constraint_runs: ConstraintRuns | None = None) -> tuple[dict, dict, list[str]]:
    """Fit, check, and write every use case's Liberty; returns the arcs and cells left out of each use case, the
    arcs that each written cell has cut to a smaller range, and the slope misses."""
    plan = config.sweep
    source = f"odring run --config {config_path}"
    fits = fit_sweep(config, models, build, reports / "coefficients.csv", source)
    unseen = check_unseen(config, models, fits, build)
    checks = None
    if constraint_runs is not None:
        constraint_fits = fit_constraints(constraint_runs, plan, config.constraints)
        checks = (constraint_runs, constraint_fits,
                  unseen_constraints(constraint_runs, constraint_fits, plan, config.constraints))

    # each use case judged on its own points; a use case with none is refused before anything is written
    chosen = [UseCase.from_name(name) for name in config.use_cases if name != NOMINAL_USE_CASE]
    grids = written_grids(fits, models)
    judgements = {use_case.name: judge_use_case(use_case, plan, fits, unseen, grids) for use_case in chosen}
    if checks is not None:
        for judgement in judgements.values():
            judge_constraints(judgement, *checks)

    # the libraries
    swept = swept_cells(plan, config.tabled)
    outside = [name for name in config.tabled if name not in swept]
    configured_left_out(config, judgements)
    written_cells = {name: judgement.written_cells(swept, left_out) for name, judgement in judgements.items()}
    lock = threading.Semaphore(workers)
    every = [cell for cell in swept if any(cell in cells for cells in written_cells.values())]
    capacitance = use_case_capacitances(kit, header.thresholds, every, [(item.vdd, item.temp) for item in chosen],
                                        build / "use_cases" / "runs", lock)
    corner_left_out, corner_cuts, limits = {}, {}, {}
    for use_case in chosen:
        name = use_case.name
        corner_left_out[name] = judgements[name].left_out()
        corner_cuts[name] = {key: reason for key, reason in judgements[name].cuts().items()
                             if key.split("/")[0] in written_cells[name]}
        merged = {key: reason for key, reason in left_out.items() if key.split("/")[0] in swept}
        merged.update(corner_left_out[name])
        library = build / "lib" / config.folder / f"{name}.lib"
        if not written_cells[name]:
            # no file at all, so that no stale library of an earlier run stands in for it
            library.unlink(missing_ok=True)
            print(f"FAIL use case {name}: every swept cell is left out, so no library is written")
            continue
        written, between = use_case_models(config.view, models, fits, use_case, written_cells[name], capacitance,
                                           checks[:2] if checks else None, judgements[name].boxes())
        write_liberty(kit, header, written, use_case, library, left_out=merged,
                      notes=use_case_notes(use_case, plan, between, outside, unswept_constraints(config, checks),
                                           corner_cuts[name]))
        limits[name] = {model.cell: pin_limits(kit, model) for model in written}

    slope_misses = {check.name: f"coefficients {check.model_ps:+.3f} ps, measured {check.measured_ps:+.3f} ps over "
                    f"20 to 70 °C, limit {check.limit_ps:.3f} ps" for check in fits.slopes if not check.passed}
    slope_misses.update({f"{key}/coefficients": f"the study's coefficients of {key} are not fitted: {reason}"
                         for key, reason in fits.failed.items()})
    write_corner_report(reports / "use_cases.md", source, config, fits, unseen, sweep_rows, judgements, left_out,
                        checks, limits)
    write_inversion_report(reports / "inversion.md", source, inversions(fits, plan.supplies))
    print_verdicts(fits, unseen)
    if checks is not None:
        print_constraint_verdicts(*checks)
    for judgement in judgements.values():
        print_judgement(judgement)
    return corner_left_out, corner_cuts, slope_misses


def inside_text(inside: dict, key: str, written: bool) -> str:
    """The worst point inside a written arc's range, as the report shows it; blank for an arc not written."""
    item = inside.get(key)
    if item is None or not written:
        return ""
    return f"{item.error_pct:+.2f}% ({item.error_ps:+.2f} ps, limit {item.limit_ps:.2f} ps)"


def configured_left_out(config: Config, judgements: dict) -> None:
    """The configuration's own left-out cells, each handed to its use case's judge."""
    for name, cell, reason in config.left_out:
        if name in judgements:
            judgements[name].configured[cell] = reason


def unswept_constraints(config: Config, checks) -> list[str]:
    """Constraint tables of the written cells that the configuration does not sweep."""
    swept = set(checks[0].swept) if checks else set()
    cells = swept_cells(config.sweep, config.tabled)
    return [name for name in every_table(cells) if name not in swept]


def print_constraint_verdicts(runs: ConstraintRuns, fits: ConstraintFits, unseen: dict) -> None:
    for name, reason in sorted(runs.failed.items()):
        print(f"FAIL constraint {name}: {reason}")
    for name, by_supply in fits.residuals.items():
        item = worst([comparison for items in by_supply.values() for comparison in items])
        print(f"{'pass' if item.passed else 'FAIL'} constraint fit residual {name}: worst {item.name} "
              f"{item.error_ps:+.3f} ps (limit {item.limit_ps:.2f} ps)")
    for name, reason in sorted(fits.failed.items()):
        if name not in runs.failed:
            print(f"FAIL constraint fit {name}: {reason}")
    for name, by_point in unseen.items():
        item = worst([comparison for items in by_point.values() for comparison in items])
        print(f"{'pass' if item.passed else 'FAIL'} unseen constraints {name}: worst {item.name} "
              f"{item.error_pct:+.2f}% ({item.error_ps:+.2f} ps, limit {item.limit_ps:.2f} ps)")


def print_judgement(judgement: Judgement) -> None:
    cuts = judgement.cuts()
    for key, item in judgement.worst.items():
        verdict = "pass" if item.passed else "cut" if key in cuts else "FAIL"
        print(f"{verdict} use case {judgement.use_case} {key}: {judgement.kind} at "
              f"{judgement.where}, "
              f"worst {item.name} {item.error_pct:+.2f}% ({item.error_ps:+.2f} ps, limit {item.limit_ps:.2f} ps)")
    for key, reason in judgement.misses.items():
        if key not in judgement.worst:
            print(f"FAIL use case {judgement.use_case} {key}: {reason}")
    for key, reason in cuts.items():
        print(f"cut use case {judgement.use_case} {key}: {reason}")


# verdicts and reports

def print_verdicts(fits: FitResult, unseen: UnseenResult) -> None:
    for key, fit in fits.arcs.items():
        item = worst(fit.residuals)
        print(f"{'pass' if item.passed else 'FAIL'} fit residual {key}: worst {item.name} {item.error_pct:+.3f}% "
              f"({item.error_ps:+.3f} ps, limit {item.limit_ps:.3f} ps) over {len(fit.residuals)} fit points")
    for key, by_point in unseen.tables.items():
        item = worst([comparison for items in by_point.values() for comparison in items])
        print(f"{'pass' if item.passed else 'FAIL'} unseen corners {key}: worst {item.name} {item.error_pct:+.2f}% "
              f"({item.error_ps:+.2f} ps, limit {item.limit_ps:.2f} ps)")
    for key, reason in fits.failed.items():
        print(f"FAIL study slope {key}/coefficients: not fitted, {reason}")
    for check in fits.slopes:
        print(f"{'pass' if check.passed else 'FAIL'} study slope {check.name}: coefficients {check.model_ps:+.3f} ps, "
              f"measured {check.measured_ps:+.3f} ps over 20 to 70 °C, limit {check.limit_ps:.3f} ps")


def write_corner_report(path: Path, source: str, config: Config, fits: FitResult, unseen: UnseenResult,
                        sweep_rows: list, judgements: dict, left_out: dict, checks=None,
                        limits: dict | None = None) -> None:
    plan = config.sweep
    lines = [
        "# Sweep, fit and use cases",
        "",
        f"Generated by odring.use_cases from our own ngspice runs ({source}). Do not edit.",
        "",
        f"Fit grid: {', '.join(f'{temp:g}' for temp in plan.temps)} °C at "
        f"{', '.join(f'{vdd:.2f}' for vdd in plan.supplies)} V; the table entries also at "
        f"{', '.join(f'{temp:g}' for temp in plan.added_temps) or 'no other temperature'} °C. Unseen runs: "
        f"{', '.join(f'{temp:g}' for temp in plan.unseen_temps)} °C at "
        f"{', '.join(f'{vdd:g}' for vdd in plan.unseen_supplies)} V, on every swept entry and at every cell centre.",
        "",
        "## Use cases",
        "",
        "Each use case is judged on its own: outside the fit range by the unseen runs at the unseen temperature on "
        "its side, inside it by the fit residual, at its own supply or, between fit supplies, at both neighbours and "
        "the unseen supplies between them. A cell with an arc that misses is left out of that use case whole.",
        "",
        "| use case | judged by | arc | worst point | error | error (ps) | limit (ps) | written | worst inside the written range |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    swept = swept_cells(plan, config.tabled)
    kept = []
    for name, judgement in judgements.items():
        cells = judgement.written_cells(swept, left_out)
        inside = judgement.inside()
        for key in plan.arcs:
            cell = key.split("/")[0]
            if cell in cells:
                written = "yes, over a smaller range" if key in judgement.cuts() else "yes"
                kept.append((name, key))
            else:
                written = ("no, left out of the nominal library" if cell in left_out else
                           "no, the arc misses" if key in judgement.misses else
                           "no, its cell is left out" if cell in judgement.left_out() else
                           "no, not every arc of its cell is swept")
            item = judgement.worst.get(key)
            if item is None:
                lines.append(f"| {name} | {judgement.kind} at {judgement.where} | {key} | {judgement.misses[key]} "
                             f"| | | | {written} | |")
                continue
            point = item.name.split("/", 2)[2] if item.name.count("/") >= 2 else item.name
            lines.append(f"| {name} | {judgement.kind} at {judgement.where} | {key} | {point} | {item.error_pct:+.2f}% | "
                         f"{item.error_ps:+.2f} | {item.limit_ps:.2f} | {written} | "
                         f"{inside_text(inside, key, cell in cells)} |")
    pairs = [(name, key) for name in judgements for key in plan.arcs]
    lines += ["", f"Written (arc, use case) pairs: {len(kept)} of {len(pairs)}.", ""]
    lines += range_report(judgements, limits or {})

    lines += [
        "## Unseen corners",
        "",
        "The written tables, read as a timer reads them, against direct runs. The limit is 5% or 2 ps, "
        "whichever is larger.",
        "",
        "| arc | VDD | T | entries and centres | worst table and point | error | error (ps) | limit (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for key, by_point in unseen.tables.items():
        for (vdd, temp), items in sorted(by_point.items()):
            item = worst(items)
            where = item.name.split("/", 2)[2] if item.name.count("/") >= 2 else item.name
            lines.append(f"| {key} | {vdd:g} | {temp:g} | {len(items) // 4} | {where} | {item.error_pct:+.2f}% | "
                         f"{item.error_ps:+.2f} | {item.limit_ps:.2f} |")

    lines += ["", "## Entry forms", "",
              f"Each entry's form by the hold-out score on the fit grid alone; the score's noise, measured on "
              f"{', '.join(plan.noise_arcs) or 'no arc'} with the time step halved, is {fits.noise:.4f} of the "
              "unseen gate's limit.", "",
              "| arc | entries | " + " | ".join(FORMS) + " |", "|---|---|" + "---|" * len(FORMS)]
    for key, fit in fits.arcs.items():
        counts = fit.forms()
        lines.append(f"| {key} | {sum(counts.values())} | " + " | ".join(str(counts.get(form, 0)) for form in FORMS)
                     + " |")
    lines += ["", "The score of each form over every swept entry: the worse of the cold side (20 °C predicted from "
              "45 to 70 °C) and the hot side (70 °C from 20 to 45 °C), in shares of the unseen gate's limit.", "",
              "| form | entries scored | median | 90th percentile | worst | lowest of the forms | chosen | "
              "no candidate |", "|---|---|---|---|---|---|---|---|"]
    lines += [form_row(form, [choice for fit in fits.arcs.values() for by_entry in fit.entries.values()
                              for choice in by_entry.values()]) for form in FORMS]
    lines += ["", "## Fit residual", "", "Every fit point of every swept entry, limit 0.3% or 0.3 ps.", "",
              "| arc | fit points | worst | error | error (ps) |", "|---|---|---|---|---|"]
    for key, fit in fits.arcs.items():
        item = worst(fit.residuals)
        lines.append(f"| {key} | {len(fit.residuals)} | {item.name.split('/', 2)[2]} | {item.error_pct:+.3f}% | "
                     f"{item.error_ps:+.3f} |")

    lines += ["", "## The study's coefficients", "",
              "TC and TCV per °C, d0 in ps. The error is the coefficients' own prediction against the ring or bench "
              "at the unseen points.", "",
              "| arc | edge | source | d0 | SC | Vt | alpha | TC | TCV | worst unseen error |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for (key, edge), fit in sorted(fits.study.items()):
        errors = unseen.study.get((key, edge), [])
        shown = max(errors, key=lambda item: abs(item[1])) if errors else None
        lines.append(f"| {key} | {edge} | {fits.operating[key].source} | {1e3 * fit.d0:.2f} | {fit.sc:.4f} | "
                     f"{fit.threshold:.3f} | {fit.alpha:.3f} | {fit.tc:.3e} | {fit.tcv:.3e} | "
                     + (f"{shown[1]:+.2f}% at {shown[0]} |" if shown else "none run |"))

    lines += ["", "## Study slope", "",
              "The change over 20 to 70 °C from the written coefficients against a straight line through the "
              "measured points.", "",
              "| arc, edge, VDD | coefficients (ps) | measured (ps) | limit (ps) | passed |", "|---|---|---|---|---|"]
    lines += [f"| {check.name} | {check.model_ps:+.3f} | {check.measured_ps:+.3f} | {check.limit_ps:.3f} | "
              f"{'yes' if check.passed else 'no'} |" for check in fits.slopes]

    if sweep_rows:
        lines += ["", "## Loop against direct over the sweep", "",
                  "| cell | points | worst | error | limit (ps) |", "|---|---|---|---|---|"]
        for cell in sorted({row.cell for row in sweep_rows}):
            comparisons = [item for row in sweep_rows if row.cell == cell for item in row.comparisons]
            failed = [row for row in sweep_rows if row.cell == cell and row.failed]
            if comparisons:
                item = worst(comparisons)
                lines.append(f"| {cell} | {len(comparisons) // 3} | {item.name} | {item.error_pct:+.2f}% | "
                             f"{item.limit_ps:.2f} |")
            lines += [f"| {cell} | failed | {row.point}: {row.failed} | | |" for row in failed]

    if checks is not None:
        lines += constraint_report(config, checks, judgements, left_out)

    lines += ["", "## Left out of the fitted libraries", ""]
    found = [f"- {name}: {key}: {reason}" for name, judgement in judgements.items()
             for key, reason in sorted(judgement.left_out().items())]
    lines += found or ["Nothing was left out."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def range_report(judgements: dict, limits: dict) -> list[str]:
    """Each written cell's limits against the kit's, and every cut with the worst point that it leaves out."""
    lines = ["## Ranges", "",
             "Each written cell holds the transitions and loads up to the largest breakpoint of each table at which "
             "every judged point inside its box passes. An input's max_transition is the smallest of those over the "
             "tables on which it is an axis, and the output's max_capacitance never exceeds the kit's.", "",
             "| use case | cell | pin | limit | written | kit |", "|---|---|---|---|---|---|"]
    for name, by_cell in limits.items():
        for cell, pins in by_cell.items():
            for pin, (kind, value, kit_value) in pins.items():
                shown = "none, on no table" if value is None else f"{value:g}"
                lines.append(f"| {name} | {cell} | {pin} | {kind} | {shown} | "
                             f"{'' if kit_value is None else f'{kit_value:g}'} |")
    found = [f"- {name}: {key}: {reason}" for name, judgement in judgements.items()
             for key, reason in sorted(judgement.cuts().items())]
    lines += ["", "Cuts, with the worst judged point that each leaves out:", ""] + (found or ["No table was cut."])
    return lines + [""]


def constraint_report(config: Config, checks, judgements: dict, left_out: dict) -> list[str]:
    runs, fits, unseen = checks
    plan = config.sweep
    lines = ["", "## Setup, hold and pulse width", "",
             "Each entry is bisected on its offset with the pass rule of R4, fitted at each supply with the additive "
             f"form over {plan.temps[0]:g} to {plan.temps[-1]:g} °C (residual limit 1 ps), and checked against "
             "bisection at the unseen points (5% or 2 ps, whichever is larger). Values are in ps.", "",
             "| use case | judged by | constraint | worst point | error | error (ps) | limit (ps) | written | worst inside the written range |",
             "|---|---|---|---|---|---|---|---|---|"]
    keys = sorted({name.rsplit("/", 1)[0] for name in runs.swept})
    swept = swept_cells(plan, config.tabled)
    for name, judgement in judgements.items():
        cells = judgement.written_cells(swept, left_out)
        inside = judgement.inside()
        for key in keys:
            cell = key.split("/")[0]
            written = (("yes, over a smaller range" if key in judgement.cuts() else "yes") if cell in cells else
                       "no, left out of the nominal library" if cell in left_out else
                       "no, the constraint misses" if key in judgement.misses else "no, its cell is left out")
            item = judgement.worst.get(key)
            if item is None:
                lines.append(f"| {name} | {judgement.kind} at {judgement.where} | {key} | "
                             f"{judgement.misses.get(key, '')} | | | | {written} | |")
                continue
            point = item.name.split("/", 4)[4] if item.name.count("/") >= 4 else item.name
            lines.append(f"| {name} | {judgement.kind} at {judgement.where} | {key} | {point} | "
                         f"{item.error_pct:+.2f}% | {item.error_ps:+.2f} | {item.limit_ps:.2f} | {written} | "
                         f"{inside_text(inside, key, cell in cells)} |")
    lines += ["", "| table | VDD | T | entries | worst entry | bisection (ps) | error | error (ps) | limit (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, by_point in unseen.items():
        for (vdd, temp), items in sorted(by_point.items()):
            item = worst(items)
            lines.append(f"| {name} | {vdd:g} | {temp:g} | {len(items)} | {item.name.rsplit('/', 1)[1]} | "
                         f"{item.reference_ps:+.2f} | {item.error_pct:+.2f}% | {item.error_ps:+.2f} | "
                         f"{item.limit_ps:.2f} |")
    lines += ["", "| table | fit points | worst | error (ps) |", "|---|---|---|---|"]
    for name, by_supply in fits.residuals.items():
        items = [comparison for values in by_supply.values() for comparison in values]
        item = worst(items)
        lines.append(f"| {name} | {len(items)} | {item.name.split('/', 4)[4]} | {item.error_ps:+.3f} |")
    for name, reason in sorted({**runs.failed, **fits.failed}.items()):
        lines.append(f"- {name}: {reason}")
    lines += constraint_summary(runs, fits, judgements, swept, left_out)
    lines += pulse_state_report(runs, judgements)
    return lines


def pulse_state_report(runs: ConstraintRuns, judgements: dict) -> list[str]:
    """A clock gate's pulse width from each capture, bisected at the nominal point and at the points that judge
    each use case, in ps; the larger of the two is the one fitted and written."""
    if not runs.states:
        return []
    lines = ["", "A clock gate's low CLK pulse is bisected from the enabling capture (CLK=1, GATE=1, latch holding 0) "
             "and from the disabling one (CLK=1, GATE=0, GCLK=1, latch holding 1), and the larger is fitted and "
             "written. Each state's bisection in ps, on every entry that is not held at its ramp limit:", "",
             "| table | entry | use case | point | enabling | disabling | written from |", "|---|---|---|---|---|---|---|"]
    points = [(NOMINAL_USE_CASE, (round(NOMINAL[0], 6), round(NOMINAL[1], 6)))]
    points += [(name, (round(vdd, 6), round(temp, 6))) for name, judgement in judgements.items()
               for vdd, temp in judgement.points if temp is not None]
    for (name, entry, vdd, temp), by_state in sorted(runs.states.items()):
        if all(item.outcome == RAMP_LIMITED for item in by_state.values()):
            continue
        for use_case, point in points:
            if point != (vdd, temp):
                continue
            values = [f"{1e3 * by_state[state].value:.1f}" if by_state[state].value is not None else
                      OUTCOMES[by_state[state].outcome] for state in (ENABLING, DISABLING)]
            chosen = runs.found[name, entry, vdd, temp].label.rsplit("/", 1)[-1]
            lines.append(f"| {name} | ({', '.join(f'{item:g}' for item in entry)}) | {use_case} | "
                         f"{point_label(vdd, temp)} | {values[0]} | {values[1]} | {chosen} |")
    return lines


def constraint_summary(runs: ConstraintRuns, fits: ConstraintFits, judgements: dict, swept: list[str],
                       left_out: dict) -> list[str]:
    """The largest entry of each constraint table at each use case against the nominal point, in ps: the written
    value where the cell is written, else the largest bisection at the points that judge the use case."""
    names = list(judgements)
    lines = ["", "The largest entry of each table of the swept block, in ps: at the nominal point, and at each use "
             "case its written value and the change from the nominal point. Where the cell is left out of a use "
             "case, the largest bisection at the points that judge it is given in brackets.", "",
             "| table | nominal | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for name, swept_index in runs.swept.items():
        block = entries(swept_index)
        nominal = [runs.value(name, entry, NOMINAL[0], NOMINAL[1]) for entry in block]
        if any(value is None for value in nominal):
            lines.append(f"| {name} | no value | " + " | ".join("" for _ in names) + " |")
            continue
        base = 1e3 * max(nominal)
        cells = []
        for use_case in names:
            judgement = judgements[use_case]
            cell = name.split("/")[0]
            if cell in judgement.written_cells(swept, left_out) and name not in fits.failed:
                point = UseCase.from_name(use_case)
                value = 1e3 * max(fits.predict(name, entry, point.temp, point.vdd)[0] for entry in block)
                cells.append(f"{value:+.1f} ({value - base:+.1f})")
                continue
            measured = [runs.value(name, entry, vdd, temp) for vdd, temp in judgement.points if temp is not None
                        for entry in block]
            measured = [value for value in measured if value is not None]
            cells.append(f"out [{1e3 * max(measured):+.1f}]" if measured else "out")
        lines.append(f"| {name} | {base:+.1f} | " + " | ".join(cells) + " |")
    return lines


def form_row(form: str, choices: list) -> str:
    """One form's score over the sweep (median, 90th percentile by nearest rank, worst), how often it scored
    lowest and was chosen, and how often it was no candidate."""
    scored = sorted(choice.scores[form].temperature for choice in choices if form in choice.scores)
    dropped = sum(1 for choice in choices if form in choice.dropped)
    chosen = sum(1 for choice in choices if choice.form == form)
    if not scored:
        return f"| {form} | 0 | | | | | {chosen} | {dropped} |"
    lowest = sum(1 for choice in choices if form in choice.scores
                 and choice.scores[form].temperature == min(item.temperature for item in choice.scores.values()))
    tenth = scored[math.ceil(0.9 * len(scored)) - 1]
    return (f"| {form} | {len(scored)} | {statistics.median(scored):.4f} | {tenth:.4f} | {scored[-1]:.4f} | "
            f"{lowest} | {chosen} | {dropped} |")


def write_inversion_report(path: Path, source: str, found: list) -> None:
    lines = [
        "# Temperature inversion",
        "",
        f"Generated by odring.use_cases from our own ngspice runs ({source}). Do not edit.",
        "",
        "Each arc's delay at its operating point: measured over the fit grid, and from the study's coefficients "
        f"over -40 to 125 °C. Below {2 * INVERSION_RESOLUTION_PS:.2f} ps of fall an arc is reported as flat.",
        "",
        "| arc | edge | VDD | measured, 20 to 70 °C | fitted, -40 to 125 °C |",
        "|---|---|---|---|---|",
    ]
    rows = {}
    for key, edge, vdd, kind, finding in found:
        rows.setdefault((key, edge, vdd), {})[kind] = finding.describe()
    for (key, edge, vdd), kinds in rows.items():
        lines.append(f"| {key} | {edge} | {vdd:.2f} | {kinds.get('measured', '')} | {kinds.get('fitted', '')} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
