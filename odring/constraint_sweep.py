"""Constraint tables at the nominal point and over the fit grid, their fit, the unseen check, and each use
case's tables."""

import json
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cells import CELLS, Cell, ConstraintArc, get_cell
from .checks import Comparison, worst
from .constraints import (FOUND, OUTCOMES, RAMP_LIMITED, SEEDS, ConstraintError, Found, Search, constraint_bench,
                          constraint_deck, deck_job, pulse_states, read_found, settle_time, written)
from .decks import point_label
from .fit import REFERENCE_TEMP, FitError, between_supplies
from .forms import AdditiveFit
from .kit import Kit, kit_constraint_index
from .liberty_reader import LibertyError, constraint_values
from .model import NOMINAL, ConstraintModel, ConstraintTable, Thresholds, UseCase
from .ranges import TRANSITION, Axis
from .runner import JobError, run_one

# the fit residual of a constraint entry (R10), in ps
RESIDUAL_PS = 1.0
# the temperature each supply's searches start from with a full bracket
SEED_TEMP = NOMINAL[1]
# the quadratic's three terms and at least two points to judge its residual by
MIN_TEMPS = 5


# which tables

def table_name(check: ConstraintArc, table: str) -> str:
    """dlxtp_1/D/hold_falling/rise_constraint"""
    return f"{check.key}/{table}"


def every_table(cells) -> list[str]:
    return [table_name(check, table) for name in cells for check in get_cell(name).constraints
            for table in check.tables]


def constraint_by_name(name: str) -> tuple[Cell, ConstraintArc, str]:
    parts = name.split("/")
    if len(parts) != 4:
        raise ConstraintError(f"{name!r} is not CELL/PIN/TIMING_TYPE/TABLE")
    cell = get_cell(parts[0])
    for check in cell.constraints:
        if check.key == "/".join(parts[:3]) and parts[3] in check.tables:
            return cell, check, parts[3]
    known = every_table([cell.name])
    raise ConstraintError(f"no constraint table {name}; {cell.name} has {', '.join(known) or 'none'}")


@dataclass(frozen=True)
class ConstraintPlan:
    """The constraint tables a configuration makes at the nominal point, and the block of entries of each that
    runs over the fit grid and at the unseen points (every entry where no positions are given), at the sweep's
    supplies or at those given."""
    tables: tuple
    index_1: tuple | None = None
    index_2: tuple | None = None
    supplies: tuple | None = None
    unseen_supplies: tuple | None = None
    # committed libraries, each of whose values seeds the search of the same entry at its own supply and temperature
    seeds: tuple = ()

    def fit_supplies(self, sweep) -> tuple:
        return tuple(round(vdd, 6) for vdd in (self.supplies or sweep.supplies))

    def unseen_at(self, sweep) -> tuple:
        return tuple(round(vdd, 6) for vdd in (self.unseen_supplies or sweep.unseen_supplies))

    def swept(self, index: tuple[list[float], list[float]]) -> tuple[list[float], list[float]]:
        first, second = index
        if self.index_1 is not None:
            if max(self.index_1) >= len(first):
                raise ConstraintError(f"position {max(self.index_1)} lies past the {len(first)} related slews")
            first = [first[position] for position in self.index_1]
        if second and self.index_2 is not None:
            if max(self.index_2) >= len(second):
                raise ConstraintError(f"position {max(self.index_2)} lies past the {len(second)} constrained slews")
            second = [second[position] for position in self.index_2]
        return first, second


def entries(index: tuple[list[float], list[float]]) -> list[tuple]:
    first, second = index
    if not second:
        return [(related,) for related in first]
    return [(related, constrained) for related in first for constrained in second]


# runs

@dataclass
class ConstraintRuns:
    # (table name, entry, vdd, temp): Found
    found: dict = field(default_factory=dict)
    # table name: index_1 and index_2 of its nominal table
    index: dict = field(default_factory=dict)
    # table name: the block of entries swept
    swept: dict = field(default_factory=dict)
    # table name: why it has no value somewhere
    failed: dict = field(default_factory=dict)
    # (table name, entry, vdd, temp): {state: Found}, where an entry is searched from more than one state
    states: dict = field(default_factory=dict)

    def value(self, name: str, entry: tuple, vdd: float, temp: float) -> float | None:
        found = self.found.get((name, entry, round(vdd, 6), round(temp, 6)))
        return None if found is None else found.value

    def seed_counts(self) -> dict[int, int]:
        """How many written values came from a search with no committed value, from one whose narrow bracket
        held, and from one that fell back to the full bracket."""
        counts = dict.fromkeys(SEEDS, 0)
        for item in self.found.values():
            counts[item.seeded] += 1
        return counts

    def to_json(self) -> dict:
        def found_json(item: Found) -> dict:
            return {"label": item.label, "value": item.value, "outcome": item.outcome, "steps": item.steps,
                    "relaxed": item.relaxed, "width": item.width, "seeded": item.seeded}

        return {
            "found": [{"table": name, "entry": list(entry), "vdd": vdd, "temp": temp} | found_json(item)
                      for (name, entry, vdd, temp), item in sorted(self.found.items(), key=lambda pair: str(pair[0]))],
            "states": [{"table": name, "entry": list(entry), "vdd": vdd, "temp": temp,
                        "by_state": {state: found_json(item) for state, item in by_state.items()}}
                       for (name, entry, vdd, temp), by_state in sorted(self.states.items(),
                                                                        key=lambda pair: str(pair[0]))],
            "index": {name: [list(axis) for axis in index] for name, index in self.index.items()},
            "swept": {name: [list(axis) for axis in index] for name, index in self.swept.items()},
            "failed": self.failed,
        }

    @classmethod
    def from_json(cls, data: dict) -> "ConstraintRuns":
        def found(item: dict) -> Found:
            return Found(item["label"], item["value"], item["outcome"], item["steps"], item["relaxed"],
                         item["width"], item["seeded"])

        runs = cls()
        for item in data["found"]:
            runs.found[item["table"], tuple(item["entry"]), item["vdd"], item["temp"]] = found(item)
        for item in data["states"]:
            runs.states[item["table"], tuple(item["entry"]), item["vdd"], item["temp"]] = {
                state: found(value) for state, value in item["by_state"].items()}
        runs.index = {name: tuple(list(axis) for axis in index) for name, index in data["index"].items()}
        runs.swept = {name: tuple(list(axis) for axis in index) for name, index in data["swept"].items()}
        runs.failed = dict(data["failed"])
        return runs

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_json(), indent=1))

    @classmethod
    def load(cls, path: Path) -> "ConstraintRuns":
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run the main job first")
        return cls.from_json(json.loads(path.read_text()))


def sweep_points(sweep, plan: ConstraintPlan | None = None) -> dict[float, list[float]]:
    """The temperatures that each supply's searches run at: the fit grid at fit supplies, the unseen
    temperatures at unseen supplies, and 25 °C everywhere to start from."""
    points: dict[float, set] = {}
    if sweep is None:
        return {}
    plan = plan or ConstraintPlan(())
    for vdd in plan.fit_supplies(sweep):
        points.setdefault(vdd, set()).update(sweep.temps)
    for vdd in plan.unseen_at(sweep):
        points.setdefault(vdd, set()).update(sweep.unseen_temps)
    for temps in points.values():
        temps.add(SEED_TEMP)
    return {vdd: sorted(temps) for vdd, temps in points.items()}


def entry_searches(cell: Cell, check: ConstraintArc, table: str, entry: tuple, temp: float, span: float,
                   settle: float) -> list[Search]:
    """One entry's searches at one temperature, one from each state that it is searched from."""
    constrained = entry[1] if len(entry) > 1 else None
    return [Search(check.key, table, entry, temp,
                   constraint_bench(cell, check, table, entry[0], constrained, span, settle, state), state=state)
            for state in pulse_states(cell, check)]


def written_values(searches: list[Search], found: dict[int, Found], vdd: float) -> tuple[dict, dict]:
    """(table name, entry, vdd, temp): the written search, and the same key: {state: Found} where an entry was
    searched from more than one state."""
    grouped: dict[tuple, dict[str, Found]] = {}
    for number, search in enumerate(searches):
        key = (f"{search.key}/{search.table}", search.entry, round(vdd, 6), round(search.temp, 6))
        by_state = grouped.setdefault(key, {})
        if search.state in by_state:
            raise ConstraintError(f"{search.label}: searched twice")
        by_state[search.state] = found[number]
    chosen = {key: written(by_state) for key, by_state in grouped.items()}
    states = {key: by_state for key, by_state in grouped.items() if len(by_state) > 1}
    return chosen, states


def committed_seeds(plan: ConstraintPlan, root: Path) -> dict[tuple, float]:
    """(table name, entry, vdd, temp): the value in ns of every entry that the plan searches at the supply and
    temperature of a library it names as a seed. Each such entry must be in that library with a finite value."""
    seeds = {}
    for path in plan.seeds:
        source = root / path
        if not source.is_file():
            raise ConstraintError(f"{path}, which [constraints] seeds names, is missing")
        try:
            vdd, temp, tables = constraint_values(source.read_text(), path)
        except LibertyError as problem:
            raise ConstraintError(str(problem)) from None
        point = (round(vdd, 6), round(temp, 6))
        if any(key[2:] == point for key in seeds):
            raise ConstraintError(f"{path}: a second seed library at {vdd:g} V and {temp:g} °C")
        for name in plan.tables:
            values = tables.get(name)
            if values is None:
                raise ConstraintError(f"{path} has no table {name} to seed its searches from")
            for entry, value in values.items():
                if not math.isfinite(value):
                    raise ConstraintError(f"{path}: {name} at {entry} is {value!r}, not a value to seed from")
                seeds[name, tuple(round(item, 9) for item in entry), *point] = value
    return seeds


def seed_searches(searches: dict, seeds: dict[tuple, float]) -> int:
    """Gives each search its committed value where a seed library holds one at its point, and returns how many.
    A search whose entry lies off that library's index has no value there and fails. A clock gate's pulse width
    is not seeded, because a library holds only the larger of its two states."""
    points = {key[2:] for key in seeds}
    count = 0
    for (_, vdd), items in searches.items():
        for search in items:
            point = (round(vdd, 6), round(search.temp, 6))
            if point not in points or search.state:
                continue
            key = (f"{search.key}/{search.table}", tuple(round(item, 9) for item in search.entry), *point)
            if key not in seeds:
                raise ConstraintError(f"{search.label} at {vdd:.2f} V has no committed value in the seed library "
                                      f"at {vdd:g} V and {search.temp:g} °C")
            search.committed = seeds[key]
            count += 1
    return count


def plan_searches(kit: Kit, thresholds: Thresholds, plan: ConstraintPlan, sweep) -> tuple[dict, dict, dict]:
    """Searches by (cell, vdd): every entry at the nominal point, and the swept block at the sweep's points."""
    index, swept, wanted = {}, {}, {}
    for name in plan.tables:
        cell, check, table = constraint_by_name(name)
        index[name] = kit_constraint_index(kit, cell.name, check, table)
        swept[name] = plan.swept(index[name])
        wanted.setdefault((cell.name, round(NOMINAL[0], 6)), {}).setdefault(SEED_TEMP, set()).update(
            (name, entry) for entry in entries(index[name]))
        for vdd, temps in sweep_points(sweep, plan).items():
            for temp in temps:
                wanted.setdefault((cell.name, vdd), {}).setdefault(temp, set()).update(
                    (name, entry) for entry in entries(swept[name]))
    searches = {}
    for (cell_name, vdd), by_temp in wanted.items():
        cell = get_cell(cell_name)
        found = []
        for temp, items in sorted(by_temp.items()):
            settle = settle_time(vdd, [temp])
            for name, entry in sorted(items):
                _, check, table = constraint_by_name(name)
                found += entry_searches(cell, check, table, entry, temp, thresholds.ramp_span, settle)
        searches[cell_name, vdd] = found
    return searches, index, swept


def run_constraints(kit: Kit, thresholds: Thresholds, plan: ConstraintPlan, sweep, root: Path,
                    lock: threading.Semaphore, seeds: dict | None = None) -> ConstraintRuns:
    """One ngspice process per cell and supply; a process that fails takes its tables' values at that supply.
    seeds holds the committed values that start narrow brackets (committed_seeds)."""
    searches, index, swept = plan_searches(kit, thresholds, plan, sweep)
    seed_searches(searches, seeds or {})
    runs = ConstraintRuns(index=index, swept=swept)
    decks = {group: constraint_deck(kit, thresholds, get_cell(group[0]), group[1], items)
             for group, items in searches.items()}

    def run(deck):
        return run_one(deck_job(deck), root, lock)

    with ThreadPoolExecutor(max_workers=max(len(decks), 1)) as pool:
        futures = {group: pool.submit(run, deck) for group, deck in decks.items()}
    for (cell, vdd), future in futures.items():
        deck = decks[cell, vdd]
        try:
            found = read_found(deck, future.result().points)
        except (JobError, ConstraintError) as problem:
            reason = (problem.reason if isinstance(problem, JobError) else str(problem)).splitlines()[-1]
            for search in deck.searches:
                runs.failed.setdefault(f"{search.key}/{search.table}", f"the run at {vdd:.2f} V failed: {reason}")
            continue
        chosen, states = written_values(deck.searches, found, vdd)
        runs.states.update(states)
        for key, item in chosen.items():
            runs.found[key] = item
            if item.value is None:
                runs.failed.setdefault(key[0], f"{item.label} at {vdd:.2f} V: {OUTCOMES[item.outcome]}")
    return runs


# nominal tables

def nominal_constraints(runs: ConstraintRuns, cell: str) -> tuple[list[ConstraintModel], dict[str, str]]:
    """The cell's constraint groups at the nominal point, and the constraint keys that miss there."""
    models, misses = {}, {}
    for name, index in runs.index.items():
        owner, check, table = constraint_by_name(name)
        if owner.name != get_cell(cell).name:
            continue
        values = [runs.value(name, entry, NOMINAL[0], NOMINAL[1]) for entry in entries(index)]
        if any(value is None for value in values):
            misses[check.key] = runs.failed.get(name, f"{name}: no value at the nominal point")
            continue
        model = models.setdefault(check.key, ConstraintModel(check.pin, check.related_pin, check.timing_type, {}))
        model.tables[table] = ConstraintTable.from_values(index, values)
    return [model for key, model in models.items() if key not in misses], misses


# fit

def fit_constraint(temps, values, what: str = "entry") -> AdditiveFit:
    """The additive form on one entry's values in ns at one supply, with the same weight at every point, because
    the residual's limit is the same 1 ps everywhere."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if temps.shape != values.shape or temps.ndim != 1:
        raise FitError(f"{what}: {temps.size} temperatures for {values.size} values")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise FitError(f"{what}: a temperature or value is not a number")
    if len(set(temps.tolist())) != temps.size or temps.size < MIN_TEMPS:
        raise FitError(f"{what}: needs {MIN_TEMPS} or more distinct temperatures, has {temps.tolist()}")
    t = temps - REFERENCE_TEMP
    terms = np.linalg.lstsq(np.stack([np.ones_like(t), t, t * t], 1), values, rcond=None)[0]
    fit = AdditiveFit(*(float(value) for value in terms))
    if not all(math.isfinite(value) for value in (fit.c, fit.a, fit.b)):
        raise FitError(f"{what}: the fit did not converge")
    return fit


@dataclass
class ConstraintFits:
    # (table name, entry, vdd): the additive form
    entries: dict = field(default_factory=dict)
    # table name: {vdd: [residual comparisons]}
    residuals: dict = field(default_factory=dict)
    # table name: reason it was not fitted
    failed: dict = field(default_factory=dict)
    supplies: tuple = ()

    def predict(self, name: str, entry: tuple, temp: float, vdd: float) -> tuple[float, bool]:
        """ns at (temp, vdd), interpolated linearly in supply between fit supplies; True when interpolated."""
        low, high, share = between_supplies(vdd, self.supplies)
        values = [self.entries[name, entry, supply].predict(temp) for supply in (low, high)]
        return (1 - share) * values[0] + share * values[1], low != high


def fit_constraints(runs: ConstraintRuns, sweep, plan: ConstraintPlan) -> ConstraintFits:
    fits = ConstraintFits(supplies=plan.fit_supplies(sweep))
    for name, swept in runs.swept.items():
        if name in runs.failed:
            fits.failed[name] = runs.failed[name]
            continue
        fits.residuals[name] = {}
        for vdd in fits.supplies:
            residuals = []
            for entry in entries(swept):
                values = [runs.value(name, entry, vdd, temp) for temp in sweep.temps]
                what = f"{name}/({', '.join(f'{value:g}' for value in entry)})/{vdd:.2f}V"
                try:
                    fit = fit_constraint(list(sweep.temps), values, what)
                except FitError as problem:
                    fits.failed[name] = str(problem)
                    break
                fits.entries[name, entry, vdd] = fit
                shown = ", ".join(f"{item:g}" for item in entry)
                residuals += [Comparison(f"{name}/{point_label(vdd, temp)}/({shown})", 1e3 * fit.predict(temp),
                                         1e3 * value, 0.0, RESIDUAL_PS, entry)
                              for temp, value in zip(sweep.temps, values)]
            if name in fits.failed:
                break
            fits.residuals[name][vdd] = residuals
        if name in fits.failed:
            fits.residuals.pop(name, None)
    return fits


def unseen_constraints(runs: ConstraintRuns, fits: ConstraintFits, sweep, plan: ConstraintPlan) -> dict:
    """table name: {(vdd, temp): fitted entries against bisection there, 5% or 2 ps}"""
    checked = {}
    for name, swept in runs.swept.items():
        if name in fits.failed:
            continue
        checked[name] = {}
        for vdd in plan.unseen_at(sweep):
            for temp in sweep.unseen_temps:
                items = []
                for entry in entries(swept):
                    value = runs.value(name, entry, vdd, temp)
                    if value is None:
                        raise ConstraintError(f"{name}: no bisection at {vdd:g} V and {temp:g} °C")
                    predicted, _ = fits.predict(name, entry, temp, vdd)
                    items.append(Comparison(f"{name}/{point_label(vdd, temp)}/"
                                            f"({', '.join(f'{item:g}' for item in entry)})",
                                            1e3 * predicted, 1e3 * value, point=entry))
                checked[name][round(vdd, 6), temp] = items
    return checked


# use cases

def use_case_constraints(runs: ConstraintRuns, fits: ConstraintFits, cell: str,
                         use_case: UseCase) -> list[ConstraintModel]:
    """The cell's fitted constraint groups at a use case, on the swept block of each table."""
    models = {}
    for name, swept in runs.swept.items():
        owner, check, table = constraint_by_name(name)
        if owner.name != get_cell(cell).name or name in fits.failed:
            continue
        values = [fits.predict(name, entry, use_case.temp, use_case.vdd)[0] for entry in entries(swept)]
        model = models.setdefault(check.key, ConstraintModel(check.pin, check.related_pin, check.timing_type, {}))
        model.tables[table] = ConstraintTable.from_values(swept, values)
    return list(models.values())


def judge_constraints(judgement, runs: ConstraintRuns, fits: ConstraintFits, unseen: dict) -> None:
    """Adds each constraint's judged comparisons over the use case's judging points, its worst and its miss, to
    the judgement of its delay arcs."""
    by_key: dict[str, list] = {}
    for name in runs.swept:
        key = name.rsplit("/", 1)[0]
        if name in fits.failed:
            judgement.misses[key] = judgement.failed[key] = f"{name} has no fit: {fits.failed[name]}"
            continue
        _, check, table = constraint_by_name(name)
        first, second = runs.swept[name]
        axes = (Axis(check.related_pin, TRANSITION),) + ((Axis(check.pin, TRANSITION),) if second else ())
        judgement.grids.setdefault(key, {})[table] = (axes, (list(first), list(second)) if second else (list(first),))
        for vdd, temp in judgement.points:
            if judgement.kind == "residual":
                found = fits.residuals.get(name, {}).get(round(vdd, 6))
            else:
                found = unseen.get(name, {}).get((round(vdd, 6), temp))
            if not found:
                where = f"{vdd:g} V" + ("" if temp is None else f" and {temp:g} °C")
                raise ConstraintError(f"{judgement.use_case}: {name} has no {judgement.kind} comparison at {where}")
            by_key.setdefault(key, []).extend(found)
    for key, comparisons in by_key.items():
        if key in judgement.failed:
            continue
        judgement.judged[key] = comparisons
        item = worst(comparisons)
        judgement.worst[key] = item
        if not item.passed:
            what = "unseen bisection" if judgement.kind == "unseen" else "fit residual"
            judgement.misses[key] = (f"{what} {item.name} {item.error_pct:+.2f}% ({item.error_ps:+.2f} ps, "
                                     f"limit {item.limit_ps:.2f} ps)")


def constraint_cells() -> list[str]:
    return [name for name, cell in CELLS.items() if cell.constraints]
