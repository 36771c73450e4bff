"""One table or constraint entry run at the sweep's own settings and at tight ones, with its fit over 20 to 70 °C."""

import math
import shlex
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import constraints
from .cells import Cell, ConstraintArc, DelayArc, get_cell
from .checks import Comparison
from .config import NOMINAL_USE_CASE, Config
from .constraint_sweep import (SEED_TEMP, constraint_by_name, entry_searches, fit_constraint, table_name,
                               written_values)
from .constraints import OUTCOMES, ConstraintError, Search, constraint_deck, deck_job, read_found
from .constraints import settle_time
from .corners import CornerError, nominal_value
from .delay_bench import STOP_SHIFTS, ArcRun
from .fit import FitError
from .flow import shown_path
from .forms import Points, ScoreError, choose, fit_form
from .kit import Kit, KitError, kit_constraint_index, kit_header, open_kit
from .liberty_reader import LibertyError, table_transitions
from .model import Table, Thresholds, check_point
from .refinement import rounded
from .runner import deck_hash, job_folder, run_one
from .views import view_kit
from .sweep import TABLES, SweepError, arc_by_key, sweep_step

TIGHT_STEP_PS = 0.5
# 0.01 ps, in ns
TIGHT_RESOLUTION = 1e-5
FIT_RANGE = (20.0, 70.0)
DEFAULT_TEMPS = (-40.0, 20.0, 25.0, 30.0, 45.0, 60.0, 65.0, 70.0, 125.0)

FITTED = "fitted"
INSIDE = "in range"
PREDICTED = "predicted"


class RemeasureError(ValueError):
    pass


# entries

@dataclass(frozen=True)
class TableEntry:
    arc: DelayArc
    table: str
    slew: float
    load: float

    @property
    def title(self) -> str:
        return f"{self.arc.key} {self.table} at {self.slew:g} ns and {1e3 * self.load:g} fF"

    @property
    def what(self) -> str:
        return f"{self.arc.key}/{self.table}/({self.slew:g}, {self.load:g})"


@dataclass(frozen=True)
class ConstraintEntry:
    cell: Cell
    check: ConstraintArc
    table: str
    # (related,) for a pulse width, else (related, constrained), in ns
    slews: tuple

    @property
    def title(self) -> str:
        shown = f"{self.slews[0]:g} ns related slew"
        if len(self.slews) > 1:
            shown += f" and {self.slews[1]:g} ns constrained slew"
        return f"{self.check.key} {self.table} at {shown}"

    @property
    def what(self) -> str:
        return f"{table_name(self.check, self.table)}/({', '.join(f'{slew:g}' for slew in self.slews)})"


def positive(values, text: str) -> None:
    for value in values:
        if not (math.isfinite(value) and value > 0):
            raise RemeasureError(f"entry {text!r}: {value!r} is not a positive number")


def parse_entry(text: str) -> TableEntry | ConstraintEntry:
    """ARC:TABLE:SLEW:LOAD (ns, pF) as odring plot --entry takes it, or CELL/PIN/TIMING_TYPE/TABLE:RELATED:CONSTRAINED
    (ns), without CONSTRAINED for a pulse width."""
    if "->" in text:
        try:
            key, table, slew, load = text.rsplit(":", 3)
            slew, load = float(slew), float(load)
        except ValueError:
            raise RemeasureError(f"entry {text!r} is not ARC:TABLE:SLEW:LOAD") from None
        try:
            arc = arc_by_key(key)
        except (SweepError, ValueError) as error:
            raise RemeasureError(str(error)) from None
        if table not in TABLES:
            raise RemeasureError(f"{table} is not one of {', '.join(TABLES)}")
        positive((slew, load), text)
        return TableEntry(arc, table, slew, load)

    name, *numbers = text.split(":")
    try:
        cell, check, table = constraint_by_name(name)
    except (ConstraintError, ValueError) as error:
        raise RemeasureError(str(error)) from None
    shape = "CELL/PIN/TIMING_TYPE/TABLE:RELATED" + ("" if check.is_pulse else ":CONSTRAINED")
    if len(numbers) != (1 if check.is_pulse else 2):
        raise RemeasureError(f"entry {text!r} is not {shape}")
    try:
        slews = tuple(float(number) for number in numbers)
    except ValueError:
        raise RemeasureError(f"entry {text!r} is not {shape}") from None
    positive(slews, text)
    return ConstraintEntry(cell, check, table, slews)


def fit_grid(entry: TableEntry | ConstraintEntry, config: Config) -> tuple:
    """The temperatures the project fits the entry on: a table entry's with the added ones, a constraint's
    without them."""
    if config.sweep is None:
        raise RemeasureError("the configuration has no [sweep], so no fit grid")
    temps = config.sweep.entry_temps if isinstance(entry, TableEntry) else config.sweep.temps
    return tuple(sorted(float(temp) for temp in temps))


def check_temps(temps, grid, vdd: float) -> tuple:
    """The given temperatures in order, each inside the models' range, holding every one of the fit grid."""
    temps = [float(temp) for temp in temps]
    for temp in temps:
        try:
            check_point(vdd, temp)
        except ValueError as error:
            raise RemeasureError(str(error)) from None
    if len(set(temps)) != len(temps):
        raise RemeasureError(f"a temperature is given twice: {temps}")
    missing = [temp for temp in grid if temp not in temps]
    if missing:
        raise RemeasureError(f"the temperatures {', '.join(f'{temp:g}' for temp in sorted(temps))} °C lack "
                             f"{', '.join(f'{temp:g}' for temp in missing)} °C of the fit grid "
                             f"({', '.join(f'{temp:g}' for temp in grid)} °C)")
    return tuple(sorted(temps))


def role(temp: float, grid) -> str:
    if temp in grid:
        return FITTED
    if FIT_RANGE[0] <= temp <= FIT_RANGE[1]:
        return INSIDE
    return PREDICTED


# nominal tables

def nominal_tables(library: Path, entry: TableEntry) -> dict[str, Table]:
    """The arc's four tables in a written nominal library; the entry must be one of their breakpoints."""
    if not library.is_file():
        raise RemeasureError(f"{library} is missing; it gives the step rule and d0 of a table entry")
    try:
        found = table_transitions(library.read_text(), str(library), TABLES)
    except LibertyError as error:
        raise RemeasureError(str(error)) from None
    if entry.arc.key not in found:
        raise RemeasureError(f"{library} has no timing group of {entry.arc.key}")
    tables = found[entry.arc.key]
    try:
        nominal_value(tables[entry.table], entry.slew, entry.load)
    except CornerError as error:
        raise RemeasureError(f"{entry.what} is no entry of {library.name}: {error}") from None
    return tables


def check_constraint_entry(kit: Kit, entry: ConstraintEntry) -> None:
    try:
        index = kit_constraint_index(kit, entry.cell.name, entry.check, entry.table)
    except KitError as error:
        raise RemeasureError(str(error)) from None
    for slew, axis in zip(entry.slews, index):
        if not any(rounded(slew) == rounded(breakpoint) for breakpoint in axis):
            raise RemeasureError(f"{entry.what}: {slew:g} ns is not on the kit's index "
                                 f"({', '.join(f'{value:g}' for value in axis)})")


# runs

@dataclass
class Measured:
    # temp: value in ns
    normal: dict
    tight: dict
    # run folders of the normal and the tight runs
    folders: list = field(default_factory=list)
    seconds: float = 0.0
    # what the normal and the tight settings were, as sentences
    settings: list = field(default_factory=list)


@dataclass(frozen=True)
class FixedStep:
    ps: float

    def __call__(self, slew: float, load: float) -> float:
        return self.ps


def arc_folders(run: ArcRun, grid: list, root: Path) -> list[Path]:
    """The finished run folders of an ArcRun's decks, found by deck hash, whichever stop it took."""
    found = []
    for attempt in range(len(STOP_SHIFTS)):
        deck, _ = run.deck(grid, attempt=attempt)
        found += [folder for folder in root.glob(f"*-{deck_hash(deck)}") if (folder / "done").is_file()]
    return found


def run_table_entry(entry: TableEntry, kit: Kit, thresholds: Thresholds, nominal: dict[str, Table], vdd: float,
                    temps: tuple, root: Path, lock: threading.Semaphore) -> Measured:
    rule = sweep_step(nominal)
    grid = [(entry.slew, entry.load)]
    arc = entry.arc
    pins = "_".join(filter(None, (arc.related_pin, arc.pin, arc.variant)))
    cell = get_cell(arc.cell)
    runs = {kind: ArcRun(kit, thresholds, cell, arc, vdd, temps[0], root, lock, step=step,
                         name=f"remeasure_{kind}_{cell.name}_{pins}_{vdd:.3f}V", temps=temps)
            for kind, step in (("normal", rule), ("tight", FixedStep(TIGHT_STEP_PS)))}

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {kind: pool.submit(run, grid) for kind, run in runs.items()}
    values = {kind: {temp: found[entry.table] for temp, found in future.result()[0].items()}
              for kind, future in futures.items()}

    measured = Measured(values["normal"], values["tight"])
    for run in runs.values():
        measured.folders += arc_folders(run, grid, root)
        measured.seconds += run.seconds
    measured.settings = [
        f"The normal run takes the sweep's step rule, a largest step of {rule(entry.slew, entry.load):g} ps at this "
        "entry (lower at a temperature where a ramp start would meet ngspice's time points), and the tight run "
        f"takes {TIGHT_STEP_PS:g} ps.",
        "Note that ngspice prints a measure to seven significant digits (1 fs for an edge before 10 ns), so a "
        "smaller difference shows as zero."]
    return measured


def constraint_searches(entry: ConstraintEntry, thresholds: Thresholds, vdd: float, temps) -> list[Search]:
    """The searches of each temperature, one from each state, each bench with its own settle time, as
    plan_searches makes them."""
    return [search for temp in temps
            for search in entry_searches(entry.cell, entry.check, entry.table, entry.slews, temp,
                                         thresholds.ramp_span, settle_time(vdd, [temp]))]


def tight_deck(kit: Kit, thresholds: Thresholds, entry: ConstraintEntry, vdd: float, search: Search):
    """One search alone in its deck, so that it has no neighbour to seed a narrow bracket from, bisected from
    the full bracket to TIGHT_RESOLUTION."""
    width = search.bench.high - search.bench.low
    search.steps = max(constraints.STEPS, math.ceil(math.log2(width / TIGHT_RESOLUTION)))
    search.resolution = TIGHT_RESOLUTION
    search.seeded = False
    deck = constraint_deck(kit, thresholds, entry.cell, vdd, [search])
    deck.name = f"remeasure/tight/{entry.cell.name}/{vdd:.3f}/{search.temp:g}"
    if search.state:
        deck.name += f"/{search.state}"
    return deck


def run_constraint_entry(entry: ConstraintEntry, kit: Kit, thresholds: Thresholds, vdd: float, temps: tuple,
                         root: Path, lock: threading.Semaphore) -> Measured:
    # normal: every temperature in one deck, seeded outwards from 25 °C as the sweep runs it
    normal = constraint_deck(kit, thresholds, entry.cell, vdd,
                             constraint_searches(entry, thresholds, vdd, sorted(set(temps) | {SEED_TEMP})))
    normal.name = f"remeasure/normal/{entry.cell.name}/{vdd:.3f}"
    decks = [normal] + [tight_deck(kit, thresholds, entry, vdd, search)
                        for search in constraint_searches(entry, thresholds, vdd, temps)]

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        results = list(pool.map(lambda deck: run_one(deck_job(deck), root, lock), decks))

    found = {}
    tight = [deck for deck in decks if deck is not normal]
    for kind, group in (("normal", [normal]), ("tight", tight)):
        searches, items = [], {}
        for deck, result in zip(decks, results):
            if deck in group:
                for number, item in read_found(deck, result.points).items():
                    items[len(searches)] = item
                    searches.append(deck.searches[number])
        # a clock gate's pulse width takes the larger of its two states, as the sweep writes it
        for key, item in written_values(searches, items, vdd)[0].items():
            if item.value is None:
                raise RemeasureError(f"{item.label} at {vdd:.2f} V: {OUTCOMES[item.outcome]}")
            found[kind, key[3]] = item
    measured = Measured({temp: found["normal", temp].value for temp in temps},
                        {temp: found["tight", temp].value for temp in temps},
                        [job_folder(deck_job(deck), root) for deck in decks], sum(result.seconds for result in results))
    normal_widths = [1e3 * found["normal", temp].width for temp in temps]
    tight_width = max(1e3 * found["tight", temp].width for temp in temps)
    measured.settings = [
        f"The normal run bisects as the sweep does, from the full bracket at {SEED_TEMP:g} °C and from a bracket "
        f"seeded by the nearest temperature elsewhere, to {1e3 * constraints.RESOLUTION:g} ps or "
        f"{constraints.STEPS} steps, so its final brackets are {min(normal_widths):.3f} to {max(normal_widths):.3f} "
        f"ps wide here.",
        f"The tight run bisects from the full bracket at every temperature to {1e3 * TIGHT_RESOLUTION:g} ps, and "
        f"its widest final bracket is {tight_width:.4f} ps."]
    return measured


# fit

# The sweep measures the hold-out score's noise on its noise arcs. One entry has no such sample, so the form
# is chosen with no noise allowance.
SCORE_NOISE = 0.0


def table_fit(entry: TableEntry, values: dict, grid, vdd: float, d0: float, form: str | None = None):
    """The form that the hold-out score picks for the entry, or the given form, fitted on values at the grid."""
    try:
        points = Points(d0, {(vdd, temp): values[temp] for temp in grid})
        if form is None:
            choice = choose(points, SCORE_NOISE, entry.what, joint=False)
            return choice.fitted, choice
        return fit_form(form, points, entry.what), None
    except (ScoreError, FitError) as error:
        raise RemeasureError(str(error)) from None


def constraint_fit(entry: ConstraintEntry, values: dict, grid):
    try:
        return fit_constraint(list(grid), [values[temp] for temp in grid], entry.what)
    except FitError as error:
        raise RemeasureError(str(error)) from None


# table

@dataclass(frozen=True)
class Row:
    """One temperature, values in ns."""
    temp: float
    role: str
    normal: float
    tight: float
    fitted: float

    @property
    def difference_ps(self) -> float:
        return 1e3 * (self.tight - self.normal)

    @property
    def comparison(self) -> Comparison:
        return Comparison(f"{self.temp:g}C", 1e3 * self.fitted, 1e3 * self.tight)


HEADER = ("| °C | point | normal (ps) | tight (ps) | tight − normal (ps) | fit (ps) | fit − tight (ps) "
          "| limit (ps) | 5% or 2 ps |")
RULE = "|---:|---|---:|---:|---:|---:|---:|---:|---|"


def table_lines(rows: list[Row]) -> list[str]:
    lines = [HEADER, RULE]
    for row in rows:
        check = row.comparison
        lines.append(f"| {row.temp:g} | {row.role} | {1e3 * row.normal:.3f} | {1e3 * row.tight:.3f} "
                     f"| {row.difference_ps:+.3f} | {1e3 * row.fitted:.3f} | {check.error_ps:+.3f} "
                     f"| {check.limit_ps:.3f} | {'inside' if check.passed else 'outside'} |")
    return lines


def largest_difference(rows: list[Row]) -> Row:
    return max(rows, key=lambda row: abs(row.difference_ps))


def report_text(title: str, command: str, rows: list[Row], notes: list[str]) -> str:
    lines = [f"Generated by odring.remeasure from our own ngspice runs (`{command}`). Do not edit.", "",
             f"# {title}", "", *table_lines(rows), ""]
    for paragraph in notes:
        lines += [paragraph, ""]
    return "\n".join(lines)


# the whole command

@dataclass
class Remeasured:
    entry: TableEntry | ConstraintEntry
    rows: list
    text: str
    measured: Measured


def shown_temps(temps) -> str:
    shown = [f"{temp:g}" for temp in temps]
    return ", ".join(shown[:-1]) + f" and {shown[-1]}" if len(shown) > 1 else shown[0]


def remeasure(entry_text: str, vdd: float, temps, config: Config, library: Path, runs: Path, output: Path,
              command: str, workers: int) -> Remeasured:
    """Run one entry normal and tight at vdd over temps, fit the tight values over the fit grid, and write the
    table to output. library is the nominal Liberty that gives a table entry its step rule and d0."""
    entry = parse_entry(entry_text)
    grid = fit_grid(entry, config)
    temps = check_temps(temps, grid, vdd)
    kit = view_kit(open_kit(config.kit), config.view, config.cells, runs.parent, workers)
    thresholds = kit_header(kit).thresholds
    lock = threading.Semaphore(workers)

    # runs and fit
    if isinstance(entry, TableEntry):
        nominal = nominal_tables(library, entry)
        d0 = nominal_value(nominal[entry.table], entry.slew, entry.load)
        measured = run_table_entry(entry, kit, thresholds, nominal, vdd, temps, runs, lock)
        fitted, choice = table_fit(entry, measured.tight, grid, vdd, d0)
        again, _ = table_fit(entry, measured.normal, grid, vdd, d0, choice.form)

        def predict(temp: float) -> float:
            return fitted.predict(temp, vdd)[0]

        def predict_normal(temp: float) -> float:
            return again.predict(temp, vdd)[0]

        scores = ", ".join(f"{form} {score.temperature:.2f}" for form, score in choice.scores.items())
        fit_note = (f"The fit is the {choice.form} form on the tight values at {shown_temps(grid)} °C, picked by the "
                    f"hold-out score with no noise allowance (worse side in shares of the 5% or 2 ps limit: {scores}). "
                    f"Its d0 is {1e3 * d0:.3f} ps, the entry of the nominal library {library.name} at 1.80 V and "
                    f"25 °C, which also sets the normal run's step.")
    else:
        check_constraint_entry(kit, entry)
        measured = run_constraint_entry(entry, kit, thresholds, vdd, temps, runs, lock)
        fitted, again = constraint_fit(entry, measured.tight, grid), constraint_fit(entry, measured.normal, grid)
        predict, predict_normal = fitted.predict, again.predict
        fit_note = (f"The fit is the additive form with equal weights, as the constraint sweep fits it, on the tight "
                    f"values at {shown_temps(grid)} °C.")

    # table
    rows = [Row(temp, role(temp, grid), measured.normal[temp], measured.tight[temp], predict(temp)) for temp in temps]
    worst = largest_difference(rows)
    moved = max(abs(1e3 * (predict_normal(temp) - predict(temp))) for temp in temps)
    notes = [" ".join(measured.settings),
             f"{fit_note} Fitted on the normal values instead, the same form moves by at most {moved:.3f} ps.",
             f"The largest difference between the normal and the tight run is {worst.difference_ps:+.3f} ps, at "
             f"{worst.temp:g} °C.",
             f"The runs are {', '.join(folder.name for folder in measured.folders)} in the run folder. They took "
             f"{measured.seconds:.0f} s of ngspice time, one thread each."]
    text = report_text(f"{entry.title}, {vdd:.2f} V", command, rows, notes)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return Remeasured(entry, rows, text, measured)


def remeasure_command(config_path: Path, entry: str, vdd: float, temps, runs: Path | None, output: Path | None,
                      workers: int, root: Path) -> int:
    config = Config.load(config_path)
    temps = list(temps or DEFAULT_TEMPS)
    words = ["odring", "remeasure", "--config", str(shown_path(config_path, root)), "--entry", entry,
             "--vdd", f"{vdd:g}", "--temps", *[f"{temp:g}" for temp in temps]]
    for option, path in (("--runs", runs), ("--output", output)):
        if path is not None:
            words += [option, str(shown_path(path, root))]
    name = entry.replace("/", "_").replace("->", "-").replace(":", "_")
    output = output or root / "build" / "remeasure" / f"{name}_{vdd:.2f}V.md"
    result = remeasure(entry, vdd, temps, config, root / "liberty" / config.folder / f"{NOMINAL_USE_CASE}.lib",
                       runs or root / "build" / "remeasure" / "runs", output, shlex.join(words), workers)
    print(result.text, end="")
    print(f"wrote {output}")
    return 0
