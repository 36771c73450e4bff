"""Batched decks: one process steps through its points with alterparam, reset and option temp."""

from dataclasses import dataclass, field

from .kit import Kit, subckt_ports
from .runner import POINT_MARK, render

MAX_STEP_PS = 1.0
RAILS = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
# nets of a held side pin
LEVELS = {"vdd": "vpwr", "0": "0"}


@dataclass
class Point:
    label: str
    vdd: float
    temp: float
    tstop_ns: float
    measures: list[str]
    params: dict = field(default_factory=dict)
    saves: tuple = ()
    # the deck's step when not set
    max_step_ps: float | None = None


def point_block(point: Point, max_step_ps: float = MAX_STEP_PS) -> str:
    max_step_ps = point.max_step_ps or max_step_ps
    # reset restores the deck's .temp, so option temp must follow it
    lines = [f"alterparam vdd={point.vdd:g}"]
    lines += [f"alterparam {name}={value:g}" for name, value in point.params.items()]
    lines += ["reset", f"option temp={point.temp:g}"]
    if point.saves:
        lines.append("save " + " ".join(f"v({node})" for node in point.saves))
    lines.append(f"tran {max_step_ps:g}p {point.tstop_ns:.7g}n 0 {max_step_ps:g}p")
    lines.append(f'echo "{POINT_MARK} {point.label}"')
    lines += point.measures
    return "\n".join(lines)


def batch_deck(kit: Kit, title: str, subckts: str, body: str, points: list[Point],
               process: str = "tt", params: dict | None = None, max_step_ps: float = MAX_STEP_PS) -> str:
    if not points:
        raise ValueError("a deck needs at least one point")
    declared = "".join(f".param {name}={value:g}\n" for name, value in (params or {}).items())
    return render(
        "batch.sp",
        title=title,
        models=kit.models,
        process=process,
        cells=kit.cell_netlist,
        vdd=f"{points[0].vdd:g}",
        temp=f"{points[0].temp:g}",
        subckts=declared + subckts,
        body=body,
        points="\n\n".join(point_block(point, max_step_ps) for point in points),
    )


def point_label(vdd: float, temp: float) -> str:
    sign = "n" if temp < 0 else ""
    return f"{sign}{abs(temp):g}C_{vdd:.2f}".replace(".", "v")


def cross(name: str, node: str, level: float, edge: str, index: int) -> str:
    return f"meas tran {name} when v({node})={level:.6g} {edge}={index}"


def delay(name: str, node_from: str, edge_from: str, node_to: str, edge_to: str, level_from: float,
          level_to: float | None = None, index: int = 1) -> str:
    level_to = level_from if level_to is None else level_to
    return (f"meas tran {name} trig v({node_from}) val={level_from:.6g} {edge_from}={index} "
            f"targ v({node_to}) val={level_to:.6g} {edge_to}={index}")


def side_net(level: str) -> str:
    return LEVELS[level]


def instance(kit: Kit, name: str, cell: str, nets: dict) -> str:
    """One kit cell, its power pins on the rails and every other port on a net of nets."""
    ports = subckt_ports(kit, cell)
    missing = [port for port in ports if port not in nets and port not in RAILS]
    if missing:
        raise ValueError(f"{cell}: no net for {', '.join(missing)}")
    connected = [nets.get(port, RAILS.get(port)) for port in ports]
    return f"{name} {' '.join(connected)} {kit.full_name(cell)}"
