"""Nominal NLDM tables of a cell: every delay arc refined on its own grid, and every input's capacitance."""

import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .capacitance import pin_capacitance
from .cells import Cell, DelayArc, get_cell
from .delay_bench import ArcRun
from .kit import Kit, kit_breakpoints
from .model import ArcModel, CellModel, Thresholds
from .refinement import MAX_ROUNDS, Miss, Refinement, on_grid, refine
from .step_rule import STEP_FRACTION, BaseFirst, StepRule

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TablesError(RuntimeError):
    pass


def characterise_arc(kit: Kit, thresholds: Thresholds, cell: Cell, arc: DelayArc, vdd: float, temp: float,
                     root: Path, lock: threading.Semaphore | None = None, rounds: int = MAX_ROUNDS,
                     step_fraction: float | None = STEP_FRACTION,
                     grid: tuple[list, list] | None = None,
                     rule: StepRule | None = None) -> tuple[ArcModel, Refinement, ArcRun]:
    """With no step_fraction every point runs at 1 ps. With a grid, the tables are made on it unprobed.

    A rule gives every point its step, the kit's breakpoints too, instead of their 1 ps runs."""
    index_1, index_2 = kit_breakpoints(kit, cell.name, arc.pin, arc.related_pin, "cell_rise")
    run = ArcRun(kit, thresholds, cell, arc, vdd, temp, root, lock, step=rule)
    simulate = run if rule else BaseFirst(run, index_1, index_2, step_fraction) if step_fraction else run
    if grid:
        refinement = on_grid(*grid, simulate, (index_1, index_2), arc.key)
    else:
        refinement = refine(index_1, index_2, simulate, rounds, arc.key)
    model = ArcModel(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense,
                     {name: refinement.tables[name] for name in TABLES}, refinement.inserted)
    return model, refinement, run


@dataclass
class Report:
    """What refinement left behind: misses over the limit, and how much was simulated."""
    misses: list[Miss] = field(default_factory=list)
    refinements: dict[str, Refinement] = field(default_factory=dict)
    processes: int = 0
    points: int = 0
    seconds: float = 0.0


def characterise_cell(kit: Kit, thresholds: Thresholds, cell_name: str, vdd: float, temp: float, use_case: str,
                      view: str = "plain", workers: int = 4, root: Path = Path("build/runs"),
                      rounds: int = MAX_ROUNDS, lock: threading.Semaphore | None = None,
                      grids: dict | None = None, rules: dict | None = None) -> tuple[CellModel, Report]:
    """Tables of every delay arc and the capacitance of every input of one cell.

    An arc whose key is in grids is made on that (index_1, index_2) grid without probes, and one whose key
    is in rules takes that step rule at every point.

    report.misses holds one Miss per table and probe point that is still further from bilinear
    interpolation than the limit after the last round. report.refinements has the Refinement of
    each arc by its key. At most workers ngspice processes run at once, shared between the arcs
    and the capacitance benches.
    """
    if view != kit.view:
        raise TablesError(f"tables of the {view} view need the kit in that view, not the {kit.view} one")
    cell = get_cell(cell_name)
    lock = lock or threading.Semaphore(workers)
    with ThreadPoolExecutor(max_workers=len(cell.arcs) + len(cell.inputs)) as pool:
        arcs = [pool.submit(characterise_arc, kit, thresholds, cell, arc, vdd, temp, root, lock, rounds,
                            grid=(grids or {}).get(arc.key), rule=(rules or {}).get(arc.key))
                for arc in cell.arcs]
        capacitance = {pin: pool.submit(pin_capacitance, kit, thresholds, cell, pin, vdd, temp, root, lock)
                       for pin in cell.inputs}
        failures = [str(future.exception()) for future in arcs + list(capacitance.values())
                    if future.exception() is not None]
    if failures:
        raise TablesError(f"{cell.name}: {len(failures)} runs failed:\n" + "\n".join(failures))

    results = [future.result() for future in arcs]
    model = CellModel(cell.name, use_case, view, [arc for arc, _, _ in results],
                      {pin: future.result() for pin, future in capacitance.items()})
    report = Report(processes=len(cell.inputs))
    for arc, (_, refinement, run) in zip(cell.arcs, results):
        report.misses += refinement.misses
        report.refinements[arc.key] = refinement
        report.processes += run.processes
        report.points += run.points
        report.seconds += run.seconds
    report.points += len(cell.inputs)
    return model, report
