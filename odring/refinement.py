"""Breakpoint insertion: the grid grows until bilinear interpolation meets every probe."""

import math
from dataclasses import dataclass
from typing import Callable

from .model import Table

# limits as a fraction and in ns
RELATIVE_LIMIT = 0.015
ABSOLUTE_LIMIT = 0.0006
MAX_ROUNDS = 3


class RefinementError(RuntimeError):
    pass


@dataclass
class Miss:
    key: str
    table: str
    index_1: float
    index_2: float
    simulated: float
    interpolated: float
    limit: float

    @property
    def error(self) -> float:
        return abs(self.interpolated - self.simulated)

    def __str__(self) -> str:
        return (f"{self.key} {self.table} at ({self.index_1:g}, {self.index_2:g}): simulated {self.simulated:.6g}, "
                f"interpolated {self.interpolated:.6g}, error {self.error:.3g} over limit {self.limit:.3g}")


@dataclass
class Refinement:
    tables: dict[str, Table]
    inserted: dict[str, list[float]]
    misses: list[Miss]
    points: int
    runs: int
    # False for tables made on a given grid, whose interpolation was not probed in this run
    probed: bool = True


def limit_for(value: float) -> float:
    return max(RELATIVE_LIMIT * abs(value), ABSOLUTE_LIMIT)


def rounded(value: float) -> float:
    # decks carry parameters with six significant digits, so breakpoints are kept to the same
    return float(f"{value:.6g}")


def _probes(index_1: list[float], index_2: list[float]) -> list[tuple[tuple[float, float], tuple[str, ...]]]:
    """Centre of every grid cell and midpoint of every edge, with the axes to split if it fails."""
    probes = []
    for x0, x1 in zip(index_1, index_1[1:]):
        middle = rounded((x0 + x1) / 2)
        probes += [((middle, y), ("index_1",)) for y in index_2]
        probes += [((middle, rounded((y0 + y1) / 2)), ("index_1", "index_2")) for y0, y1 in zip(index_2, index_2[1:])]
    for x in index_1:
        probes += [((x, rounded((y0 + y1) / 2)), ("index_2",)) for y0, y1 in zip(index_2, index_2[1:])]
    return probes


def _record(known: dict, points: list, values: list, key: str) -> None:
    """Check one simulate call's results and add them to known."""
    if len(values) != len(points):
        raise RefinementError(f"{key}: simulate returned {len(values)} results for {len(points)} points")
    names = set(next(iter(known.values()), values[0] if values else {}))
    for point, result in zip(points, values):
        if set(result) != names or any(not math.isfinite(value) for value in result.values()):
            raise RefinementError(f"{key}: bad result at {point}: {result}")
        known[point] = dict(result)


def _tables(index_1: list[float], index_2: list[float], known: dict) -> dict[str, Table]:
    names = next(iter(known.values()), {})
    return {name: Table(list(index_1), list(index_2), [[known[(x, y)][name] for y in index_2] for x in index_1])
            for name in names}


def refine(index_1: list[float], index_2: list[float], simulate: Callable, rounds: int = MAX_ROUNDS,
           key: str = "") -> Refinement:
    """Grow the grid until bilinear interpolation matches every probe.

    simulate(points) takes a list of (index_1, index_2) pairs and returns one {table: value} dict
    per pair. It is called once per round with every grid point and probe not yet simulated.
    Probes still over the limit after the last round come back as misses, named by the arc key.
    """
    index_1 = sorted({rounded(value) for value in index_1})
    index_2 = sorted({rounded(value) for value in index_2})
    known: dict[tuple[float, float], dict[str, float]] = {}
    inserted: dict[str, list[float]] = {"index_1": [], "index_2": []}
    runs = 0
    done = 0
    while True:
        # simulate what is new
        probes = _probes(index_1, index_2)
        wanted = [(x, y) for x in index_1 for y in index_2] + [point for point, _ in probes]
        missing = [point for point in dict.fromkeys(wanted) if point not in known]
        if missing:
            _record(known, missing, simulate(missing), key)
            runs += 1

        # judge the probes
        tables = _tables(index_1, index_2, known)
        failures = []
        splits = {"index_1": set(), "index_2": set()}
        for point, axes in probes:
            failed = False
            for name in tables:
                simulated = known[point][name]
                interpolated = tables[name].interpolate(*point)
                limit = limit_for(simulated)
                if abs(interpolated - simulated) > limit:
                    failures.append(Miss(key, name, point[0], point[1], simulated, interpolated, limit))
                    failed = True
            if failed:
                if "index_1" in axes:
                    splits["index_1"].add(point[0])
                if "index_2" in axes:
                    splits["index_2"].add(point[1])

        # split the failing intervals
        if not failures or done == rounds:
            break
        new_1 = sorted(splits["index_1"] - set(index_1))
        new_2 = sorted(splits["index_2"] - set(index_2))
        if not new_1 and not new_2:
            # the intervals are too narrow to split at six digits
            break
        index_1 = sorted(set(index_1) | set(new_1))
        index_2 = sorted(set(index_2) | set(new_2))
        inserted["index_1"] += new_1
        inserted["index_2"] += new_2
        done += 1
    inserted = {axis: sorted(values) for axis, values in inserted.items()}
    return Refinement(tables, inserted, failures, len(known), runs)


def on_grid(index_1: list[float], index_2: list[float], simulate: Callable, base: tuple[list, list],
            key: str = "") -> Refinement:
    """Tables on a grid found by an earlier refinement, with no probes; inserted are its breakpoints beyond base."""
    index_1 = sorted({rounded(value) for value in index_1})
    index_2 = sorted({rounded(value) for value in index_2})
    inserted = {}
    for axis, index, kit in (("index_1", index_1, base[0]), ("index_2", index_2, base[1])):
        kit = {rounded(value) for value in kit}
        if not kit <= set(index):
            raise RefinementError(f"{key}: the given {axis} lacks the breakpoints {sorted(kit - set(index))}")
        inserted[axis] = sorted(set(index) - kit)
    grid = [(x, y) for x in index_1 for y in index_2]
    known = {}
    _record(known, grid, simulate(grid), key)
    return Refinement(_tables(index_1, index_2, known), inserted, [], len(grid), 1, probed=False)
