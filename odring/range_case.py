"""The committed range case: a few cells' nominal tables with judged points planted on them, cut to their box
and written as Liberty."""

import tomllib
from pathlib import Path

from .cells import get_cell
from .checks import Comparison
from .kit import Kit
from .liberty import write_liberty
from .liberty_reader import KitHeader
from .model import CellModel, UseCase
from .ranges import LOAD, TRANSITION, Axis, Box, RangeError, RangeTable, cell_box, cut_cell
from .refinement import rounded
from .sweep import TABLES, arc_tables


def read_case(path: Path) -> dict:
    if not Path(path).is_file():
        raise RangeError(f"{path} is missing")
    try:
        case = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise RangeError(f"{path}: {error}") from None
    for key in ("use_case", "cells", "error"):
        if key not in case:
            raise RangeError(f"{path}: no {key}")
    for item in case.get("planted", []):
        if set(item) != {"table", "point", "error"}:
            raise RangeError(f"{path}: a planted point needs exactly table, point and error, has {sorted(item)}")
    return case


def _centres(index: list[float]) -> list[float]:
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def case_tables(case: dict, models: dict[str, CellModel]) -> dict[str, list[RangeTable]]:
    """Every table of the case's cells, judged at its entries and, for delay tables, its cell centres, each
    point off its own value by the case's share or by the share planted there."""
    planted = {(item["table"], tuple(rounded(value) for value in item["point"])): item["error"]
               for item in case.get("planted", [])}
    used = set()

    def judged(name: str, coordinates: list[tuple], value) -> list[Comparison]:
        points = []
        for where in coordinates:
            key = (name, tuple(rounded(item) for item in where))
            share = planted.get(key, case["error"])
            used.add(key)
            reference = 1e3 * value(*where)
            shown = ", ".join(f"{item:g}" for item in where)
            points.append(Comparison(f"{name}/{case['use_case']}/({shown})", reference * share, reference,
                                     point=tuple(where)))
        return points

    tables = {}
    for name in case["cells"]:
        cell = get_cell(name)
        model = models[cell.name]
        found = []
        for arc in cell.arcs:
            axes = (Axis(arc.related_pin, TRANSITION), Axis(arc.pin, LOAD))
            for table_name, table in arc_tables(model, arc).items():
                if table_name not in TABLES:
                    continue
                coordinates = ([(x, y) for x in table.index_1 for y in table.index_2]
                               + [(x, y) for x in _centres(table.index_1) for y in _centres(table.index_2)])
                full = f"{arc.key}/{table_name}"
                found.append(RangeTable(full, arc.key, axes, (table.index_1, table.index_2),
                                        judged(full, coordinates, table.interpolate)))
        for constraint in model.constraints:
            key = f"{cell.name}/{constraint.pin}/{constraint.timing_type}"
            for table_name, table in constraint.tables.items():
                full = f"{key}/{table_name}"
                if table.index_2:
                    axes = (Axis(constraint.related_pin, TRANSITION), Axis(constraint.pin, TRANSITION))
                    coordinates = [(x, y) for x in table.index_1 for y in table.index_2]
                    index = (table.index_1, table.index_2)
                else:
                    axes = (Axis(constraint.related_pin, TRANSITION),)
                    coordinates = [(x,) for x in table.index_1]
                    index = (table.index_1,)
                found.append(RangeTable(full, key, axes, index, judged(full, coordinates, table.interpolate),
                                        by_value=bool(table.index_2)))
        tables[cell.name] = found
    unknown = sorted(f"{name} at {point}" for name, point in planted if (name, point) not in used)
    if unknown:
        raise RangeError(f"planted points that no table of the case holds: {', '.join(unknown)}")
    return tables


def write_case(case_path: Path, models: dict[str, CellModel], kit: Kit, header: KitHeader,
               output: Path) -> dict[str, Box]:
    """The case's library, each cell cut to its box or left out whole."""
    case = read_case(case_path)
    use_case = UseCase.from_name(case["use_case"])
    boxes = {cell: cell_box(tables) for cell, tables in case_tables(case, models).items()}
    left_out = {cell: f"left out of the range case whole, because {box.out}" for cell, box in boxes.items() if box.out}
    written = [cut_cell(models[get_cell(cell).name], box) for cell, box in boxes.items() if not box.out]
    if not written:
        raise RangeError(f"{case_path}: every cell is left out, so no library is written")
    notes = [f"The range case {case_path.name}: judged points planted on our own nominal tables, each table cut "
             "to its range in its cell's box."]
    notes += [f"  {cut.table}: {cut.axis} to {cut.kept:g} of {cut.full:g}" for box in boxes.values() for cut in box.cuts]
    write_liberty(kit, header, written, use_case, output, left_out=left_out, notes=notes)
    return boxes
