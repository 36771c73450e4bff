"""The clocked bench of dfrtp_2: CLK through two kit inverters, an inverter on Q."""

import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .cells import get_cell
from .checks import Comparison
from .decks import Point, batch_deck, instance, point_label
from .delay_bench import ArcRun, Bench, BenchError, arc_bench, check_levels, diagnose_levels, pwl, stop_for
from .kit import Kit
from .model import NOMINAL, Table, Thresholds
from .runner import Job, JobError, Result, available_cores, run_jobs

PROCESS = "tt"
CELL = "dfrtp_2"
DRIVER = "inv_1"
LOAD = "inv_1"

# bench timing (ns)
SOURCE_RAMP_NS = 0.05
WINDOW_NS = 2.0

# Clock-to-Q against a straight ramp at the bench's own slew and load, in percent or ps, the larger.
# We measured at most 1.1% from 1.60 to 1.95 V, and the other edge's value is 13% or more away.
LIMIT = (3.0, 2.0)

DIRECTIONS = ("rise", "fall")


class ClockedError(RuntimeError):
    pass


# deck

def clocked_bench(thresholds: Thresholds) -> Bench:
    """The edge sequence of the table bench of CLK to Q."""
    cell = get_cell(CELL)
    return arc_bench(cell, cell.arcs[0], thresholds)


def _timing(bench: Bench) -> tuple[float, float]:
    # the slew that makes one bench ramp last SOURCE_RAMP_NS, and the window
    return SOURCE_RAMP_NS * bench.span, WINDOW_NS


def clocked_body(kit: Kit, bench: Bench, vdd: float) -> str:
    cell = get_cell(CELL)
    clock, output = cell.arcs[0].related_pin.lower(), cell.output.lower()
    slew, window = _timing(bench)

    # sources, the clock one ahead of the chain
    lines = [f"vin_{node} {node + '_source' if node == clock else node} 0 "
             f"{pwl(bench, points, {'slew': slew, 'window': window}, vdd)}"
             for node, points in bench.sources.items()]

    # two inversions keep the source's polarity
    lines.append(instance(kit, "xdrive_1", DRIVER, {"A": f"{clock}_source", "Y": f"{clock}_n"}))
    lines.append(instance(kit, "xdrive_2", DRIVER, {"A": f"{clock}_n", "Y": clock}))

    nodes = {pin: pin.lower() for pin in cell.inputs}
    nodes.update(bench.held)
    nodes[cell.output] = output
    lines.append(instance(kit, "xcell", cell.name, nodes))

    # Q load behind a 0 V source that carries its charge
    lines.append(f"vload {output} {output}_load 0")
    lines.append(instance(kit, "xload", LOAD, {"A": f"{output}_load", "Y": f"{output}_load_out"}))
    return "\n".join(lines)


def clocked_measures(bench: Bench, thresholds: Thresholds, vdd: float) -> list[str]:
    cell = get_cell(CELL)
    clock, output = cell.arcs[0].related_pin.lower(), cell.output.lower()
    slew, window = _timing(bench)
    lines = []
    for edge in bench.edges:
        start = bench.time(edge.start, slew, window)
        end = start + window - 0.01
        tag, sense = edge.output, edge.input
        level_in, level_out = thresholds.delay_levels(sense, tag)
        clock_first, clock_second = thresholds.slew_levels(sense)
        first, second = thresholds.slew_levels(tag)
        lines += [
            f"meas tran {tag}_clock when v({clock})={level_in * vdd:.6g} {sense}=1 td={start:.9g}n",
            f"meas tran {tag}_clock_first when v({clock})={clock_first * vdd:.6g} {sense}=1 td={start:.9g}n",
            f"meas tran {tag}_clock_second when v({clock})={clock_second * vdd:.6g} {sense}=1 td={start:.9g}n",
            f"meas tran {tag}_output when v({output})={level_out * vdd:.6g} {tag}=1 td={start:.9g}n",
            f"meas tran {tag}_first when v({output})={first * vdd:.6g} {tag}=1 td={start:.9g}n",
            f"meas tran {tag}_second when v({output})={second * vdd:.6g} {tag}=1 td={start:.9g}n",
            f"meas tran {tag}_before find v({output}) at={start:.9g}n",
            f"meas tran {tag}_after find v({output}) at={end:.9g}n",
            f"meas tran {tag}_integral integ i(vload) from={start:.9g}n to={end:.9g}n",
            # integ prints its window after the value, so the value is printed again alone
            f"let {tag}_charge = {tag}_integral",
            f"print {tag}_charge",
        ]
    return lines


def clocked_deck(kit: Kit, thresholds: Thresholds, vdd: float, temps: list[float]) -> str:
    """One supply, one deck point per temperature."""
    if not temps:
        raise ClockedError("the clocked bench needs at least one temperature")
    bench = clocked_bench(thresholds)
    slew, window = _timing(bench)
    stop = stop_for(bench, slew, window)
    measures = clocked_measures(bench, thresholds, vdd)
    points = [Point(point_label(vdd, temp), vdd, temp, stop, measures) for temp in temps]
    body = clocked_body(kit, bench, vdd)
    return batch_deck(kit, f"{CELL} CLK to Q, clocked bench", "", body, points, process=PROCESS)


# values

@dataclass(frozen=True)
class ClockedEdge:
    # ns, the slew and transition in index_1 units
    clock_to_q: float
    clock_slew: float
    q_transition: float
    # pF
    q_load: float


@dataclass(frozen=True)
class ClockedPoint:
    vdd: float
    temp: float
    rise: ClockedEdge
    fall: ClockedEdge

    def edge(self, direction: str) -> ClockedEdge:
        if direction not in DIRECTIONS:
            raise ClockedError(f"no {direction!r} edge; the edges are rise and fall")
        return getattr(self, direction)


def clocked_values(result: Result, thresholds: Thresholds, vdd: float, temp: float) -> ClockedPoint:
    label = point_label(vdd, temp)
    where = f"{result.name} point {label}; see {result.log}"
    edges = {}
    for direction in DIRECTIONS:
        check_levels(result.value(label, f"{direction}_before"), result.value(label, f"{direction}_after"),
                     direction, vdd, f"{where}: CLK rise, Q {direction}")
        measured = {name: result.value(label, f"{direction}_{name}")
                    for name in ("clock", "clock_first", "clock_second", "output", "first", "second", "charge")}
        # the 0 V source carries a positive current while Q charges the load
        sign = 1 if direction == "rise" else -1
        edge = ClockedEdge(
            clock_to_q=(measured["output"] - measured["clock"]) * 1e9,
            clock_slew=thresholds.table_transition(measured["clock_second"] - measured["clock_first"]),
            q_transition=thresholds.table_transition(measured["second"] - measured["first"]),
            q_load=sign * measured["charge"] / vdd * 1e12,
        )
        for name, value in vars(edge).items():
            if not (math.isfinite(value) and value > 0):
                raise BenchError(f"{where}: Q {direction} {name.replace('_', ' ')} {value:g} is not positive")
        edges[direction] = edge
    return ClockedPoint(vdd, temp, edges["rise"], edges["fall"])


def diagnose(job: Job, root: Path, thresholds: Thresholds, vdd: float, temps: list[float]) -> None:
    """Raise the level check's BenchError for a failed run whose Q stayed put or did not settle."""
    diagnose_levels(job, root, [lambda result, temp=temp: clocked_values(result, thresholds, vdd, temp)
                                for temp in temps])


def job_name(vdd: float) -> str:
    return f"clocked/{CELL}/{vdd:.2f}"


def run_clocked(kit: Kit, thresholds: Thresholds, supplies: list[float], temp: float = NOMINAL[1],
                root: Path = Path("build/runs"), workers: int | None = None) -> dict[float, ClockedPoint]:
    """The clocked bench at each supply, one ngspice process each."""
    points = run_clocked_sweep(kit, thresholds, supplies, [temp], root, workers)
    return {vdd: points[vdd, temp] for vdd in supplies}


def run_clocked_sweep(kit: Kit, thresholds: Thresholds, supplies: list[float], temps: list[float],
                      root: Path = Path("build/runs"), workers: int | None = None,
                      lock: threading.Semaphore | None = None) -> dict[tuple, ClockedPoint]:
    """The clocked bench at every (vdd, temp), one ngspice process per supply stepping through the temperatures."""
    if not supplies:
        raise ClockedError("the clocked bench needs at least one supply")
    name = job_name if len(temps) == 1 else (lambda vdd: f"{job_name(vdd)}/{len(temps)}temps")
    jobs = {vdd: Job(name(vdd), clocked_deck(kit, thresholds, vdd, list(temps))) for vdd in supplies}
    try:
        results = run_jobs(list(jobs.values()), workers, root, progress=False, lock=lock)
    except JobError:
        for vdd, job in jobs.items():
            diagnose(job, root, thresholds, vdd, list(temps))
        raise
    return {(vdd, temp): clocked_values(results[job.name], thresholds, vdd, temp)
            for vdd, job in jobs.items() for temp in temps}


# against a straight ramp

@dataclass(frozen=True)
class EdgeComparison:
    edge: str
    vdd: float
    # table or simulation
    reference: str
    bench_ps: float
    reference_ps: float
    temp: float = NOMINAL[1]

    def __post_init__(self):
        if self.edge not in DIRECTIONS:
            raise ClockedError(f"no {self.edge!r} edge; the edges are rise and fall")
        for name in ("vdd", "bench_ps", "reference_ps", "temp"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ClockedError(f"{self.edge} edge: {name} is not a finite number: {value!r}")
            if value <= 0 and name != "temp":
                raise ClockedError(f"{self.edge} edge at {self.vdd:g} V: {name} {value:g} is not positive")

    @property
    def check(self) -> Comparison:
        name = f"{CELL}/CLK->Q/{self.edge}/{point_label(self.vdd, self.temp)}/{self.reference}"
        return Comparison(name, self.bench_ps, self.reference_ps, *LIMIT)

    @property
    def error_pct(self) -> float:
        return self.check.error_pct

    @property
    def limit_ps(self) -> float:
        return self.check.limit_ps

    @property
    def passed(self) -> bool:
        return self.check.passed


def table_comparisons(point: ClockedPoint, tables: dict[str, Table]) -> list[EdgeComparison]:
    """Both edges against our nominal cell_rise and cell_fall, read at the bench's own slew and load."""
    if (point.vdd, point.temp) != NOMINAL:
        raise ClockedError(f"the nominal tables hold {NOMINAL[0]:.2f} V and {NOMINAL[1]:g} °C, "
                           f"not {point.vdd:.2f} V and {point.temp:g} °C")
    comparisons = []
    for direction in DIRECTIONS:
        table = tables.get(f"cell_{direction}")
        if table is None:
            raise ClockedError(f"no cell_{direction} table for the {direction} edge")
        edge = point.edge(direction)
        try:
            reference = table.interpolate(edge.clock_slew, edge.q_load)
        except ValueError as problem:
            raise ClockedError(f"cell_{direction}: {problem}") from None
        comparisons.append(EdgeComparison(direction, point.vdd, "table", 1e3 * edge.clock_to_q, 1e3 * reference,
                                          point.temp))
    return comparisons


def straight_ramp(kit: Kit, thresholds: Thresholds, points: dict[float, ClockedPoint],
                  root: Path = Path("build/runs"), workers: int | None = None) -> dict[float, dict[str, float]]:
    """Clock-to-Q in ns of the table bench at each edge's own slew and load, one ngspice process per supply."""
    if not points:
        raise ClockedError("no clocked points to run the straight ramp at")
    cell = get_cell(CELL)
    lock = threading.Semaphore(workers or available_cores())

    def run(point: ClockedPoint) -> dict[str, float]:
        name = f"clocked_reference_{CELL}_{point_label(point.vdd, point.temp)}"
        simulate = ArcRun(kit, thresholds, cell, cell.arcs[0], point.vdd, point.temp, root, lock, name=name)
        # one table point per edge, each at its own slew and load
        grid = [(point.edge(direction).clock_slew, point.edge(direction).q_load) for direction in DIRECTIONS]
        values = simulate(grid)
        return {direction: values[number][f"cell_{direction}"] for number, direction in enumerate(DIRECTIONS)}

    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        futures = {vdd: pool.submit(run, point) for vdd, point in points.items()}
    return {vdd: future.result() for vdd, future in futures.items()}


def simulation_comparisons(points: dict[float, ClockedPoint],
                           references: dict[float, dict[str, float]]) -> list[EdgeComparison]:
    """Both edges at every supply against the straight-ramp values in ns."""
    if not points:
        raise ClockedError("no clocked points to compare")
    comparisons = []
    for vdd, point in points.items():
        for direction in DIRECTIONS:
            try:
                reference = references[vdd][direction]
            except KeyError:
                raise ClockedError(f"no straight-ramp {direction} value at {vdd:.2f} V") from None
            if isinstance(reference, bool) or not isinstance(reference, (int, float)):
                raise ClockedError(f"straight-ramp {direction} value at {vdd:.2f} V is not a number: {reference!r}")
            comparisons.append(EdgeComparison(direction, vdd, "simulation", 1e3 * point.edge(direction).clock_to_q,
                                              1e3 * reference, point.temp))
    return comparisons
