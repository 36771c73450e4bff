"""The delay and transition bench of one arc: ramps, load, measures and the values they give."""

import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .cells import Cell, DelayArc
from .decks import MAX_STEP_PS, Point, batch_deck, instance, point_label, side_net
from .kit import Kit
from .model import NOMINAL, Thresholds
from .runner import FINAL_STEP, Job, JobError, job_folder, read_partial, run_one

PROCESS = "tt"

# waveform timing (ns)
START = 0.2
AUX_SLEW = 0.1
AUX_SETTLE = 1.0
END_MARGIN = 0.05
# ngspice can fail to converge on its last sliver of time before the stop and abort with timestep
# too small at exactly the stop time (inv_1 at 0.7569 ns and 0.5 fF, stop 3 ns). A small move of the
# stop clears it, so a run that aborts there is run again with the next stop, in ns past its 0.1 ns.
STOP_SHIFTS = (0.00037, 0.00061, 0.00089)
# output within this fraction of VDD of its rail counts as settled
SETTLED = 0.01

# Points of one ngspice process. Loading the models takes 6 s to 9 s, about as long as 30 points of a
# gate, so a process takes many points, and a refinement round spreads over the cores by arcs.
CHUNK_POINTS = 200


class BenchError(RuntimeError):
    pass


# waveforms

@dataclass(frozen=True)
class Moment:
    """A time in ns: constant + windows * window + ramps * (slew / span)."""
    constant: float
    windows: int = 0
    ramps: int = 0

    def __add__(self, other: "Moment") -> "Moment":
        return Moment(self.constant + other.constant, self.windows + other.windows, self.ramps + other.ramps)

    def at(self, slew: float, window: float, span: float) -> float:
        return self.constant + self.windows * window + self.ramps * slew / span

    def expression(self, span: float) -> str:
        terms = [f"{self.constant:.12g}"] if self.constant or not (self.windows or self.ramps) else []
        if self.windows:
            terms.append(f"{self.windows}*window")
        if self.ramps:
            terms.append(f"{self.ramps}*slew/{span:g}")
        return "{(" + "+".join(terms) + ")*1e-9}"


@dataclass(frozen=True)
class Edge:
    output: str
    input_node: str
    input: str
    start: Moment
    # the deck point that measures it, for a bench of more than one
    phase: int = 0


@dataclass
class Bench:
    # node: [(moment, level)], the level a fraction of VDD, or FROM and TO for a bench whose phase sets the edge
    sources: dict[str, list[tuple[Moment, int | str]]]
    held: dict[str, str]
    edges: list[Edge]
    end: Moment
    # share of a full ramp that one unit of table slew covers
    span: float
    # deck points a table point takes, each measuring its own edges from its own operating point
    phases: int = 1

    def time(self, moment: Moment, slew: float, window: float) -> float:
        return moment.at(slew, window, self.span)


RAMP = Moment(0, 0, 1)
WINDOW = Moment(0, 1, 0)
# levels of a phased source: phase 0 rises from 0, phase 1 falls from VDD
FROM = "from"
TO = "to"
LEVELS = {0: "0", 1: "{vdd}", FROM: "{phase*vdd}", TO: "{(1-phase)*vdd}"}


def flip(direction: str) -> str:
    return "fall" if direction == "rise" else "rise"


def arc_bench(cell: Cell, arc: DelayArc, thresholds: Thresholds) -> Bench:
    related = arc.related_pin.lower()
    held = {pin: side_net(level) for pin, level in arc.side.items()}
    span = thresholds.ramp_span
    if arc.timing_type == "combinational":
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise BenchError(f"{cell.name} {arc.related_pin}: a {arc.timing_sense} combinational arc is not supported")
        # Each edge starts from the operating point of its own deck point, because an internal node
        # of some cells (dlxtn_2) is still settling a window after the other edge.
        first = Moment(START)
        sources = {related: [(Moment(0), FROM), (first, FROM), (first + RAMP, TO)]}
        if cell.kind == "clock_gate":
            # A clock gate's latch holds no known state at the operating point, and with CLK high from
            # the start it can settle with GCLK low (dlclkp_1 at 1.60 V and 30 °C). So CLK starts low,
            # the latch takes GATE, and the falling phase raises CLK one window before its edge.
            load = Moment(START)
            first = load + Moment(AUX_SLEW / span) + WINDOW
            sources = {related: [(Moment(0), 0), (load, 0), (load + Moment(AUX_SLEW / span), FROM), (first, FROM),
                                 (first + RAMP, TO)]}
        output = "rise" if arc.timing_sense == "positive_unate" else "fall"
        edges = [Edge(output, related, "rise", first, 0), Edge(flip(output), related, "fall", first, 1)]
        end = first + WINDOW
        phases = 2
    elif arc.is_edge:
        phases = 1
        if arc.data_pin is None:
            raise BenchError(f"{cell.name} {arc.related_pin}: an edge arc needs a data pin")
        data = arc.data_pin.lower()
        # The latch opens with the data at its old value and closes. A flip-flop's first clock edge
        # loads that value instead, because its master holds no known state at the operating point.
        # The new value comes AUX_SETTLE before the measured edge, so the output starts from the other rail.
        active = 1 if arc.timing_type == "rising_edge" else 0
        idle = 1 - active
        aux = Moment(AUX_SLEW / span)
        settle = Moment(AUX_SETTLE)
        if cell.kind == "flip_flop":
            load = Moment(START)
            close_1 = load + aux + settle
            opening = [(Moment(0), idle), (load, idle), (load + aux, active)]
        else:
            close_1 = Moment(START)
            opening = [(Moment(0), active)]
        data_1 = close_1 + aux + settle
        measure_1 = data_1 + aux + settle
        close_2 = measure_1 + WINDOW
        data_2 = close_2 + aux + settle
        measure_2 = data_2 + aux + settle
        sources = {
            related: opening + [(close_1, active), (close_1 + aux, idle), (measure_1, idle),
                                (measure_1 + RAMP, active), (close_2, active), (close_2 + aux, idle), (measure_2, idle),
                                (measure_2 + RAMP, active)],
            data: [(Moment(0), 0), (data_1, 0), (data_1 + aux, 1), (data_2, 1), (data_2 + aux, 0)],
        }
        clock = "rise" if active else "fall"
        edges = [Edge("rise", related, clock, measure_1), Edge("fall", related, clock, measure_2)]
        end = measure_2 + WINDOW
    else:
        raise BenchError(f"{cell.name} {arc.related_pin}: timing type {arc.timing_type} is not supported")
    for pin in cell.inputs:
        if pin.lower() not in sources and pin not in held:
            raise BenchError(f"{cell.name} {arc.related_pin} to {arc.pin}: input {pin} is neither driven nor held")
    return Bench(sources, held, edges, end, span, phases)


# A point away from 1.80 V and 25 °C settles more slowly. The window is stretched by a bound on that slowdown:
# the alpha-power supply term with a p-channel-like threshold (0.8 V, alpha 1.5), times 0.4% a kelvin away from
# 25 °C, which stands for the mobility loss when hot and the threshold rise when cold at low supply. nor2_1 A to
# Y at 1.60 V, 10 ps and 86 fF needed 1.4 times the nominal window at -40 °C and 1.2 times at 20 °C (trial runs
# of this issue); the bound gives 1.57 and 1.27 there. It is never below 1, so the nominal decks are unchanged.
SLOW_THRESHOLD = 0.8
SLOW_ALPHA = 1.5
SLOW_PER_KELVIN = 0.004


def slowdown(vdd: float, temp: float) -> float:
    """How many nominal windows a point at (vdd, temp) is given, never less than one."""
    if not (math.isfinite(vdd) and math.isfinite(temp)) or vdd <= SLOW_THRESHOLD:
        raise BenchError(f"no window for {vdd!r} V and {temp!r} °C")
    supply = (vdd / NOMINAL[0]) * ((NOMINAL[0] - SLOW_THRESHOLD) / (vdd - SLOW_THRESHOLD)) ** SLOW_ALPHA
    return max(1.0, supply * (1 + SLOW_PER_KELVIN * abs(temp - NOMINAL[1])))


def window_for(slew: float, load: float, span: float, drive: int = 1, vdd: float = NOMINAL[0],
               temp: float = NOMINAL[1]) -> float:
    """Time from the start of an input ramp to the next event, in ns, on a 0.1 ns grid, at the point's own
    supply and temperature."""
    # The output stage of the _1 cells gives about 11 ns/pF of 20-80% transition, and a stronger
    # one divides that by its drive. The output needs about four transitions past its own delay
    # to get within 1% of the rail, and the settled check at the window's end catches a short one.
    # The ramp itself is not stretched; at the nominal point the factor is exactly 1.
    stretch = slowdown(vdd, temp)
    estimate = slew / span + 1.0 * stretch + 4 * (0.1 + 11 / drive * load) * stretch
    return math.ceil(estimate * 10) / 10


def stop_for(bench: Bench, slew: float, window: float, attempt: int = 0) -> float:
    return math.ceil((bench.time(bench.end, slew, window) + END_MARGIN) * 10) / 10 + STOP_SHIFTS[attempt]


# Under the step rule ngspice holds its largest step almost everywhere, and after a source corner its time points
# fall 0.1, 0.3, 0.7 and 1.5 steps past it and then a whole step apart. A ramp that starts a whole number of steps
# and a half after the corner before it is then missed by float drift alone (6e-22 s for sdlclkp_4 at 1.60 V,
# 45 °C, 1.5 ns, 0.167 pF and a 1.6 ps step), and ngspice stops on that sliver with timestep too small. So such a
# point's step is lowered by 0.1 ps until every ramp start lies clear. Ramp ends meet the points the same way but
# have run in every case seen, and a stop is run again by STOP_SHIFTS, so neither is checked.
STEP_NUDGE_PS = 0.1
# distance from a time point, in steps, at which a corner counts as met
MET = 1e-6


def ramp_spans(bench: Bench, slew: float, window: float) -> list[float]:
    """Time in ns to every corner at which a source leaves a held level, from the corner of any source before it."""
    corners = sorted({bench.time(moment, slew, window) for points in bench.sources.values() for moment, _ in points})
    spans = []
    for points in bench.sources.values():
        for (_, before), (moment, level), (_, after) in zip(points, points[1:], points[2:]):
            if before == level != after:
                start = bench.time(moment, slew, window)
                earlier = max((corner for corner in corners if corner < start), default=0.0)
                if earlier > 0:
                    spans.append(start - earlier)
    return spans


def meets_corner(span: float, step_ps: float) -> bool:
    steps = span * 1e3 / step_ps
    return steps > 1 and abs(steps - math.floor(steps) - 0.5) < MET


def clear_step(step_ps: float, spans: list[float]) -> float:
    """The largest step, down from step_ps in 0.1 ps, whose time points meet the end of no span."""
    while step_ps > STEP_NUDGE_PS and any(meets_corner(span, step_ps) for span in spans):
        step_ps = round(step_ps - STEP_NUDGE_PS, 6)
    return step_ps


def diagnose_levels(job: Job, root: Path, reads: list[Callable]) -> None:
    """Raise the level check's BenchError of the first point that fails it, in a run whose measures failed."""
    try:
        result = read_partial(job, root)
    except JobError:
        return
    for read in reads:
        try:
            read(result)
        except JobError:
            continue


def aborted_at_stop(job: Job, root: Path, stops: list[float]) -> bool:
    """True when every abort in a failed run's log came at the stop time of one of its points."""
    log = job_folder(job, root) / "run.log"
    if not log.is_file():
        return False
    times = [float(time) for time in FINAL_STEP.findall(log.read_text())]
    return bool(times) and all(any(abs(time - stop * 1e-9) < 1e-15 for stop in stops) for time in times)


# deck text

def pwl(bench: Bench, points: list[tuple[Moment, int]], values: dict | None, vdd: float) -> str:
    pairs = []
    for moment, level in points:
        if values is None:
            pairs.append(f"{moment.expression(bench.span)} {LEVELS[level]}")
        else:
            # the phase stays a parameter, so that one written-in deck holds both phases
            shown = LEVELS[level] if level in (FROM, TO) else f"{vdd * level:g}"
            pairs.append(f"{bench.time(moment, values['slew'], values['window']) * 1e-9:.9g} {shown}")
    return "pwl(" + " ".join(pairs) + ")"


def arc_body(kit: Kit, cell: Cell, bench: Bench, vdd: float, values: dict | None = None) -> str:
    """Sources, cell and load; values written in when given, else the slew, load and window params."""
    lines = [f"vin_{node} {node} 0 {pwl(bench, points, values, vdd)}" for node, points in bench.sources.items()]
    nodes = {pin: pin.lower() for pin in cell.inputs}
    nodes.update(bench.held)
    nodes[cell.output] = cell.output.lower()
    lines.append(instance(kit, "xcell", cell.name, nodes))
    load = "{load*1e-12}" if values is None else f"{values['load'] * 1e-12:.9g}"
    lines.append(f"cload {cell.output.lower()} 0 {load}")
    return "\n".join(lines)


def arc_measures(cell: Cell, bench: Bench, thresholds: Thresholds, vdd: float, slew: float,
                 window: float, phase: int = 0) -> list[str]:
    output = cell.output.lower()
    lines = []
    for edge in (edge for edge in bench.edges if edge.phase == phase):
        start = bench.time(edge.start, slew, window)
        tag = edge.output
        level_in, level_out = thresholds.delay_levels(edge.input, edge.output)
        first, second = thresholds.slew_levels(edge.output)
        lines += [
            f"meas tran {tag}_input when v({edge.input_node})={level_in * vdd:.6g} {edge.input}=1 td={start:.9g}n",
            f"meas tran {tag}_output when v({output})={level_out * vdd:.6g} {edge.output}=1 td={start:.9g}n",
            f"meas tran {tag}_first when v({output})={first * vdd:.6g} {edge.output}=1 td={start:.9g}n",
            f"meas tran {tag}_second when v({output})={second * vdd:.6g} {edge.output}=1 td={start:.9g}n",
            f"meas tran {tag}_before find v({output}) at={start:.9g}n",
            f"meas tran {tag}_after find v({output}) at={start + window - 0.01:.9g}n",
        ]
    return lines


# runs

@dataclass
class ArcRun:
    """One arc of one cell at one (vdd, temp) point, simulated one ngspice process per call."""
    kit: Kit
    thresholds: Thresholds
    cell: Cell
    arc: DelayArc
    vdd: float
    temp: float
    root: Path
    lock: threading.Semaphore | None = None
    name: str = ""
    # largest time step of a point in ps, from its (slew, load); the deck's 1 ps when not set
    step: Callable[[float, float], float] | None = None
    # a sweep runs every point at each of these temperatures in one process; self.temp when empty
    temps: tuple = ()
    calls: int = 0
    points: int = 0
    processes: int = 0
    seconds: float = 0.0

    def __post_init__(self):
        if not self.name:
            pins = "_".join(filter(None, (self.arc.related_pin, self.arc.pin, self.arc.variant)))
            self.name = f"tables_{self.cell.name}_{pins}_{point_label(self.vdd, self.temp)}"
        self.bench = arc_bench(self.cell, self.arc, self.thresholds)

    def label(self, label: str, phase: int) -> str:
        return label if self.bench.phases == 1 else f"{label}_{phase}"

    def point_temps(self, label: str) -> list[tuple[str, float]]:
        if not self.temps:
            return [(label, self.temp)]
        return [(f"{label}t{number}", temp) for number, temp in enumerate(self.temps)]

    def collect(self, result, labels: list[str], grid: list[tuple[float, float]]) -> list:
        """Values of every point; a sweep gives {temp: values} for each."""
        if not self.temps:
            return [self.values(result, label, point) for label, point in zip(labels, grid)]
        return [{temp: self.values(result, temp_label, point) for temp_label, temp in self.point_temps(label)}
                for label, point in zip(labels, grid)]

    def deck(self, grid: list[tuple[float, float]], literal: bool = False, attempt: int = 0) -> tuple[str, list[str]]:
        span = self.bench.span
        labels = [f"p{number}" for number in range(len(grid))]
        points = []
        for label, (slew, load) in zip(labels, grid):
            step = self.step(slew, load) if self.step else None
            for temp_label, temp in self.point_temps(label):
                window = window_for(slew, load, span, self.cell.drive, self.vdd, temp)
                cleared = clear_step(step or MAX_STEP_PS, ramp_spans(self.bench, slew, window))
                point_step = step if cleared == (step or MAX_STEP_PS) else cleared
                for phase in range(self.bench.phases):
                    params = {} if literal else {"slew": slew, "load": load, "window": window}
                    if self.bench.phases > 1:
                        params["phase"] = phase
                    measures = arc_measures(self.cell, self.bench, self.thresholds, self.vdd, slew, window, phase)
                    points.append(Point(self.label(temp_label, phase), self.vdd, temp,
                                        stop_for(self.bench, slew, window, attempt), measures, params,
                                        max_step_ps=point_step))
        if literal:
            if len(grid) != 1:
                raise BenchError("a deck with the values written in holds exactly one point")
            slew, load = grid[0]
            values = {"slew": slew, "load": load,
                      "window": window_for(slew, load, span, self.cell.drive, self.vdd, self.temp)}
            body = arc_body(self.kit, self.cell, self.bench, self.vdd, values)
            declared = dict(points[0].params) or None
        else:
            body = arc_body(self.kit, self.cell, self.bench, self.vdd)
            declared = dict(points[0].params)
        title = f"{self.cell.name} {self.arc.related_pin} to {self.arc.pin} tables"
        deck = batch_deck(self.kit, title, "", body, points, process=PROCESS, params=declared)
        return deck, labels

    def __call__(self, grid: list[tuple[float, float]], literal: bool = False) -> list[dict[str, float]]:
        name = f"{self.name}_{'literal' if literal else self.calls}"
        self.calls += 1
        self.points += len(grid) * max(len(self.temps), 1)
        size = max(1, CHUNK_POINTS // max(len(self.temps), 1))
        chunks = [grid[start:start + size] for start in range(0, len(grid), size)]
        self.processes += len(chunks)

        def run(number: int):
            chunk = chunks[number]
            for attempt in range(len(STOP_SHIFTS)):
                deck, labels = self.deck(chunk, literal, attempt)
                job = Job(f"{name}_{number}" + (f"_stop{attempt}" if attempt else ""), deck)
                try:
                    result = run_one(job, self.root, self.lock)
                    break
                except JobError:
                    if attempt + 1 < len(STOP_SHIFTS) and aborted_at_stop(job, self.root, self.stops(chunk, attempt)):
                        continue
                    self.diagnose(job, labels, chunk)
                    raise
            return self.collect(result, labels, chunk), result.seconds

        with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
            parts = list(pool.map(run, range(len(chunks))))
        self.seconds += sum(seconds for _, seconds in parts)
        return [values for part, _ in parts for values in part]

    def stops(self, grid: list[tuple[float, float]], attempt: int) -> list[float]:
        return [stop_for(self.bench, slew, window_for(slew, load, self.bench.span, self.cell.drive, self.vdd, temp),
                         attempt)
                for slew, load in grid for temp in (self.temps or (self.temp,))]

    def diagnose(self, job: Job, labels: list[str], grid: list[tuple[float, float]]) -> None:
        diagnose_levels(job, self.root, [lambda result, label=temp_label, point=point: self.values(result, label, point)
                                         for label, point in zip(labels, grid)
                                         for temp_label, _ in self.point_temps(label)])

    def values(self, result, label: str, point: tuple[float, float]) -> dict[str, float]:
        where = f"{self.name} point {label} (slew {point[0]:g} ns, load {point[1]:g} pF); see {result.log}"
        values = {}
        for direction in ("rise", "fall"):
            edge = next(edge for edge in self.bench.edges if edge.output == direction)
            point_label = self.label(label, edge.phase)
            before, after = (result.value(point_label, f"{direction}_{name}") for name in ("before", "after"))
            check_levels(before, after, direction, self.vdd, f"{where}: {self.arc.related_pin} {edge.input}")
            measured = {key: result.value(point_label, f"{direction}_{key}")
                        for key in ("input", "output", "first", "second")}
            transition = self.thresholds.table_transition(measured["second"] - measured["first"])
            if transition <= 0:
                raise BenchError(f"{where}: {direction} transition {transition:g} ns is not positive")
            values[f"cell_{direction}"] = (measured["output"] - measured["input"]) * 1e9
            values[f"{direction}_transition"] = transition
        return values


def check_levels(before: float, after: float, direction: str, vdd: float, where: str) -> None:
    """The output must leave its old rail and settle on the new one within the window."""
    tolerance = SETTLED * vdd
    start, finish = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    near = {rail: abs(before - rail) <= tolerance and abs(after - rail) <= tolerance for rail in (start, finish)}
    if any(near.values()):
        rail = start if near[start] else finish
        raise BenchError(f"{where}: no transition, the output stays at {rail:g} V across the {direction} window")
    if abs(before - finish) <= tolerance and abs(after - start) <= tolerance:
        raise BenchError(f"{where}: the output goes from {finish:g} V to {start:g} V, against the arc's sense "
                         f"({direction} expected)")
    if abs(before - start) > tolerance:
        raise BenchError(f"{where}: output at {before:.4g} V, not {start:g} V, before the {direction} edge")
    if abs(after - finish) > tolerance:
        raise BenchError(f"{where}: output at {after:.4g} V, not {finish:g} V, at the end of the {direction} window, "
                         "so it has not settled")
