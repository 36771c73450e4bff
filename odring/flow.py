"""The main job: stage 5 sizing, direct benches, rings, their checks, tables and Liberty."""

import json
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from . import clocked, loops
from .cells import get_cell, identity
from .config import NOMINAL_USE_CASE, Config
from .constraint_sweep import ConstraintRuns, committed_seeds, nominal_constraints, run_constraints
from .constraints import SEED_FELL_BACK, SEED_HELD
from .decks import point_label
from .kit import Kit, kit_breakpoints, kit_header, open_kit
from .liberty import write_liberty
from .liberty_reader import table_grids, table_transitions
from .loop_rows import left_out_from, loop_points, rows_to_json
from .model import NOMINAL, CellModel, UseCase
from .pending import open_list_problems, own_rows, read_pending, rows_of_cells, rows_text
from .range_case import read_case, write_case
from .report import write_reports, write_step_report
from .runner import Job, run_jobs
from .step_rule import STEP_FRACTION, STEP_SHARE, StepRule, check_rule, transitions
from .sweep_runs import run_sweep
from .tables import characterise_cell
from .use_cases import finish, report_folder
from .views import report_prefix, view_kit


# stage 5 sizing

def size_stage5(kit: Kit, cells: list, workers: int, root: Path) -> dict:
    jobs = [Job(f"size/{cell}", loops.bench_deck(kit, cell, loops.STAGE5_SIZES, [NOMINAL], chains=("test",)))
            for cell in cells]
    results = run_jobs(jobs, workers, root)
    chosen = {}
    label = point_label(*NOMINAL)
    for cell in cells:
        values = results[f"size/{cell}"].points[label]
        chains = {size: loops.bench_chain(values, f"t{index}") for index, size in enumerate(loops.STAGE5_SIZES)}
        size, mismatch, within = loops.choose_stage5(chains)
        chosen[cell] = {
            "stage5": size,
            "mismatch": mismatch,
            "within": within,
            "mismatch_by_size": {name: loops.transition_mismatch(chain) for name, chain in chains.items()},
        }
    return chosen


# single-cell checks

def check_loop(cell: str, vdd: float, temp: float, workers: int, runs: Path, kit_name: str = "sky130hd") -> int:
    """Loop against direct on one arc at one point; prints each figure and returns the exit status."""
    kit = view_kit(open_kit(kit_name), "plain", [cell], runs.parent, workers)
    sizing = size_stage5(kit, [cell], workers, runs)
    rows = loop_points(kit, {cell: sizing[cell]["stage5"]}, [vdd], [temp], workers, runs)
    status = 0
    for row in rows:
        if row.failed:
            print(f"FAIL {row.cell} {row.point}: {row.failed}")
            status = 1
        for comparison in row.comparisons:
            verdict = "pass" if comparison.passed else "FAIL"
            print(f"{verdict} loop against direct {comparison.name}: ring {comparison.measured_ps:.2f} ps, "
                  f"bench {comparison.reference_ps:.2f} ps, {comparison.error_pct:+.2f}%, "
                  f"limit {comparison.limit_ps:.2f} ps")
            if not comparison.passed:
                status = 1
    return status


def check_loading(cell: str, build: Path, kit_name: str = "sky130hd") -> int:
    kit = view_kit(open_kit(kit_name), "plain", [cell], build, 1)
    status = 0
    for size in loops.STAGE5_SIZES:
        point = [(NOMINAL[0], NOMINAL[1], 1.0)]
        test = loops.ring_deck(kit, cell, "test", size, point)
        reference = loops.ring_deck(kit, cell, "reference", size, point)
        result = loops.matched_loading(kit, test, reference)
        if result.passed:
            print(f"pass matched loading {cell} stage 5 {size}: n5 and q carry the same pins in both loops")
        for net, pins in result.differences.items():
            print(f"FAIL matched loading {cell} stage 5 {size} net {net}: "
                  f"test {pins['test']}, reference {pins['reference']}")
            status = 1
    return status


def shown_path(path: Path, root: Path) -> Path:
    """A path as the reports show it, from the project root, so no folder of this machine is written."""
    try:
        return Path(path).resolve().relative_to(root.resolve())
    except ValueError:
        return Path(path.name)


def save_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, default=str))


# the main job


def clocked_comparisons(kit: Kit, thresholds, points: dict, nominal: CellModel | None, workers: int,
                        runs: Path) -> list:
    """Every clocked point against a straight ramp, and the nominal point against the nominal table too."""
    point = points.get(NOMINAL[1], {}).get(NOMINAL[0])
    if point is None or nominal is None:
        raise ValueError(f"no clocked bench point or {NOMINAL_USE_CASE} model of {clocked.CELL} to compare")
    arc = get_cell(clocked.CELL).arcs[0]
    comparisons = clocked.table_comparisons(point, next(item.tables for item in nominal.arcs
                                                         if identity(item) == arc.identity))
    for by_supply in points.values():
        references = clocked.straight_ramp(kit, thresholds, by_supply, runs, workers)
        comparisons += clocked.simulation_comparisons(by_supply, references)
    return comparisons


def sample_grids(config: Config, root: Path) -> tuple[dict, dict]:
    """Grids of the arcs that a sample does not refine, from the library its configuration names, and the
    step rules that its transitions give them.

    A sample runs the kit's breakpoints with the rule too, where a full build runs them at 1 ps to set it,
    because those 1 ps runs were about half of the sample's table time."""
    if config.grids is None:
        return {}, {}
    path = root / config.grids
    if not path.is_file():
        raise FileNotFoundError(f"{path}, which the configuration names for its grids, is missing")
    text = path.read_text()
    grids = table_grids(text, config.grids)
    wanted = [arc.key for name in config.tabled for arc in get_cell(name).arcs if arc.key not in config.refine]
    missing = [key for key in wanted if key not in grids]
    if missing:
        raise ValueError(f"{config.grids} has no grid for {', '.join(missing)}; refine them or rebuild the library")
    found = table_transitions(text, config.grids)
    rules = {key: StepRule(transitions(found[key]), STEP_FRACTION) for key in wanted}
    return {key: grids[key] for key in wanted}, rules


def constrained_left_out(left_out: dict) -> dict:
    """A cell whose setup, hold or pulse width misses goes whole, because a timer would time it unchecked."""
    out = dict(left_out)
    for key in left_out:
        parts = key.split("/")
        if len(parts) == 3 and any(check.key == key for check in get_cell(parts[0]).constraints):
            cell = get_cell(parts[0]).name
            missed = sorted(item for item in left_out if item.startswith(f"{cell}/") and item.count("/") == 2)
            out.setdefault(cell, f"its {', '.join(missed)} missed, and a cell is not written without its checks")
    return out


def run_main(config_path: Path, workers: int, root: Path) -> int:
    """The main job from the project root: every input is read and checked before the first run."""
    build, pending_path = root / "build", root / "signoff" / "pending"
    config = Config.load(config_path)
    open_rows = own_rows(read_pending(pending_path))
    flip_flops = [cell for cell in config.cells if get_cell(cell).kind == "flip_flop"]
    if flip_flops and not (NOMINAL[0] in config.loop_supplies and NOMINAL[1] in config.loop_temps
                           and NOMINAL_USE_CASE in config.use_cases):
        raise ValueError(f"{config_path}: the clocked bench of {', '.join(flip_flops)} is compared with the "
                         f"{NOMINAL_USE_CASE} tables, so [loops] must hold {NOMINAL[0]:.2f} V and {NOMINAL[1]:g} °C "
                         f"and use_cases {NOMINAL_USE_CASE}")
    grids, rules = sample_grids(config, root)
    seeds = committed_seeds(config.constraints, root) if config.constraints is not None else {}
    kit = view_kit(open_kit(config.kit), config.view, config.cells, build, workers)
    header = kit_header(kit)
    runs = build / "runs"
    timings = {}

    ringed = [cell for cell in config.cells if get_cell(cell).has_loop]
    start = time.monotonic()
    sizing = size_stage5(kit, ringed, workers, runs) if ringed else {}
    timings["stage 5 sizing"] = time.monotonic() - start

    start = time.monotonic()
    rows = loop_points(kit, {cell: sizing[cell]["stage5"] for cell in ringed},
                       config.loop_supplies, config.loop_temps, workers, runs) if ringed else []
    timings["benches and rings"] = time.monotonic() - start

    start = time.monotonic()
    clocked_points = {}
    if flip_flops:
        clocked_points = {temp: clocked.run_clocked(kit, header.thresholds, config.loop_supplies, temp, runs, workers)
                          for temp in config.loop_temps}
    timings["clocked benches"] = time.monotonic() - start

    # every cell at once, under one limit of ngspice processes
    models, table_misses = {}, {}
    table_points, table_seconds = 0, 0.0
    start = time.monotonic()
    lock = threading.Semaphore(workers)
    for name in [NOMINAL_USE_CASE]:
        use_case = UseCase.from_name(name)
        with ThreadPoolExecutor(max_workers=len(config.tabled)) as pool:
            futures = {cell: pool.submit(characterise_cell, kit, header.thresholds, cell, use_case.vdd,
                                         use_case.temp, name, config.view, workers, runs, lock=lock, grids=grids,
                                         rules=rules)
                       for cell in config.tabled}
        for cell, future in futures.items():
            model, table_report = future.result()
            model.save(build / "models" / config.folder / name / f"{cell}.json")
            models[name, cell] = model
            table_points += table_report.points
            table_seconds += table_report.seconds
            for miss in table_report.misses:
                table_misses[miss.key] = "; ".join(filter(None, [table_misses.get(miss.key), f"interpolation {miss}"]))
    timings["tables"] = time.monotonic() - start

    # clocked bench against the nominal table and a straight ramp at its own slew and load
    clocked_rows = []
    if flip_flops:
        nominal = models.get((NOMINAL_USE_CASE, clocked.CELL))
        clocked_rows = clocked_comparisons(kit, header.thresholds, clocked_points, nominal, workers, runs)
        for comparison in clocked_rows:
            if not comparison.passed:
                key = get_cell(clocked.CELL).arcs[0].key
                reason = (f"clocked bench {comparison.check.name} {comparison.error_pct:+.2f}% "
                          f"(limit {comparison.limit_ps:.2f} ps)")
                table_misses[key] = "; ".join(filter(None, [table_misses.get(key), reason]))

    # sweep and constraints side by side, under one limit of ngspice processes
    sweep_rows, corner_left_out, corner_cuts, slope_misses, constraint_runs = [], {}, {}, {}, None
    lock = threading.Semaphore(workers)

    def timed(step, work, *args, **named):
        begun = time.monotonic()
        try:
            return work(*args, **named)
        finally:
            timings[step] = time.monotonic() - begun

    with ThreadPoolExecutor(max_workers=2) as pool:
        constraints = None
        if config.constraints is not None:
            constraints = pool.submit(timed, "constraints", run_constraints, kit, header.thresholds,
                                      config.constraints, config.sweep, runs, lock, seeds)
        swept = None
        if config.sweep is not None:
            nominal_models = {cell: models[NOMINAL_USE_CASE, cell] for cell in config.tabled}
            clocked_nominal = clocked_points.get(NOMINAL[1], {}).get(NOMINAL[0])
            swept = pool.submit(timed, "sweep", run_sweep, config, kit, header.thresholds, nominal_models, sizing,
                                rows, clocked_nominal, workers, build, lock=lock)
    if constraints is not None:
        constraint_runs = constraints.result()
        constraint_runs.save(build / "constraints" / config.folder / "runs.json")
        for cell in config.tabled:
            checks, misses = nominal_constraints(constraint_runs, cell)
            models[NOMINAL_USE_CASE, cell].constraints = checks
            models[NOMINAL_USE_CASE, cell].save(build / "models" / config.folder / NOMINAL_USE_CASE / f"{cell}.json")
            for key, reason in misses.items():
                table_misses[key] = f"constraint at {NOMINAL_USE_CASE}: {reason}"
    if swept is not None:
        sweep_rows = swept.result()
    left_out = constrained_left_out(left_out_from(rows + sweep_rows, table_misses))

    # fit and the other use cases
    if config.sweep is not None:
        start = time.monotonic()
        corner_left_out, corner_cuts, slope_misses = finish(config, shown_path(config_path, root), kit, header, nominal_models,
                                               sweep_rows, left_out, workers, build, report_folder(config, root),
                                               constraint_runs)
        timings["fit, checks and use cases"] = time.monotonic() - start
        save_json(build / "loops" / config.folder / "sweep_loops.json", rows_to_json(sweep_rows))

    write_liberty(kit, header, [models[NOMINAL_USE_CASE, cell] for cell in config.tabled if cell not in left_out],
                  UseCase.from_name(NOMINAL_USE_CASE), build / "lib" / config.folder / f"{NOMINAL_USE_CASE}.lib",
                  left_out=left_out)

    save_json(build / "loops" / config.folder / "loops.json", rows_to_json(rows))
    save_json(build / "loops" / config.folder / "clocked.json",
              [asdict(point) for by_supply in clocked_points.values() for point in by_supply.values()])
    save_json(build / ("timings.json" if config.folder == "plain" else f"timings_{config.folder}.json"), timings)
    write_reports(report_folder(config, root), shown_path(config_path, root), sizing, rows, models, left_out,
                  {key: config.grids for key in grids}, clocked_points, clocked_rows)

    # every miss stands on the open list, and no own row outlives its miss; the rows of this run's misses are
    # written with their reasons in the open list's form (stage 5 rows keep theirs)
    tag = report_prefix(config.folder)
    found = {f"{tag}left_out:{key}": reason for key, reason in left_out.items()}
    found |= {f"{tag}corner_left_out:{name}:{key}": reason for name, keys in corner_left_out.items()
              for key, reason in keys.items() if key not in left_out and key.split("/")[0] not in left_out}
    found |= {f"{tag}range_cut:{name}:{key}": reason for name, keys in corner_cuts.items()
              for key, reason in keys.items()}
    found |= {f"{tag}study_slope:{name}": reason for name, reason in slope_misses.items()}
    rows_file = build / ("open_rows" if config.folder == "plain" else f"open_rows_{config.folder}")
    rows_file.write_text(rows_text(found, f"odring run, {shown_path(config_path, root)}"))
    expected = set(found) | {f"{tag}stage5:{cell}" for cell, choice in sizing.items() if not choice["within"]}
    # A sample sweeps a block of entries at fewer supplies, or nothing, so it cannot clear a row that the full
    # sweep wrote.
    swept_rows = tuple(f"{tag}{kind}:" for kind in ("corner_left_out", "range_cut", "study_slope"))
    judged = rows_of_cells(open_rows, tag, ringed, config.tabled)
    if not config.full_sweep:
        judged = {key: reason for key, reason in judged.items()
                  if not key.startswith(swept_rows) or key in expected}
    problems = open_list_problems(expected, judged, (f"{tag}left_out:", f"{tag}stage5:") + swept_rows)
    for problem in problems:
        print(f"FAIL {problem} ({pending_path})")
    status = 1 if problems else 0
    for step, seconds in timings.items():
        print(f"time {step}: {seconds:.0f} s")
    print(f"tables: {table_points} points, {table_seconds:.0f} core-seconds of ngspice runs, "
          f"{table_seconds / max(table_points, 1):.2f} a point")
    if constraint_runs is not None:
        counts = constraint_runs.seed_counts()
        print(f"constraints: {sum(counts.values())} values, {counts[SEED_HELD]} from a bracket round the committed "
              f"value, {counts[SEED_FELL_BACK]} that fell back from it to the full bracket")
    return status


# the range case

def range_case(case_path: Path, models_folder: Path, output: Path, root: Path) -> int:
    """The committed range case on the nominal models of the main job, written as one library."""
    case = read_case(case_path)
    models = {}
    for name in case["cells"]:
        path = models_folder / f"{get_cell(name).name}.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run the main job first")
        models[get_cell(name).name] = CellModel.load(path)
    kit = open_kit("sky130hd")
    boxes = write_case(case_path, models, kit, kit_header(kit), output)
    for cell, box in boxes.items():
        if box.out:
            print(f"left out {cell}: {box.out}")
        for cut in box.cuts:
            print(f"cut {cut.table}: {cut.axis} to {cut.kept:g} of {cut.full:g}")
        for axis, value in sorted(box.limits.items()):
            print(f"limit {cell} {axis}: {value:g}")
    print(f"wrote {output.relative_to(root) if output.is_relative_to(root) else output}")
    return 0


# time step rule

def check_steps(root: Path, fraction: float, workers: int, config_path: Path | None = None,
                arcs: list[str] | None = None) -> int:
    """The step rule on the arcs of the nominal models against 1 ps runs of the same entries.

    The arcs are those given, else the configuration's own step arcs, else every arc. The report goes where
    the configuration's other reports go, so only the whole build commits it, and a sample of arcs by key
    writes build/reports.
    """
    config_path = config_path or root / "configs" / "default.toml"
    config = Config.load(config_path)
    known = [arc.key for name in config.tabled for arc in get_cell(name).arcs]
    unknown = sorted(set(arcs or []) - set(known))
    if unknown:
        raise ValueError(f"no arc {', '.join(unknown)} with tables in {config_path}; arcs are {', '.join(known)}")
    chosen = arcs or config.step_arcs or known
    kit = view_kit(open_kit(config.kit), config.view, config.cells, root / "build", workers)
    header = kit_header(kit)
    lock = threading.Semaphore(workers)
    checks = []
    use_case = UseCase.from_name(NOMINAL_USE_CASE)
    with ThreadPoolExecutor(max_workers=2 * len(chosen)) as pool:
        for cell_name in config.tabled:
            cell = get_cell(cell_name)
            if not any(arc.key in chosen for arc in cell.arcs):
                continue
            path = root / "build" / "models" / config.folder / NOMINAL_USE_CASE / f"{cell_name}.json"
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing; run the main job first")
            model = CellModel.load(path)
            for arc in cell.arcs:
                if arc.key not in chosen:
                    continue
                tables = next(item.tables for item in model.arcs if identity(item) == arc.identity)
                index = kit_breakpoints(kit, cell.name, arc.pin, arc.related_pin, "cell_rise")
                checks.append(pool.submit(check_rule, kit, header.thresholds, cell, arc, tables, fraction,
                                          use_case.vdd, use_case.temp, root / "build" / "runs", lock, index))
    failed = {future: future.exception() for future in checks if future.exception() is not None}
    checks = [future.result() for future in checks if future not in failed]
    report = (report_folder(config, root) if not arcs else root / "build" / "reports") / "step_rule.md"
    source = f"odring step-check --config {shown_path(config_path, root)} --fraction {fraction:g}"
    write_step_report(report, checks, fraction, source,
                      [str(error).splitlines()[-1].replace(f"{root}/", "") for error in failed.values()])
    status = 1 if failed else 0
    for error in failed.values():
        print(f"FAIL step rule: {error}")
    for check in checks:
        table, error = check.largest
        verdict = "pass" if check.passed else "FAIL"
        print(f"{verdict} step rule {check.key}: {len(check.entries)} entries over 1 ps, worst {table} "
              f"{100 * error:+.3f}% against 1 ps (limit {100 * STEP_SHARE:.1f}%)")
        status |= 0 if check.passed else 1
    return status
