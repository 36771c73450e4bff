"""The main job's configuration, checked key by key when it is read."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .cells import CELLS
from .constraint_sweep import ConstraintPlan, every_table
from .fit import FIT_SUPPLIES, FIT_TEMPS, UNSEEN_TEMPS
from .kit import KITS, VIEWS, folder_name
from .model import NOMINAL, SUPPLY_RANGE, TEMP_RANGE, UseCase
from .sweep import Plan

PROCESSES = ("tt",)
NOMINAL_USE_CASE = "tt_025C_1v80"
USE_CASES = (NOMINAL_USE_CASE, "tt_100C_1v80", "tt_n40C_1v60", "tt_125C_1v60", "tt_n40C_1v95", "tt_125C_1v95")
KEYS = ("kit", "view", "process", "cells", "use_cases", "loops")
LOOP_KEYS = ("supplies", "temps")
# the optional [tables] of a sample: arcs refined in the run, the library whose grids the others take,
# and optionally the cells whose nominal tables the sample makes and the arcs its step check runs
TABLE_KEYS = ("refine", "grids")
TABLE_OPTIONS = ("cells", "steps")
# the [sweep] that every use case other than the nominal one needs; index_1 and index_2 are optional
SWEEP_KEYS = ("arcs", "supplies", "temps", "unseen_supplies", "unseen_temps")
SWEEP_POSITIONS = ("index_1", "index_2")
SWEEP_OPTIONS = SWEEP_POSITIONS + ("rings", "added_temps", "noise_arcs")
# the optional [constraints]: the tables made at the nominal point, and the block of entries of each that the
# sweep runs, by position in the kit's index; seeds names committed libraries whose values start narrow brackets
CONSTRAINT_KEYS = ("tables",)
CONSTRAINT_OPTIONS = ("index_1", "index_2", "supplies", "unseen_supplies", "seeds")
CONSTRAINT_POSITIONS = 3
CONSTRAINT_POSITION_KEYS = ("index_1", "index_2")


class ConfigError(ValueError):
    pass


@dataclass
class Config:
    kit: str
    view: str
    process: str
    cells: list
    use_cases: list
    loop_supplies: list
    loop_temps: list
    # arc keys refined in this run, and the Liberty file that gives the other arcs' grids; None refines all
    refine: list | None = None
    grids: str | None = None
    sweep: Plan | None = None
    # cells whose nominal tables are made; the others run only their rings and benches
    table_cells: list | None = None
    # arcs that odring step-check runs for this configuration; None checks every arc
    step_arcs: list | None = None
    constraints: ConstraintPlan | None = None
    # (use case, cell, reason): a cell left out of a fitted use case by a miss that our own checks do not find
    left_out: list = field(default_factory=list)

    @property
    def folder(self) -> str:
        """Build and report folder of this run, and the tag of its own open-list rows (plain, extracted, hdll)."""
        return folder_name(self.kit, self.view)

    @property
    def tabled(self) -> list[str]:
        """Cells whose nominal tables and Liberty this configuration makes, in the order of cells."""
        return [name for name in self.cells if self.table_cells is None or name in self.table_cells]

    @property
    def full_build(self) -> bool:
        """True for a build whose reports are committed: a full sweep, or every arc refined at the nominal point
        of a configuration that has no other use case (the hdll twins' nominal library)."""
        if self.full_sweep:
            return True
        return (self.sweep is None and self.use_cases == [NOMINAL_USE_CASE] and self.refine is None
                and self.table_cells is None and self.constraints is not None)

    @property
    def full_sweep(self) -> bool:
        """True when the sweep covers every arc on the kit's breakpoints at every fit supply."""
        if self.sweep is None:
            return False
        every = {arc.key for name in self.cells for arc in CELLS[name].arcs}
        return (set(self.sweep.arcs) == every and self.sweep.positions is None
                and tuple(self.sweep.supplies) == FIT_SUPPLIES)

    @classmethod
    def load(cls, path: Path) -> "Config":
        path = Path(path)
        if not path.is_file():
            raise ConfigError(f"{path}: no such configuration file")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise ConfigError(f"{path}: not valid TOML ({error})") from None
        return from_data(data, str(path))


def from_data(data: dict, source: str) -> Config:
    def fail(key: str, problem: str, accepted: str) -> ConfigError:
        return ConfigError(f"{source}: {key}: {problem}; accepted: {accepted}")

    # keys
    for name, known in (("", KEYS), ("loops.", LOOP_KEYS)):
        table = data if not name else data.get("loops", {})
        if not isinstance(table, dict):
            raise fail("loops", "is not a table", "[loops] with supplies and temps")
        for key in table:
            if key not in known and not (key in ("tables", "sweep", "constraints", "left_out") and not name):
                raise fail(f"{name}{key}", "unknown key", ", ".join(f"{name}{item}" for item in known))
        for key in known:
            if key not in table:
                raise ConfigError(f"{source}: missing key {name}{key}")

    # sample of refined arcs
    refine, grids, table_cells, step_arcs = None, None, None, None
    if "tables" in data:
        tables = data["tables"]
        if not isinstance(tables, dict) or not set(TABLE_KEYS) <= set(tables) <= set(TABLE_KEYS + TABLE_OPTIONS):
            raise fail("tables", "must hold exactly refine and grids, and may hold cells and steps",
                       "[tables] with refine and grids, and cells and steps")
        grids = tables["grids"]
        if not isinstance(grids, str) or not grids.endswith(".lib"):
            raise fail("tables.grids", f"{grids!r} is not a Liberty file", "a path such as liberty/plain/tt_025C_1v80.lib")
        listed = [name for name in data.get("cells", []) if name in CELLS]
        if "cells" in tables:
            table_cells = names(tables["cells"], "tables.cells", tuple(listed) or ("cells first",), fail)
        known = [arc.key for name in (table_cells or listed) for arc in CELLS[name].arcs]
        # an empty list takes every arc's grid from the library
        refine = [] if tables["refine"] == [] else names(tables["refine"], "tables.refine", tuple(known), fail)
        if "steps" in tables:
            step_arcs = names(tables["steps"], "tables.steps", tuple(known), fail)

    # names
    for key, accepted in (("kit", tuple(KITS)), ("view", VIEWS), ("process", PROCESSES)):
        if data[key] not in accepted:
            raise fail(key, f"{data[key]!r} is not characterised", ", ".join(accepted))
    if data["kit"] != "sky130hd" and data["view"] != "plain":
        raise fail("view", f"{data['view']!r}: {data['kit']} has no layouts of its cells to extract", "plain")
    cells = names(data["cells"], "cells", tuple(CELLS), fail)
    use_cases = names(data["use_cases"], "use_cases", USE_CASES, fail)

    # loop points
    supplies = numbers(data["loops"]["supplies"], "loops.supplies", SUPPLY_RANGE, "V", fail)
    temps = numbers(data["loops"]["temps"], "loops.temps", TEMP_RANGE, "°C", fail)
    sweep = sweep_plan(data["sweep"], cells, fail) if "sweep" in data else None
    tabled = table_cells or cells

    # A flip-flop's clocked bench is compared with its nominal table, and a swept arc is a shift on its own.
    for name in cells:
        if CELLS[name].kind == "flip_flop" and name not in tabled:
            raise fail("tables.cells", f"must hold {name}, whose clocked bench is compared with its nominal table",
                       ", ".join(cells))
    if sweep is not None:
        for key in sweep.arcs:
            if key.split("/")[0] not in tabled:
                raise fail("tables.cells", f"must hold {key.split('/')[0]}, whose arc {key} is swept from its "
                           "nominal table", ", ".join(cells))
    if NOMINAL_USE_CASE not in use_cases:
        raise fail("use_cases", f"must hold {NOMINAL_USE_CASE}, whose tables every other use case scales",
                   ", ".join(USE_CASES))
    for name in use_cases:
        use_case = UseCase.from_name(name)
        if name == NOMINAL_USE_CASE:
            continue
        if sweep is None:
            raise fail("use_cases", f"{name} needs a [sweep]", NOMINAL_USE_CASE)
        if not min(sweep.supplies) <= use_case.vdd <= max(sweep.supplies):
            raise fail("use_cases", f"{name} lies outside the swept supplies {list(sweep.supplies)}",
                       "use cases within sweep.supplies")
    constraints = constraint_plan(data["constraints"], tabled, sweep, fail) if "constraints" in data else None
    if constraints is not None and sweep is None and len(use_cases) > 1:
        raise fail("constraints", "need a [sweep] for use cases other than the nominal one", "a [sweep]")
    left_out = left_out_entries(data.get("left_out", []), use_cases, tabled, fail)
    return Config(data["kit"], data["view"], data["process"], cells, use_cases, supplies, temps, refine, grids, sweep,
                  table_cells, step_arcs, constraints, left_out)


def left_out_entries(entries, use_cases: list, tabled: list, fail) -> list[tuple[str, str, str]]:
    accepted = "[[left_out]] tables of use_case, cell and reason"
    if not isinstance(entries, list):
        raise fail("left_out", "is not a list of tables", accepted)
    found, fitted = [], [name for name in use_cases if name != NOMINAL_USE_CASE]
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != {"use_case", "cell", "reason"}:
            raise fail("left_out", f"{entry!r} does not hold exactly use_case, cell and reason", accepted)
        if entry["use_case"] not in fitted:
            raise fail("left_out.use_case", f"{entry['use_case']!r} is not a fitted use case of this run",
                       ", ".join(fitted))
        if entry["cell"] not in tabled:
            raise fail("left_out.cell", f"{entry['cell']!r} is not a cell whose tables this run makes", ", ".join(tabled))
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise fail("left_out.reason", "is empty", "the miss with its measured error and the run that found it")
        key = (entry["use_case"], entry["cell"])
        if key in [item[:2] for item in found]:
            raise fail("left_out", f"{entry['cell']} at {entry['use_case']} is given twice", accepted)
        found.append((entry["use_case"], entry["cell"], entry["reason"].strip()))
    return found


def constraint_plan(table, tabled: list[str], sweep: Plan | None, fail) -> ConstraintPlan:
    if not isinstance(table, dict):
        raise fail("constraints", "is not a table", "[constraints] with tables")
    for key in table:
        if key not in CONSTRAINT_KEYS + CONSTRAINT_OPTIONS:
            raise fail(f"constraints.{key}", "unknown key",
                       ", ".join(f"constraints.{item}" for item in CONSTRAINT_KEYS + CONSTRAINT_OPTIONS))
    if "tables" not in table:
        raise fail("constraints.tables", "is missing", "[constraints] with tables")
    known = tuple(every_table([name for name in tabled if CELLS[name].constraints]))
    if not known:
        raise fail("constraints", "no tabled cell has a constraint", "cells with setup, hold or pulse width")
    tables = list(known) if table["tables"] == "all" else names(table["tables"], "constraints.tables", known, fail)
    positions = {}
    for key in CONSTRAINT_POSITION_KEYS:
        if key not in table:
            positions[key] = None
            continue
        value = table[key]
        if (not isinstance(value, list) or not value or any(isinstance(item, bool) or not isinstance(item, int)
                                                            for item in value)
                or any(later <= earlier for earlier, later in zip(value, value[1:]))
                or not 0 <= value[0] <= value[-1] < CONSTRAINT_POSITIONS):
            raise fail(f"constraints.{key}", f"{value!r} is not a rising list of positions",
                       f"positions from 0 to {CONSTRAINT_POSITIONS - 1} in the kit's 3 by 3 index")
        positions[key] = tuple(value)
    supplies = {}
    for key, within in (("supplies", sweep.supplies if sweep else ()),
                        ("unseen_supplies", sweep.unseen_supplies if sweep else ())):
        if key not in table:
            supplies[key] = None
            continue
        if sweep is None:
            raise fail(f"constraints.{key}", "needs a [sweep]", "a [sweep]")
        values = numbers(table[key], f"constraints.{key}", SUPPLY_RANGE, "V", fail)
        for vdd in values:
            if not any(abs(vdd - item) < 1e-9 for item in within):
                raise fail(f"constraints.{key}", f"{vdd:g} V is not one of the sweep's",
                           ", ".join(f"{item:g}" for item in within))
        supplies[key] = tuple(sorted(values))
    seeds = table.get("seeds", [])
    if (not isinstance(seeds, list) or "seeds" in table and not seeds
            or any(not isinstance(item, str) or not item.endswith(".lib") for item in seeds)
            or len(set(seeds)) != len(seeds)):
        raise fail("constraints.seeds", f"{seeds!r} is not a list of distinct Liberty files",
                   "committed libraries such as liberty/plain/sample/tt_025C_1v80.lib")
    return ConstraintPlan(tuple(tables), positions["index_1"], positions["index_2"], supplies["supplies"],
                          supplies["unseen_supplies"], tuple(seeds))


def sweep_plan(table, cells: list[str], fail) -> Plan:
    if not isinstance(table, dict):
        raise fail("sweep", "is not a table", "[sweep] with " + ", ".join(SWEEP_KEYS))
    for key in table:
        if key not in SWEEP_KEYS + SWEEP_OPTIONS:
            raise fail(f"sweep.{key}", "unknown key", ", ".join(f"sweep.{item}" for item in SWEEP_KEYS + SWEEP_OPTIONS))
    for key in SWEEP_KEYS:
        if key not in table:
            raise fail(f"sweep.{key}", "is missing", "[sweep] with " + ", ".join(SWEEP_KEYS))

    # arcs, every one of the cells' or a list of keys
    known = tuple(arc.key for name in cells for arc in CELLS[name].arcs)
    arcs = list(known) if table["arcs"] == "all" else names(table["arcs"], "sweep.arcs", known, fail)

    # breakpoint positions
    positions = None
    if any(key in table for key in SWEEP_POSITIONS):
        if not all(key in table for key in SWEEP_POSITIONS):
            raise fail("sweep", "index_1 and index_2 go together", "both, or neither for every kit breakpoint")
        positions = []
        for key in SWEEP_POSITIONS:
            value = table[key]
            if (not isinstance(value, list) or len(value) < 2 or any(not isinstance(item, int) or isinstance(item, bool)
                                                                     or item < 0 for item in value)
                    or value != sorted(set(value))):
                raise fail(f"sweep.{key}", f"{value!r} is not a rising list of two or more positions",
                           "positions into the kit's breakpoints, such as [4, 5, 6]")
            positions.append(tuple(value))
        positions = tuple(positions)

    # points
    supplies = numbers(table["supplies"], "sweep.supplies", SUPPLY_RANGE, "V", fail)
    for vdd in supplies:
        if vdd not in FIT_SUPPLIES:
            raise fail("sweep.supplies", f"{vdd:g} is not a fit supply", ", ".join(f"{item:.2f}" for item in FIT_SUPPLIES))
    temps = numbers(table["temps"], "sweep.temps", TEMP_RANGE, "°C", fail)
    if tuple(temps) != FIT_TEMPS:
        raise fail("sweep.temps", f"{temps} is not the fit grid", ", ".join(f"{item:g}" for item in FIT_TEMPS))
    unseen_supplies = numbers(table["unseen_supplies"], "sweep.unseen_supplies", SUPPLY_RANGE, "V", fail)
    for vdd in unseen_supplies:
        if not min(supplies) <= vdd <= max(supplies):
            raise fail("sweep.unseen_supplies", f"{vdd:g} V lies outside the swept supplies", "supplies within sweep.supplies")
    unseen_temps = numbers(table["unseen_temps"], "sweep.unseen_temps", TEMP_RANGE, "°C", fail)
    if tuple(unseen_temps) != UNSEEN_TEMPS:
        raise fail("sweep.unseen_temps", f"{unseen_temps} are not the unseen temperatures",
                   ", ".join(f"{item:g}" for item in UNSEEN_TEMPS))
    if NOMINAL[0] not in supplies:
        raise fail("sweep.supplies", f"must hold {NOMINAL[0]:.2f} V", "fit supplies with 1.80")

    # rings over the sweep, where a sample keeps fewer than every swept loop arc's
    rings = None
    if "rings" in table:
        looped = tuple(CELLS[key.split("/")[0]].name for key in arcs
                       if CELLS[key.split("/")[0]].has_loop and CELLS[key.split("/")[0]].loop_arc.key == key)
        rings = tuple(names(table["rings"], "sweep.rings", looped or ("no swept loop arc",), fail))
    # temperatures added inside the fit range for the hold-out score, and the arcs that measure its noise
    added = []
    if "added_temps" in table:
        added = numbers(table["added_temps"], "sweep.added_temps", (FIT_TEMPS[0], FIT_TEMPS[-1]), "°C", fail)
        for temp in added:
            if temp in FIT_TEMPS or not FIT_TEMPS[0] < temp < FIT_TEMPS[-1]:
                raise fail("sweep.added_temps", f"{temp:g} °C is not inside the fit range between its temperatures",
                           f"temperatures strictly inside {FIT_TEMPS[0]:g} to {FIT_TEMPS[-1]:g} °C, off the fit grid")
    noise = names(table["noise_arcs"], "sweep.noise_arcs", tuple(arcs), fail) if "noise_arcs" in table else []
    return Plan(tuple(arcs), positions, tuple(sorted(supplies)), tuple(temps), tuple(sorted(unseen_supplies)),
                tuple(unseen_temps), rings, tuple(sorted(added)), tuple(noise))


def names(value, key: str, known: tuple | None, fail) -> list[str]:
    accepted = ", ".join(known) if known else "a list of names"
    if not isinstance(value, list) or not value:
        raise fail(key, "must be a list with at least one name", accepted)
    for name in value:
        if not isinstance(name, str) or (known and name not in known):
            raise fail(key, f"{name!r} is not characterised", accepted)
        if value.count(name) > 1:
            raise fail(key, f"{name} is listed twice", accepted)
    return list(value)


def numbers(value, key: str, limits: tuple[float, float], unit: str, fail) -> list[float]:
    accepted = f"a list of numbers from {limits[0]:g} to {limits[1]:g} {unit}"
    if not isinstance(value, list) or not value:
        raise fail(key, "must be a list with at least one value", accepted)
    for number in value:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) \
                or not limits[0] <= number <= limits[1]:
            raise fail(key, f"{number!r} is not a value in range", accepted)
        if value.count(number) > 1:
            raise fail(key, f"{number:g} is listed twice", accepted)
    return [float(number) for number in value]
