"""Setup, hold and pulse width by bisection, in ngspice control loops, with the pass rule of R4."""

import math
from dataclasses import dataclass

from .cells import Cell, ConstraintArc
from .decks import instance
from .delay_bench import slowdown
from .kit import Kit
from .model import Thresholds
from .runner import POINT_MARK, Job, render

PROCESS = "tt"

# bench timing (ns)
EARLY = 0.1
# a full bracket reaches this far past the overlap of the two ramps
MARGIN = 0.4
# an input settled ahead of the next edge
PREPARE = 0.3
# the window ends this many output delays after the last edge; the delay is bounded at each supply and
# temperature by the slowdown of the delay benches
SETTLE_DELAYS = 3
DELAY_ESTIMATE = 0.4
# the data edge of a pulse width bench, in table slew
PULSE_DATA_SLEW = 0.01
# a pulse wider than its ramp by this much is taken as relaxed
PULSE_RELAXED = 1.0
# the narrowest pulse still reaches its rail at its middle; one picosecond more keeps the points in order
PULSE_FLOOR = 0.001
# the delay benches' tolerance; a trial at 1e-3 gave the same values
RELTOL = 1e-4
STOP_SHIFT = 0.00037
# output load (pF), the kit's smallest table load
LOAD_PF = 0.0005

# the pass rule (R4)
RAIL_SHARE = 0.10
PUSH_OUT = 0.10

# bisection
STEPS = 12
RESOLUTION = 0.00025
# a bracket taken from the neighbouring temperature: its half width in ns, and its growth a kelvin
NARROW_WIDTH = 0.003
NARROW_PER_KELVIN = 0.0005
# The largest time step: a 250th of the fastest ramp, within these bounds (ps). Trial searches of dlxtp_1 at
# 1.80 V and 25 °C gave the same value at 1, 2 and 4 ps on its fastest ramps and at 2, 5 and 10 ps on its
# slowest, within the bisection's resolution.
STEP_BOUNDS_PS = (4.0, 10.0)
STEP_SHARE = 1 / 250

# a search's outcome, as the deck prints it
FOUND = 0
RELAXED_FAILS = 1
NO_BRACKET = 2
RAMP_LIMITED = 3
OUTCOMES = {
    FOUND: "found",
    RELAXED_FAILS: "the relaxed end of the bracket fails",
    NO_BRACKET: "the bracket does not bracket: its failing end passes",
    RAMP_LIMITED: "the narrowest full-swing pulse passes",
}
NO_VALUE = 1e9
# a search's bracket round a committed value, as the deck prints it
SEED_NONE = 0
SEED_HELD = 1
SEED_FELL_BACK = 2
SEEDS = {SEED_NONE: "no committed value", SEED_HELD: "the committed value's bracket held",
         SEED_FELL_BACK: "the committed value's bracket fell back to the full bracket"}

# A clock gate's latch must take GATE within a low CLK pulse in both directions, so its pulse width is searched
# from both states and the larger is written: enabling (CLK=1, GATE=1, latch holding 0) and disabling (CLK=1,
# GATE=0, GCLK=1, latch holding 1). Every other pulse width and every setup and hold has one state, "".
ENABLING = "enabling"
DISABLING = "disabling"


class ConstraintError(RuntimeError):
    pass


def pulse_states(cell: Cell, check: ConstraintArc) -> tuple[str, ...]:
    """The latch states a constraint is searched from: both for a clock gate's pulse width, else one."""
    if check.is_pulse and cell.kind == "clock_gate":
        return (ENABLING, DISABLING)
    return ("",)


# benches

@dataclass(frozen=True)
class Time:
    """A time in ns: base, plus or minus the searched offset."""
    base: float
    sign: int = 0

    def at(self, offset: float) -> float:
        return self.base + self.sign * offset

    def expression(self, offset: str = "off") -> str:
        if not self.sign:
            return f"{self.base:.9g}"
        return f"({self.base:.9g}{'+' if self.sign > 0 else '-'}{offset})"


@dataclass
class Bench:
    """One search's circuit and rule; levels are 0 or 1, a share of VDD."""
    sources: dict[str, list[tuple[Time, int]]]
    held: dict[str, str]
    output: str
    target: int
    start: Time
    end: float
    # the push-out's reference edge at its 50% point, or None where the output keeps its level
    reference: Time | None
    low: float
    high: float
    # a pulse bench: a pass at the low end gives the low end, the narrowest pulse that reaches its rail
    floor: bool = False
    max_step_ps: float = STEP_BOUNDS_PS[0]

    @property
    def stop(self) -> float:
        # ngspice can give up on its last step at a round stop time (timestep too small), as the delay benches
        # found, so the stop sits off the 10 ps grid
        return math.ceil((self.end + 0.05) * 100) / 100 + STOP_SHIFT

    def check(self, what: str) -> None:
        """Raise ConstraintError unless every source's points rise in time at both ends of the bracket."""
        if not self.low < self.high:
            raise ConstraintError(f"{what}: the bracket {self.low:g} to {self.high:g} ns is not in order")
        for offset in (self.low, self.high):
            for node, points in self.sources.items():
                times = [moment.at(offset) for moment, _ in points]
                if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
                    raise ConstraintError(f"{what}: the points of {node} do not rise in time at {offset:g} ns: "
                                          f"{[round(item, 6) for item in times]}")
        if self.start.at(self.low) < 0 or self.end <= max(self.start.at(self.low), self.start.at(self.high)):
            raise ConstraintError(f"{what}: the window does not follow its start")


def _edge(t50: Time, ramp: float, before: int, after: int) -> list[tuple[Time, int]]:
    return [(Time(t50.base - ramp / 2, t50.sign), before), (Time(t50.base + ramp / 2, t50.sign), after)]


def _pulse(t50: float, ramp: float, before: int) -> list[tuple[Time, int]]:
    """A pulse away from level before, its first edge at t50 and its second the offset later."""
    return _edge(Time(t50), ramp, before, 1 - before) + _edge(Time(t50, 1), ramp, 1 - before, before)


def _edge_arc(cell: Cell):
    edges = [arc for arc in cell.arcs if arc.is_edge]
    if len(edges) != 1 or not edges[0].data_pin:
        raise ConstraintError(f"{cell.name}: needs exactly one edge arc with a data pin")
    return edges[0]


def _held(cell: Cell, driven: set[str]) -> dict[str, str]:
    """A clear kept off and a scan enable kept low."""
    held = {pin: ("vpwr" if level == "vdd" else "0") for pin, level in cell.inactive.items()}
    if cell.test_pin:
        held[cell.test_pin] = "0"
    missing = [pin for pin in cell.inputs if pin.lower() not in driven and pin not in held]
    if missing:
        raise ConstraintError(f"{cell.name}: input {', '.join(missing)} is neither driven nor held")
    return held


def settle_time(vdd: float, temps) -> float:
    """Several output delays, at the slowest of the given temperatures."""
    return SETTLE_DELAYS * DELAY_ESTIMATE * max(slowdown(vdd, temp) for temp in temps)


def latch_bench(cell: Cell, check: ConstraintArc, table: str, related: float, constrained: float, span: float,
                settle: float) -> Bench:
    edge_arc = _edge_arc(cell)
    gate, data, output = edge_arc.related_pin.lower(), edge_arc.data_pin.lower(), cell.output.lower()
    opened = 1 if edge_arc.timing_type == "rising_edge" else 0
    closed = 1 - opened
    ramp = related / span
    rising = table == "rise_constraint"
    if check.is_pulse:
        data_ramp = PULSE_DATA_SLEW / span
        close_1 = EARLY + ramp / 2
        data_at = close_1 + ramp / 2 + PREPARE + data_ramp / 2
        opening = data_at + data_ramp / 2 + PREPARE + ramp / 2
        high = ramp + PULSE_RELAXED
        sources = {
            gate: [(Time(0), opened)] + _edge(Time(close_1), ramp, opened, closed) + _pulse(opening, ramp, closed),
            data: [(Time(0), 0)] + _edge(Time(data_at), data_ramp, 0, 1),
        }
        return Bench(sources, {}, output, 1, Time(opening - ramp / 2), opening + high + ramp / 2 + settle,
                     Time(opening), ramp + PULSE_FLOOR, high, floor=True)

    data_ramp = constrained / span
    high = ramp / 2 + data_ramp / 2 + MARGIN
    if check.timing_type.startswith("setup"):
        value = 1 if rising else 0
        closing = EARLY + high + data_ramp / 2
        sources = {
            gate: [(Time(0), opened)] + _edge(Time(closing), ramp, opened, closed),
            data: [(Time(0), 1 - value)] + _edge(Time(closing, -1), data_ramp, 1 - value, value),
        }
        return Bench(sources, {}, output, value, Time(closing - data_ramp / 2, -1),
                     closing + high + data_ramp / 2 + settle, Time(closing, -1), -high, high)

    # hold: the latch takes the value well ahead of closing, and the data leaves it the offset after
    kept = 0 if rising else 1
    first = EARLY + data_ramp / 2
    closing = first + data_ramp / 2 + settle + high + data_ramp / 2
    sources = {
        gate: [(Time(0), opened)] + _edge(Time(closing), ramp, opened, closed),
        data: [(Time(0), 1 - kept)] + _edge(Time(first), data_ramp, 1 - kept, kept)
        + _edge(Time(closing, 1), data_ramp, kept, 1 - kept),
    }
    return Bench(sources, {}, output, kept, Time(first - data_ramp / 2), closing + high + data_ramp / 2 + settle,
                 Time(first), -high, high)


def clock_gate_bench(cell: Cell, check: ConstraintArc, table: str, related: float, constrained: float, span: float,
                     settle: float, state: str = "") -> Bench:
    clock = cell.arcs[0].related_pin.lower()
    enables = [pin for pin in cell.inputs if pin.lower() != clock and pin != cell.test_pin]
    if len(enables) != 1:
        raise ConstraintError(f"{cell.name}: a clock gate needs one enable")
    gate, output = enables[0].lower(), cell.output.lower()
    ramp = related / span
    rising = table == "rise_constraint"
    if check.is_pulse:
        data_ramp = PULSE_DATA_SLEW / span
        first = EARLY + ramp / 2
        enable_at = first + ramp / 2 + PREPARE + data_ramp / 2
        falling = enable_at + data_ramp / 2 + PREPARE + ramp / 2
        high = ramp + PULSE_RELAXED
        end = falling + high + ramp / 2 + settle
        # GATE moves while CLK is high and the latch is closed: up for the enabling capture, when the latch holds
        # the 0 it took while CLK was low, and down for the disabling one, when it holds 1 and GCLK is high
        if state not in (ENABLING, DISABLING):
            raise ConstraintError(f"{check.key}: a clock gate's pulse width is searched from {ENABLING} or "
                                  f"{DISABLING}, not {state!r}")
        was = 0 if state == ENABLING else 1
        sources = {
            clock: [(Time(0), 0)] + _edge(Time(first), ramp, 0, 1) + _pulse(falling, ramp, 1),
            gate: [(Time(0), was)] + _edge(Time(enable_at), data_ramp, was, 1 - was),
        }
        if state == ENABLING:
            # GCLK rises with the CLK edge that ends the pulse, and its delay is the push-out's
            return Bench(sources, {}, output, 1, Time(falling - ramp / 2), end, Time(falling, 1), ramp + PULSE_FLOOR,
                         high, floor=True)
        # GCLK falls with CLK at the pulse's start and must stay low after it: there is no output edge at the
        # passing end, so there is no push-out, and any rise of GCLK through 10% of VDD after the pulse starts fails
        return Bench(sources, {}, output, 0, Time(falling - ramp / 2), end, None, ramp + PULSE_FLOOR, high,
                     floor=True)

    data_ramp = constrained / span
    high = ramp / 2 + data_ramp / 2 + MARGIN
    if check.timing_type.startswith("setup"):
        value = 1 if rising else 0
        edge = EARLY + high + data_ramp / 2
        enable = [(Time(0), 1 - value)] + _edge(Time(edge, -1), data_ramp, 1 - value, value)
    else:
        value = 0 if rising else 1
        edge = EARLY + PREPARE + high + data_ramp / 2
        enable = [(Time(0), value)] + _edge(Time(edge, 1), data_ramp, value, 1 - value)
    # the window ends where CLK starts to fall, so a runt GCLK fails
    end = edge + ramp / 2 + settle
    sources = {clock: [(Time(0), 0)] + _edge(Time(edge), ramp, 0, 1) + [(Time(end), 1), (Time(end + ramp), 0)],
               gate: enable}
    if value:
        return Bench(sources, {}, output, 1, Time(edge - ramp / 2), end, Time(edge), -high, high)
    return Bench(sources, {}, output, 0, Time(EARLY), end, None, -high, high)


def flip_flop_bench(cell: Cell, check: ConstraintArc, table: str, related: float, constrained: float, span: float,
                    settle: float) -> Bench:
    edge_arc = _edge_arc(cell)
    if edge_arc.timing_type != "rising_edge":
        raise ConstraintError(f"{cell.name}: only a rising-edge flip-flop is benched")
    clock, data, output = edge_arc.related_pin.lower(), edge_arc.data_pin.lower(), cell.output.lower()
    ramp = related / span
    rising = table == "rise_constraint"
    # The first clock edge loads the old value, because the master holds no known state at the operating point.
    # Q settles within half the window at the kit's smallest load, and so does the master while CLK is low.
    load = EARLY + ramp / 2
    low = settle / 2
    release = load + ramp / 2 + low + ramp / 2
    preset = [(Time(0), 0)] + _edge(Time(load), ramp, 0, 1)
    if check.is_pulse:
        data_ramp = PULSE_DATA_SLEW / span
        high = ramp + PULSE_RELAXED
        if rising:
            # a high pulse: the master takes the new value while CLK is low
            data_at = release + ramp / 2 + PREPARE + data_ramp / 2
            edge = data_at + data_ramp / 2 + low + ramp / 2
            clock_points = preset + _edge(Time(release), ramp, 1, 0) + _pulse(edge, ramp, 0)
            reference, start, end = Time(edge), Time(edge - ramp / 2), edge + high + ramp / 2 + settle
        else:
            # a low pulse: the master must take the new value inside it
            data_at = load + ramp / 2 + PREPARE + data_ramp / 2
            falling = data_at + data_ramp / 2 + PREPARE + ramp / 2
            clock_points = preset + _pulse(falling, ramp, 1)
            reference, start, end = Time(falling, 1), Time(falling - ramp / 2), falling + high + ramp / 2 + settle
        sources = {clock: clock_points, data: [(Time(0), 0)] + _edge(Time(data_at), data_ramp, 0, 1)}
        return Bench(sources, _held(cell, set(sources)), output, 1, start, end, reference, ramp + PULSE_FLOOR, high,
                     floor=True)

    data_ramp = constrained / span
    high = ramp / 2 + data_ramp / 2 + MARGIN
    if check.timing_type.startswith("setup"):
        value = 1 if rising else 0
        edge = max(load + ramp / 2 + PREPARE + high + data_ramp / 2, release + ramp + low)
        data_points = [(Time(0), 1 - value)] + _edge(Time(edge, -1), data_ramp, 1 - value, value)
    else:
        value = 0 if rising else 1
        first = load + ramp / 2 + PREPARE + data_ramp / 2
        edge = max(release + ramp + low, first + data_ramp / 2 + PREPARE + high + data_ramp / 2)
        data_points = ([(Time(0), 1 - value)] + _edge(Time(first), data_ramp, 1 - value, value)
                       + _edge(Time(edge, 1), data_ramp, value, 1 - value))
    sources = {clock: preset + _edge(Time(release), ramp, 1, 0) + _edge(Time(edge), ramp, 0, 1), data: data_points}
    return Bench(sources, _held(cell, set(sources)), output, value, Time(edge - ramp / 2),
                 edge + high + data_ramp / 2 + settle, Time(edge), -high, high)


BENCHES = {"latch": latch_bench, "clock_gate": clock_gate_bench, "flip_flop": flip_flop_bench}


def constraint_bench(cell: Cell, check: ConstraintArc, table: str, related: float, constrained: float | None,
                     span: float, settle: float, state: str = "") -> Bench:
    if state not in pulse_states(cell, check):
        raise ConstraintError(f"{check.key}: no state {state!r}; it is searched from "
                              f"{', '.join(repr(item) for item in pulse_states(cell, check))}")
    if table not in check.tables:
        raise ConstraintError(f"{check.key} has no {table} table; it has {', '.join(check.tables)}")
    if cell.kind not in BENCHES:
        raise ConstraintError(f"{cell.name}: no constraint bench for a {cell.kind}")
    if check.is_pulse != (constrained is None):
        raise ConstraintError(f"{check.key}: a pulse width takes the related slew alone, a setup or hold both slews")
    for slew in (related, constrained):
        if slew is not None and not (math.isfinite(slew) and slew > 0):
            raise ConstraintError(f"{check.key}: slew {slew!r} is not a positive number")
    named = {"state": state} if state else {}
    bench = BENCHES[cell.kind](cell, check, table, related, constrained, span, settle, **named)
    bench.held = bench.held or _held(cell, set(bench.sources))
    fastest = min(related, PULSE_DATA_SLEW if constrained is None else constrained) / span
    bench.max_step_ps = min(max(1e3 * fastest * STEP_SHARE, STEP_BOUNDS_PS[0]), STEP_BOUNDS_PS[1])
    bench.check(f"{check.key} {table}")
    return bench


# searches and their deck

@dataclass
class Search:
    key: str
    table: str
    # (related slew,) for a pulse width, else (related slew, constrained slew)
    entry: tuple
    temp: float
    bench: Bench
    # earlier searches of the same entry at the nearest temperatures, for a narrow bracket
    seed: int | None = None
    trend: int | None = None
    ratio: float = 0.0
    width: float = 0.0
    # the bisection's limits, and whether a neighbouring temperature may seed a narrow bracket
    steps: int = STEPS
    resolution: float = RESOLUTION
    seeded: bool = True
    # the latch state a clock gate's pulse width is searched from, else ""
    state: str = ""
    # the committed library's value of the same entry (ns), which seeds the full search's last bracket
    committed: float | None = None

    @property
    def label(self) -> str:
        entry = ", ".join(f"{value:g}" for value in self.entry)
        return f"{self.key}/{self.table}/({entry})/{self.temp:g}C" + (f"/{self.state}" if self.state else "")


def order_searches(searches: list[Search]) -> list[Search]:
    """Each entry's temperatures from the one nearest 25 °C outwards, each seeded by its nearest done neighbour."""
    by_entry: dict[tuple, list[Search]] = {}
    for search in searches:
        by_entry.setdefault((search.key, search.table, search.entry, search.state), []).append(search)
    ordered = []
    for group in by_entry.values():
        temps = [search.temp for search in group]
        if len(set(temps)) != len(temps):
            raise ConstraintError(f"{group[0].key} {group[0].table} {group[0].entry}: a temperature twice")
        group.sort(key=lambda search: (abs(search.temp - 25.0), search.temp))
        done: list[Search] = []
        for search in group:
            if done and search.seeded:
                nearest = min(done, key=lambda item: (abs(item.temp - search.temp), item.temp))
                search.seed = id(nearest)
                search.width = NARROW_WIDTH + NARROW_PER_KELVIN * abs(search.temp - nearest.temp)
                # the slope from the two nearest done points on the same side
                side = [item for item in done if item is not nearest
                        and (item.temp - nearest.temp) * (search.temp - nearest.temp) < 0]
                if side:
                    trend = min(side, key=lambda item: abs(item.temp - nearest.temp))
                    search.trend = id(trend)
                    search.ratio = (search.temp - nearest.temp) / (nearest.temp - trend.temp)
            done.append(search)
            ordered.append(search)
    # ids become positions in the deck
    position = {id(search): number for number, search in enumerate(ordered)}
    for search in ordered:
        if search.seed is not None:
            search.seed = position[search.seed]
        if search.trend is not None:
            search.trend = position[search.trend]
    return ordered


def _source_line(node: str, count: int) -> str:
    pairs = " ".join(f"{{{node}_t{index}*1e-9}} {{{node}_l{index}*vdd}}" for index in range(count))
    return f"vin_{node} {node} 0 pwl({pairs})"


def _point_values(points: list[tuple[Time, int]], count: int, stop: float, offset: float) -> list[tuple[float, int]]:
    values = [(moment.at(offset), level) for moment, level in points]
    # unused points sit past the stop at the last level
    values += [(stop + 1.0 + index, values[-1][1]) for index in range(count - len(points))]
    return values


@dataclass
class Deck:
    cell: str
    vdd: float
    searches: list[Search]
    text: str
    name: str = ""


def fixed_lines(bench: Bench, counts: dict[str, int]) -> list[str]:
    """The source points that do not move with the offset, set once a search."""
    lines = []
    for node, points in bench.sources.items():
        for index, (time, level) in enumerate(_point_values(points, counts[node], bench.stop, 0.0)):
            if index >= len(points) or not points[index][0].sign:
                lines.append(f"alterparam {node}_t{index}={time:.9g}")
            lines.append(f"alterparam {node}_l{index}={level:.9g}")
    return lines


def run_lines(bench: Bench, thresholds: Thresholds, vdd: float, temp: float) -> str:
    """One run at the offset in vector off, judged by the pass rule into ok; the push-out limit is drel."""
    output = bench.output
    hold_level = (1 - RAIL_SHARE) if bench.target else RAIL_SHARE
    away = "fall" if bench.target else "rise"
    toward = "rise" if bench.target else "fall"
    _, out_level = thresholds.delay_levels("rise", toward)
    run = [f"let t_start = {bench.start.expression()}*1e-9"]
    for node, points in bench.sources.items():
        for index, (moment, _) in enumerate(points):
            if moment.sign:
                run += [f"let tmp = {moment.expression()}", f"alterparam {node}_t{index}=$&tmp"]
    run += [
        "reset",
        f"option temp={temp:g}",
        "let q_away = 1",
        "let q_out = 1",
        f"tran {bench.max_step_ps:.3g}p {bench.stop:.9g}n 0 {bench.max_step_ps:.3g}p",
        f"meas tran q_end find v({output}) at={bench.end:.9g}n",
        # the output must not leave the band round its new rail once inside it
        f"meas tran q_away when v({output})={hold_level * vdd:.6g} {away}=1 td=$&t_start",
    ]
    if bench.reference is not None:
        run.append(f"meas tran q_out when v({output})={out_level * vdd:.6g} {toward}=1 td=$&t_start")
    run.append("let ok = 1")
    if bench.target:
        run += [f"if q_end < {hold_level * vdd:.6g}", "let ok = 0", "end"]
    else:
        run += [f"if q_end > {hold_level * vdd:.6g}", "let ok = 0", "end"]
    run += [f"if q_away < {bench.end * 1e-9:.9g}", "let ok = 0", "end"]
    if bench.reference is not None:
        run += [f"let delay = q_out*1e9 - {bench.reference.expression()}",
                f"if q_out > {bench.end * 1e-9:.9g}", "let ok = 0", "end",
                f"if delay > {1 + PUSH_OUT:g}*drel", "let ok = 0", "end"]
    run.append("destroy $curplot")
    return "\n".join(run)


def last_bracket(search: Search) -> tuple[float, float, int] | None:
    """The last bracket of a full search that ended on the committed value, and the steps it took: one final
    bracket width under the value, or above the bottom of the full bracket where the value is at its floor.
    None where the value lies outside the full bracket, which no full search of this bench can have ended on."""
    bench, width, steps = search.bench, search.bench.high - search.bench.low, 0
    while steps < search.steps and width > search.resolution:
        width /= 2
        steps += 1
    if search.committed - width > bench.high or search.committed + width < bench.low:
        return None
    low = search.committed - width
    if low < bench.low:
        low = bench.low
    high = min(low + width, bench.high)
    return low, high, steps


def search_block(number: int, search: Search, counts: dict[str, int], thresholds: Thresholds, vdd: float) -> str:
    bench = search.bench
    lines = [f"* {number}: {search.label}"] + fixed_lines(bench, counts)
    run_text = run_lines(bench, thresholds, vdd, search.temp)

    lines += [f"let full_lo = {bench.low:.9g}", f"let full_hi = {bench.high:.9g}", "let status = 0", "let n = 0",
              "let drel = 1e3", "let delay = 0",
              # the relaxed run, at the passing end of the full bracket, gives the push-out its delay
              "let off = full_hi", run_text, "if ok = 0", f"let status = {RELAXED_FAILS}", "end", "let drel = delay",
              "let lo = full_lo", "let hi = full_hi", "let narrow = 0", f"let seeded = {SEED_NONE}"]
    found = RAMP_LIMITED if bench.floor else NO_BRACKET
    centre = None
    # The committed value is the top of the full search's last bracket, up to 1.5 ps wide at slow ramps, and that
    # bracket is checked again; a bisection inside it would end elsewhere. A value outside the full bracket falls
    # back at once.
    bracket = last_bracket(search) if search.committed is not None else None
    if search.committed is not None and bracket is None:
        lines += ["if status = 0", f"let seeded = {SEED_FELL_BACK}", "end"]
    if bracket is not None:
        low, high, steps = bracket
        lines += ["if status = 0", f"let seeded = {SEED_HELD}", f"let lo = {low:.9g}", f"let hi = {high:.9g}",
                  "let narrow = 1", f"let n = {steps}", "end",
                  "if (narrow = 1) & (hi < full_hi)", "let off = hi", run_text, "if ok = 0", "let narrow = 0",
                  "let lo = full_lo", "let hi = full_hi", "let n = 0", "end", "end",
                  "if narrow = 1", "let off = lo", run_text, "if ok = 1",
                  "if lo > full_lo", "let narrow = 0", "let lo = full_lo", "let hi = full_hi", "let n = 0", "else",
                  f"let status = {found}", "end", "end", "end",
                  "if (status = 0) & (narrow = 0)", f"let seeded = {SEED_FELL_BACK}", "end"]
    elif search.seed is not None:
        centre, width = f"r{search.seed}", search.width
        if search.trend is not None:
            centre = f"r{search.seed} + (r{search.seed} - r{search.trend})*{search.ratio:.9g}"
        valid = f"(status = 0) & (r{search.seed} < {NO_VALUE / 10:g})" + (
            f" & (r{search.trend} < {NO_VALUE / 10:g})" if search.trend is not None else "")
    if centre is not None:
        full = ["let narrow = 0", "let lo = full_lo", "let hi = full_hi"]
        lines += [f"if {valid}", f"let centre = {centre}", f"let lo = centre - {width:.9g}",
                  f"let hi = centre + {width:.9g}",
                  "if lo < full_lo", "let lo = full_lo", "end", "if hi > full_hi", "let hi = full_hi", "end",
                  "if hi - lo > 0", "let narrow = 1", "else", "let lo = full_lo", "let hi = full_hi", "end",
                  "end",
                  # the narrow bracket is checked at both ends, and the full one takes over where it fails; the
                  # relaxed run has already passed at the full bracket's top
                  "if (narrow = 1) & (hi < full_hi)", "let off = hi", run_text, "if ok = 0", *full, "end", "end",
                  "if narrow = 1", "let off = lo", run_text, "if ok = 1",
                  # a pass at the full bracket's bottom ends the search as the full bracket would
                  "if lo > full_lo", *full, "else", f"let status = {found}", "end", "end", "end"]
    lines += ["if (status = 0) & (narrow = 0)", "let off = lo", run_text, "if ok = 1", f"let status = {found}", "end",
              "end",
              f"while (status = 0) & (n < {search.steps}) & (hi - lo > {search.resolution:g})",
              "let off = (lo + hi)/2", run_text, "if ok = 1", "let hi = off", "else", "let lo = off", "end",
              "let n = n + 1", "end",
              f"let r{number} = {NO_VALUE:g}",
              "if status = 0", f"let r{number} = hi", "end",
              f"if status = {RAMP_LIMITED}", f"let r{number} = lo", "end",
              f'echo "{POINT_MARK} s{number}"',
              "print status lo hi drel n seeded"]
    return "\n".join(lines)


VECTORS = ("ok", "off", "tmp", "lo", "hi", "full_lo", "full_hi", "status", "n", "drel", "delay", "centre", "narrow",
           "seeded", "t_start", "q_away", "q_out")


def _source_counts(benches: list[Bench]) -> dict[str, int]:
    counts = {}
    for bench in benches:
        for node, points in bench.sources.items():
            counts[node] = max(counts.get(node, 0), len(points))
    return counts


def _deck_text(title: str, header: str, benches: list[Bench], vdd: float, temp: float, extra: list[str],
               blocks: list[str], results: int) -> str:
    counts = _source_counts(benches)
    params = {"vdd": vdd}
    first = benches[0]
    for node, count in counts.items():
        points = first.sources.get(node, [(Time(0), 0)])
        for index, (time, level) in enumerate(_point_values(points, count, first.stop, first.high)):
            params[f"{node}_t{index}"] = time
            params[f"{node}_l{index}"] = level
    setup = [f"let {name} = 0" for name in VECTORS] + [f"let r{number} = {NO_VALUE:g}" for number in range(results)]
    return render("constraints.sp", title=title, header=header, reltol=f"{RELTOL:g}",
                  params="\n".join(f".param {name}={value:.9g}" for name, value in params.items()),
                  temp=f"{temp:g}",
                  body="\n".join([_source_line(node, count) for node, count in counts.items()] + extra),
                  setup="\n".join(setup), searches="\n\n".join(blocks))


def constraint_deck(kit: Kit | None, thresholds: Thresholds, cell: Cell | None, vdd: float,
                    searches: list[Search]) -> Deck:
    """Every search of one cell at one supply, in one ngspice process. Without a cell, the searches' own
    sources drive the output, as the tests' synthetic benches do."""
    name = cell.name if cell else "synthetic"
    if not searches:
        raise ConstraintError(f"{name} at {vdd:.2f} V: no search to run")
    for search in searches:
        search.bench.check(search.label)
    ordered = order_searches(searches)
    benches = [search.bench for search in ordered]
    held, output = benches[0].held, benches[0].output
    if any(bench.held != held or bench.output != output for bench in benches):
        raise ConstraintError(f"{name}: searches hold different pins or watch different outputs")
    counts = _source_counts(benches)
    blocks = [search_block(number, search, counts, thresholds, vdd) for number, search in enumerate(ordered)]
    header, extra = "", []
    if cell is not None:
        header = f'.lib "{kit.models}" {PROCESS}\n.include "{kit.cell_netlist}"'
        nets = {pin: pin.lower() for pin in cell.inputs}
        nets.update(held)
        nets[cell.output] = output
        extra = [instance(kit, "xcell", cell.name, nets), f"cload {output} 0 {LOAD_PF * 1e-12:.9g}"]
    text = _deck_text(f"{name} constraints at {vdd:.2f} V", header, benches, vdd, ordered[0].temp, extra, blocks,
                      len(ordered))
    return Deck(name, vdd, ordered, text, f"constraints/{name}/{vdd:.3f}")


def judge_deck(kit: Kit | None, thresholds: Thresholds, cell: Cell | None, vdd: float, temp: float, bench: Bench,
               relaxed: float, offsets: list[float]) -> Job:
    """The pass rule at each given offset, with the push-out measured against relaxed (ns): a second simulation
    of a searched value, or a recorded waveform judged alone."""
    counts = _source_counts([bench])
    lines = fixed_lines(bench, counts) + [f"let drel = {relaxed:.9g}"]
    run = run_lines(bench, thresholds, vdd, temp)
    for number, offset in enumerate(offsets):
        lines += [f"let off = {offset:.9g}", run, f'echo "{POINT_MARK} o{number}"', "print ok delay"]
    header, extra = "", []
    if cell is not None:
        header = f'.lib "{kit.models}" {PROCESS}\n.include "{kit.cell_netlist}"'
        nets = {pin: pin.lower() for pin in cell.inputs}
        nets.update(bench.held)
        nets[cell.output] = bench.output
        extra = [instance(kit, "xcell", cell.name, nets), f"cload {bench.output} 0 {LOAD_PF * 1e-12:.9g}"]
    name = cell.name if cell else "recorded"
    text = _deck_text(f"{name} pass rule at {len(offsets)} offsets", header, [bench], vdd, temp, extra,
                      ["\n".join(lines)], 0)
    return Job(f"judge/{name}/{vdd:.3f}/{temp:g}", text, measures_may_fail=True, stops=(bench.stop * 1e-9,))


def judged(points: dict[str, dict[str, float]], offsets: list[float]) -> list[bool]:
    """The pass rule's verdict at each offset of a judge deck."""
    verdicts = []
    for number in range(len(offsets)):
        values = points.get(f"o{number}")
        if values is None or "ok" not in values:
            raise ConstraintError(f"no verdict at offset {offsets[number]:g} ns")
        verdicts.append(values["ok"] > 0.5)
    return verdicts


def deck_job(deck: Deck) -> Job:
    stops = tuple(sorted({search.bench.stop * 1e-9 for search in deck.searches}))
    return Job(deck.name, deck.text, measures_may_fail=True, stops=stops)


# results

@dataclass(frozen=True)
class Found:
    """One search's outcome: the value in ns where found, else the reason."""
    label: str
    value: float | None
    outcome: int
    steps: int
    # the relaxed delay in ns that the push-out is measured against, where the bench has one
    relaxed: float | None
    width: float
    # one of SEEDS
    seeded: int = 0


def read_found(deck: Deck, points: dict[str, dict[str, float]]) -> dict[int, Found]:
    found = {}
    for number, search in enumerate(deck.searches):
        values = points.get(f"s{number}")
        if values is None:
            raise ConstraintError(f"{deck.name}: no result for search {number} ({search.label})")
        missing = [name for name in ("status", "lo", "hi", "drel", "n", "seeded") if name not in values]
        if missing:
            raise ConstraintError(f"{deck.name}: search {number} ({search.label}) gives no {', '.join(missing)}")
        outcome = int(round(values["status"]))
        if outcome not in OUTCOMES:
            raise ConstraintError(f"{deck.name}: search {number} ({search.label}) ends in an unknown state "
                                  f"{values['status']:g}")
        value = {FOUND: values["hi"], RAMP_LIMITED: values["lo"]}.get(outcome)
        relaxed = values["drel"] if search.bench.reference is not None and outcome != RELAXED_FAILS else None
        seeded = int(round(values["seeded"]))
        if seeded not in SEEDS or (seeded != SEED_NONE and search.committed is None):
            raise ConstraintError(f"{deck.name}: search {number} ({search.label}) gives seed state "
                                  f"{values['seeded']:g}, which its bracket does not allow")
        # a held seed takes no bisection step, and its count is the full search's, which stops the loop
        steps = 0 if seeded == SEED_HELD else int(round(values["n"]))
        found[number] = Found(search.label, value, outcome, steps, relaxed, values["hi"] - values["lo"], seeded)
    return found


def written(by_state: dict[str, Found]) -> Found:
    """The search that one entry's written value comes from: the larger of a clock gate's two pulse widths,
    or the first state without a value, whose outcome is the reason; a single state's search as it is."""
    if not by_state:
        raise ConstraintError("no search to write a value from")
    missing = [item for item in by_state.values() if item.value is None]
    if missing:
        return missing[0]
    return max(by_state.values(), key=lambda item: item.value)
