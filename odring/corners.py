"""Fitted tables of a use case, their checks, and the study's coefficients of each arc."""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

from .checks import Comparison
from .decks import point_label
from .fit import StudyFit, fit_study, measured_slope
from .forms import SUPPLY_HOLDOUT_SUPPLIES, Points, ScoreError, choose
from .model import Table
from .refinement import rounded
from .sweep import TABLES

DIRECTIONS = ("rise", "fall")
# The study slope check compares the change over 20 to 70 °C that the written coefficients give with
# a straight line through the measured points. Its limit lies between the fit's own worst misfit and
# the shift of a flipped TC (doc/design.rst gives both).
SLOPE_SPAN = (20.0, 70.0)
SLOPE_FLOOR_PS = 1.0
SLOPE_SHARE = 0.25


class CornerError(ValueError):
    pass


# table model

@dataclass
class ArcFit:
    key: str
    index_1: list
    index_2: list
    # table name: (slew, load): the entry's chosen form (odring.forms.Choice)
    entries: dict = field(default_factory=dict)
    residuals: list = field(default_factory=list)
    # the same residuals by fit supply, which judge a use case inside the fit range
    supply_residuals: dict = field(default_factory=dict)

    @property
    def supplies(self) -> list[float]:
        first = next(iter(self.entries.values()))
        return sorted(next(iter(first.values())).fitted.supplies)

    def forms(self) -> dict[str, int]:
        """How many entries took each form."""
        counts = {}
        for by_entry in self.entries.values():
            for choice in by_entry.values():
                counts[choice.form] = counts.get(choice.form, 0) + 1
        return counts


def nominal_value(table: Table, x: float, y: float) -> float:
    for axis, index, value in (("index_1", table.index_1, x), ("index_2", table.index_2, y)):
        if not any(rounded(item) == rounded(value) for item in index):
            raise CornerError(f"the nominal {axis} lacks the swept breakpoint {value:g}")
    i = next(number for number, item in enumerate(table.index_1) if rounded(item) == rounded(x))
    j = next(number for number, item in enumerate(table.index_2) if rounded(item) == rounded(y))
    return table.values[i][j]


def entry_points(key: str, name: str, x: float, y: float, records: dict, supplies, temps, d0: float) -> Points:
    """One entry's swept values at every fit supply and temperature; a missing run fails."""
    values = {}
    for vdd in supplies:
        for temp in temps:
            try:
                values[vdd, temp] = records[vdd, temp, rounded(x), rounded(y)][name]
            except KeyError:
                raise CornerError(f"{key}/{name}/({x:g}, {y:g})/{vdd:.2f}V: the sweep has no run at "
                                  f"{temp:g} °C") from None
    try:
        return Points(d0, values)
    except ScoreError as error:
        raise CornerError(f"{key}/{name}/({x:g}, {y:g}): {error}") from None


def fit_arc(key: str, nominal: dict[str, Table], index_1: list, index_2: list, records: dict,
            supplies, temps, noise: float) -> ArcFit:
    """Every swept entry of the four tables, each with the form that the hold-out score picks for it (R1, R2,
    third round T1).

    records maps (vdd, temp, slew, load) to the four table values in ns. noise is the score's own noise."""
    fit = ArcFit(key, list(index_1), list(index_2))
    joint = len(supplies) >= SUPPLY_HOLDOUT_SUPPLIES
    for name in TABLES:
        fit.entries[name] = {}
        for x in index_1:
            for y in index_2:
                points = entry_points(key, name, x, y, records, supplies, temps, nominal_value(nominal[name], x, y))
                where = f"{key}/{name}/({x:g}, {y:g})"
                try:
                    choice = choose(points, noise, where, joint)
                except ScoreError as error:
                    raise CornerError(str(error)) from None
                for vdd, found in choice.residuals.items():
                    for item in found:
                        item.point = (x, y)
                    fit.residuals += found
                    fit.supply_residuals.setdefault(vdd, []).extend(found)
                fit.entries[name][x, y] = choice
    return fit


def noise_pairs(key: str, nominal: dict[str, Table], index_1: list, index_2: list, records: dict, halved: dict,
                supplies, temps) -> list[tuple[Points, Points]]:
    """Every entry of a noise sample arc at the sweep's step and with the step halved."""
    pairs = []
    for name in TABLES:
        for x in index_1:
            for y in index_2:
                d0 = nominal_value(nominal[name], x, y)
                pairs.append((entry_points(key, name, x, y, records, supplies, temps, d0),
                              entry_points(key, name, x, y, halved, supplies, temps, d0)))
    return pairs


def swept_positions(fit: ArcFit, table: Table) -> tuple[list[int], list[int]]:
    """Rows and columns of a nominal table inside the fit's swept range."""
    rows = [i for i, x in enumerate(table.index_1) if fit.index_1[0] - 1e-12 <= x <= fit.index_1[-1] + 1e-12]
    columns = [j for j, y in enumerate(table.index_2) if fit.index_2[0] - 1e-12 <= y <= fit.index_2[-1] + 1e-12]
    return rows, columns


def written_grid(fit: ArcFit, table: Table) -> tuple[list[float], list[float]]:
    """The breakpoints that a use case writes: the nominal grid inside the swept range."""
    rows, columns = swept_positions(fit, table)
    return [table.index_1[i] for i in rows], [table.index_2[j] for j in columns]


def corner_tables(fit: ArcFit, nominal: dict[str, Table], temp: float, vdd: float) -> tuple[dict[str, Table], bool]:
    """The written tables of one use case on the nominal grid inside the swept range, each entry its own fitted
    value; True when vdd lies between grid supplies. Every written breakpoint must be swept, because a shift
    interpolated between the kit's breakpoints cuts across the bends that the refined breakpoints follow."""
    tables, between = {}, False
    for name in TABLES:
        table = nominal[name]
        rows, columns = swept_positions(fit, table)
        fitted = {(rounded(x), rounded(y)): choice for (x, y), choice in fit.entries[name].items()}
        values = []
        for i in rows:
            row = []
            for j in columns:
                x, y = table.index_1[i], table.index_2[j]
                choice = fitted.get((rounded(x), rounded(y)))
                if choice is None:
                    raise CornerError(f"{fit.key}/{name}: the written entry ({x:g}, {y:g}) has no fit of its own")
                delay, interpolated = choice.fitted.predict(temp, vdd)
                between |= interpolated
                row.append(delay)
            values.append(row)
        tables[name] = Table([table.index_1[i] for i in rows], [table.index_2[j] for j in columns], values)
        tables[name].check()
    return tables, between


def unseen_comparisons(key: str, written: dict[str, Table], records: dict, vdd: float, temp: float) -> list[Comparison]:
    """The written tables, read as a timer reads them, against every direct run at (vdd, temp)."""
    comparisons = []
    for (point_vdd, point_temp, slew, load), values in sorted(records.items()):
        if (point_vdd, point_temp) != (vdd, temp):
            continue
        for name in TABLES:
            try:
                predicted = written[name].interpolate(slew, load)
            except ValueError as problem:
                raise CornerError(f"{key}/{name}: {problem}") from None
            comparisons.append(Comparison(f"{key}/{name}/{point_label(vdd, temp)}/({slew:g}, {load:g})",
                                          1e3 * predicted, 1e3 * values[name], point=(slew, load)))
    if not comparisons:
        raise CornerError(f"{key}: no direct run at {vdd:g} V and {temp:g} °C to check")
    return comparisons


# the study's coefficients

@dataclass
class Operating:
    """One arc's operating point: where it is read in the nominal table, and its delays over the sweep."""
    key: str
    source: str
    # edge: (slew ns, load pF)
    point: dict
    # edge: nominal table there, ns
    d0: dict
    # edge: (vdd, temp): ns
    delays: dict


@dataclass(frozen=True)
class SlopeCheck:
    name: str
    model_ps: float
    measured_ps: float

    @property
    def limit_ps(self) -> float:
        return max(SLOPE_FLOOR_PS, SLOPE_SHARE * abs(self.measured_ps))

    @property
    def error_ps(self) -> float:
        return self.model_ps - self.measured_ps

    @property
    def passed(self) -> bool:
        return abs(self.error_ps) <= self.limit_ps


def fit_operating(operating: Operating, supplies, temps) -> dict[str, StudyFit]:
    fits = {}
    for edge in DIRECTIONS:
        points = []
        for vdd in supplies:
            for temp in temps:
                if (vdd, temp) not in operating.delays[edge]:
                    raise CornerError(f"{operating.key} {edge}: no {operating.source} value at {vdd:g} V, {temp:g} °C")
                points.append((temp, vdd, operating.delays[edge][vdd, temp]))
        fits[edge] = fit_study(points, operating.d0[edge], f"{operating.key} {edge}")
    return fits


def slope_checks(key: str, edge: str, fit: StudyFit, delays: dict, supplies, temps) -> list[SlopeCheck]:
    """For each supply, the change over 20 to 70 °C from the coefficients against the measured straight line."""
    span = SLOPE_SPAN[1] - SLOPE_SPAN[0]
    used = [temp for temp in temps if SLOPE_SPAN[0] <= temp <= SLOPE_SPAN[1]]
    checks = []
    for vdd in supplies:
        try:
            values = [delays[vdd, temp] for temp in used]
        except KeyError as missing:
            raise CornerError(f"{key} {edge}: no measured value at {missing}") from None
        measured = measured_slope(used, values)
        checks.append(SlopeCheck(f"{key}/{edge}/{vdd:.2f}V", 1e3 * fit.slope(vdd) * span, 1e3 * measured * span))
    return checks


COEFFICIENT_COLUMNS = ("arc", "edge", "source", "slew_ns", "load_pf", "d0_ps", "SC", "Vt", "alpha", "TC", "TCV")


def coefficient_row(operating: Operating, edge: str, fit: StudyFit) -> dict:
    slew, load = operating.point[edge]
    return {
        "arc": operating.key, "edge": edge, "source": operating.source,
        "slew_ns": f"{slew:.6g}", "load_pf": f"{load:.6g}", "d0_ps": f"{1e3 * fit.d0:.6f}",
        "SC": f"{fit.sc:.8f}", "Vt": f"{fit.threshold:.6f}", "alpha": f"{fit.alpha:.6f}",
        "TC": f"{fit.tc:.8e}", "TCV": f"{fit.tcv:.8e}",
    }


def write_coefficients(path: Path, rows: list[dict], source: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by odring.corners from our own ngspice runs ({source}); do not edit\n")
        writer = csv.DictWriter(handle, COEFFICIENT_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_coefficients(path: Path) -> dict[tuple[str, str], StudyFit]:
    """The written coefficients by (arc, edge); a missing file, column or number fails."""
    if not Path(path).is_file():
        raise CornerError(f"{path} is missing")
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = set(COEFFICIENT_COLUMNS) - set(reader.fieldnames or [])
    if missing:
        raise CornerError(f"{path}: no column {', '.join(sorted(missing))}")
    fits = {}
    for number, row in enumerate(reader, 2):
        try:
            values = [float(row[name]) for name in ("d0_ps", "SC", "Vt", "alpha", "TC", "TCV")]
        except (TypeError, ValueError):
            raise CornerError(f"{path}:{number}: a coefficient is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CornerError(f"{path}:{number}: a coefficient is not finite")
        d0, sc, threshold, alpha, tc, tcv = values
        fits[row["arc"], row["edge"]] = StudyFit(d0 / 1e3, sc, threshold, alpha, tc, tcv)
    if not fits:
        raise CornerError(f"{path} holds no coefficients")
    return fits
