"""Characterised data and the points it is made at, in Liberty units (ns, pF, V)."""

import bisect
import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    # values[i][j] at index_1[i] (input transition) and index_2[j] (load)
    values: list[list[float]]

    def check(self) -> None:
        """Raise ValueError unless the values form a grid over two increasing indices."""
        for axis, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if len(index) < 2:
                raise ValueError(f"{axis} needs at least two breakpoints, has {len(index)}")
            if any(not math.isfinite(value) for value in index):
                raise ValueError(f"{axis} has a value that is not a number: {index}")
            if any(high <= low for low, high in zip(index, index[1:])):
                raise ValueError(f"{axis} is not strictly increasing: {index}")
        if len(self.values) != len(self.index_1):
            raise ValueError(f"{len(self.values)} rows for {len(self.index_1)} index_1 breakpoints")
        for number, row in enumerate(self.values):
            if len(row) != len(self.index_2):
                raise ValueError(f"row {number} has {len(row)} values for {len(self.index_2)} index_2 breakpoints")
            if any(not math.isfinite(value) for value in row):
                raise ValueError(f"row {number} has a value that is not a number: {row}")

    def interpolate(self, x: float, y: float) -> float:
        """Bilinear value at index_1 = x, index_2 = y; points off the index range raise ValueError."""
        self.check()
        i = _interval(self.index_1, x, "index_1")
        j = _interval(self.index_2, y, "index_2")
        u = (x - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i])
        v = (y - self.index_2[j]) / (self.index_2[j + 1] - self.index_2[j])
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def _interval(index: list[float], value: float, axis: str) -> int:
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{axis} value {value} is outside {index[0]} to {index[-1]}")
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


@dataclass
class ArcModel:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    tables: dict[str, Table] = field(default_factory=dict)
    inserted: dict[str, list[float]] = field(default_factory=dict)


@dataclass
class ConstraintTable:
    """Rows by index_1 (related pin transition) and columns by index_2 (constrained pin transition), in ns;
    a pulse width table has no index_2 and one value a row."""
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    @classmethod
    def from_values(cls, index: tuple, values: list[float]) -> "ConstraintTable":
        first, second = (list(axis) for axis in index)
        columns = len(second) or 1
        if len(values) != len(first) * columns:
            raise ValueError(f"{len(values)} values for {len(first)} by {columns} entries")
        return cls(first, second, [list(values[row * columns:(row + 1) * columns]) for row in range(len(first))])

    def check(self) -> None:
        for axis, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if axis == "index_1" and len(index) < 2:
                raise ValueError(f"{axis} needs at least two breakpoints, has {len(index)}")
            if any(not math.isfinite(value) for value in index) or any(b <= a for a, b in zip(index, index[1:])):
                raise ValueError(f"{axis} is not a strictly increasing list of numbers: {index}")
        columns = len(self.index_2) or 1
        if len(self.values) != len(self.index_1) or any(len(row) != columns for row in self.values):
            raise ValueError(f"values are not {len(self.index_1)} rows of {columns}")
        if any(not math.isfinite(value) for row in self.values for value in row):
            raise ValueError("a value is not a number")

    def interpolate(self, x: float, y: float | None = None) -> float:
        """Linear in each index, as a timer reads the table; points off the index range raise ValueError."""
        self.check()
        i = _interval(self.index_1, x, "index_1")
        u = (x - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i])
        if not self.index_2:
            return (1 - u) * self.values[i][0] + u * self.values[i + 1][0]
        j = _interval(self.index_2, y, "index_2")
        v = (y - self.index_2[j]) / (self.index_2[j + 1] - self.index_2[j])
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


@dataclass
class ConstraintModel:
    pin: str
    related_pin: str
    timing_type: str
    # rise_constraint and fall_constraint
    tables: dict[str, ConstraintTable] = field(default_factory=dict)


@dataclass
class CellModel:
    cell: str
    use_case: str
    view: str
    arcs: list[ArcModel] = field(default_factory=list)
    # pin: {"rise": pF, "fall": pF}
    capacitance: dict[str, dict[str, float]] = field(default_factory=dict)
    constraints: list[ConstraintModel] = field(default_factory=list)

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path: Path) -> "CellModel":
        data = json.loads(Path(path).read_text())
        arcs = []
        for arc in data.pop("arcs"):
            tables = {name: Table(**table) for name, table in arc.pop("tables").items()}
            arcs.append(ArcModel(tables=tables, **arc))
        constraints = []
        for check in data.pop("constraints", []):
            tables = {name: ConstraintTable(**table) for name, table in check.pop("tables").items()}
            constraints.append(ConstraintModel(tables=tables, **check))
        return cls(arcs=arcs, constraints=constraints, **data)


# the first release's supply range, the kit models' temperature range, and the point they meet the kit at
SUPPLY_RANGE = (1.60, 1.95)
TEMP_RANGE = (-40.0, 125.0)
NOMINAL = (1.80, 25.0)


def check_point(vdd: float, temp: float, extrapolate: bool = False) -> str:
    """Raise ValueError for a point the models do not cover; return a note for an asked-for extrapolation."""
    if not math.isfinite(vdd):
        raise ValueError(f"supply {vdd:g} V is not a number")
    if not SUPPLY_RANGE[0] <= vdd <= SUPPLY_RANGE[1]:
        raise ValueError(f"supply {vdd:g} V is outside {SUPPLY_RANGE[0]:.2f} to {SUPPLY_RANGE[1]:.2f} V")
    if not math.isfinite(temp):
        raise ValueError(f"temperature {temp:g} °C is not a number")
    if TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        return ""
    if not extrapolate:
        raise ValueError(f"temperature {temp:g} °C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} °C; "
                         "ask for an extrapolation to run it")
    return f"{temp:g} °C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} °C, so this is an extrapolation of the models"


@dataclass(frozen=True)
class UseCase:
    name: str
    process: str
    vdd: float
    temp: float

    @classmethod
    def from_name(cls, name: str) -> "UseCase":
        match = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)", name)
        if not match:
            raise ValueError(f"use case {name!r} is not of the form tt_025C_1v80")
        process, minus, degrees, volts, fraction = match.groups()
        temp = -float(degrees) if minus else float(degrees)
        return cls(name, process, float(f"{volts}.{fraction}"), temp)


@dataclass(frozen=True)
class Thresholds:
    """Measurement levels of a library in percent of VDD, as its header gives them."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float

    def __post_init__(self):
        levels = [getattr(self, name) for name in self.__dataclass_fields__ if name != "slew_derate"]
        if not all(math.isfinite(level) and 0 < level < 100 for level in levels):
            raise ValueError(f"thresholds must lie between 0 and 100% of VDD: {self}")
        if not (self.slew_lower_rise < self.slew_upper_rise and self.slew_lower_fall < self.slew_upper_fall):
            raise ValueError(f"slew thresholds are not in order: {self}")
        if not (math.isfinite(self.slew_derate) and self.slew_derate > 0):
            raise ValueError(f"slew derate {self.slew_derate} is not positive")
        # one ramp expression serves both input edges
        if self.slew_upper_rise - self.slew_lower_rise != self.slew_upper_fall - self.slew_lower_fall:
            raise ValueError(f"rising and falling slews span different shares of the swing: {self}")

    @property
    def ramp_span(self) -> float:
        """Share of a full input ramp that one unit of table slew covers."""
        # A table slew times the derate is the time between the slew thresholds. From the
        # percentages, so that 80 - 20 gives exactly 0.6.
        return (self.slew_upper_rise - self.slew_lower_rise) / 100 / self.slew_derate

    def table_transition(self, seconds: float) -> float:
        """The table value in ns of an edge whose slew thresholds are seconds apart."""
        return seconds * 1e9 / self.slew_derate

    def slew_levels(self, direction: str) -> tuple[float, float]:
        """The first and the second level, as fractions of VDD, that an output edge crosses."""
        if direction == "rise":
            return self.slew_lower_rise / 100, self.slew_upper_rise / 100
        return self.slew_upper_fall / 100, self.slew_lower_fall / 100

    def delay_levels(self, input_direction: str, output_direction: str) -> tuple[float, float]:
        """Input and output levels of a delay, as fractions of VDD."""
        return ((self.input_rise if input_direction == "rise" else self.input_fall) / 100,
                (self.output_rise if output_direction == "rise" else self.output_fall) / 100)
