"""The main job's configuration, checked key by key when it is read."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells import CELLS
from .kit import KITS
from .model import SUPPLY_RANGE, TEMP_RANGE

VIEWS = ("plain",)
PROCESSES = ("tt",)
# only the nominal point has tables so far
USE_CASES = ("tt_025C_1v80",)
KEYS = ("kit", "view", "process", "cells", "use_cases", "loops")
LOOP_KEYS = ("supplies", "temps")
# the optional [tables] of a sample: arcs refined in the run, and the library whose grids the others take
TABLE_KEYS = ("refine", "grids")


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
            if key not in known and not (key == "tables" and not name):
                raise fail(f"{name}{key}", "unknown key", ", ".join(f"{name}{item}" for item in known))
        for key in known:
            if key not in table:
                raise ConfigError(f"{source}: missing key {name}{key}")

    # sample of refined arcs
    refine, grids = None, None
    if "tables" in data:
        tables = data["tables"]
        if not isinstance(tables, dict) or set(tables) != set(TABLE_KEYS):
            raise fail("tables", "must hold exactly refine and grids", "[tables] with refine and grids")
        grids = tables["grids"]
        if not isinstance(grids, str) or not grids.endswith(".lib"):
            raise fail("tables.grids", f"{grids!r} is not a Liberty file", "a path such as liberty/plain/tt_025C_1v80.lib")
        known = [arc.key for name in data.get("cells", []) if name in CELLS for arc in CELLS[name].arcs]
        refine = names(tables["refine"], "tables.refine", tuple(known), fail)

    # names
    for key, accepted in (("kit", tuple(KITS)), ("view", VIEWS), ("process", PROCESSES)):
        if data[key] not in accepted:
            raise fail(key, f"{data[key]!r} is not characterised", ", ".join(accepted))
    cells = names(data["cells"], "cells", tuple(CELLS), fail)
    use_cases = names(data["use_cases"], "use_cases", USE_CASES, fail)

    # loop points
    supplies = numbers(data["loops"]["supplies"], "loops.supplies", SUPPLY_RANGE, "V", fail)
    temps = numbers(data["loops"]["temps"], "loops.temps", TEMP_RANGE, "°C", fail)
    return Config(data["kit"], data["view"], data["process"], cells, use_cases, supplies, temps, refine, grids)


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
