import re

import pytest

from conftest import CASES
from odring.kit import kit_header, liberty_header
from odring.liberty import group_lines, write_liberty
from odring.liberty_reader import Complex, Group, LibertyError, Simple, parse_groups, parse_header, table_grids
from odring.model import CellModel, UseCase


def test_missing_header_field_fails(kit):
    text = liberty_header(kit)
    parse_header(text)
    garbled = re.sub(r"^\s*slew_derate_from_library\s*:.*$", "", text, flags=re.M)
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        parse_header(garbled)


def test_header_thresholds_are_read():
    header = parse_header((CASES / "header_thresholds_30_70.lib").read_text())
    assert (header.thresholds.input_fall, header.thresholds.slew_upper_fall) == (45.0, 65.0)


@pytest.mark.parametrize("line, value", [
    ("input_threshold_pct_rise : 40.0;", "input_threshold_pct_rise : forty;"),
    ("slew_upper_threshold_pct_fall : 65.0;", "slew_upper_threshold_pct_fall : 20.0;"),
])
def test_garbled_header_thresholds_fail(line, value):
    text = (CASES / "header_thresholds_30_70.lib").read_text()
    assert line in text
    with pytest.raises(LibertyError, match=line.split()[0] if "forty" in value else "slew"):
        parse_header(text.replace(line, value))


def test_tree_keeps_statement_order():
    root = parse_groups('cell ("a") { area : 2; pin ("A") { direction : input; } index_1 ("1, 2"); }', "case")
    cell = root.groups[0]
    assert [type(item).__name__ for item in cell.statements] == ["Simple", "Group", "Complex"]
    assert cell.simple == {"area": "2"} and cell.complex == [("index_1", '"1, 2"')]
    assert cell.find("pin", "A")[0].simple["direction"] == "input"
    assert cell.find("pin", "B") == []


def test_first_only_stops_at_the_first_group():
    root = parse_groups('cell ("a") { area : 2; }\n}\n', "case", first_only=True)
    assert [group.args for group in root.groups] == [["a"]]
    with pytest.raises(LibertyError, match="unbalanced"):
        parse_groups('cell ("a") { area : 2; }\n}\n', "case")


@pytest.mark.parametrize("text", ['cell ("a") { area 2; }', 'cell "a" { area : 2; }', 'cell ("a") { area : 2 }'])
def test_garbled_text_fails(text):
    with pytest.raises(LibertyError):
        parse_groups(text, "case")


def test_written_tree_reads_back():
    table = Group("cell_rise", ["del_1_3_1"], [
        Complex("index_1", ['"1, 2, 3"']),
        Complex("values", ['"0.1"', '"0.2"', '"0.3"'], rows=True),
    ])
    single = Group("cell_fall", ["del_1_1_1"], [Complex("values", ['"0.4"'], rows=True)])
    timing = Group("timing", [], [Simple("related_pin", '"D"'), table, single])
    lines = group_lines(timing)
    assert lines[0] == "timing () {"
    assert lines[4:7] == ['        values ("0.1", \\', '                "0.2", \\', '                "0.3");']
    assert '        values ("0.4");' in lines
    read = parse_groups("\n".join(lines), "written").groups[0]
    assert read.simple == {"related_pin": '"D"'}
    assert re.findall(r'"([^"]+)"', dict(read.groups[0].complex)["values"]) == ["0.1", "0.2", "0.3"]


def test_grids_of_a_written_library(kit, tmp_path):
    models = [CellModel.load(CASES / f"liberty_{name}.json") for name in ("dlxtp_1", "sdlclkp_4")]
    for model in models:
        model.use_case = "tt_025C_1v80"
    text = write_liberty(kit, kit_header(kit), models, UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")
    grids = table_grids(text, "out.lib")
    assert set(grids) == {"dlxtp_1/D->Q", "dlxtp_1/GATE->Q", "sdlclkp_4/CLK->GCLK"}
    gate = next(arc for arc in models[0].arcs if arc.related_pin == "GATE").tables["cell_rise"]
    assert grids["dlxtp_1/GATE->Q"] == (gate.index_1, gate.index_2)
    with pytest.raises(LibertyError, match="no cell_rise"):
        table_grids('library ("empty") { time_unit : "1ns"; }', "empty.lib")
