"""One SPICE bench per timed path: the path's cells from the kit's netlists, each stage loaded by its fanout in
the mapped netlist, side inputs held where they sensitise the path, and the launching flip-flop made to switch
its Q with the reported edge (third round, T3)."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .cells import get_cell
from .checks import BOUND_PCT, FLOOR_PS, Comparison
from .decks import MAX_STEP_PS, Point, batch_deck, instance, point_label, side_net
from .delay_bench import clear_step
from .kit import Kit
from .model import Thresholds
from .netlist import Netlist
from .runner import Job, JobError, run_jobs
from .sta_report import TimedPath

# the timed-path gate: a whole path against its bench, and each stage at the arc bound
PATH_BOUND_PCT = 10.0
STAGE_BOUND_PCT = BOUND_PCT
STAGE_FLOOR_PS = FLOOR_PS
# The one class with a wider figure, twice the arc bound: a gate driven by a flip-flop's Q. Q's edge has the 20 to
# 80% slew that OpenSTA reports (43.07 ps in the twisted ring's bench against 43.06 ps), but not a ramp's shape,
# and the gate after it switches 3.1 ps sooner than our table bench's ramp makes it (doc/design.rst)
AFTER_Q_BOUND_PCT = 2 * BOUND_PCT
AFTER_Q_FLOOR_PS = 2 * FLOOR_PS

# waveform timing (ns)
RESET_RELEASE = 0.5
# the clock stays high past its ramp for this many times the path's reported arrival, and 2 ns at least, and
# low as long again, so that every path net settles before the next edge
SETTLE_ARRIVALS = 3.0
SETTLE_LEAST = 2.0

# flip-flop pins the bench drives itself
CLOCK_PIN, CLEAR_PIN, DATA_PIN = "CLK", "RESET_B", "D"


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    input_net: str
    output_net: str
    # OpenSTA's arc delay, ns
    delay: float


@dataclass
class PathBench:
    path: TimedPath
    stages: list
    deck: str
    label: str
    # measure name of each stage, and of the whole path
    measures: list = field(default_factory=list)


@dataclass
class PathResult:
    name: str
    stages: list
    arrival: Comparison

    @property
    def passed(self) -> bool:
        return self.arrival.passed and all(stage.passed for stage in self.stages)


def short(cell: str) -> str:
    return cell.split("__")[-1]


def node(net: str) -> str:
    """A netlist net as a SPICE node name."""
    return "n_" + re.sub(r"[^\w]", "_", net)


def cell_outputs(netlist: Netlist) -> dict[str, tuple]:
    return {item.cell: (get_cell(item.cell).output,) for item in netlist.instances.values()}


def path_stages(path: TimedPath, netlist: Netlist) -> list[Stage]:
    """Each cell arc of the path with its nets in the netlist, from the launching clock pin on."""
    found = []
    for before, after in path.stages:
        name = after.instance
        if name is None or before.instance != name or name not in netlist.instances:
            raise PathError(f"{path.name}: {before.pin} to {after.pin} is not an arc of one instance of the netlist")
        item = netlist.instances[name]
        for pin in (before.pin_name, after.pin_name):
            if pin not in item.pins:
                raise PathError(f"{path.name}: {name} ({item.cell}) has no pin {pin}")
        found.append(Stage(name, short(item.cell), before.pin_name, after.pin_name, before.edge, after.edge,
                           item.pins[before.pin_name], item.pins[after.pin_name], after.delay))
    if not found or get_cell(found[0].cell).kind != "flip_flop" or found[0].input_pin != CLOCK_PIN:
        raise PathError(f"{path.name}: the path must start at a flip-flop's {CLOCK_PIN}")
    return found


def sensitising_levels(stage: Stage) -> dict[str, str]:
    """Side pins of a gate stage at the levels of the characterised arc with the reported sense."""
    cell = get_cell(stage.cell)
    sense = "positive_unate" if stage.input_edge == stage.output_edge else "negative_unate"
    arcs = [arc for arc in cell.arcs if arc.related_pin == stage.input_pin and arc.pin == stage.output_pin
            and arc.timing_sense == sense]
    if len(arcs) != 1:
        raise PathError(f"{stage.instance} ({stage.cell}): no {sense} arc from {stage.input_pin} to "
                        f"{stage.output_pin}")
    return dict(arcs[0].side)


def build_bench(kit: Kit, thresholds: Thresholds, path: TimedPath, netlist: Netlist, vdd: float, temp: float,
                clock_ramp: float, input_ramp: float, load: float) -> PathBench:
    """The bench of one path at one supply and temperature; ramps in ns as table transitions, load in pF."""
    stages = path_stages(path, netlist)
    outputs = cell_outputs(netlist)
    launch = netlist.instances[stages[0].instance]
    clock_net, clear_net = launch.pins[CLOCK_PIN], launch.pins.get(CLEAR_PIN)

    # nets that switch, and side nets held at one level for every pin on them
    switching = [stages[0].output_net] + [stage.output_net for stage in stages[1:]]
    if len(set(switching)) != len(switching):
        raise PathError(f"{path.name}: the path passes a net twice")
    held = {}
    for stage in stages[1:]:
        for pin, level in sensitising_levels(stage).items():
            net = netlist.instances[stage.instance].pins[pin]
            if net in switching:
                raise PathError(f"{path.name}: {net} drives {stage.instance}/{pin} as a side input and switches on the "
                                f"path")
            if held.setdefault(net, level) != level:
                raise PathError(f"{path.name}: side net {net} is needed both high and low")

    # every instance on the path or on a path net
    placed = [stage.instance for stage in stages]
    loads, copies = [], []
    for net in switching:
        for name, pin in netlist.sinks(net, outputs):
            if name == launch.name:
                # the launching flip-flop's own D takes a source, so a copy of it stands in as the load
                copies.append(net)
            elif name and name not in placed and name not in loads:
                loads.append(name)
    ports = [pin for net in switching for name, pin in netlist.sinks(net, outputs) if not name]

    def nets_of(name: str) -> dict:
        item = netlist.instances[name]
        connected = {}
        for pin, net in item.pins.items():
            if name == launch.name and pin == DATA_PIN:
                connected[pin] = "launch_d"
            elif net == clock_net:
                connected[pin] = "clk"
            elif clear_net is not None and net == clear_net:
                connected[pin] = "clear"
            elif net in switching:
                connected[pin] = node(net)
            elif pin in outputs[item.cell]:
                connected[pin] = f"open_{node(name)}_{pin}"
            else:
                connected[pin] = side_net(held.get(net, "0"))
        return connected

    # The launching flip-flop takes the old value at the first clock edge, makes the reported edge at the second
    # and returns at the third, so that every path net makes both edges after the measures start.
    span = thresholds.ramp_span
    clock_full, input_full = clock_ramp / span, input_ramp / span
    high = clock_full + max(SETTLE_LEAST, SETTLE_ARRIVALS * path.arrival)
    first = RESET_RELEASE + input_full + 0.5
    second, third = first + 2 * high, first + 4 * high
    # D moves in the middle of a high phase, after the clock ramp has ended
    change = first + clock_full + (high - clock_full) / 2
    back = change + 2 * high
    stop = third + high
    final = 1 if stages[0].output_edge == "rise" else 0

    def pwl(points: list) -> str:
        return "pwl(" + " ".join(f"{time:.6g}n {'{vdd}' if level else '0'}" for time, level in points) + ")"

    clock = [(0, 0)]
    for edge in (first, second, third):
        clock += [(edge, 0), (edge + clock_full, 1), (edge + high, 1), (edge + high + clock_full, 0)]
    data = [(0, 1 - final), (change, 1 - final), (change + input_full, final), (back, final),
            (back + input_full, 1 - final)]
    clear = [(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + input_full, 1)]
    lines = [f"vclk clk 0 {pwl(clock)}",
             f"vclear clear 0 {pwl(clear)}",
             f"vd launch_d 0 {pwl(data)}"]
    lines += [instance(kit, f"x{node(name)}", short(netlist.instances[name].cell), nets_of(name))
              for name in placed + loads]
    copy = {pin: f"open_copy_{pin}" for pin in launch.pins}
    copy.update({CLOCK_PIN: "clk", CLEAR_PIN: "clear"})
    lines += [instance(kit, f"xcopy_{number}", short(launch.cell), copy | {DATA_PIN: node(net)})
              for number, net in enumerate(copies)]
    lines += [f"cload_{number} {node(port)} 0 {load:g}p" for number, port in enumerate(ports)]

    # each stage from its input's crossing to its output's, after the data input has changed
    measures, names = [], []
    for number, stage in enumerate(stages):
        start = "clk" if number == 0 else node(stage.input_net)
        names.append(f"stage{number}")
        measures.append(crossing_delay(names[-1], start, stage.input_edge, node(stage.output_net), stage.output_edge,
                                       thresholds, vdd, change))
    names.append("arrival")
    measures.append(crossing_delay("arrival", "clk", stages[0].input_edge, node(stages[-1].output_net),
                                   stages[-1].output_edge, thresholds, vdd, change))

    label = point_label(vdd, temp)
    point = Point(label, vdd, temp, stop, measures)
    title = f"path {path.name} of {netlist.module}: {' '.join(stage.instance for stage in stages)}"
    deck = batch_deck(kit, title, "", "\n".join(lines), [point], max_step_ps=source_step(clock, clear, data))
    return PathBench(path, stages, deck, label, names)


def source_step(*sources: list) -> float:
    """The largest step up to the decks' own whose time points meet none of the sources' corners half-way
    between two points, the way the table benches choose theirs: ngspice's step collapses there (hdll's dfrtp_2
    stopped with timestep too small at a clock corner 812.5 steps of 1 ps after the data source's last one)."""
    corners = sorted({time for points in sources for time, _ in points})
    spans = [later - earlier for earlier, later in zip(corners, corners[1:]) if later > earlier]
    return clear_step(MAX_STEP_PS, spans)


def crossing_delay(name: str, start: str, start_edge: str, end: str, end_edge: str, thresholds: Thresholds,
                   vdd: float, after_ns: float) -> str:
    start_level = (thresholds.input_rise if start_edge == "rise" else thresholds.input_fall) / 100 * vdd
    end_level = (thresholds.output_rise if end_edge == "rise" else thresholds.output_fall) / 100 * vdd
    return (f"meas tran {name} trig v({start}) val={start_level:.6g} td={after_ns:.6g}n {start_edge}=1 "
            f"targ v({end}) val={end_level:.6g} td={after_ns:.6g}n {end_edge}=1")


def stage_bound(stages: list[Stage], number: int) -> tuple[float, float]:
    """The bound of one stage, in % and its floor in ps: the arc bound, or the wider figure of a gate whose input
    is a flip-flop's output."""
    if number > 0 and get_cell(stages[number - 1].cell).kind == "flip_flop":
        return AFTER_Q_BOUND_PCT, AFTER_Q_FLOOR_PS
    return STAGE_BOUND_PCT, STAGE_FLOOR_PS


def compare(bench: PathBench, values: dict[str, float]) -> PathResult:
    """OpenSTA's stage delays and arrival against the bench's; a missing measure fails."""
    missing = [name for name in bench.measures if name not in values]
    if missing:
        raise PathError(f"{bench.path.name}: the bench gave no {', '.join(missing)}")
    stages = [Comparison(f"{bench.path.name}/{stage.instance}/{stage.input_pin}->{stage.output_pin}/"
                         f"{stage.output_edge}", stage.delay * 1e3, values[name] * 1e12,
                         *stage_bound(bench.stages, number))
              for number, (stage, name) in enumerate(zip(bench.stages, bench.measures))]
    arrival = Comparison(f"{bench.path.name}/arrival", bench.path.arrival * 1e3, values["arrival"] * 1e12,
                         PATH_BOUND_PCT, 0.0)
    return PathResult(bench.path.name, stages, arrival)


def run_benches(benches: list[PathBench], workers: int, root: Path) -> list[PathResult]:
    jobs = [Job(f"path_{bench.path.name}_{bench.label}", bench.deck) for bench in benches]
    try:
        results = run_jobs(jobs, workers, root, progress=False)
    except JobError as error:
        raise PathError(str(error)) from None
    return [compare(bench, results[job.name].points.get(bench.label, {})) for bench, job in zip(benches, jobs)]
