"""The range of input transitions and output loads over which a use case writes each cell: one box a cell."""

import math
from dataclasses import dataclass, field

from .checks import Comparison, worst
from .cells import get_cell, identity
from .model import ArcModel, CellModel, ConstraintModel, ConstraintTable, Table
from .refinement import rounded

TRANSITION = "transition"
LOAD = "load"


class RangeError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Axis:
    """One variable of a cell's tables: a pin's input transition or the output's load."""
    pin: str
    quantity: str

    def __str__(self) -> str:
        return f"{self.pin} {self.quantity}"


@dataclass
class RangeTable:
    """One written table with its judged points, each a Comparison whose point holds its coordinates."""
    name: str
    # the delay arc or constraint that the table belongs to
    key: str
    axes: tuple
    index: tuple
    points: list
    # setup and hold: a miss is charged to the slower of the two transitions
    by_value: bool = False


@dataclass
class Cut:
    table: str
    key: str
    axis: Axis
    kept: float
    full: float
    # the failing points that this cut leaves outside the table
    points: list = field(default_factory=list)


@dataclass
class Box:
    # table name: its last written breakpoint on each axis
    ranges: dict = field(default_factory=dict)
    # axis: the smallest range over every table on that axis, which Liberty states as max_transition or
    # max_capacitance
    limits: dict = field(default_factory=dict)
    cuts: list = field(default_factory=list)
    # why the cell is left out whole, or None
    out: str | None = None

    def missed(self) -> dict[str, Comparison]:
        """The worst point cut of each arc or constraint."""
        by_key = {}
        for cut in self.cuts:
            by_key.setdefault(cut.key, []).extend(cut.points)
        return {key: worst(points) for key, points in by_key.items() if points}


def _same(first: float, second: float) -> bool:
    return rounded(first) == rounded(second)


def _at_or_below(value: float, limit: float) -> bool:
    return value < limit or _same(value, limit)


def within(point: Comparison, ranges) -> bool:
    """True when a judged point lies inside a table written up to these ranges."""
    return all(_at_or_below(value, limit) for value, limit in zip(point.point, ranges))


def _check_table(table: RangeTable) -> None:
    if not table.axes or len(table.axes) != len(table.index):
        raise RangeError(f"{table.name}: {len(table.axes)} axes for {len(table.index)} indices")
    for axis, index in zip(table.axes, table.index):
        if not index or any(not math.isfinite(value) for value in index):
            raise RangeError(f"{table.name}: the {axis} index is empty or not a list of numbers: {index}")
        if any(high <= low for low, high in zip(index, index[1:])):
            raise RangeError(f"{table.name}: the {axis} index is not increasing: {index}")
    if not table.points:
        raise RangeError(f"{table.name}: no judged point, so its range cannot be decided")
    for point in table.points:
        if not isinstance(point, Comparison) or len(point.point) != len(table.axes):
            raise RangeError(f"{table.name}: judged point {getattr(point, 'name', point)!r} does not give one "
                             f"coordinate on each of its {len(table.axes)} axes")
        for axis, index, value in zip(table.axes, table.index, point.point):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RangeError(f"{table.name}: judged point {point.name} has no {axis} coordinate")
            if not (_at_or_below(index[0], value) and _at_or_below(value, index[-1])):
                raise RangeError(f"{table.name}: judged point {point.name} lies off the table, {axis} {value:g} "
                                 f"outside {index[0]:g} to {index[-1]:g}")


def charged_axis(table: RangeTable, point: Comparison) -> int:
    """The axis whose cut removes a failing point: in a setup or hold table the slower transition, elsewhere
    the axis on which the point lies further along its index. Ties go to index_1."""
    if len(table.axes) == 1:
        return 0
    if table.by_value:
        return 1 if point.point[1] > point.point[0] and not _same(point.point[1], point.point[0]) else 0
    shares = []
    for index, value in zip(table.index, point.point):
        span = index[-1] - index[0]
        shares.append((value - index[0]) / span if span > 0 else 0.0)
    return 1 if shares[1] > shares[0] + 1e-9 else 0


def table_range(table: RangeTable) -> tuple[list, list[Cut], str | None]:
    """The table's last written breakpoint on each axis, its cuts, and why it keeps too little to be written.

    A failing point inside the written range is removed by cutting its charged axis to the largest breakpoint
    below it, and this repeats until every judged point inside passes. Transition cuts come first, so that a
    point already removed by one never cuts the load as well."""
    _check_table(table)
    ranges = [index[-1] for index in table.index]
    cuts: dict[int, Cut] = {}
    while True:
        inside = [point for point in table.points if not point.passed and within(point, ranges)]
        if not inside:
            break
        point = min(inside, key=lambda item: (charged_axis(table, item), -item.point[charged_axis(table, item)],
                                              -item.usage, item.name))
        axis = charged_axis(table, point)
        below = [value for value in table.index[axis] if value < point.point[axis] and not _same(value, point.point[axis])]
        cut = cuts.setdefault(axis, Cut(table.name, table.key, table.axes[axis], ranges[axis], table.index[axis][-1]))
        if len(below) < 2:
            kept = len(below)
            cut.kept = below[-1] if below else math.nan
            cut.points = [item for item in table.points if not item.passed]
            return ranges, list(cuts.values()), (
                f"{table.name} keeps {kept} breakpoint{'s' if kept != 1 else ''} of {table.axes[axis]} below "
                f"{point.name} ({point.error_pct:+.2f}%, {point.error_ps:+.2f} ps, limit {point.limit_ps:.2f} ps)")
        ranges[axis] = below[-1]
        cut.kept = below[-1]

    # every failing point now lies outside; each is charged to the first axis that it lies past
    for point in (item for item in table.points if not item.passed):
        for axis, (value, limit) in enumerate(zip(point.point, ranges)):
            if not _at_or_below(value, limit):
                cuts[axis].points.append(point)
                break
    return ranges, [cuts[axis] for axis in sorted(cuts)], None


def cell_box(tables: list[RangeTable]) -> Box:
    """Every table of one cell at one use case cut to where its judged points pass, and the cell's limit on
    each axis, the smallest range over the tables on it. A cell is left out whole when a table keeps fewer than
    two breakpoints on an axis that it was cut on."""
    if not tables:
        raise RangeError("no table to judge")
    names = [table.name for table in tables]
    if len(set(names)) != len(names):
        raise RangeError(f"a table is given twice: {sorted(name for name in names if names.count(name) > 1)}")
    box = Box()
    for table in tables:
        ranges, cuts, out = table_range(table)
        box.cuts += cuts
        if out and box.out is None:
            box.out = out
        box.ranges[table.name] = tuple(ranges)
        for axis, value in zip(table.axes, ranges):
            box.limits[axis] = min(box.limits.get(axis, math.inf), value)
    return box


def cut_index(index: list[float], limit: float) -> list[int]:
    """Positions of the breakpoints at or below a written range."""
    return [position for position, value in enumerate(index) if _at_or_below(value, limit)]


def cut_table(table: Table, ranges: tuple) -> Table:
    """A delay or transition table written up to its range on each axis."""
    rows, columns = cut_index(table.index_1, ranges[0]), cut_index(table.index_2, ranges[1])
    cut = Table([table.index_1[i] for i in rows], [table.index_2[j] for j in columns],
                [[table.values[i][j] for j in columns] for i in rows])
    cut.check()
    return cut


def cut_constraint(table: ConstraintTable, ranges: tuple) -> ConstraintTable:
    """A setup, hold or pulse width table written up to its range on each axis."""
    rows = cut_index(table.index_1, ranges[0])
    columns = cut_index(table.index_2, ranges[1]) if table.index_2 else [0]
    cut = ConstraintTable([table.index_1[i] for i in rows], [table.index_2[j] for j in columns] if table.index_2
                          else [], [[table.values[i][j] for j in columns] for i in rows])
    cut.check()
    return cut


def cut_cell(model: CellModel, box: Box) -> CellModel:
    """A cell's tables, each written up to its range in the cell's box."""
    cell = get_cell(model.cell)
    arcs = []
    for arc in model.arcs:
        key = next(item.key for item in cell.arcs if item.identity == identity(arc))
        arcs.append(ArcModel(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense,
                             {name: cut_table(table, box.ranges[f"{key}/{name}"]) for name, table in arc.tables.items()}))
    constraints = []
    for constraint in model.constraints:
        key = f"{cell.name}/{constraint.pin}/{constraint.timing_type}"
        constraints.append(ConstraintModel(constraint.pin, constraint.related_pin, constraint.timing_type,
                                           {name: cut_constraint(table, box.ranges[f"{key}/{name}"])
                                            for name, table in constraint.tables.items()}))
    return CellModel(model.cell, model.use_case, model.view, arcs, model.capacitance, constraints)
