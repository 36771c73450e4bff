"""A largest time step tied to each table entry's own transition, and its check against the 1 ps values."""

import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells import Cell, DelayArc
from .delay_bench import ArcRun
from .kit import Kit
from .model import Table, Thresholds
from .refinement import rounded

LARGEST_STEP_PS = 20.0
# adopted after the trial in doc/design_review.rst, where 0.02 failed one run and reached 0.155% of the 0.2% share
STEP_FRACTION = 0.01
# the time step's share of the error budget, against the 1 ps values
STEP_SHARE = 0.002


def step_for(transition_ns: float, fraction: float) -> float:
    """Largest step in ps for an output transition: a fraction of it, from 1 ps to 20 ps on a 0.1 ps grid."""
    if not (math.isfinite(transition_ns) and transition_ns > 0):
        raise ValueError(f"transition {transition_ns} ns is not a positive number")
    # rounded first, so that 1% of 0.7 ns gives 7 ps and not 6.9
    step = math.floor(round(fraction * transition_ns * 1e4, 6)) / 10
    return max(1.0, min(LARGEST_STEP_PS, step))


def transitions(tables: dict[str, Table]) -> Table:
    """The faster of the rise and fall transition at every entry."""
    rise, fall = tables["rise_transition"], tables["fall_transition"]
    if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
        raise ValueError("rise and fall transition tables have different breakpoints")
    return Table(rise.index_1, rise.index_2,
                 [[min(up, down) for up, down in zip(row_up, row_down)] for row_up, row_down in zip(rise.values, fall.values)])


@dataclass
class StepRule:
    """Steps from a table of 1 ps transitions; a point between breakpoints takes its grid cell's fastest corner."""
    fastest: Table
    fraction: float

    def __post_init__(self):
        self.fastest.check()

    def __call__(self, slew: float, load: float) -> float:
        table = self.fastest
        corners = []
        for index, value in ((table.index_1, slew), (table.index_2, load)):
            if not index[0] <= value <= index[-1]:
                raise ValueError(f"({slew:g}, {load:g}) lies outside the table that sets the step")
            high = next(number for number, breakpoint in enumerate(index) if breakpoint >= value)
            corners.append({max(high - 1, 0), high} if index[high] != value else {high})
        return step_for(min(table.values[i][j] for i in corners[0] for j in corners[1]), self.fraction)


@dataclass
class StepCheck:
    key: str
    fraction: float
    # entries whose step is over 1 ps, with (slew, load, step in ps)
    entries: list = field(default_factory=list)
    # table: (relative difference, slew, load)
    worst: dict = field(default_factory=dict)
    seconds_per_point: float = 0.0
    reference_seconds_per_point: float = 0.0

    @property
    def largest(self) -> tuple[str, float]:
        if not self.worst:
            return "", 0.0
        table = max(self.worst, key=lambda name: abs(self.worst[name][0]))
        return table, self.worst[table][0]

    @property
    def passed(self) -> bool:
        return abs(self.largest[1]) <= STEP_SHARE


def check_rule(kit: Kit, thresholds: Thresholds, cell: Cell, arc: DelayArc, tables: dict[str, Table],
               fraction: float, vdd: float, temp: float, root: Path, lock: threading.Semaphore | None = None,
               index: tuple[list, list] | None = None) -> StepCheck:
    """Run the entries of index (the kit's breakpoints) whose rule step is over 1 ps, with the rule and at 1 ps.

    tables give the transitions that set the rule. The rule's values are held against the check's own 1 ps
    runs, never against the tables, because a sample's tables may have taken the rule at the breakpoints too.
    """
    rule = StepRule(transitions(tables), fraction)
    index_1, index_2 = index or (tables["cell_rise"].index_1, tables["cell_rise"].index_2)
    check = StepCheck(arc.key, fraction)
    check.entries = [(slew, load, rule(slew, load)) for slew in index_1 for load in index_2 if rule(slew, load) > 1.0]
    if not check.entries:
        return check

    grid = [(slew, load) for slew, load, _ in check.entries]
    run = ArcRun(kit, thresholds, cell, arc, vdd, temp, root, lock, name=f"steps_{arc.key}_{fraction:g}", step=rule)
    fine = ArcRun(kit, thresholds, cell, arc, vdd, temp, root, lock, name=f"steps_{arc.key}_1ps")
    with ThreadPoolExecutor(max_workers=2) as pool:
        values, reference = pool.submit(run, grid), pool.submit(fine, grid)
    compare(check, values.result(), reference.result(), grid)
    check.seconds_per_point = run.seconds / len(grid)
    check.reference_seconds_per_point = fine.seconds / len(grid)
    return check


def compare(check: StepCheck, values: list[dict], reference: list[dict], grid: list[tuple[float, float]]) -> None:
    """The worst relative difference of every table between the rule's runs and the 1 ps runs."""
    if not (len(values) == len(reference) == len(grid)) or not grid:
        raise ValueError(f"{check.key}: {len(values)} rule values and {len(reference)} 1 ps values "
                         f"for {len(grid)} entries")
    for name in reference[0]:
        errors = []
        for value, fine, (slew, load) in zip(values, reference, grid):
            if name not in value or not math.isfinite(value[name]) or not math.isfinite(fine[name]) or fine[name] == 0:
                raise ValueError(f"{check.key}: no usable {name} at ({slew:g}, {load:g})")
            errors.append(((value[name] - fine[name]) / fine[name], slew, load))
        check.worst[name] = max(errors, key=lambda error: abs(error[0]))


class BaseFirst:
    """Simulate points for refinement: the kit's breakpoints at 1 ps first, every other point with the rule they give."""

    def __init__(self, run: ArcRun, index_1: list[float], index_2: list[float], fraction: float):
        self.run = run
        self.index_1 = sorted({rounded(value) for value in index_1})
        self.index_2 = sorted({rounded(value) for value in index_2})
        self.base = {(x, y) for x in self.index_1 for y in self.index_2}
        self.fraction = fraction
        self.known: dict[tuple[float, float], dict[str, float]] = {}
        self.rule: StepRule | None = None

    def __call__(self, points: list[tuple[float, float]]) -> list[dict[str, float]]:
        values = {}
        base = [point for point in points if point in self.base]
        if base:
            self.run.step = None
            values.update(zip(base, self.run(base)))
            self.known.update((point, values[point]) for point in base)
        rest = [point for point in points if point not in self.base]
        if rest:
            self.run.step = self.step_rule()
            values.update(zip(rest, self.run(rest)))
        return [values[point] for point in points]

    def step_rule(self) -> StepRule:
        if self.rule is None:
            missing = self.base - set(self.known)
            if missing:
                raise ValueError(f"{self.run.arc.key}: {len(missing)} breakpoints have no 1 ps values to set the step")
            tables = {name: Table(self.index_1, self.index_2, [[self.known[x, y][name] for y in self.index_2]
                                                               for x in self.index_1])
                      for name in ("rise_transition", "fall_transition")}
            self.rule = StepRule(transitions(tables), self.fraction)
        return self.rule
