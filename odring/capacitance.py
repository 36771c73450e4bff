"""Input pin capacitance as charge over swing, from the current of an ideal ramp source."""

import threading
from pathlib import Path

from .cells import Cell
from .decks import Point, batch_deck, instance, point_label, side_net
from .kit import Kit
from .model import Thresholds
from .runner import Job, Result, run_one

PROCESS = "tt"

# bench timing (ns)
START = 0.2
SLEW = 0.1
WINDOW = 2.0


class CapacitanceError(RuntimeError):
    pass


def capacitance_state(cell: Cell, pin: str) -> dict[str, str]:
    """Levels of the other inputs while pin is driven.

    A pin that is the related pin of an arc is measured with that arc's side pins held
    (GATE at VDD for D of dlxtp_1 and CLK of dlclkp_1). An input the cell keeps inactive is held
    there (RESET_B of dfrtp_2 high), and every other input at 0, so GATE of dlxtp_1 sees D at 0
    and GATE of dlclkp_1 sees CLK low with the latch open.
    """
    state = {}
    for arc in cell.arcs:
        if arc.related_pin == pin:
            state.update(arc.side)
            break
    for other in cell.inputs:
        if other != pin:
            state.setdefault(other, cell.inactive.get(other, "0"))
    return state


def capacitance_deck(kit: Kit, thresholds: Thresholds, cell: Cell, pin: str, vdd: float, temp: float,
                     points: list[tuple[float, float]] | None = None) -> str:
    """One point at (vdd, temp), or with points one deck point per (vdd, temp), each labelled by it."""
    ramp = SLEW / thresholds.ramp_span
    rise = START
    fall = START + WINDOW
    node = pin.lower()
    waveform = f"pwl(0 0 {rise}n 0 {rise + ramp:.6g}n {{vdd}} {fall}n {{vdd}} {fall + ramp:.6g}n 0)"
    nodes = {other: side_net(level) for other, level in capacitance_state(cell, pin).items()}
    nodes[pin] = node
    nodes[cell.output] = cell.output.lower()
    body = f"vin_{node} {node} 0 {waveform}\n{instance(kit, 'xcell', cell.name, nodes)}"
    measures = []
    for direction, begin in (("rise", rise), ("fall", fall)):
        measures += [
            f"meas tran {direction}_integral integ i(vin_{node}) from={begin - 0.1:.6g}n to={begin + WINDOW - 0.05:.6g}n",
            # integ prints its window after the value, so the value is printed again alone
            f"let {direction}_charge = {direction}_integral",
            f"print {direction}_charge",
        ]
    stop = fall + WINDOW
    if points is None:
        deck_points = [Point("capacitance", vdd, temp, stop, measures)]
    else:
        deck_points = [Point(point_label(*point), *point, stop, measures) for point in points]
    return batch_deck(kit, f"{cell.name} {pin} capacitance", "", body, deck_points, process=PROCESS)


def charge_over_swing(result: Result, point: str, vdd: float, name: str) -> dict[str, float]:
    """Rise and fall capacitance in pF from the charge measured at one point of a run, over a swing of vdd."""
    # The source current is negative while it charges the pin.
    capacitance = {
        "rise": -result.value(point, "rise_charge") / vdd * 1e12,
        "fall": result.value(point, "fall_charge") / vdd * 1e12,
    }
    for direction, value in capacitance.items():
        if value <= 0:
            raise CapacitanceError(f"{name}: {direction} capacitance {value:g} pF is not positive; see {result.log}")
    return capacitance


def pin_capacitance(kit: Kit, thresholds: Thresholds, cell: Cell, pin: str, vdd: float, temp: float, root: Path,
                    lock: threading.Semaphore | None = None) -> dict[str, float]:
    """Rise and fall capacitance of one input in pF, from the charge its source delivers over the edge."""
    name = f"tables_{cell.name}_{pin}_capacitance_{point_label(vdd, temp)}"
    result = run_one(Job(name, capacitance_deck(kit, thresholds, cell, pin, vdd, temp)), root, lock)
    return charge_over_swing(result, "capacitance", vdd, name)


def pin_capacitances(kit: Kit, thresholds: Thresholds, cell: Cell, pin: str, points: list[tuple[float, float]],
                     root: Path, lock: threading.Semaphore | None = None) -> dict[tuple, dict[str, float]]:
    """pin_capacitance at every (vdd, temp) of points, in one ngspice process."""
    if not points:
        raise CapacitanceError(f"{cell.name} {pin}: no point to measure the capacitance at")
    name = f"capacitance_{cell.name}_{pin}_{len(points)}points"
    deck = capacitance_deck(kit, thresholds, cell, pin, *points[0], points=list(points))
    result = run_one(Job(name, deck), root, lock)
    found = {}
    for vdd, temp in points:
        label = point_label(vdd, temp)
        found[vdd, temp] = charge_over_swing(result, label, vdd, f"{name} at {label}")
    return found
