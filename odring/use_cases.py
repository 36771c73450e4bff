"""The sweep, the fit, their checks and the Liberty of every use case beyond the nominal one."""

import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import clocked
from .capacitance import pin_capacitance, pin_capacitances
from .cells import get_cell, identity
from .checks import Comparison, worst
from .config import NOMINAL_USE_CASE, Config
from .corners import (DIRECTIONS, ArcFit, CornerError, Operating, SlopeCheck, coefficient_row, corner_tables, fit_arc,
                      fit_operating, read_coefficients, slope_checks, unseen_comparisons, write_coefficients)
from .decks import point_label
from .fit import FIT_SUPPLIES, FitError, StudyFit
from .inversion import Inversion, find_inversion
from .kit import Kit
from .model import NOMINAL, TEMP_RANGE, ArcModel, CellModel, Table, UseCase
from .sweep import (Plan, arc_by_key, centres, clocked_operating, entries, file_name, load, loop_operating,
                    records_by_point, save, sweep_grid, sweep_step, table_sweep)

# twice the settling resolution of a ring, 0.005% of a 1 ns loop (R9)
INVERSION_RESOLUTION_PS = 0.05
# position in the kit's breakpoints of the operating point of an arc with no ring or clocked bench
TYPICAL_POSITION = 2
# the fitted model is searched for its minimum on this grid, in °C
MODEL_TEMPS = tuple(float(temp) for temp in range(-40, 126, 5))


def folders(build: Path, view: str) -> tuple[Path, Path]:
    """Saved sweep runs: the fit grid's, which the fit reads, and the unseen ones, which it never opens."""
    return build / "sweep" / view / "fit", build / "sweep" / view / "unseen"


def unseen_root(build: Path) -> Path:
    return build / "unseen" / "runs"


def swept_cells(plan: Plan, cells: list[str]) -> list[str]:
    """Cells whose every arc is swept, so that a use case library can hold them."""
    return [name for name in cells if all(arc.key in plan.arcs for arc in get_cell(name).arcs)]


def grid_supplies(supplies) -> list[float]:
    return [vdd for vdd in supplies if vdd in FIT_SUPPLIES]


# the sweep

def operating_keys(plan: Plan) -> dict[str, str]:
    """Each swept arc with the source of its operating point: its ring, the clocked bench or its own table bench."""
    sources = {}
    for key in plan.arcs:
        cell = get_cell(key.split("/")[0])
        if cell.has_loop and cell.loop_arc.key == key and (plan.rings is None or cell.name in plan.rings):
            sources[key] = "ring"
        elif cell.name == clocked.CELL and cell.arcs[0].key == key:
            sources[key] = "clocked"
        else:
            sources[key] = "table"
    return sources


def typical_entry(kit: Kit, arc, nominal: Table) -> tuple[float, float]:
    """The kit's third breakpoint on each axis (about 50 ps and 3.4 fF for the hd cells), as the nominal grid holds it."""
    index_1, index_2 = sweep_grid(kit, arc, nominal, ((TYPICAL_POSITION, TYPICAL_POSITION + 1),) * 2)
    return index_1[0], index_2[0]


def operating_point(key: str, source: str, nominal: dict[str, Table], entry: tuple[float, float] | None,
                    bench: dict | None, ring_load: float | None, clocked_nominal) -> tuple[dict, dict]:
    """Where each edge is read in the nominal table, and the value there in ns."""
    if source == "ring":
        # the ring's n5 edge drives the SUT, and q carries one inv_1 input in both loops
        point = {"rise": (bench["n5_transition"][0], ring_load), "fall": (bench["n5_transition"][1], ring_load)}
    elif source == "clocked":
        point = {edge: (clocked_nominal.edge(edge).clock_slew, clocked_nominal.edge(edge).q_load) for edge in DIRECTIONS}
    else:
        point = {edge: entry for edge in DIRECTIONS}
    d0 = {edge: nominal[f"cell_{edge}"].interpolate(*point[edge]) for edge in DIRECTIONS}
    return point, d0


def run_sweep(config: Config, kit: Kit, thresholds, models: dict[str, CellModel], sizing: dict,
              nominal_rows: list, clocked_nominal, workers: int, build: Path) -> list:
    """Every swept run, saved under build/sweep; returns the loop rows of the rings over the sweep."""
    plan = config.sweep
    fit_folder, unseen_folder = folders(build, config.view)
    runs, hidden = build / "runs", unseen_root(build)
    lock = threading.Semaphore(workers)
    sources = operating_keys(plan)

    # table entries, the fit grid and the unseen points at once under one limit of processes
    grids, jobs = {}, {}
    with ThreadPoolExecutor(max_workers=4 * len(plan.arcs)) as pool:
        for key in plan.arcs:
            arc = arc_by_key(key)
            nominal = arc_tables(models[arc.cell], arc)
            grids[key] = sweep_grid(kit, arc, nominal["cell_rise"], plan.positions)
            step = sweep_step(nominal)
            swept = entries(*grids[key])
            jobs[key, "fit"] = pool.submit(table_sweep, kit, thresholds, arc, swept, plan.supplies, plan.temps,
                                           runs, lock, step, "sweep")
            jobs[key, "unseen"] = pool.submit(table_sweep, kit, thresholds, arc, swept + centres(*grids[key]),
                                              plan.unseen_supplies, plan.unseen_temps, hidden, lock, step, "unseen")
    # An arc with a failed run gets no value there and no fit, and is left out of the fitted libraries.
    failed = {}
    for (key, kind), future in jobs.items():
        if future.exception() is not None:
            # the reason is written into Liberty headers, so it names no folder of this machine
            reason = str(future.exception()).replace(f"{build.resolve().parent}/", "")
            failed[key] = "; ".join(filter(None, [failed.get(key), f"{kind} run failed: {reason}"]))
    for (key, kind), future in jobs.items():
        if key not in failed:
            save((fit_folder if kind == "fit" else unseen_folder) / "tables" / file_name(key),
                 {"arc": key, "index_1": grids[key][0], "index_2": grids[key][1], "records": future.result()})
    save(build / "sweep" / config.view / "failed.json", failed)

    # rings and the clocked bench at the operating points
    from .flow import loop_points
    ringed = {key.split("/")[0]: sizing[key.split("/")[0]]["stage5"] for key, source in sources.items()
              if source == "ring"}
    rows = []
    operating = {"fit": {}, "unseen": {}}
    if ringed:
        fit_rows = loop_points(kit, ringed, list(plan.supplies), list(plan.temps), workers, runs)
        unseen_rows = loop_points(kit, ringed, grid_supplies(plan.unseen_supplies), list(plan.unseen_temps),
                                  workers, hidden)
        rows = fit_rows + unseen_rows
        for cell in ringed:
            key = get_cell(cell).loop_arc.key
            operating["fit"][key] = loop_operating([row for row in fit_rows if row.cell == cell])
            operating["unseen"][key] = loop_operating([row for row in unseen_rows if row.cell == cell])
    if "clocked" in sources.values():
        key = next(key for key, source in sources.items() if source == "clocked")
        operating["fit"][key] = clocked_operating(
            clocked.run_clocked_sweep(kit, thresholds, list(plan.supplies), list(plan.temps), runs, workers))
        operating["unseen"][key] = clocked_operating(
            clocked.run_clocked_sweep(kit, thresholds, grid_supplies(plan.unseen_supplies), list(plan.unseen_temps),
                                      hidden, workers))
    # Any other arc is run at one typical entry of the kit's grid over the same points, because a sample's
    # swept block can lie where the study's straight line in T cannot follow the delay (1.5 ns ramps).
    typical = {}
    with ThreadPoolExecutor(max_workers=max(1, 2 * len(sources))) as pool:
        jobs = {}
        for key, source in sources.items():
            if source != "table":
                continue
            arc = arc_by_key(key)
            nominal = arc_tables(models[arc.cell], arc)
            typical[key] = typical_entry(kit, arc, nominal["cell_rise"])
            for kind, supplies, temps, root in (("fit", plan.supplies, plan.temps, runs),
                                                ("unseen", grid_supplies(plan.unseen_supplies), plan.unseen_temps, hidden)):
                jobs[key, kind] = pool.submit(table_sweep, kit, thresholds, arc, [typical[key]], list(supplies),
                                              list(temps), root, lock, sweep_step(nominal), f"operating_{kind}")
    for (key, kind), future in jobs.items():
        records = future.result()
        operating[kind][key] = {edge: {(record["vdd"], record["temp"]): record[f"cell_{edge}"] for record in records}
                                for edge in DIRECTIONS}

    # operating points in the nominal tables
    ring_load = None
    if ringed:
        inverter = models.get("inv_1")
        if inverter is not None:
            ring_load = sum(inverter.capacitance["A"].values()) / 2
        else:
            values = pin_capacitance(kit, thresholds, get_cell("inv_1"), "A", *NOMINAL, runs, lock)
            ring_load = sum(values.values()) / 2
    benches = {row.cell: row.bench for row in nominal_rows if (row.vdd, row.temp) == NOMINAL}
    points = {}
    for key, source in sources.items():
        arc = arc_by_key(key)
        if source == "ring" and arc.cell not in benches:
            raise RuntimeError(f"{key}: no direct bench at {NOMINAL[0]:.2f} V and {NOMINAL[1]:g} °C to set its operating point")
        point, d0 = operating_point(key, source, arc_tables(models[arc.cell], arc), typical.get(key),
                                    benches.get(arc.cell), ring_load, clocked_nominal)
        points[key] = {"source": source, "point": point, "d0": d0}
    for kind, folder in (("fit", fit_folder), ("unseen", unseen_folder)):
        save(folder / "operating.json", {
            key: {**points[key], "delays": {edge: [[vdd, temp, value] for (vdd, temp), value in by_edge.items()]
                                            for edge, by_edge in operating[kind][key].items()}}
            for key in operating[kind]})
    return rows


def arc_tables(model: CellModel, arc) -> dict[str, Table]:
    for item in model.arcs:
        if identity(item) == arc.identity:
            return item.tables
    raise RuntimeError(f"{arc.key}: the nominal model of {model.cell} has no tables for it")


def read_operating(folder: Path) -> dict[str, Operating]:
    data = load(folder / "operating.json")
    return {key: Operating(key, item["source"], {edge: tuple(value) for edge, value in item["point"].items()},
                           item["d0"], {edge: {(vdd, temp): value for vdd, temp, value in values}
                                        for edge, values in item["delays"].items()})
            for key, item in data.items()}


def read_tables(folder: Path, key: str) -> tuple[tuple[list, list], dict]:
    data = load(folder / "tables" / file_name(key))
    return (data["index_1"], data["index_2"]), records_by_point(data["records"])


# the fit

@dataclass
class FitResult:
    arcs: dict[str, ArcFit] = field(default_factory=dict)
    operating: dict[str, Operating] = field(default_factory=dict)
    study: dict[tuple[str, str], StudyFit] = field(default_factory=dict)
    slopes: list[SlopeCheck] = field(default_factory=list)
    # arcs whose coefficients could not be fitted, with the reason
    failed: dict[str, str] = field(default_factory=dict)
    # arcs with a failed table run in the sweep, which have no table model
    runs_failed: dict[str, str] = field(default_factory=dict)

    def residual_misses(self) -> dict[str, Comparison]:
        """The worst residual of every arc that misses 0.3% or 0.3 ps at some fit point."""
        misses = {}
        for key, fit in self.arcs.items():
            failed = [item for item in fit.residuals if not item.passed]
            if failed:
                misses[key] = worst(failed)
        return misses


def failed_arcs(config: Config, build: Path) -> dict[str, str]:
    """Swept arcs with a failed run, and what failed."""
    # a sample fitted from a whole build's runs sees only its own arcs
    failed = load(build / "sweep" / config.view / "failed.json")
    return {key: reason for key, reason in failed.items() if key in config.sweep.arcs}


def fit_tables(config: Config, models: dict[str, CellModel], build: Path) -> dict[str, ArcFit]:
    """The table model of every swept entry, from the fit grid's runs only."""
    fit_folder, _ = folders(build, config.view)
    failed = failed_arcs(config, build)
    fits = {}
    for key in config.sweep.arcs:
        if key in failed:
            continue
        arc = arc_by_key(key)
        grid, records = read_tables(fit_folder, key)
        fits[key] = fit_arc(key, arc_tables(models[arc.cell], arc), grid[0], grid[1], records,
                            config.sweep.supplies, config.sweep.temps)
    return fits


def fit_sweep(config: Config, models: dict[str, CellModel], build: Path, coefficients: Path, source: str) -> FitResult:
    """The table model and the study's coefficients, from the fit grid's runs only.

    The coefficients are written first and read back for the slope check, so the check judges the file."""
    plan = config.sweep
    fit_folder, _ = folders(build, config.view)
    result = FitResult(arcs=fit_tables(config, models, build), operating=read_operating(fit_folder))
    rows = []
    result.runs_failed = failed_arcs(config, build)
    result.failed.update(result.runs_failed)
    for key in plan.arcs:
        if key in result.failed:
            continue
        if key not in result.operating:
            raise RuntimeError(f"{key}: the sweep saved no operating point for it")
        # a ring point that failed has no value, so its arc gets no coefficients and is reported
        try:
            fits = fit_operating(result.operating[key], plan.supplies, plan.temps)
        except (CornerError, FitError) as error:
            result.failed[key] = str(error)
            continue
        rows += [coefficient_row(result.operating[key], edge, fits[edge]) for edge in DIRECTIONS]
    write_coefficients(coefficients, rows, source)
    result.study = read_coefficients(coefficients)
    for key in plan.arcs:
        if key in result.failed:
            continue
        for edge in DIRECTIONS:
            if (key, edge) not in result.study:
                raise RuntimeError(f"{coefficients} has no row for {key} {edge}")
            result.slopes += slope_checks(key, edge, result.study[key, edge], result.operating[key].delays[edge],
                                          plan.supplies, plan.temps)
    return result


def load_models(config: Config, build: Path) -> dict[str, CellModel]:
    models = {}
    for cell in config.cells:
        path = build / "models" / config.view / NOMINAL_USE_CASE / f"{cell}.json"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing; run the main job with this configuration first")
        models[cell] = CellModel.load(path)
    return models


# the checks on unseen points

@dataclass
class UnseenResult:
    # arc: (vdd, temp): comparisons
    tables: dict = field(default_factory=dict)
    # (arc, edge): [(point, error %)]
    study: dict = field(default_factory=dict)

    def misses(self) -> dict[str, Comparison]:
        found = {}
        for key, by_point in self.tables.items():
            failed = [item for items in by_point.values() for item in items if not item.passed]
            if failed:
                found[key] = worst(failed)
        return found


def check_unseen(config: Config, models: dict[str, CellModel], fits: FitResult, build: Path) -> UnseenResult:
    """The fitted tables against every direct run at -40 and 125 °C, and the study's coefficients against the
    rings and benches there."""
    plan = config.sweep
    _, unseen_folder = folders(build, config.view)
    result = UnseenResult()
    for key in plan.arcs:
        if key not in fits.arcs:
            continue
        arc = arc_by_key(key)
        nominal = arc_tables(models[arc.cell], arc)
        _, records = read_tables(unseen_folder, key)
        result.tables[key] = {}
        for vdd in plan.unseen_supplies:
            for temp in plan.unseen_temps:
                written, _ = corner_tables(fits.arcs[key], nominal, temp, vdd)
                result.tables[key][vdd, temp] = unseen_comparisons(key, written, records, vdd, temp)
    if not fits.study:
        return result
    operating = read_operating(unseen_folder)
    for key in plan.arcs:
        for edge in DIRECTIONS:
            if (key, edge) not in fits.study:
                continue
            fit = fits.study[key, edge]
            result.study[key, edge] = [
                (point_label(vdd, temp), 100 * (fit.predict(temp, vdd) - value) / value)
                for (vdd, temp), value in sorted(operating[key].delays[edge].items())]
    return result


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

def use_case_notes(use_case: UseCase, plan: Plan, between: bool, left: list[str]) -> list[str]:
    notes = [f"Delay and transition tables are our {NOMINAL_USE_CASE} tables plus the shift that each swept "
             f"entry's own fit over {plan.temps[0]:g} to {plan.temps[-1]:g} C gives at this use case, "
             "interpolated between swept entries. Pin capacitances are direct runs at this use case."]
    if between:
        notes.append(f"{use_case.vdd:g} V lies between fit supplies, so the delays of the two neighbouring "
                     "supplies are interpolated linearly in supply.")
    if not TEMP_RANGE[0] <= use_case.temp <= TEMP_RANGE[1]:
        notes.append(extrapolation_note(use_case.temp))
    if left:
        notes.append("Cells outside this configuration's sweep are not written: " + ", ".join(left) + ".")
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
                    capacitance: dict[tuple, dict]) -> tuple[list[CellModel], bool]:
    """Fitted tables and the directly simulated pin capacitances of the cells at one use case."""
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
        out.append(CellModel(name, use_case.name, view, arcs,
                             {pin: capacitance[name, pin, point] for pin in cell.inputs}))
    return out, between


# the stage of the main job after the sweep

def report_folder(config: Config, root: Path) -> Path:
    """Reports of a full sweep are committed; a sample's go to build/reports."""
    return root / "reports" if config.full_sweep else root / "build" / "reports"


def finish(config: Config, config_path: Path, kit: Kit, header, models: dict[str, CellModel], sweep_rows: list,
           left_out: dict, workers: int, build: Path, reports: Path) -> tuple[dict, list[str]]:
    """Fit, check, and write every use case's Liberty; returns the arcs left out of them and the slope misses."""
    from .liberty import write_liberty

    plan = config.sweep
    source = f"odring run --config {config_path}"
    fits = fit_sweep(config, models, build, reports / "coefficients.csv", source)
    unseen = check_unseen(config, models, fits, build)

    corner_left_out = use_case_left_out(fits, unseen)
    merged = dict(corner_left_out)
    merged.update(left_out)

    # the libraries
    swept = swept_cells(plan, config.cells)
    cells = [name for name in swept if name not in merged]
    outside = [name for name in config.cells if name not in swept]
    lock = threading.Semaphore(workers)
    chosen = [UseCase.from_name(name) for name in config.use_cases if name != NOMINAL_USE_CASE]
    capacitance = use_case_capacitances(kit, header.thresholds, cells, [(item.vdd, item.temp) for item in chosen],
                                        build / "use_cases" / "runs", lock)
    for use_case in chosen:
        name = use_case.name
        written, between = use_case_models(config.view, models, fits, use_case, cells, capacitance)
        write_liberty(kit, header, written, use_case, build / "lib" / config.view / f"{name}.lib",
                      left_out={key: reason for key, reason in merged.items() if key.split("/")[0] in swept},
                      notes=use_case_notes(use_case, plan, between, outside))

    slope_misses = [check.name for check in fits.slopes if not check.passed]
    slope_misses += [f"{key}/coefficients" for key in fits.failed]
    write_corner_report(reports / "use_cases.md", source, config, fits, unseen, sweep_rows, corner_left_out)
    write_inversion_report(reports / "inversion.md", source, inversions(fits, plan.supplies))
    print_verdicts(fits, unseen)
    return corner_left_out, slope_misses


def use_case_left_out(fits: FitResult, unseen: UnseenResult) -> dict[str, str]:
    """Arcs whose fit misses its residual or an unseen point, with the whole cells that go with them."""
    from .flow import left_out_from

    misses = dict(fits.runs_failed)
    for key, item in fits.residual_misses().items():
        misses[key] = "; ".join(filter(None, [misses.get(key), f"fit residual {item.name} {item.error_pct:+.3f}% "
                                              f"({item.error_ps:+.3f} ps, limit {item.limit_ps:.3f} ps)"]))
    for key, item in unseen.misses().items():
        reason = f"unseen corners {item.name} {item.error_pct:+.2f}% ({item.error_ps:+.2f} ps, limit {item.limit_ps:.2f} ps)"
        misses[key] = "; ".join(filter(None, [misses.get(key), reason]))
    return left_out_from([], misses)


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
                        sweep_rows: list, corner_left_out: dict) -> None:
    plan = config.sweep
    lines = [
        "# Sweep, fit and use cases",
        "",
        f"Generated by odring.use_cases from our own ngspice runs ({source}). Do not edit.",
        "",
        f"Fit grid: {', '.join(f'{temp:g}' for temp in plan.temps)} °C at "
        f"{', '.join(f'{vdd:.2f}' for vdd in plan.supplies)} V. Unseen runs: "
        f"{', '.join(f'{temp:g}' for temp in plan.unseen_temps)} °C at "
        f"{', '.join(f'{vdd:g}' for vdd in plan.unseen_supplies)} V, on every swept entry and at every cell centre.",
        "",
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

    lines += ["", "## Left out of the fitted libraries", ""]
    lines += [f"- {key}: {reason}" for key, reason in sorted(corner_left_out.items())] or ["Nothing was left out."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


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


# commands that work on a finished sweep

def fit_command(config_path: Path, root: Path) -> int:
    """Fit the saved sweep again, write the coefficients and run the residual and study slope checks."""
    from .pending import own_rows, read_pending

    config = Config.load(config_path)
    if config.sweep is None:
        raise RuntimeError(f"{config_path} has no [sweep]")
    build = root / "build"
    shown = config_path.resolve().relative_to(root.resolve()) if config_path.resolve().is_relative_to(root.resolve()) \
        else config_path
    fits = fit_sweep(config, load_models(config, build), build, report_folder(config, root) / "coefficients.csv",
                     f"odring fit --config {shown}")
    print_verdicts(fits, UnseenResult())
    listed = {key.removeprefix("odring:study_slope:") for key in own_rows(read_pending(root / "signoff" / "pending"))
              if key.startswith("odring:study_slope:")}
    misses = [check.name for check in fits.slopes if not check.passed] + [f"{key}/coefficients" for key in fits.failed]
    unlisted = [name for name in misses if name not in listed]
    for name in unlisted:
        print(f"FAIL study slope {name} misses and is not on the open list")
    return 1 if unlisted else 0


def use_case_report(use_case: UseCase, plan: Plan, between: bool, cells: list[str], left_out: dict, source: str) -> str:
    lines = [f"# Use case {use_case.name}", "",
             f"Generated by odring.use_cases from our own ngspice runs ({source}). Do not edit.", "",
             f"Process {use_case.process}, {use_case.vdd:g} V, {use_case.temp:g} °C."]
    lines += ["", *use_case_notes(use_case, plan, between, [])]
    lines += ["", "Cells written: " + (", ".join(cells) or "none") + "."]
    if left_out:
        lines += ["", "Left out:", ""] + [f"- {key}: {reason}" for key, reason in sorted(left_out.items())]
    return "\n".join(lines) + "\n"


def corner_command(config_path: Path, name: str, workers: int, root: Path) -> int:
    """One use case on request, inside or outside the models' range, from the saved sweep."""
    from .kit import kit_header, open_kit
    from .liberty import write_liberty
    from .model import SUPPLY_RANGE

    config = Config.load(config_path)
    if config.sweep is None:
        raise RuntimeError(f"{config_path} has no [sweep]")
    use_case = UseCase.from_name(name)
    if use_case.process != config.process:
        raise RuntimeError(f"{name}: process {use_case.process} is not characterised; the configuration's is {config.process}")
    if not SUPPLY_RANGE[0] <= use_case.vdd <= SUPPLY_RANGE[1]:
        raise RuntimeError(f"{name}: {use_case.vdd:g} V is outside {SUPPLY_RANGE[0]:.2f} to {SUPPLY_RANGE[1]:.2f} V")
    build = root / "build"
    models = load_models(config, build)
    fits = FitResult(arcs=fit_tables(config, models, build), runs_failed=failed_arcs(config, build))
    unseen = check_unseen(config, models, fits, build)
    left_out = use_case_left_out(fits, unseen)
    cells = [cell for cell in swept_cells(config.sweep, config.cells) if cell not in left_out]
    kit = open_kit(config.kit)
    header = kit_header(kit)
    capacitance = use_case_capacitances(kit, header.thresholds, cells, [(use_case.vdd, use_case.temp)],
                                        build / "use_cases" / "runs", threading.Semaphore(workers))
    written, between = use_case_models(config.view, models, fits, use_case, cells, capacitance)
    source = f"odring corner --use-case {name}"
    library = build / "lib" / config.view / f"{name}.lib"
    write_liberty(kit, header, written, use_case, library, left_out=left_out,
                  notes=use_case_notes(use_case, config.sweep, between, []))
    report = build / "reports" / f"{name}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(use_case_report(use_case, config.sweep, between, cells, left_out, source))
    print(report.read_text(), end="")
    print(f"wrote {library.relative_to(root)} and {report.relative_to(root)}")
    return 0


def plot_command(config_path: Path, root: Path) -> int:
    """Delay against temperature per arc and edge: measured, fitted from -40 to 125 °C, and the unseen runs."""
    from .plot import plot_arc

    config = Config.load(config_path)
    if config.sweep is None:
        raise RuntimeError(f"{config_path} has no [sweep]")
    build = root / "build"
    fit_folder, unseen_folder = folders(build, config.view)
    measured, unseen = read_operating(fit_folder), read_operating(unseen_folder)
    written = []
    for key in config.sweep.arcs:
        try:
            fits = fit_operating(measured[key], config.sweep.supplies, config.sweep.temps)
        except (CornerError, FitError) as error:
            print(f"no plot of {key}: {error}")
            continue
        for edge in DIRECTIONS:
            def series(delays: dict) -> dict:
                out = {}
                for (vdd, temp), value in sorted(delays.items()):
                    out.setdefault(vdd, []).append((temp, 1e3 * value))
                return out
            curve = {vdd: [(temp, 1e3 * fits[edge].predict(temp, vdd)) for temp in MODEL_TEMPS]
                     for vdd in config.sweep.supplies}
            path = build / "plots" / f"{key.replace('/', '_').replace('->', '-')}_{edge}.png"
            title = f"{key} {edge}, {measured[key].source} at its operating point"
            written.append(plot_arc(path, title, series(measured[key].delays[edge]), curve,
                                    series(unseen[key].delays[edge]), f"odring plot --config {config_path}"))
    for path in written:
        print(f"wrote {path.relative_to(root)}")
    return 0
