"""Loop against direct at each point, and the arcs and cells that its misses leave out."""

import threading
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import loops
from .cells import get_cell
from .checks import Comparison
from .decks import point_label
from .kit import Kit
from .runner import Job, Result, run_jobs

QUANTITIES = ("d", "d_rise", "d_fall")


@dataclass
class LoopRow:
    cell: str
    vdd: float
    temp: float
    stage5: str
    ring: dict
    bench: dict
    comparisons: list = field(default_factory=list)
    failed: str = ""

    @property
    def point(self) -> str:
        return point_label(self.vdd, self.temp)


def job_name(kind: str, cell: str, vdd: float | None, max_step_ps: float, loop: str = "", cycles: int = 0) -> str:
    parts = [kind, cell] + ([loop] if loop else []) + ([f"{vdd:.2f}"] if vdd is not None else [])
    return "/".join(parts + ([str(cycles)] if cycles else []) + [f"{max_step_ps:g}ps"])


def read_rings(results: dict[str, Result], keys: set, cycles: int, max_step_ps: float) -> dict:
    """Both rings of every (cell, vdd, temp) key, from the ring jobs' results."""
    measured = {}
    for cell, vdd, temp in keys:
        measured[cell, vdd, temp] = {
            loop: loops.ring_point(
                results[job_name("ring", cell, None, max_step_ps, loop, cycles)].points[point_label(vdd, temp)],
                cycles)
            for loop in ("test", "reference")
        }
    return measured


def loop_points(kit: Kit, cells: dict, supplies: list, temps: list, workers: int, root: Path,
                max_step_ps: float = 1.0, lock: threading.Semaphore | None = None) -> list[LoopRow]:
    """cells: {cell: stage 5 size}. One bench process per cell and supply, and two ring processes per cell."""
    bench_jobs = [
        Job(job_name("bench", cell, vdd, max_step_ps),
            loops.bench_deck(kit, cell, (size,), [(vdd, temp) for temp in temps], max_step_ps=max_step_ps))
        for cell, size in cells.items() for vdd in supplies
    ]
    benches = run_jobs(bench_jobs, workers, root, lock=lock)

    chains = {}
    for cell in cells:
        for vdd in supplies:
            result = benches[job_name("bench", cell, vdd, max_step_ps)]
            for temp in temps:
                values = result.points[point_label(vdd, temp)]
                chains[cell, vdd, temp] = (loops.bench_chain(values, "t0"), loops.bench_chain(values, "r0"))

    # every supply of a ring in one process, because loading the models costs as much as a point
    def ring_jobs(cycles, wanted):
        jobs = []
        for cell, size in cells.items():
            for loop, chain_index in (("test", 0), ("reference", 1)):
                points = [(vdd, temp, chains[cell, vdd, temp][chain_index].period_estimate)
                          for vdd in supplies for temp in temps if (cell, vdd, temp) in wanted]
                if points:
                    jobs.append(Job(job_name("ring", cell, None, max_step_ps, loop, cycles),
                                    loops.ring_deck(kit, cell, loop, size, points, cycles, max_step_ps)))
        return jobs

    everything = set(chains)
    rings = run_jobs(ring_jobs(loops.MEASURED_CYCLES, everything), workers, root, lock=lock)
    measured = read_rings(rings, everything, loops.MEASURED_CYCLES, max_step_ps)

    # one extension for unsettled points
    unsettled = {key for key, pair in measured.items() if not all(point.settled for point in pair.values())}
    if unsettled:
        extended = run_jobs(ring_jobs(loops.EXTENDED_CYCLES, unsettled), workers, root, lock=lock)
        measured.update(read_rings(extended, unsettled, loops.EXTENDED_CYCLES, max_step_ps))

    rows = []
    for cell, vdd, temp in sorted(everything):
        test_chain, reference_chain = chains[cell, vdd, temp]
        test_ring, reference_ring = measured[cell, vdd, temp]["test"], measured[cell, vdd, temp]["reference"]
        bench = {
            "d": test_chain.d, "d_rise": test_chain.d_rise, "d_fall": test_chain.d_fall,
            "q_transition": test_chain.q_transition, "n5_transition": test_chain.n5_transition,
            "stage6_rise": test_chain.stage6[0] - reference_chain.stage6[0],
            "stage6_fall": test_chain.stage6[1] - reference_chain.stage6[1],
        }
        row = LoopRow(cell, vdd, temp, cells[cell], {}, bench)
        ring = {
            "period_test": test_ring.period_ns, "period_reference": reference_ring.period_ns,
            "settle_test": test_ring.settle, "settle_reference": reference_ring.settle,
            "cycles": max(test_ring.cycles, reference_ring.cycles),
        }
        if not (test_ring.settled and reference_ring.settled):
            row.failed = (f"ring not settled after {ring['cycles']} cycles "
                          f"(test {100 * test_ring.settle:.4f}%, reference {100 * reference_ring.settle:.4f}%)")
        else:
            delay = loops.loop_delay(test_ring, reference_ring)
            ring.update(d=delay.d, d_rise=delay.d_rise, d_fall=delay.d_fall)
            row.comparisons = [Comparison(f"{cell}/{quantity}/{row.point}", 1e3 * ring[quantity], 1e3 * bench[quantity])
                               for quantity in QUANTITIES]
        row.ring = ring
        rows.append(row)
    return rows


def rows_to_json(rows: list[LoopRow]) -> list:
    out = []
    for row in rows:
        data = asdict(row)
        data["comparisons"] = [
            {"name": c.name, "ring_ps": c.measured_ps, "bench_ps": c.reference_ps, "error_ps": c.error_ps,
             "error_pct": c.error_pct, "limit_ps": c.limit_ps, "passed": c.passed}
            for c in row.comparisons
        ]
        out.append(data)
    return out


def left_out_from(loop_rows: list[LoopRow], table_misses: dict) -> dict:
    """Liberty keys to leave out, with the measured reason. A latch or flip-flop without its clock arc goes whole."""
    left_out = {}
    for row in loop_rows:
        reasons = [f"{c.name} {c.error_pct:+.2f}% (limit {c.limit_ps:.2f} ps)" for c in row.comparisons if not c.passed]
        if row.failed:
            reasons.append(f"{row.point} {row.failed}")
        if reasons:
            key = get_cell(row.cell).loop_arc.key
            left_out[key] = "; ".join(filter(None, [left_out.get(key), "loop against direct: " + ", ".join(reasons)]))
    for key, reason in table_misses.items():
        left_out[key] = "; ".join(filter(None, [left_out.get(key), reason]))

    # whole cells
    for cell_name in {key.split("/")[0] for key in left_out}:
        cell = get_cell(cell_name)
        missed = [arc for arc in cell.arcs if arc.key in left_out]
        enables = [arc.name for arc in missed if arc.is_edge]
        if len(missed) == len(cell.arcs):
            left_out[cell_name] = "every arc missed"
        elif cell.kind in ("latch", "flip_flop") and enables:
            arc, kind = ("enable arc", "latch") if cell.kind == "latch" else ("clock arc", "flip-flop")
            left_out[cell_name] = f"its {arc} {', '.join(sorted(enables))} missed, and a {kind} is not written without it"
    return left_out
