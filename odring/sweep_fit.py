"""The fit of a finished sweep: the table model of every swept entry and the study's coefficients."""

from dataclasses import dataclass, field
from pathlib import Path

from .checks import Comparison, worst
from .config import NOMINAL_USE_CASE, Config
from .corners import (DIRECTIONS, ArcFit, CornerError, Operating, SlopeCheck, coefficient_row, fit_arc, fit_operating,
                      noise_pairs, read_coefficients, slope_checks, write_coefficients)
from .forms import SUPPLY_HOLDOUT_SUPPLIES, ScoreError, score_noise
from .fit import FitError, StudyFit
from .model import CellModel
from .sweep import arc_by_key, arc_tables, load
from .sweep_runs import folders, halved_folder, read_operating, read_tables


@dataclass
class FitResult:
    arcs: dict[str, ArcFit] = field(default_factory=dict)
    operating: dict[str, Operating] = field(default_factory=dict)
    study: dict[tuple[str, str], StudyFit] = field(default_factory=dict)
    slopes: list[SlopeCheck] = field(default_factory=list)
    # arcs whose coefficients could not be fitted, with the reason
    failed: dict[str, str] = field(default_factory=dict)
    # arcs with a failed table run in the sweep, which have no table model
    runs_failed: dict[str, str] = field(default_factory=dict)
    # the hold-out score's own noise, in shares of the unseen gate's limit
    noise: float = 0.0

    def residual_misses(self) -> dict[str, Comparison]:
        """The worst residual of every arc that misses 0.3% or 0.3 ps at some fit point."""
        misses = {}
        for key, fit in self.arcs.items():
            failed = [item for item in fit.residuals if not item.passed]
            if failed:
                misses[key] = worst(failed)
        return misses


def failed_arcs(config: Config, build: Path) -> dict[str, str]:
    """Swept arcs with a failed run, and what failed."""
    # a sample fitted from a whole build's runs sees only its own arcs
    failed = load(build / "sweep" / config.folder / "failed.json")
    return {key: reason for key, reason in failed.items() if key in config.sweep.arcs}


def measure_noise(config: Config, models: dict[str, CellModel], build: Path) -> float:
    """The hold-out score's own noise: its largest change on the noise sample's entries when the step is halved."""
    plan = config.sweep
    fit_folder = folders(build, config.folder)[0]
    pairs = []
    failed = failed_arcs(config, build)
    for key in plan.noise_arcs:
        if key in failed:
            raise CornerError(f"{key}: the noise sample's runs failed, so the score's noise is not measured")
        arc = arc_by_key(key)
        # the noise sample holds the kit's entries only, so its own saved grid is the one compared
        grid, halved = read_tables(halved_folder(build, config.folder), key)
        _, records = read_tables(fit_folder, key)
        pairs += noise_pairs(key, arc_tables(models[arc.cell], arc), grid[0], grid[1], records, halved,
                             plan.supplies, plan.entry_temps)
    try:
        return score_noise(pairs, "the noise sample " + ", ".join(plan.noise_arcs),
                           len(plan.supplies) >= SUPPLY_HOLDOUT_SUPPLIES)
    except ScoreError as error:
        raise CornerError(str(error)) from None


def fit_tables(config: Config, models: dict[str, CellModel], build: Path,
               noise: float | None = None) -> dict[str, ArcFit]:
    """The table model of every swept entry, from the fit grid's runs only."""
    fit_folder, _ = folders(build, config.folder)
    failed = failed_arcs(config, build)
    if noise is None:
        noise = measure_noise(config, models, build)
    fits = {}
    for key in config.sweep.arcs:
        if key in failed:
            continue
        arc = arc_by_key(key)
        grid, records = read_tables(fit_folder, key)
        fits[key] = fit_arc(key, arc_tables(models[arc.cell], arc), grid[0], grid[1], records,
                            config.sweep.supplies, config.sweep.entry_temps, noise)
    return fits


def fit_sweep(config: Config, models: dict[str, CellModel], build: Path, coefficients: Path, source: str) -> FitResult:
    """The table model and the study's coefficients, from the fit grid's runs only.

    The coefficients are written first and read back for the slope check, so the check judges the file."""
    plan = config.sweep
    fit_folder, _ = folders(build, config.folder)
    result = FitResult(noise=measure_noise(config, models, build), operating=read_operating(fit_folder))
    result.arcs = fit_tables(config, models, build, result.noise)
    rows = []
    result.runs_failed = failed_arcs(config, build)
    result.failed.update(result.runs_failed)
    for key in plan.arcs:
        if key in result.failed:
            continue
        if key not in result.operating:
            raise RuntimeError(f"{key}: the sweep saved no operating point for it")
        # a ring point that failed has no value, so its arc gets no coefficients and is reported
        try:
            fits = fit_operating(result.operating[key], plan.supplies, plan.temps)
        except (CornerError, FitError) as error:
            result.failed[key] = str(error)
            continue
        rows += [coefficient_row(result.operating[key], edge, fits[edge]) for edge in DIRECTIONS]
    write_coefficients(coefficients, rows, source)
    result.study = read_coefficients(coefficients)
    for key in plan.arcs:
        if key in result.failed:
            continue
        for edge in DIRECTIONS:
            if (key, edge) not in result.study:
                raise RuntimeError(f"{coefficients} has no row for {key} {edge}")
            result.slopes += slope_checks(key, edge, result.study[key, edge], result.operating[key].delays[edge],
                                          plan.supplies, plan.temps)
    return result


def load_models(config: Config, build: Path) -> dict[str, CellModel]:
    models = {}
    for cell in config.tabled:
        path = build / "models" / config.folder / NOMINAL_USE_CASE / f"{cell}.json"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing; run the main job with this configuration first")
        models[cell] = CellModel.load(path)
    return models
