"""Differential ring oscillators and their opened chains (the direct bench)."""

from collections import Counter
from dataclasses import dataclass, field

from .cells import Cell, get_cell
from .decks import Point, batch_deck, cross, delay, instance, point_label, side_net
from .kit import Kit, subckt_ports

STAGES = 10
SUT_AFTER = 5
# the kit's inverters up to x8, in the order that breaks a tie
STAGE5_SIZES = ("inv_1", "inv_2", "inv_4", "inv_6", "inv_8", "clkinv_1", "clkinv_2", "clkinv_4", "clkinv_8")
DROPPED_CYCLES = 4
MEASURED_CYCLES = 16
EXTENDED_CYCLES = 32
SETTLE_LIMIT = 5e-5
EN_RISE_NS = 0.1
SOURCE_RAMP_NS = 0.05
LOOP_PORTS = ("a", "en", "n0", "n5", "q", "n6", "n10", "vpwr")


def loop_subckt(kit: Kit, cell: Cell, loop: str, stage5: str) -> str:
    """One loop body with its input a left open; the ring ties a to n10."""
    if loop not in ("test", "reference"):
        raise ValueError(f"unknown loop {loop}")
    stage6_input = "q" if loop == "test" else "n5"
    dummy_input = "n5" if loop == "test" else "q"
    lines = [f".subckt odring_loop_{loop} {' '.join(LOOP_PORTS)}"]

    # stage 0 and the first half
    lines.append(instance(kit, "x0", "nand2_1", {"A": "a", "B": "en", "Y": "n0"}))
    for stage in range(1, SUT_AFTER + 1):
        size = stage5 if stage == SUT_AFTER else "inv_1"
        lines.append(instance(kit, f"x{stage}", size, {"A": f"n{stage - 1}", "Y": f"n{stage}"}))

    # structure under test and the dummy
    sut_nets = {cell.loop_input: f"n{SUT_AFTER}", cell.output: "q"}
    sut_nets.update({pin: side_net(level) for pin, level in cell.loop_side.items()})
    lines.append(instance(kit, "xsut", cell.name, sut_nets))
    lines.append(instance(kit, "xdummy", "inv_1", {"A": dummy_input, "Y": "dummy"}))

    # second half
    lines.append(instance(kit, "x6", "inv_1", {"A": stage6_input, "Y": "n6"}))
    for stage in range(7, STAGES + 1):
        lines.append(instance(kit, f"x{stage}", "inv_1", {"A": f"n{stage - 1}", "Y": f"n{stage}"}))
    lines.append(".ends")
    return "\n".join(lines)


# matched loading

def net_pins(kit: Kit, subckt: str, net: str) -> Counter:
    pins = Counter()
    for line in subckt.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        cell = fields[-1]
        for port, connected in zip(subckt_ports(kit, cell), fields[1:-1]):
            if connected == net:
                pins[(cell.split("__")[-1], port)] += 1
    return pins


def subckt_text(deck: str, name: str) -> str:
    lines = deck.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    except StopIteration:
        raise ValueError(f"no subcircuit {name} in the deck") from None
    end = next(i for i in range(start, len(lines)) if lines[i].strip() == ".ends")
    return "\n".join(lines[start:end + 1])


@dataclass
class LoadingResult:
    passed: bool
    differences: dict = field(default_factory=dict)


def matched_loading(kit: Kit, test_deck: str, reference_deck: str, nets=("n5", "q")) -> LoadingResult:
    test = subckt_text(test_deck, "odring_loop_test")
    reference = subckt_text(reference_deck, "odring_loop_reference")
    differences = {}
    for net in nets:
        test_pins, reference_pins = net_pins(kit, test, net), net_pins(kit, reference, net)
        if not test_pins or not reference_pins:
            raise ValueError(f"net {net} has no pins in one of the loops")
        if test_pins != reference_pins:
            differences[net] = {"test": sorted(test_pins.elements()), "reference": sorted(reference_pins.elements())}
    return LoadingResult(not differences, differences)


# rings

def ring_measures(vdd: float, cycles: int) -> list[str]:
    half = vdd / 2
    last = DROPPED_CYCLES + cycles + 1
    measures = [cross(f"r{k}", "n0", half, "rise", k) for k in range(DROPPED_CYCLES + 1, last + 1)]
    for node, tag in (("q", "hq"), ("n5", "hn")):
        measures += [delay(f"{tag}{k}", node, "rise", node, "fall", half, index=k)
                     for k in range(DROPPED_CYCLES + 1, last)]
    return measures


def ring_deck(kit: Kit, cell_name: str, loop: str, stage5: str, points: list[tuple],
              cycles: int = MEASURED_CYCLES, max_step_ps: float = 1.0) -> str:
    """points: (vdd, temp, period_estimate_ns) for each point."""
    cell = get_cell(cell_name)
    body = "\n".join([
        f"ven en 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.01}n {{vdd}})",
        f"xring n10 en n0 n5 q n6 n10 vpwr odring_loop_{loop}",
    ])
    deck_points = [
        Point(point_label(vdd, temp), vdd, temp, EN_RISE_NS + (cycles + 7) * period,
              ring_measures(vdd, cycles), saves=("n0", "n5", "q"))
        for vdd, temp, period in points
    ]
    return batch_deck(kit, f"{loop} ring, {cell.name}, stage 5 {stage5}", loop_subckt(kit, cell, loop, stage5),
                      body, deck_points, max_step_ps=max_step_ps)


@dataclass
class RingPoint:
    period_ns: float
    halves_ns: tuple
    settle: float
    high_q_ns: float
    high_n5_ns: float
    cycles: int

    @property
    def settled(self) -> bool:
        return self.settle < SETTLE_LIMIT


def settling(crossings: list[float]) -> tuple[float, tuple, float]:
    """Period and the relative gap between the half means, from rising crossings in ns."""
    if len(crossings) < 3 or (len(crossings) - 1) % 2:
        raise ValueError(f"need an even number of periods, got {len(crossings) - 1}")
    if any(later <= earlier for earlier, later in zip(crossings, crossings[1:])):
        raise ValueError("crossings are not increasing")
    cycles = len(crossings) - 1
    middle = cycles // 2
    period = (crossings[-1] - crossings[0]) / cycles
    halves = ((crossings[middle] - crossings[0]) / middle, (crossings[-1] - crossings[middle]) / middle)
    return period, halves, abs(halves[0] - halves[1]) / period


def ring_point(values: dict, cycles: int) -> RingPoint:
    last = DROPPED_CYCLES + cycles + 1
    try:
        crossings = [values[f"r{k}"] * 1e9 for k in range(DROPPED_CYCLES + 1, last + 1)]
        high_q = [values[f"hq{k}"] * 1e9 for k in range(DROPPED_CYCLES + 1, last)]
        high_n5 = [values[f"hn{k}"] * 1e9 for k in range(DROPPED_CYCLES + 1, last)]
    except KeyError as missing:
        raise ValueError(f"ring point lacks measure {missing}") from None
    period, halves, settle = settling(crossings)
    return RingPoint(period, halves, settle, sum(high_q) / cycles, sum(high_n5) / cycles, cycles)


@dataclass
class LoopDelay:
    d: float
    d_rise: float
    d_fall: float


def loop_delay(test: RingPoint, reference: RingPoint) -> LoopDelay:
    """SUT delay in ns from the two rings; the high time of q holds the SUT fall delay."""
    d = (test.period_ns - reference.period_ns) / 2
    d_fall = test.high_q_ns - reference.high_n5_ns
    d_rise = (test.period_ns - test.high_q_ns) - (reference.period_ns - reference.high_n5_ns)
    return LoopDelay(d, d_rise, d_fall)


# direct bench

def bench_measures(vdd: float, prefix: str) -> list[str]:
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    n5, q, n6, n10 = (f"{prefix}{node}" for node in ("5", "q", "6", "10"))
    return [
        delay(f"{prefix}_d_rise", n5, "rise", q, "rise", half),
        delay(f"{prefix}_d_fall", n5, "fall", q, "fall", half),
        delay(f"{prefix}_q_tr_rise", q, "rise", q, "rise", low, high),
        delay(f"{prefix}_q_tr_fall", q, "fall", q, "fall", high, low),
        delay(f"{prefix}_n5_tr_rise", n5, "rise", n5, "rise", low, high),
        delay(f"{prefix}_n5_tr_fall", n5, "fall", n5, "fall", high, low),
        delay(f"{prefix}_s6_rise", q if prefix.startswith("t") else n5, "rise", n6, "fall", half),
        delay(f"{prefix}_s6_fall", q if prefix.startswith("t") else n5, "fall", n6, "rise", half),
        delay(f"{prefix}_open_rise", "src", "rise", n10, "fall", half),
        delay(f"{prefix}_open_fall", "src", "fall", n10, "rise", half),
    ]


def bench_gap_ns(vdd: float) -> float:
    return 2.5 * (1.8 / vdd) ** 2


def bench_deck(kit: Kit, cell_name: str, stage5_sizes: tuple, points: list[tuple], max_step_ps: float = 1.0,
               chains: tuple = ("test", "reference")) -> str:
    """The test and reference loops opened at stage 0, one pair per stage 5 size.

    The chain prefix is t or r, then the size index (t0, r0, t1, ...). Sizing needs the
    test chains alone, and leaves the others out to halve its run."""
    cell = get_cell(cell_name)
    letters = {"test": "t", "reference": "r"}
    subckts = []
    for index, size in enumerate(stage5_sizes):
        for loop in chains:
            subckts.append(loop_subckt(kit, cell, loop, size).replace(f"odring_loop_{loop}", f"odring_loop_{loop}_{index}"))
    start = 0.2
    gap = bench_gap_ns(min(vdd for vdd, _ in points))
    fall = start + gap
    body = [f"vsrc src 0 pwl(0 0 {start}n 0 {start + SOURCE_RAMP_NS}n {{vdd}} {fall}n {{vdd}} "
            f"{fall + SOURCE_RAMP_NS}n 0)"]
    prefixes = []
    for index, _ in enumerate(stage5_sizes):
        for loop in chains:
            prefix = f"{letters[loop]}{index}"
            prefixes.append(prefix)
            nets = " ".join(f"{prefix}{node}" for node in ("0", "5", "q", "6", "10"))
            body.append(f"x{prefix} src vpwr {nets} vpwr odring_loop_{loop}_{index}")
            # the end dummy stands where stage 0 would load n10
            body.append(instance(kit, f"x{prefix}end", "nand2_1", {"A": f"{prefix}10", "B": "vpwr", "Y": f"{prefix}end"}))
    deck_points = [
        Point(point_label(vdd, temp), vdd, temp, fall + gap,
              [line for prefix in prefixes for line in bench_measures(vdd, prefix)])
        for vdd, temp in points
    ]
    title = f"direct bench, {cell.name}, stage 5 {' '.join(stage5_sizes)}"
    return batch_deck(kit, title, "\n\n".join(subckts), "\n".join(body), deck_points, max_step_ps=max_step_ps)


@dataclass
class BenchChain:
    d_rise: float
    d_fall: float
    q_transition: tuple
    n5_transition: tuple
    stage6: tuple
    period_estimate: float

    @property
    def d(self) -> float:
        return (self.d_rise + self.d_fall) / 2


def bench_chain(values: dict, prefix: str) -> BenchChain:
    def get(name):
        try:
            return values[f"{prefix}_{name}"] * 1e9
        except KeyError:
            raise ValueError(f"bench point lacks {prefix}_{name}") from None
    return BenchChain(
        get("d_rise"), get("d_fall"),
        (get("q_tr_rise"), get("q_tr_fall")),
        (get("n5_tr_rise"), get("n5_tr_fall")),
        (get("s6_rise"), get("s6_fall")),
        get("open_rise") + get("open_fall"),
    )


def transition_mismatch(chain: BenchChain) -> float:
    """Worst relative gap between the n5 and q transitions over both edges."""
    return max(abs(n5 - q) / q for n5, q in zip(chain.n5_transition, chain.q_transition))


def choose_stage5(chains: dict, limit: float = 0.10) -> tuple[str, float, bool]:
    """The size whose n5 transition is nearest q's; ties go to the smaller size."""
    best = min(chains, key=lambda size: (transition_mismatch(chains[size]), STAGE5_SIZES.index(size)))
    mismatch = transition_mismatch(chains[best])
    return best, mismatch, mismatch <= limit
