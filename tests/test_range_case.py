from pathlib import Path

import pytest

from odring.cells import get_cell
from odring.kit import kit_breakpoints, kit_constraint_index, kit_header
from odring.liberty_reader import parse_groups, split_args, unquote
from odring.model import ArcModel, CellModel, ConstraintModel, ConstraintTable, Table
from odring.range_case import read_case, write_case
from odring.ranges import RangeError
from odring.sweep import TABLES

CASE = Path(__file__).parent / "cases" / "ranges" / "slow_clock_entry.toml"


def plane(index_1, index_2, offset: float) -> list[list[float]]:
    """A table whose corners all differ: offset + 0.3 per ns of ramp + 2 per pF of load, in ns."""
    return [[offset + 0.3 * x + 2.0 * y for y in index_2] for x in index_1]


def synthetic_models(kit, names=None) -> dict[str, CellModel]:
    models = {}
    for name in names or read_case(CASE)["cells"]:
        cell = get_cell(name)
        arcs = []
        for arc in cell.arcs:
            index_1, index_2 = kit_breakpoints(kit, name, arc.pin, arc.related_pin, "cell_rise")
            tables = {table: Table(index_1, index_2, plane(index_1, index_2, 0.05 + 0.01 * number))
                      for number, table in enumerate(TABLES)}
            arcs.append(ArcModel(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense, tables))
        constraints = []
        for check in cell.constraints:
            tables = {}
            for table in check.tables:
                first, second = kit_constraint_index(kit, name, check, table)
                values = [0.02 + 0.1 * x + 0.05 * y for x in first for y in (second or [0.0])]
                tables[table] = ConstraintTable.from_values((first, second), values)
            constraints.append(ConstraintModel(check.pin, check.related_pin, check.timing_type, tables))
        models[cell.name] = CellModel(name, "tt_025C_1v80", "plain", arcs,
                                      {pin: {"rise": 0.0020, "fall": 0.0021} for pin in cell.inputs}, constraints)
    return models


def cell_pins(text: str, cell: str) -> dict:
    library = parse_groups(text[text.index("library ("):], "case").groups[0]
    group = library.find("cell", f"sky130_fd_sc_hd__{cell}")[0]
    return {item.args[0]: item for item in group.find("pin")}


def indices(table) -> list[int]:
    found = dict(table.complex)
    return [len(split_args(found[name])[0].split(",")) for name in ("index_1", "index_2") if name in found]


@pytest.fixture(scope="module")
def written(kit, tmp_path_factory):
    output = tmp_path_factory.mktemp("range_case") / "range_case.lib"
    boxes = write_case(CASE, synthetic_models(kit), kit, kit_header(kit), output)
    return boxes, output.read_text()


def test_the_slow_entry_cuts_clock_to_q_rise_and_the_clock_limit(written):
    boxes, text = written
    assert boxes["dfrtp_2"].out is None
    assert [(cut.table, cut.kept) for cut in boxes["dfrtp_2"].cuts] == [("dfrtp_2/CLK->Q/cell_rise", 0.650743)]
    pins = cell_pins(text, "dfrtp_2")
    assert pins["CLK"].simple["max_transition"] == "0.650743"
    assert pins["D"].simple["max_transition"] == "1.5"
    # the kit's max_capacitance, which is also the last load of every table
    assert pins["Q"].simple["max_capacitance"] == "0.322276"
    timing = pins["Q"].find("timing")[0]
    rise, fall = timing.find("cell_rise")[0], timing.find("cell_fall")[0]
    assert unquote(dict(rise.complex)["index_1"]).split(", ")[-1] == "0.650743" and indices(rise) == [6, 7]
    assert indices(fall) == [7, 7]
    assert cell_pins(text, "inv_1")["A"].simple["max_transition"] == "1.5"


def test_every_written_table_has_a_template_of_its_own_size(written):
    # Yosys's abc aborts on a table whose index is shorter than its template's (fourth round, U3)
    _, text = written
    library = parse_groups(text[text.index("library ("):], "case").groups[0]
    templates = {group.args[0]: indices(group) for group in library.find("lu_table_template")}
    tables = []

    def walk(group):
        for item in group.groups:
            if item.kind in TABLES + ("rise_constraint", "fall_constraint"):
                tables.append(item)
            walk(item)

    walk(library)
    assert len(tables) == 4 * 5 + 6 and templates
    for table in tables:
        assert templates[table.args[0]] == indices(table), table.args[0]


def test_a_planted_point_that_no_table_holds_fails(kit, tmp_path):
    case = tmp_path / "case.toml"
    case.write_text(CASE.read_text().replace("point = [1.5, 0.0005]", "point = [1.4, 0.0005]"))
    with pytest.raises(RangeError, match="planted points that no table of the case holds"):
        write_case(case, synthetic_models(kit), kit, kit_header(kit), tmp_path / "case.lib")


@pytest.mark.parametrize("text, reason", [("", "no use_case"), ("use_case = [", "Invalid value"),
                                          (None, "is missing")])
def test_a_missing_or_garbled_case_fails(tmp_path, text, reason):
    case = tmp_path / "case.toml"
    if text is not None:
        case.write_text(text)
    with pytest.raises(RangeError, match=reason):
        read_case(case)
