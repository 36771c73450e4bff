"""The fitted tables and the study's coefficients against the runs at the unseen points, which the fit never reads."""

from dataclasses import dataclass, field
from pathlib import Path

from .checks import Comparison, worst
from .config import Config
from .corners import DIRECTIONS, corner_tables, unseen_comparisons
from .decks import point_label
from .model import CellModel, UseCase
from .ranges import LOAD, TRANSITION, Axis, Box, RangeError, RangeTable, cell_box, within
from .refinement import rounded
from .sweep import TABLES, JudgeError, Plan, arc_by_key, arc_tables, judging_points
from .sweep_fit import FitResult
from .sweep_runs import folders, read_operating, read_tables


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
    _, unseen_folder = folders(build, config.folder)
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


@dataclass
class Judgement:
    """One use case's verdict on every swept arc and constraint, and the range that each cell is written over."""
    use_case: str
    # "unseen" outside the fit range, "residual" inside it
    kind: str
    # (vdd, temp) of the unseen runs, or (vdd, None) of the fit residual, that judge the use case
    points: list
    # arc: the comparison that uses the largest share of its limit over the judging points
    worst: dict = field(default_factory=dict)
    # arc: reason, for every arc with a judged point past its limit or whose runs or fit failed
    misses: dict = field(default_factory=dict)
    # arc: reason, for every arc whose runs or fit failed, which leaves its cell out whole
    failed: dict = field(default_factory=dict)
    # arc: every judged comparison, each with its point
    judged: dict = field(default_factory=dict)
    # arc: {table: (axes, index)} as the use case would write it
    grids: dict = field(default_factory=dict)
    # cell: reason, for a cell that the configuration leaves out here on a miss that our own checks do not find
    configured: dict = field(default_factory=dict)
    # the boxes of the arcs judged so far
    _boxes: tuple = field(default=(), repr=False, compare=False)

    @property
    def where(self) -> str:
        return ", ".join(f"{vdd:g} V" + ("" if temp is None else f" {temp:g} °C") for vdd, temp in self.points)

    def boxes(self) -> dict[str, Box]:
        """Each judged cell's box of ranges (fourth round, U1 to U5)."""
        judged = (tuple(self.judged), tuple(self.failed))
        if self._boxes and self._boxes[0] == judged:
            return self._boxes[1]
        by_cell: dict[str, list[RangeTable]] = {}
        for key, comparisons in self.judged.items():
            cell = key.split("/")[0]
            if cell in {item.split("/")[0] for item in self.failed}:
                continue
            for table, (axes, index) in self.grids[key].items():
                points = [item for item in comparisons if item.name.startswith(f"{key}/{table}/")]
                by_cell.setdefault(cell, []).append(
                    RangeTable(f"{key}/{table}", key, axes, index, points, by_value=len(axes) == 2
                               and all(axis.quantity == TRANSITION for axis in axes)))
        try:
            boxes = {cell: cell_box(tables) for cell, tables in by_cell.items()}
        except RangeError as error:
            raise JudgeError(f"{self.use_case}: {error}") from None
        self._boxes = (judged, boxes)
        return boxes

    def written_cells(self, swept: list[str], left_out: dict) -> list[str]:
        """The swept cells that this use case's library holds: neither left out of the nominal library nor
        left out here."""
        dropped = self.left_out()
        return [cell for cell in swept if cell not in left_out and cell not in dropped]

    def left_out(self) -> dict[str, str]:
        """Cells left out whole, with the arcs that missed in them: a cell whose runs or fit failed, or whose
        box keeps fewer than two breakpoints on an axis of a table (third round, T5)."""
        reasons = {}
        for cell in sorted({key.split("/")[0] for key in self.failed}):
            arcs = sorted(key for key in self.failed if key.split("/")[0] == cell)
            reasons[cell] = f"{', '.join(arcs)} {'has' if len(arcs) == 1 else 'have'} no fit or no run there"
        for cell, box in self.boxes().items():
            if box.out:
                reasons[cell] = box.out
        for cell, reason in self.configured.items():
            reasons.setdefault(cell, reason)
        out = {}
        for cell, reason in reasons.items():
            out.update({key: text for key, text in self.misses.items() if key.split("/")[0] == cell})
            out[cell] = f"left out of {self.use_case} whole, because {reason}"
        return out

    def inside(self) -> dict[str, Comparison]:
        """The worst judged point of each written arc or constraint inside the ranges that its tables are written
        over."""
        out, boxes, found = self.left_out(), self.boxes(), {}
        for key, comparisons in self.judged.items():
            cell = key.split("/")[0]
            if cell in out or cell not in boxes:
                continue
            points = [item for table in self.grids[key] for item in comparisons
                      if item.name.startswith(f"{key}/{table}/") and within(item, boxes[cell].ranges[f"{key}/{table}"])]
            if points:
                found[key] = worst(points)
        return found

    def cuts(self) -> dict[str, str]:
        """Every arc or constraint of a written cell that its box cuts, with its new range and the worst point
        cut."""
        out = self.left_out()
        found = {}
        for cell, box in self.boxes().items():
            if cell in out:
                continue
            for key, item in box.missed().items():
                ranges = sorted({f"{cut.table.removeprefix(key + '/')} {cut.axis} to {cut.kept:g} of {cut.full:g}"
                                 for cut in box.cuts if cut.key == key})
                found[key] = (f"written with {', '.join(ranges)}; worst point cut {item.name} "
                              f"{item.error_pct:+.2f}% ({item.error_ps:+.2f} ps, limit {item.limit_ps:.2f} ps)")
        return found


def delay_grids(key: str, grids: dict) -> dict:
    """The four tables of a delay arc with their axes and written breakpoints."""
    arc = arc_by_key(key)
    axes = (Axis(arc.related_pin, TRANSITION), Axis(arc.pin, LOAD))
    return {name: (axes, (list(grids[name][0]), list(grids[name][1]))) for name in TABLES}


def where_of(vdd: float, temp: float | None) -> str:
    return f"{vdd:g} V" + ("" if temp is None else f" and {temp:g} °C")


def check_covered(use_case: str, key: str, kind: str, where: str, grids: dict, comparisons: list) -> None:
    """Every written entry of every table must have a judged point of its own, so that a range always ends on a
    breakpoint that a run judged."""
    for table, (index_1, index_2) in grids.items():
        judged = {(rounded(item.point[0]), rounded(item.point[1])) for item in comparisons
                  if item.name.startswith(f"{key}/{table}/") and len(item.point) == 2}
        for x in index_1:
            for y in index_2:
                if (rounded(x), rounded(y)) not in judged:
                    raise JudgeError(f"{use_case}: {key}/{table} has no {kind} comparison at its written entry "
                                     f"({x:g}, {y:g}) at {where}, so its range cannot be decided there")


def judge_use_case(use_case: UseCase, plan: Plan, fits: FitResult, unseen: UnseenResult,
                   grids: dict | None = None) -> Judgement:
    """Every swept arc against the points that judge this use case; an arc whose runs failed misses.

    grids gives each arc's written breakpoints by table, (index_1, index_2), the nominal ones inside its swept
    range; where it is not given, the swept breakpoints are written."""
    kind, points = judging_points(use_case, plan)
    judgement = Judgement(use_case.name, kind, points)
    for key in plan.arcs:
        if key in fits.runs_failed:
            judgement.misses[key] = fits.runs_failed[key]
            judgement.failed[key] = fits.runs_failed[key]
            continue
        if key not in fits.arcs:
            raise JudgeError(f"{use_case.name}: {key} has neither a fit nor a failed run")
        comparisons = []
        swept = (fits.arcs[key].index_1, fits.arcs[key].index_2)
        written = (grids or {}).get(key) or {name: swept for name in TABLES}
        for vdd, temp in points:
            if kind == "residual":
                found = fits.arcs[key].supply_residuals.get(vdd)
            else:
                found = unseen.tables.get(key, {}).get((vdd, temp))
            if not found:
                raise JudgeError(f"{use_case.name}: {key} has no {kind} comparison at {where_of(vdd, temp)}")
            check_covered(use_case.name, key, kind, where_of(vdd, temp), written, found)
            comparisons += found
        judgement.judged[key] = comparisons
        judgement.grids[key] = delay_grids(key, written)
        item = worst(comparisons)
        judgement.worst[key] = item
        if not item.passed:
            what = "unseen run" if kind == "unseen" else "fit residual"
            judgement.misses[key] = (f"{what} {item.name} {item.error_pct:+.2f}% ({item.error_ps:+.2f} ps, "
                                     f"limit {item.limit_ps:.2f} ps)")
    return judgement
