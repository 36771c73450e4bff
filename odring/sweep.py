"""Runs over the fit grid and at the unseen points: table entries, rings and the clocked bench."""

import json
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from .cells import DelayArc, get_cell, identity
from .delay_bench import ArcRun
from .kit import Kit, kit_breakpoints
from .model import CellModel, Table, Thresholds, UseCase
from .refinement import rounded
from .step_rule import STEP_FRACTION, StepRule, transitions

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# The step of a sweep point comes from the entry's nominal transition like the nominal tables' own,
# scaled down because the fastest corner (1.95 V, -40 °C) shortens transitions to about 0.82 of nominal.
SWEEP_STEP_SCALE = 0.8


class SweepError(RuntimeError):
    pass


class JudgeError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    arcs: tuple
    # positions into the kit's breakpoints (index_1, index_2), or None for all of them
    positions: tuple | None
    supplies: tuple
    temps: tuple
    unseen_supplies: tuple
    unseen_temps: tuple
    # loop cells whose rings run over the sweep, or None for every one whose loop arc is swept
    rings: tuple | None = None
    # temperatures inside the fit range that the table entries run at too, so that each half of the range
    # holds enough points for the hold-out score (third round, T1); rings and benches do not run there
    added_temps: tuple = ()
    # arcs whose fit grid entries run again with the time step halved, to measure the score's own noise
    noise_arcs: tuple = ()

    @property
    def cells(self) -> list[str]:
        return sorted({key.split("/")[0] for key in self.arcs})

    @property
    def entry_temps(self) -> tuple:
        """The temperatures of the table entries' fit grid."""
        return tuple(sorted(set(self.temps) | set(self.added_temps)))


def arc_by_key(key: str) -> DelayArc:
    cell = get_cell(key.split("/")[0])
    for arc in cell.arcs:
        if arc.key == key:
            return arc
    raise SweepError(f"no arc {key}; the arcs of {cell.name} are {', '.join(arc.key for arc in cell.arcs)}")


def arc_tables(model: CellModel, arc: DelayArc) -> dict[str, Table]:
    for item in model.arcs:
        if identity(item) == arc.identity:
            return item.tables
    raise RuntimeError(f"{arc.key}: the nominal model of {model.cell} has no tables for it")


def sweep_grid(kit: Kit, arc: DelayArc, nominal: Table, positions: tuple | None) -> tuple[list, list]:
    """The swept breakpoints of one arc: the kit's, or some of them by position, as the nominal table holds them."""
    kit_index = kit_breakpoints(kit, arc.cell, arc.pin, arc.related_pin, "cell_rise")
    grid = []
    for axis, (breakpoints, held) in enumerate(zip(kit_index, (nominal.index_1, nominal.index_2))):
        chosen = breakpoints if positions is None else []
        if positions is not None:
            for position in positions[axis]:
                if not 0 <= position < len(breakpoints):
                    raise SweepError(f"{arc.key}: index_{axis + 1} position {position} is outside the kit's "
                                     f"{len(breakpoints)} breakpoints")
                chosen.append(breakpoints[position])
        values = []
        for breakpoint in chosen:
            match = [value for value in held if rounded(value) == rounded(breakpoint)]
            if not match:
                raise SweepError(f"{arc.key}: the nominal index_{axis + 1} lacks the kit breakpoint {breakpoint:g}")
            values.append(match[0])
        if len(values) < 2 or any(high <= low for low, high in zip(values, values[1:])):
            raise SweepError(f"{arc.key}: the swept index_{axis + 1} {values} needs two or more increasing breakpoints")
        grid.append(values)
    return grid[0], grid[1]


def written_index(grid: tuple[list, list], nominal: Table) -> tuple[list, list]:
    """The nominal table's breakpoints from the first to the last swept kit breakpoint on each axis, which a use
    case writes and the sweep runs."""
    index = []
    for axis, (swept, held) in enumerate(zip(grid, (nominal.index_1, nominal.index_2))):
        low, high = rounded(swept[0]), rounded(swept[-1])
        values = [value for value in held if low <= rounded(value) <= high]
        missing = [value for value in swept if not any(rounded(item) == rounded(value) for item in values)]
        if missing:
            raise SweepError(f"the nominal index_{axis + 1} lacks the swept breakpoints {missing}")
        index.append(values)
    return index[0], index[1]


def entries(index_1: list, index_2: list) -> list[tuple[float, float]]:
    return [(x, y) for x in index_1 for y in index_2]


def added_entries(grid: tuple[list, list], written: tuple[list, list]) -> list[tuple[float, float]]:
    """Written entries that are not kit entries: the nominal grid's own breakpoints between the kit's on either
    axis."""
    kit = {(rounded(x), rounded(y)) for x, y in entries(*grid)}
    return [(x, y) for x, y in entries(*written) if (rounded(x), rounded(y)) not in kit]


def centres(index_1: list, index_2: list) -> list[tuple[float, float]]:
    return [((x0 + x1) / 2, (y0 + y1) / 2) for x0, x1 in zip(index_1, index_1[1:]) for y0, y1 in zip(index_2, index_2[1:])]


def judging_points(use_case: UseCase, plan: Plan) -> tuple[str, list]:
    """The points that judge a use case: the unseen runs at the unseen temperature on its side of the fit range,
    or inside the range the fit residual, at its own supply or, between fit supplies, at both neighbours and
    the unseen supplies between them. A use case with no such point is refused."""
    supplies = sorted(plan.supplies)
    vdd, temp = use_case.vdd, use_case.temp
    if not supplies[0] - 1e-9 <= vdd <= supplies[-1] + 1e-9:
        raise JudgeError(f"{use_case.name}: {vdd:g} V lies outside the fit supplies {supplies}, so no point judges it")
    own = [supply for supply in supplies if abs(supply - vdd) < 1e-9]
    if not own:
        low = max(supply for supply in supplies if supply < vdd)
        high = min(supply for supply in supplies if supply > vdd)
        own = [low] + sorted(item for item in plan.unseen_supplies if low < item < high) + [high]
    if plan.temps[0] <= temp <= plan.temps[-1]:
        return "residual", [(supply, None) for supply in own if supply in supplies]
    side = [item for item in plan.unseen_temps if (item < plan.temps[0] if temp < plan.temps[0] else item > plan.temps[-1])]
    if not side:
        raise JudgeError(f"{use_case.name}: no unseen temperature lies on its side of the fit range, so no point "
                         "judges it")
    unrun = [supply for supply in own if not any(abs(supply - item) < 1e-9 for item in plan.unseen_supplies)]
    if unrun:
        raise JudgeError(f"{use_case.name}: no unseen runs at {', '.join(f'{item:g} V' for item in unrun)}, so no "
                         "point judges it")
    return "unseen", [(supply, item) for supply in own for item in side]


def judged_temps(plan: Plan, use_cases: list[str]) -> dict[float, tuple]:
    """The unseen points that judge the named use cases, as the temperatures of each supply."""
    found = {}
    for name in use_cases:
        kind, points = judging_points(UseCase.from_name(name), plan)
        if kind == "unseen":
            for vdd, temp in points:
                found.setdefault(vdd, set()).add(temp)
    return {vdd: tuple(sorted(temps)) for vdd, temps in sorted(found.items())}


def sweep_step(nominal_tables: dict[str, Table]) -> StepRule:
    return StepRule(transitions(nominal_tables), STEP_FRACTION * SWEEP_STEP_SCALE)


@dataclass(frozen=True)
class HalvedStep:
    """Half the step that a rule gives, below its 1 ps floor too, for the runs that measure the score's noise."""
    rule: StepRule

    def __call__(self, slew: float, load: float) -> float:
        return self.rule(slew, load) / 2


# table entries

def table_sweep(kit: Kit, thresholds: Thresholds, arc: DelayArc, points: list, supplies, temps, root: Path,
                lock: threading.Semaphore, step: "StepRule | HalvedStep", tag: str) -> list[dict]:
    """Every point at every (vdd, temp): one ngspice process per chunk and supply, stepping through the temperatures."""
    cell = get_cell(arc.cell)
    pins = "_".join(filter(None, (arc.related_pin, arc.pin, arc.variant)))

    def run(vdd: float) -> list[dict]:
        simulate = ArcRun(kit, thresholds, cell, arc, vdd, temps[0], root, lock, step=step,
                          name=f"{tag}_{cell.name}_{pins}_{vdd:.3f}V", temps=tuple(temps))
        records = []
        for (slew, load), by_temp in zip(points, simulate(points)):
            for temp, values in by_temp.items():
                records.append({"vdd": vdd, "temp": temp, "slew": slew, "load": load,
                                **{name: values[name] for name in TABLES}})
        return records

    with ThreadPoolExecutor(max_workers=len(supplies)) as pool:
        parts = list(pool.map(run, supplies))
    return [record for part in parts for record in part]


def records_by_point(records: list[dict]) -> dict[tuple, dict[str, float]]:
    """(vdd, temp, slew, load) to the four table values, with no point given twice."""
    out = {}
    for record in records:
        key = (record["vdd"], record["temp"], rounded(record["slew"]), rounded(record["load"]))
        if key in out:
            raise SweepError(f"the sweep holds {key} twice")
        out[key] = {name: record[name] for name in TABLES}
    return out


# operating points of the study's coefficients

def loop_operating(rows: list) -> dict[str, dict[tuple, float]]:
    """Ring d_rise and d_fall in ns by (vdd, temp), from loop rows that passed."""
    data = {"rise": {}, "fall": {}}
    for row in rows:
        if row.failed or "d_rise" not in row.ring:
            continue
        data["rise"][row.vdd, row.temp] = row.ring["d_rise"]
        data["fall"][row.vdd, row.temp] = row.ring["d_fall"]
    return data


def clocked_operating(points: dict) -> dict[str, dict[tuple, float]]:
    return {direction: {key: point.edge(direction).clock_to_q for key, point in points.items()}
            for direction in ("rise", "fall")}


# saved runs

def save(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=0, default=lambda item: asdict(item)))


def load(path: Path):
    if not path.is_file():
        raise SweepError(f"{path} is missing; run the main job with this configuration first")
    return json.loads(path.read_text())


def file_name(key: str) -> str:
    return key.replace("/", "_").replace("->", "-") + ".json"
