"""NLDM delay and transition tables, pin capacitance and breakpoint refinement."""

import bisect
import math
import threading
from contextlib import nullcontext
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .cells import Cell, DelayArc, get_cell
from .decks import Point, batch_deck, point_label
from .kit import Kit, kit_breakpoints, subckt_ports
from .model import ArcModel, CellModel, Table
from .runner import Job, run_jobs

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PROCESS = "tt"

# thresholds of the kit's tt Liberty header, as fractions of VDD
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP_SPAN = 0.6

# refinement limits, as a fraction and in ns
RELATIVE_LIMIT = 0.015
ABSOLUTE_LIMIT = 0.0006
MAX_ROUNDS = 3

# waveform timing (ns)
START = 0.2
AUX_SLEW = 0.1
AUX_RAMP = AUX_SLEW / RAMP_SPAN
AUX_SETTLE = 1.0
END_MARGIN = 0.05
# output within this fraction of VDD of its rail counts as settled
SETTLED = 0.01

# points of one ngspice process, so that a refinement round can spread over the cores
CHUNK_POINTS = 40

# pin capacitance bench (ns)
CAP_SLEW = 0.1
CAP_WINDOW = 2.0

POWER = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
HELD = {"vdd": "vpwr", "0": "0"}


class TablesError(RuntimeError):
    pass


# bilinear interpolation

def check_table(table: Table) -> None:
    """Raise ValueError unless the values form a grid over two increasing indices."""
    for axis, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        if len(index) < 2:
            raise ValueError(f"{axis} needs at least two breakpoints, has {len(index)}")
        if any(not math.isfinite(value) for value in index):
            raise ValueError(f"{axis} has a value that is not a number: {index}")
        if any(high <= low for low, high in zip(index, index[1:])):
            raise ValueError(f"{axis} is not strictly increasing: {index}")
    if len(table.values) != len(table.index_1):
        raise ValueError(f"{len(table.values)} rows for {len(table.index_1)} index_1 breakpoints")
    for number, row in enumerate(table.values):
        if len(row) != len(table.index_2):
            raise ValueError(f"row {number} has {len(row)} values for {len(table.index_2)} index_2 breakpoints")
        if any(not math.isfinite(value) for value in row):
            raise ValueError(f"row {number} has a value that is not a number: {row}")


def _interval(index: list[float], value: float, axis: str) -> int:
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{axis} value {value} is outside {index[0]} to {index[-1]}")
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


def interpolate(table: Table, x: float, y: float) -> float:
    """Bilinear value at index_1 = x, index_2 = y; points off the index range raise ValueError."""
    check_table(table)
    i = _interval(table.index_1, x, "index_1")
    j = _interval(table.index_2, y, "index_2")
    u = (x - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    v = (y - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    rows = table.values
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# breakpoint refinement

@dataclass
class Miss:
    arc: str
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
        return (f"{self.arc} {self.table} at ({self.index_1:g}, {self.index_2:g}): simulated {self.simulated:.6g}, "
                f"interpolated {self.interpolated:.6g}, error {self.error:.3g} over limit {self.limit:.3g}")


@dataclass
class Refinement:
    tables: dict[str, Table]
    inserted: dict[str, list[float]]
    misses: list[Miss]
    points: int
    runs: int


def limit_for(value: float) -> float:
    return max(RELATIVE_LIMIT * abs(value), ABSOLUTE_LIMIT)


def _round(value: float) -> float:
    # decks carry parameters with six significant digits, so breakpoints are kept to the same
    return float(f"{value:.6g}")


def _probes(index_1: list[float], index_2: list[float]) -> list[tuple[tuple[float, float], tuple[str, ...]]]:
    """Centre of every grid cell and midpoint of every edge, with the axes to split if it fails."""
    probes = []
    for x0, x1 in zip(index_1, index_1[1:]):
        middle = _round((x0 + x1) / 2)
        probes += [((middle, y), ("index_1",)) for y in index_2]
        probes += [((middle, _round((y0 + y1) / 2)), ("index_1", "index_2")) for y0, y1 in zip(index_2, index_2[1:])]
    for x in index_1:
        probes += [((x, _round((y0 + y1) / 2)), ("index_2",)) for y0, y1 in zip(index_2, index_2[1:])]
    return probes


def refine(index_1: list[float], index_2: list[float], simulate: Callable, rounds: int = MAX_ROUNDS,
           arc: str = "") -> Refinement:
    """Grow the grid until bilinear interpolation matches every probe.

    simulate(points) takes a list of (index_1, index_2) pairs and returns one {table: value} dict
    per pair. It is called once per round with every grid point and probe not yet simulated.
    Probes still over the limit after the last round come back as misses.
    """
    index_1 = sorted({_round(value) for value in index_1})
    index_2 = sorted({_round(value) for value in index_2})
    known: dict[tuple[float, float], dict[str, float]] = {}
    inserted: dict[str, list[float]] = {"index_1": [], "index_2": []}
    runs = 0
    names: tuple[str, ...] = ()
    done = 0
    while True:
        probes = _probes(index_1, index_2)
        wanted = [(x, y) for x in index_1 for y in index_2] + [point for point, _ in probes]
        missing = [point for point in dict.fromkeys(wanted) if point not in known]
        if missing:
            values = simulate(missing)
            runs += 1
            if len(values) != len(missing):
                raise TablesError(f"{arc}: simulate returned {len(values)} results for {len(missing)} points")
            for point, result in zip(missing, values):
                if not names:
                    names = tuple(result)
                if set(result) != set(names) or any(not math.isfinite(value) for value in result.values()):
                    raise TablesError(f"{arc}: bad result at {point}: {result}")
                known[point] = dict(result)

        tables = {name: Table(list(index_1), list(index_2), [[known[(x, y)][name] for y in index_2] for x in index_1])
                  for name in names}
        failures = []
        splits = {"index_1": set(), "index_2": set()}
        for point, axes in probes:
            failed = False
            for name in names:
                simulated = known[point][name]
                interpolated = interpolate(tables[name], *point)
                limit = limit_for(simulated)
                if abs(interpolated - simulated) > limit:
                    failures.append(Miss(arc, name, point[0], point[1], simulated, interpolated, limit))
                    failed = True
            if failed:
                if "index_1" in axes:
                    splits["index_1"].add(point[0])
                if "index_2" in axes:
                    splits["index_2"].add(point[1])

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


# waveforms

@dataclass(frozen=True)
class Moment:
    """A time in ns: constant + windows * window + ramps * (slew / 0.6)."""
    constant: float
    windows: int = 0
    ramps: int = 0

    def __add__(self, other: "Moment") -> "Moment":
        return Moment(self.constant + other.constant, self.windows + other.windows, self.ramps + other.ramps)

    def at(self, slew: float, window: float) -> float:
        return self.constant + self.windows * window + self.ramps * slew / RAMP_SPAN

    def expression(self) -> str:
        terms = [f"{self.constant:.12g}"] if self.constant or not (self.windows or self.ramps) else []
        if self.windows:
            terms.append(f"{self.windows}*window")
        if self.ramps:
            terms.append(f"{self.ramps}*slew/{RAMP_SPAN:g}")
        return "{(" + "+".join(terms) + ")*1e-9}"


@dataclass(frozen=True)
class Edge:
    output: str
    input_node: str
    input: str
    start: Moment


@dataclass
class Bench:
    # node: [(moment, level as a fraction of VDD)]
    sources: dict[str, list[tuple[Moment, int]]]
    held: dict[str, str]
    edges: list[Edge]
    end: Moment


RAMP = Moment(0, 0, 1)
WINDOW = Moment(0, 1, 0)
AUX = Moment(AUX_RAMP)


def flip(direction: str) -> str:
    return "fall" if direction == "rise" else "rise"


def arc_bench(cell: Cell, arc: DelayArc) -> Bench:
    related = arc.related_pin.lower()
    held = {pin: HELD[level] for pin, level in arc.side.items()}
    if arc.timing_type == "combinational":
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise TablesError(f"{cell.name} {arc.related_pin}: a {arc.timing_sense} combinational arc is not supported")
        first = Moment(START)
        second = first + WINDOW
        sources = {related: [(Moment(0), 0), (first, 0), (first + RAMP, 1), (second, 1), (second + RAMP, 0)]}
        output = "rise" if arc.timing_sense == "positive_unate" else "fall"
        edges = [Edge(output, related, "rise", first), Edge(flip(output), related, "fall", second)]
        end = second + WINDOW
    elif arc.timing_type in ("rising_edge", "falling_edge"):
        if arc.data_pin is None:
            raise TablesError(f"{cell.name} {arc.related_pin}: an edge arc needs a data pin")
        data = arc.data_pin.lower()
        # The latch opens with the data at its old value, closes, then sees the new value
        # AUX_SETTLE before the measured edge, so the output starts from the other rail.
        active = 1 if arc.timing_type == "rising_edge" else 0
        idle = 1 - active
        settle = Moment(AUX_SETTLE)
        close_1 = Moment(START)
        data_1 = close_1 + AUX + settle
        measure_1 = data_1 + AUX + settle
        close_2 = measure_1 + WINDOW
        data_2 = close_2 + AUX + settle
        measure_2 = data_2 + AUX + settle
        sources = {
            related: [(Moment(0), active), (close_1, active), (close_1 + AUX, idle), (measure_1, idle),
                      (measure_1 + RAMP, active), (close_2, active), (close_2 + AUX, idle), (measure_2, idle),
                      (measure_2 + RAMP, active)],
            data: [(Moment(0), 0), (data_1, 0), (data_1 + AUX, 1), (data_2, 1), (data_2 + AUX, 0)],
        }
        clock = "rise" if active else "fall"
        edges = [Edge("rise", related, clock, measure_1), Edge("fall", related, clock, measure_2)]
        end = measure_2 + WINDOW
    else:
        raise TablesError(f"{cell.name} {arc.related_pin}: timing type {arc.timing_type} is not supported")
    for pin in cell.inputs:
        if pin.lower() not in sources and pin not in held:
            raise TablesError(f"{cell.name} {arc.related_pin} to {arc.pin}: input {pin} is neither driven nor held")
    return Bench(sources, held, edges, end)


def window_for(slew: float, load: float) -> float:
    """Time from the start of an input ramp to the next event, in ns, on a 0.1 ns grid."""
    # The output stage of the _1 cells gives about 11 ns/pF of 20-80% transition, and the
    # output needs about four transitions past its own delay to get within 1% of the rail.
    estimate = slew / RAMP_SPAN + 1.0 + 4 * (0.1 + 11 * load)
    return math.ceil(estimate * 10) / 10


def stop_for(bench: Bench, slew: float, window: float) -> float:
    return math.ceil((bench.end.at(slew, window) + END_MARGIN) * 10) / 10


# decks

def _pwl(points: list[tuple[Moment, int]], values: dict | None, vdd: float) -> str:
    pairs = []
    for moment, level in points:
        if values is None:
            pairs.append(f"{moment.expression()} {'{vdd}' if level else '0'}")
        else:
            pairs.append(f"{moment.at(values['slew'], values['window']) * 1e-9:.9g} {vdd * level:g}")
    return "pwl(" + " ".join(pairs) + ")"


def _instance(kit: Kit, cell: Cell, nodes: dict[str, str]) -> str:
    connections = []
    for port in subckt_ports(kit, cell.name):
        if port in POWER:
            connections.append(POWER[port])
        elif port in nodes:
            connections.append(nodes[port])
        else:
            raise TablesError(f"{cell.name}: port {port} has no connection")
    return f"xcell {' '.join(connections)} {kit.full_name(cell.name)}"


def arc_body(kit: Kit, cell: Cell, arc: DelayArc, vdd: float, values: dict | None = None) -> str:
    """Sources, cell and load; values written in when given, else the slew, load and window params."""
    bench = arc_bench(cell, arc)
    lines = [f"vin_{node} {node} 0 {_pwl(points, values, vdd)}" for node, points in bench.sources.items()]
    nodes = {pin: pin.lower() for pin in cell.inputs}
    nodes.update(bench.held)
    nodes[cell.output] = cell.output.lower()
    lines.append(_instance(kit, cell, nodes))
    load = "{load*1e-12}" if values is None else f"{values['load'] * 1e-12:.9g}"
    lines.append(f"cload {cell.output.lower()} 0 {load}")
    return "\n".join(lines)


def arc_measures(cell: Cell, arc: DelayArc, vdd: float, slew: float, window: float) -> list[str]:
    bench = arc_bench(cell, arc)
    output = cell.output.lower()
    lines = []
    for edge in bench.edges:
        start = edge.start.at(slew, window)
        tag = edge.output
        low, high = (SLEW_LOW, SLEW_HIGH) if edge.output == "rise" else (SLEW_HIGH, SLEW_LOW)
        lines += [
            f"meas tran {tag}_input when v({edge.input_node})={DELAY_LEVEL * vdd:.6g} {edge.input}=1 td={start:.9g}n",
            f"meas tran {tag}_output when v({output})={DELAY_LEVEL * vdd:.6g} {edge.output}=1 td={start:.9g}n",
            f"meas tran {tag}_first when v({output})={low * vdd:.6g} {edge.output}=1 td={start:.9g}n",
            f"meas tran {tag}_second when v({output})={high * vdd:.6g} {edge.output}=1 td={start:.9g}n",
            f"meas tran {tag}_before find v({output}) at={start:.9g}n",
            f"meas tran {tag}_after find v({output}) at={start + window - 0.01:.9g}n",
        ]
    return lines


@dataclass
class ArcRun:
    """One arc of one cell at one (vdd, temp) point, simulated one ngspice process per call."""
    kit: Kit
    cell: Cell
    arc: DelayArc
    vdd: float
    temp: float
    root: Path
    lock: threading.Semaphore | None = None
    name: str = ""
    calls: int = 0
    points: int = 0
    processes: int = 0

    def __post_init__(self):
        if not self.name:
            self.name = (f"tables_{self.cell.name}_{self.arc.related_pin}_{self.arc.pin}_"
                         f"{point_label(self.vdd, self.temp)}")

    def deck(self, grid: list[tuple[float, float]], literal: bool = False) -> tuple[str, list[str]]:
        bench = arc_bench(self.cell, self.arc)
        labels = [f"p{number}" for number in range(len(grid))]
        points = []
        for label, (slew, load) in zip(labels, grid):
            window = window_for(slew, load)
            params = {} if literal else {"slew": slew, "load": load, "window": window}
            points.append(Point(label, self.vdd, self.temp, stop_for(bench, slew, window),
                                arc_measures(self.cell, self.arc, self.vdd, slew, window), params))
        if literal:
            if len(grid) != 1:
                raise TablesError("a deck with the values written in holds exactly one point")
            slew, load = grid[0]
            body = arc_body(self.kit, self.cell, self.arc, self.vdd,
                            {"slew": slew, "load": load, "window": window_for(slew, load)})
            declared = None
        else:
            body = arc_body(self.kit, self.cell, self.arc, self.vdd)
            declared = dict(points[0].params)
        title = f"{self.cell.name} {self.arc.related_pin} to {self.arc.pin} tables"
        deck = batch_deck(self.kit, title, "", body, points, process=PROCESS, params=declared)
        return deck, labels

    def __call__(self, grid: list[tuple[float, float]], literal: bool = False) -> list[dict[str, float]]:
        name = f"{self.name}_{'literal' if literal else self.calls}"
        self.calls += 1
        self.points += len(grid)
        chunks = [grid[start:start + CHUNK_POINTS] for start in range(0, len(grid), CHUNK_POINTS)]
        self.processes += len(chunks)

        def run(number: int) -> list[dict[str, float]]:
            deck, labels = self.deck(chunks[number], literal)
            job = Job(f"{name}_{number}", deck)
            with self.lock or nullcontext():
                result = run_jobs([job], workers=1, root=self.root, progress=False)[job.name]
            return [self.values(result, label, point) for label, point in zip(labels, chunks[number])]

        with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
            parts = list(pool.map(run, range(len(chunks))))
        return [values for part in parts for values in part]

    def values(self, result, label: str, point: tuple[float, float]) -> dict[str, float]:
        tolerance = SETTLED * self.vdd
        rail = {"rise": (0.0, self.vdd), "fall": (self.vdd, 0.0)}
        where = f"{self.name} point {label} (slew {point[0]:g} ns, load {point[1]:g} pF); see {result.log}"
        values = {}
        for direction in ("rise", "fall"):
            measured = {key: result.value(label, f"{direction}_{key}")
                        for key in ("input", "output", "first", "second", "before", "after")}
            start, finish = rail[direction]
            if abs(measured["before"] - start) > tolerance:
                raise TablesError(f"{where}: output at {measured['before']:.4g} V, not {start:g} V, "
                                  f"before the {direction} edge")
            if abs(measured["after"] - finish) > tolerance:
                raise TablesError(f"{where}: output at {measured['after']:.4g} V, not {finish:g} V, "
                                  f"at the end of the {direction} window")
            transition = (measured["second"] - measured["first"]) * 1e9
            if transition <= 0:
                raise TablesError(f"{where}: {direction} transition {transition:g} ns is not positive")
            values[f"cell_{direction}"] = (measured["output"] - measured["input"]) * 1e9
            values[f"{direction}_transition"] = transition
        return values


# pin capacitance

def capacitance_state(cell: Cell, pin: str) -> dict[str, str]:
    """Levels of the other inputs while pin is driven.

    A pin that is the related pin of an arc is measured with that arc's side pins held
    (GATE at VDD for D of dlxtp_1 and CLK of dlclkp_1). Every input not set that way is held
    at 0, so GATE of dlxtp_1 sees D at 0 and GATE of dlclkp_1 sees CLK low with the latch open.
    """
    state = {}
    for arc in cell.arcs:
        if arc.related_pin == pin:
            state.update(arc.side)
            break
    for other in cell.inputs:
        if other != pin:
            state.setdefault(other, "0")
    return state


def capacitance_deck(kit: Kit, cell: Cell, pin: str, vdd: float, temp: float) -> str:
    ramp = CAP_SLEW / RAMP_SPAN
    rise = START
    fall = START + CAP_WINDOW
    node = pin.lower()
    waveform = f"pwl(0 0 {rise}n 0 {rise + ramp:.6g}n {{vdd}} {fall}n {{vdd}} {fall + ramp:.6g}n 0)"
    nodes = {other: HELD[level] for other, level in capacitance_state(cell, pin).items()}
    nodes[pin] = node
    nodes[cell.output] = cell.output.lower()
    body = f"vin_{node} {node} 0 {waveform}\n{_instance(kit, cell, nodes)}"
    measures = []
    for direction, begin in (("rise", rise), ("fall", fall)):
        measures += [
            f"meas tran {direction}_integral integ i(vin_{node}) from={begin - 0.1:.6g}n to={begin + CAP_WINDOW - 0.05:.6g}n",
            # integ prints its window after the value, so the value is printed again alone
            f"let {direction}_charge = {direction}_integral",
            f"print {direction}_charge",
        ]
    stop = fall + CAP_WINDOW
    point = Point("capacitance", vdd, temp, stop, measures)
    return batch_deck(kit, f"{cell.name} {pin} capacitance", "", body, [point], process=PROCESS)


def pin_capacitance(kit: Kit, cell: Cell, pin: str, vdd: float, temp: float, root: Path,
                    lock: threading.Semaphore | None = None) -> dict[str, float]:
    """Rise and fall capacitance of one input in pF, from the charge its source delivers over the edge."""
    name = f"tables_{cell.name}_{pin}_capacitance_{point_label(vdd, temp)}"
    job = Job(name, capacitance_deck(kit, cell, pin, vdd, temp))
    with lock or nullcontext():
        result = run_jobs([job], workers=1, root=root, progress=False)[name]
    # The source current is negative while it charges the pin.
    capacitance = {
        "rise": -result.value("capacitance", "rise_charge") / vdd * 1e12,
        "fall": result.value("capacitance", "fall_charge") / vdd * 1e12,
    }
    for direction, value in capacitance.items():
        if value <= 0:
            raise TablesError(f"{name}: {direction} capacitance {value:g} pF is not positive; see {result.log}")
    return capacitance


# cells

def arc_label(cell: Cell, arc: DelayArc) -> str:
    return f"{cell.name} {arc.related_pin}->{arc.pin} {arc.timing_type}"


def characterise_arc(kit: Kit, cell: Cell, arc: DelayArc, vdd: float, temp: float, root: Path,
                     lock: threading.Semaphore | None = None, rounds: int = MAX_ROUNDS) -> tuple[ArcModel, Refinement, ArcRun]:
    index_1, index_2 = kit_breakpoints(kit, cell.name, arc.pin, arc.related_pin, "cell_rise")
    run = ArcRun(kit, cell, arc, vdd, temp, root, lock)
    refinement = refine(index_1, index_2, run, rounds, arc_label(cell, arc))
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


def characterise_cell(kit: Kit, cell_name: str, vdd: float, temp: float, use_case: str, view: str = "plain",
                      workers: int = 4, root: Path = Path("build/runs"),
                      rounds: int = MAX_ROUNDS, lock: threading.Semaphore | None = None) -> tuple[CellModel, Report]:
    """Tables of every delay arc and the capacitance of every input of one cell.

    Returns (model, report). report.misses holds one Miss per table and probe point that
    is still further from bilinear interpolation than the limit after the last round, and
    is empty when every table met it. report.refinements has the Refinement of each arc by
    its label, report.processes and report.points count the ngspice runs and simulated
    points. At most workers ngspice processes run at once, shared between the arcs and the
    capacitance benches.
    """
    if view != "plain":
        raise TablesError(f"view {view!r} is not supported; tables are made from the kit's plain netlist")
    cell = get_cell(cell_name)
    lock = lock or threading.Semaphore(workers)
    with ThreadPoolExecutor(max_workers=len(cell.arcs) + len(cell.inputs)) as pool:
        arcs = [pool.submit(characterise_arc, kit, cell, arc, vdd, temp, root, lock, rounds) for arc in cell.arcs]
        capacitance = {pin: pool.submit(pin_capacitance, kit, cell, pin, vdd, temp, root, lock) for pin in cell.inputs}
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
        report.refinements[arc_label(cell, arc)] = refinement
        report.processes += run.processes
        report.points += run.points
    report.points += len(cell.inputs)
    return model, report
