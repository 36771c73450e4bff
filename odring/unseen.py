"""The fitted tables and the study's coefficients against the runs at the unseen points, which the fit never reads."""

from dataclasses import dataclass, field
from pathlib import Path

from .checks import Comparison, worst
from .config import Config
from .corners import DIRECTIONS, corner_tables, unseen_comparisons
from .decks import point_label
from .loop_rows import left_out_from
from .model import CellModel
from .sweep import arc_by_key, arc_tables
from .sweep_fit import FitResult
from .sweep_runs import folders, read_operating, read_tables


@dataclass
class UnseenResult:
    # arc: (vdd, temp): comparisons
    tables: dict = field(default_factory=dict)
    # (arc, edge): [(point, error %)]
    study: dict = field(default_factory=dict)

    def misses(self) -> dict[str, Comparison]:
        found = {}
        for key, by_point in self.tables.items():
            failed = [item for items in by_point.values() for item in items if not item.passed]
            if failed:
                found[key] = worst(failed)
        return found


def check_unseen(config: Config, models: dict[str, CellModel], fits: FitResult, build: Path) -> UnseenResult:
    """The fitted tables against every direct run at -40 and 125 °C, and the study's coefficients against the
    rings and benches there."""
    plan = config.sweep
    _, unseen_folder = folders(build, config.view)
    result = UnseenResult()
    for key in plan.arcs:
        if key not in fits.arcs:
            continue
        arc = arc_by_key(key)
        nominal = arc_tables(models[arc.cell], arc)
        _, records = read_tables(unseen_folder, key)
        result.tables[key] = {}
        for vdd in plan.unseen_supplies:
            for temp in plan.unseen_temps:
                written, _ = corner_tables(fits.arcs[key], nominal, temp, vdd)
                result.tables[key][vdd, temp] = unseen_comparisons(key, written, records, vdd, temp)
    if not fits.study:
        return result
    operating = read_operating(unseen_folder)
    for key in plan.arcs:
        for edge in DIRECTIONS:
            if (key, edge) not in fits.study:
                continue
            fit = fits.study[key, edge]
            result.study[key, edge] = [
                (point_label(vdd, temp), 100 * (fit.predict(temp, vdd) - value) / value)
                for (vdd, temp), value in sorted(operating[key].delays[edge].items())]
    return result


def use_case_left_out(fits: FitResult, unseen: UnseenResult) -> dict[str, str]:
    """Arcs whose fit misses its residual or an unseen point, with the whole cells that go with them."""
    misses = dict(fits.runs_failed)
    for key, item in fits.residual_misses().items():
        misses[key] = "; ".join(filter(None, [misses.get(key), f"fit residual {item.name} {item.error_pct:+.3f}% "
                                              f"({item.error_ps:+.3f} ps, limit {item.limit_ps:.3f} ps)"]))
    for key, item in unseen.misses().items():
        reason = f"unseen corners {item.name} {item.error_pct:+.2f}% ({item.error_ps:+.2f} ps, limit {item.limit_ps:.2f} ps)"
        misses[key] = "; ".join(filter(None, [misses.get(key), reason]))
    return left_out_from([], misses)
