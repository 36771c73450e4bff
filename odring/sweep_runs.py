"""The sweep's runs over the fit grid and at the unseen points, and the saved runs read back."""

import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import clocked
from .capacitance import pin_capacitance
from .cells import get_cell
from .config import Config
from .corners import DIRECTIONS, Operating
from .fit import FIT_SUPPLIES
from .kit import Kit
from .loop_rows import loop_points
from .model import NOMINAL, CellModel, Table
from .runner import JobError
from .refinement import rounded
from .sweep import (HalvedStep, Plan, added_entries, arc_by_key, arc_tables, centres, clocked_operating, entries,
                    file_name, judged_temps, load, loop_operating, records_by_point, save, sweep_grid, sweep_step,
                    table_sweep, written_index)

# position in the kit's breakpoints of the operating point of an arc with no ring or clocked bench
TYPICAL_POSITION = 2


def folders(build: Path, view: str) -> tuple[Path, Path]:
    """Saved sweep runs: the fit grid's, which the fit reads, and the unseen ones, which it never opens."""
    return build / "sweep" / view / "fit", build / "sweep" / view / "unseen"


def halved_folder(build: Path, view: str) -> Path:
    """Saved runs of the noise sample: fit grid entries again with the time step halved."""
    return build / "sweep" / view / "fit_halved"


def unseen_root(build: Path) -> Path:
    return build / "unseen" / "runs"


def grid_supplies(supplies) -> list[float]:
    return [vdd for vdd in supplies if vdd in FIT_SUPPLIES]


def kind_points(plan: Plan, kind: str, build: Path) -> tuple[list[float], list[float], Path]:
    """Supplies, temperatures and run folder of the fit grid or of the unseen points, where a ring or bench
    runs at the unseen temperatures only on fit supplies."""
    if kind == "fit":
        return list(plan.supplies), list(plan.temps), build / "runs"
    return grid_supplies(plan.unseen_supplies), list(plan.unseen_temps), unseen_root(build)


# operating points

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


# the sweep, one source at a time

def run_entries(plan: Plan, kit: Kit, thresholds, models: dict[str, CellModel], lock: threading.Semaphore,
                build: Path, view: str, use_cases: list[str]) -> None:
    """Every written entry over the fit grid, and at the unseen points the kit's entries and cell centres and
    the other written entries where they judge a use case, saved with the arcs whose runs failed."""
    fit_folder, unseen_folder = folders(build, view)
    judged = judged_temps(plan, use_cases)

    # The kit's entries and centres keep runs of their own, so that their decks and the noise sample stay as
    # they were; the written breakpoints between the kit's run beside them. Everything runs at once under one
    # limit of processes.
    grids, written, jobs = {}, {}, {}
    with ThreadPoolExecutor(max_workers=4 * len(plan.arcs) + len(judged) * len(plan.arcs)) as pool:
        for key in plan.arcs:
            arc = arc_by_key(key)
            nominal = arc_tables(models[arc.cell], arc)
            grids[key] = sweep_grid(kit, arc, nominal["cell_rise"], plan.positions)
            written[key] = written_index(grids[key], nominal["cell_rise"])
            step = sweep_step(nominal)
            swept, added = entries(*grids[key]), added_entries(grids[key], written[key])
            jobs[key, "fit", "kit"] = pool.submit(table_sweep, kit, thresholds, arc, swept, plan.supplies,
                                                  plan.entry_temps, build / "runs", lock, step, "sweep")
            if added:
                jobs[key, "fit", "written"] = pool.submit(table_sweep, kit, thresholds, arc, added, plan.supplies,
                                                          plan.entry_temps, build / "runs", lock, step, "written")
            if key in plan.noise_arcs:
                jobs[key, "halved", "kit"] = pool.submit(table_sweep, kit, thresholds, arc, swept, plan.supplies,
                                                         plan.entry_temps, build / "runs", lock, HalvedStep(step),
                                                         "halved")
            centred = centres(*grids[key])
            jobs[key, "unseen", "kit"] = pool.submit(table_sweep, kit, thresholds, arc, swept + centred,
                                                     plan.unseen_supplies, plan.unseen_temps, unseen_root(build),
                                                     lock, step, "unseen")
            # a refined breakpoint can sit on a kit cell's centre, which runs at every unseen point already
            centred = {(rounded(x), rounded(y)) for x, y in centred}
            judging = [point for point in added if (rounded(point[0]), rounded(point[1])) not in centred]
            if judging:
                for vdd, temps in judged.items():
                    jobs[key, "unseen", vdd] = pool.submit(table_sweep, kit, thresholds, arc, judging, [vdd], temps,
                                                           unseen_root(build), lock, step, "unseen_written")

    # An arc with a failed run gets no value there and no fit, and is left out of the fitted libraries.
    failed = {}
    for (key, kind, _), future in jobs.items():
        if future.exception() is not None:
            # the reason is written into Liberty headers, so it names no folder of this machine
            # and on one line, for the reports' tables and the open list
            error = future.exception()
            text = error.reason if isinstance(error, JobError) else str(error)
            reason = " ".join(text.replace(f"{build.resolve().parent}/", "").split())
            failed[key] = "; ".join(filter(None, [failed.get(key), f"{kind} run failed: {reason}"]))
    places = {"fit": fit_folder, "unseen": unseen_folder, "halved": halved_folder(build, view)}
    for kind, folder in places.items():
        for key in plan.arcs:
            parts = [future for (item, found, _), future in jobs.items() if (item, found) == (key, kind)]
            if key in failed or not parts:
                continue
            # the noise sample runs at the kit's entries only
            index = grids[key] if kind == "halved" else written[key]
            save(folder / "tables" / file_name(key), {"arc": key, "index_1": index[0], "index_2": index[1],
                                                       "records": [record for part in parts for record in part.result()]})
    save(build / "sweep" / view / "failed.json", failed)


def run_rings(plan: Plan, kit: Kit, ringed: dict[str, str], kind: str, workers: int, lock: threading.Semaphore,
              build: Path) -> tuple[list, dict]:
    """ringed: {cell: stage 5 size}. The loop rows over the fit grid or the unseen points, and each loop arc's
    delays there."""
    supplies, temps, root = kind_points(plan, kind, build)
    rows = loop_points(kit, ringed, supplies, temps, workers, root, lock=lock)
    return rows, {get_cell(cell).loop_arc.key: loop_operating([row for row in rows if row.cell == cell])
                  for cell in ringed}


def run_clocked_bench(plan: Plan, kit: Kit, thresholds, kind: str, workers: int, lock: threading.Semaphore,
                      build: Path) -> dict:
    """Clock to Q of the clocked bench over the fit grid or at the unseen points."""
    supplies, temps, root = kind_points(plan, kind, build)
    points = clocked.run_clocked_sweep(kit, thresholds, supplies, temps, root, workers, lock)
    return clocked_operating(points)


def run_typical(plan: Plan, kit: Kit, thresholds, models: dict[str, CellModel], sources: dict[str, str],
                lock: threading.Semaphore, build: Path) -> tuple[dict, dict]:
    """The typical entry of every arc whose source is its own table bench, and its delays there by fit or unseen.

    We run these at one typical entry of the kit's grid over the same points, because a sample's swept block
    can lie where the study's straight line in T cannot follow the delay (1.5 ns ramps)."""
    typical, operating = {}, {"fit": {}, "unseen": {}}
    with ThreadPoolExecutor(max_workers=max(1, 2 * len(sources))) as pool:
        jobs = {}
        for key, source in sources.items():
            if source != "table":
                continue
            arc = arc_by_key(key)
            nominal = arc_tables(models[arc.cell], arc)
            typical[key] = typical_entry(kit, arc, nominal["cell_rise"])
            for kind in ("fit", "unseen"):
                supplies, temps, root = kind_points(plan, kind, build)
                jobs[key, kind] = pool.submit(table_sweep, kit, thresholds, arc, [typical[key]], supplies, temps, root,
                                              lock, sweep_step(nominal), f"operating_{kind}")
    for (key, kind), future in jobs.items():
        records = future.result()
        operating[kind][key] = {edge: {(record["vdd"], record["temp"]): record[f"cell_{edge}"] for record in records}
                                for edge in DIRECTIONS}
    return typical, operating


def ring_load(kit: Kit, thresholds, models: dict[str, CellModel], lock: threading.Semaphore, build: Path) -> float:
    """The mean of the rise and fall input capacitance of inv_1 in pF, which q carries in both loops."""
    inverter = models.get("inv_1")
    if inverter is not None:
        return sum(inverter.capacitance["A"].values()) / 2
    values = pin_capacitance(kit, thresholds, get_cell("inv_1"), "A", *NOMINAL, build / "runs", lock)
    return sum(values.values()) / 2


def save_operating(sources: dict[str, str], models: dict[str, CellModel], nominal_rows: list, typical: dict,
                   q_load: float | None, clocked_nominal, operating: dict, build: Path, view: str) -> None:
    """The operating point of every swept arc in the nominal tables, with its delays, into the fit and unseen folders."""
    benches = {row.cell: row.bench for row in nominal_rows if (row.vdd, row.temp) == NOMINAL}
    points = {}
    for key, source in sources.items():
        arc = arc_by_key(key)
        if source == "ring" and arc.cell not in benches:
            raise RuntimeError(f"{key}: no direct bench at {NOMINAL[0]:.2f} V and {NOMINAL[1]:g} °C to set its operating point")
        point, d0 = operating_point(key, source, arc_tables(models[arc.cell], arc), typical.get(key),
                                    benches.get(arc.cell), q_load, clocked_nominal)
        points[key] = {"source": source, "point": point, "d0": d0}
    fit_folder, unseen_folder = folders(build, view)
    for kind, folder in (("fit", fit_folder), ("unseen", unseen_folder)):
        save(folder / "operating.json", {
            key: {**points[key], "delays": {edge: [[vdd, temp, value] for (vdd, temp), value in by_edge.items()]
                                            for edge, by_edge in operating[kind][key].items()}}
            for key in operating[kind]})


def run_sweep(config: Config, kit: Kit, thresholds, models: dict[str, CellModel], sizing: dict,
              nominal_rows: list, clocked_nominal, workers: int, build: Path,
              lock: threading.Semaphore | None = None) -> list:
    """Every swept run, saved under build/sweep; returns the loop rows of the rings over the sweep.

    The sources run side by side under one limit of ngspice processes, the long ring runs first, so that no
    stage waits on the last run of another."""
    plan = config.sweep
    lock = lock or threading.Semaphore(workers)
    sources = operating_keys(plan)
    ringed = {key.split("/")[0]: sizing[key.split("/")[0]]["stage5"] for key, source in sources.items()
              if source == "ring"}
    clocked_key = next((key for key, source in sources.items() if source == "clocked"), None)

    with ThreadPoolExecutor(max_workers=6) as pool:
        rings = {kind: pool.submit(run_rings, plan, kit, ringed, kind, workers, lock, build)
                 for kind in ("fit", "unseen") if ringed}
        benches = {kind: pool.submit(run_clocked_bench, plan, kit, thresholds, kind, workers, lock, build)
                   for kind in ("fit", "unseen") if clocked_key}
        typical = pool.submit(run_typical, plan, kit, thresholds, models, sources, lock, build)
        entries = pool.submit(run_entries, plan, kit, thresholds, models, lock, build, config.folder,
                              config.use_cases)
    entries.result()

    # the operating points in the order of the sources
    rows = []
    operating = {"fit": {}, "unseen": {}}
    for kind, future in rings.items():
        found_rows, delays = future.result()
        rows += found_rows
        operating[kind].update(delays)
    for kind, future in benches.items():
        operating[kind][clocked_key] = future.result()
    typical_entries, found = typical.result()
    for kind, delays in found.items():
        operating[kind].update(delays)

    q_load = ring_load(kit, thresholds, models, lock, build) if ringed else None
    save_operating(sources, models, nominal_rows, typical_entries, q_load, clocked_nominal, operating, build,
                   config.folder)
    return rows


# saved runs

def read_operating(folder: Path) -> dict[str, Operating]:
    data = load(folder / "operating.json")
    return {key: Operating(key, item["source"], {edge: tuple(value) for edge, value in item["point"].items()},
                           item["d0"], {edge: {(vdd, temp): value for vdd, temp, value in values}
                                        for edge, values in item["delays"].items()})
            for key, item in data.items()}


def read_tables(folder: Path, key: str) -> tuple[tuple[list, list], dict]:
    data = load(folder / "tables" / file_name(key))
    return (data["index_1"], data["index_2"]), records_by_point(data["records"])
