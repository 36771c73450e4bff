import re

import pytest

from conftest import CASES
from odring.kit import cell_area, kit_header, liberty_header, open_kit
from odring.liberty import number, write_liberty
from odring.liberty_reader import LibertyError, parse_groups
from odring.model import CellModel, UseCase

UNITS = ("delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
LIMITS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
)


@pytest.fixture(scope="module")
def kit():
    return open_kit()


def load(cell, use_case):
    model = CellModel.load(CASES / f"liberty_{cell}.json")
    model.use_case = use_case
    return model


def write(kit, tmp_path, use_case="tt_n40C_1v60", **options):
    models = [load("dlxtp_1", use_case), load("dlclkp_1", use_case)]
    return write_liberty(kit, kit_header(kit), models, UseCase.from_name(use_case), tmp_path / "out.lib", **options)


def attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*([^;]+);", text, re.M)
    assert match, f"no {name}"
    return match.group(1).strip().strip('"')


def library(text):
    return parse_groups(text, "written").groups[0]


def cells(text):
    return {group.args[0].split("__")[-1]: group for group in library(text).groups if group.kind == "cell"}


def pins(cell):
    return {group.args[0]: group for group in cell.groups if group.kind == "pin"}


# header

def test_header_fields_come_from_kit(kit, tmp_path):
    text = write(kit, tmp_path)
    kit_text = liberty_header(kit)
    assert (tmp_path / "out.lib").read_text() == text

    for name in UNITS:
        assert attribute(text, name) == attribute(kit_text, name)
    for name in LIMITS:
        assert float(attribute(text, name)) == float(attribute(kit_text, name))
    unit = r"capacitive_load_unit\s*\(([^)]*)\)"
    assert re.search(unit, text).group(1).split(",")[1] == re.search(unit, kit_text).group(1).split(",")[1]
    assert "wire_load" not in text and "power_lut_template" not in text


def test_use_case_conditions(kit, tmp_path):
    text = write(kit, tmp_path)
    top = library(text)
    assert top.args == ["sky130_fd_sc_hd__odring_plain_tt_n40C_1v60"]
    assert float(top.simple["nom_voltage"]) == 1.6
    assert float(top.simple["nom_temperature"]) == -40
    assert top.simple["default_operating_conditions"] == '"tt_n40C_1v60"'

    conditions = [group for group in top.groups if group.kind == "operating_conditions"]
    assert [group.args for group in conditions] == [["tt_n40C_1v60"]]
    assert float(conditions[0].simple["voltage"]) == 1.6
    assert float(conditions[0].simple["temperature"]) == -40

    supplies = dict(re.findall(r'voltage_map\s*\("(\w+)",\s*([-\d.]+)\)', text))
    assert float(supplies["VPWR"]) == float(supplies["VPB"]) == 1.6
    assert float(supplies["VGND"]) == float(supplies["VNB"]) == 0


# cells

def test_cell_groups(kit, tmp_path):
    text = write(kit, tmp_path)
    written = cells(text)
    assert sorted(written) == ["dlclkp_1", "dlxtp_1"]
    for name, cell in written.items():
        assert float(cell.simple["area"]) == pytest.approx(cell_area(kit, name), abs=1e-6)
        assert sorted(group.args[0] for group in cell.groups if group.kind == "pg_pin") == ["VGND", "VNB", "VPB", "VPWR"]

    timings = [group for cell in written.values() for pin in pins(cell).values()
               for group in pin.groups if group.kind == "timing"]
    assert len(timings) == 3
    for timing in timings:
        assert {"related_pin", "timing_type", "timing_sense"} <= set(timing.simple)

    latch = written["dlxtp_1"]
    group = [group for group in latch.groups if group.kind == "latch"][0]
    assert group.args == ["IQ", "IQ_N"]
    assert group.simple == {"enable": '"GATE"', "data_in": '"D"'}
    assert pins(latch)["GATE"].simple["clock"] == "true"
    assert pins(latch)["Q"].simple["function"] == '"IQ"'
    capacitance = pins(latch)["D"].simple
    assert float(capacitance["capacitance"]) == max(float(capacitance["rise_capacitance"]), float(capacitance["fall_capacitance"]))

    gate = written["dlclkp_1"]
    gate_pins = pins(gate)
    assert gate.simple["clock_gating_integrated_cell"] == '"latch_posedge"'
    assert gate_pins["CLK"].simple["clock_gate_clock_pin"] == gate_pins["CLK"].simple["clock"] == "true"
    assert gate_pins["GATE"].simple["clock_gate_enable_pin"] == "true"
    assert gate_pins["GCLK"].simple["clock_gate_out_pin"] == "true"
    assert gate_pins["GCLK"].simple["state_function"] == '"(CLK*M0)"'
    assert gate_pins["M0"].simple["direction"] == "internal"
    statetable = [group for group in gate.groups if group.kind == "statetable"][0]
    assert statetable.args == ["CLK GATE", "M0"]
    assert statetable.simple["table"] == '"L L : - : L, L H : - : H, H - : - : N"'


def test_tables_keep_orientation(kit, tmp_path):
    text = write(kit, tmp_path)
    model = load("dlxtp_1", "tt_n40C_1v60")
    table = [arc for arc in model.arcs if arc.related_pin == "GATE"][0].tables["cell_fall"]
    assert len(table.index_1) == 8

    timing = [group for group in pins(cells(text)["dlxtp_1"])["Q"].groups
              if group.kind == "timing" and group.simple["related_pin"] == '"GATE"'][0]
    written = [group for group in timing.groups if group.kind == "cell_fall"][0]
    assert written.args == ["del_1_8_7"]
    assert 'lu_table_template ("del_1_8_7")' in text
    complex_ = dict(written.complex)
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', complex_["values"])]
    assert [float(value) for value in complex_["index_1"].strip('"').split(",")] == table.index_1
    assert len(rows) == len(table.values)
    for row, expected in zip(rows, table.values):
        assert row == pytest.approx(expected, rel=1e-6)


def test_number_keeps_seven_digits():
    assert number(0.0123456789) == "0.01234568"
    assert number(123.456789) == "123.4568"
    assert number(2.0) == "2"


# left out

def test_left_out_arc_and_cell(kit, tmp_path):
    text = write(kit, tmp_path, left_out={"dlxtp_1/D->Q": "misses the bound by 6.1%", "dlclkp_1": "median 31%"})
    comment = text[:text.index("library (")]
    assert "dlxtp_1/D->Q: misses the bound by 6.1%" in comment
    assert "dlclkp_1: median 31%" in comment
    assert "dlclkp_1" not in text[len(comment):]

    timings = [group for group in pins(cells(text)["dlxtp_1"])["Q"].groups if group.kind == "timing"]
    assert [group.simple["related_pin"] for group in timings] == ['"GATE"']


@pytest.mark.parametrize("key", ["dlxtp_1/GATE->Q", "dlxtp_1/Q->D", "nocell_1"])
def test_bad_left_out_fails(kit, tmp_path, key):
    with pytest.raises(LibertyError):
        write(kit, tmp_path, left_out={key: "reason"})


# garbled models

def drop_row(model):
    model.arcs[0].tables["cell_rise"].values.pop()


def drop_value(model):
    model.arcs[1].tables["fall_transition"].values[3].pop()


def drop_table(model):
    del model.arcs[0].tables["rise_transition"]


def flip_sense(model):
    model.arcs[0].timing_sense = "negative_unate"


def drop_capacitance(model):
    del model.capacitance["GATE"]


@pytest.mark.parametrize("garble", [drop_row, drop_value, drop_table, flip_sense, drop_capacitance])
def test_garbled_model_fails(kit, tmp_path, garble):
    model = load("dlxtp_1", "tt_025C_1v80")
    garble(model)
    with pytest.raises(LibertyError):
        write_liberty(kit, kit_header(kit), [model], UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_model_of_other_use_case_fails(kit, tmp_path):
    with pytest.raises(LibertyError, match="use case"):
        write_liberty(kit, kit_header(kit), [load("dlxtp_1", "tt_125C_1v95")], UseCase.from_name("tt_025C_1v80"),
                      tmp_path / "out.lib")


def test_output_load_limit_is_the_largest_simulated_load(kit, tmp_path):
    model = CellModel.load(CASES / "liberty_dlclkp_1.json")
    largest = min(table.index_2[-1] for arc in model.arcs for table in arc.tables.values())
    text = write_liberty(kit, kit_header(kit), [model], UseCase.from_name("tt_025C_1v80"), tmp_path / "x.lib")
    assert f"max_capacitance : {largest:.7g};" in text or f"max_capacitance : {largest}" in text


# active-low latch and clock gate with a test pin

def test_active_low_latch(kit, tmp_path):
    text = write_liberty(kit, kit_header(kit), [CellModel.load(CASES / "liberty_dlxtn_2.json")],
                         UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")
    latch = cells(text)["dlxtn_2"]
    assert latch.find("latch", "IQ", "IQ_N")[0].simple == {"enable": '"!GATE_N"', "data_in": '"D"'}
    assert pins(latch)["GATE_N"].simple["clock"] == "true" and "clock" not in pins(latch)["D"].simple
    timings = {group.simple["related_pin"]: group.simple for group in pins(latch)["Q"].groups}
    assert timings['"GATE_N"']["timing_type"] == "falling_edge"
    assert timings['"GATE_N"']["timing_sense"] == "non_unate"
    assert timings['"D"']["timing_type"] == "combinational"


def test_clock_gate_with_a_test_pin(kit, tmp_path):
    text = write_liberty(kit, kit_header(kit), [CellModel.load(CASES / "liberty_sdlclkp_4.json")],
                         UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")
    gate = cells(text)["sdlclkp_4"]
    gate_pins = pins(gate)
    assert gate.simple["clock_gating_integrated_cell"] == '"latch_posedge_precontrol"'
    assert gate_pins["SCE"].simple["clock_gate_test_pin"] == "true"
    assert gate_pins["GATE"].simple["clock_gate_enable_pin"] == "true"
    assert "clock_gate_enable_pin" not in gate_pins["SCE"].simple
    assert gate_pins["CLK"].simple["clock_gate_clock_pin"] == "true"
    assert gate_pins["GCLK"].simple["state_function"] == '"(CLK*M0)"'
    statetable = gate.find("statetable")[0]
    assert statetable.args == ["CLK GATE SCE", "M0"]
    # M0 opens for the enable or the scan enable while CLK is low
    assert statetable.simple["table"] == ('"L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, '
                                          'H - - : - : N"')


# flip-flop and gates

def small_model(cell, use_case="tt_025C_1v80"):
    from odring.cells import CELLS
    from odring.model import ArcModel, Table
    description = CELLS[cell]
    arcs = []
    for number, arc in enumerate(description.arcs):
        tables = {name: Table([0.01, 1.5], [0.0005, 0.1], [[0.1 + number, 0.2 + number], [0.3 + number, 0.4 + number]])
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        arcs.append(ArcModel(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense, tables))
    capacitance = {pin: {"rise": 0.002, "fall": 0.0021} for pin in description.inputs}
    return CellModel(cell, use_case, "plain", arcs, capacitance)


def write_small(kit, tmp_path, cells, **options):
    return write_liberty(kit, kit_header(kit), [small_model(cell) for cell in cells], UseCase.from_name("tt_025C_1v80"),
                         tmp_path / "out.lib", **options)


def test_flip_flop_with_clear(kit, tmp_path):
    flop = cells(write_small(kit, tmp_path, ["dfrtp_2"]))["dfrtp_2"]
    assert flop.find("ff", "IQ", "IQ_N")[0].simple == {"clocked_on": '"CLK"', "next_state": '"D"',
                                                       "clear": '"!RESET_B"'}
    flop_pins = pins(flop)
    assert flop_pins["CLK"].simple["clock"] == "true" and "clock" not in flop_pins["D"].simple
    assert flop_pins["Q"].simple["function"] == '"IQ"'
    timings = flop_pins["Q"].find("timing")
    assert [(group.simple["related_pin"], group.simple["timing_type"], group.simple["timing_sense"])
            for group in timings] == [('"CLK"', "rising_edge", "non_unate")]
    # the clear arc is not characterised, so RESET_B has its capacitance and no timing
    assert flop_pins["RESET_B"].simple["capacitance"] == "0.0021"
    assert not any(group.kind == "timing" for pin in flop_pins.values() if pin.args != ["Q"] for group in pin.groups)


def test_flip_flop_without_its_clock_arc_fails(kit, tmp_path):
    with pytest.raises(LibertyError, match="clock arc is left out"):
        write_small(kit, tmp_path, ["dfrtp_2"], left_out={"dfrtp_2/CLK->Q": "missed"})


def test_gates_carry_their_functions(kit, tmp_path):
    written = cells(write_small(kit, tmp_path, ["inv_1", "nand2_1", "nor2_1", "xor2_1"]))
    functions = {name: pins(cell)[next(iter(p for p in pins(cell) if p in ("Y", "X")))].simple["function"]
                 for name, cell in written.items()}
    assert functions == {"inv_1": '"(!A)"', "nand2_1": '"(!A) | (!B)"', "nor2_1": '"(!A&!B)"',
                         "xor2_1": '"(A&!B) | (!A&B)"'}


def test_the_buffer_is_a_positive_gate_without_a_condition(kit, tmp_path):
    buffer = cells(write_small(kit, tmp_path, ["buf_1"]))["buf_1"]
    output = pins(buffer)["X"]
    assert output.simple["function"] == '"(A)"'
    [timing] = output.find("timing")
    assert timing.simple["timing_sense"] == "positive_unate"
    assert "when" not in timing.simple and "sdf_cond" not in timing.simple


def test_xor_has_both_senses_per_input(kit, tmp_path):
    xor = cells(write_small(kit, tmp_path, ["xor2_1"]))["xor2_1"]
    groups = [(group.simple["related_pin"], group.simple["timing_sense"]) for group in pins(xor)["X"].find("timing")]
    assert groups == [('"A"', "positive_unate"), ('"A"', "negative_unate"),
                      ('"B"', "positive_unate"), ('"B"', "negative_unate")]
    # each sense is stated by the other input, so that SDF keeps the two apart (COND)
    conditions = [(group.simple["when"], group.simple["sdf_cond"]) for group in pins(xor)["X"].find("timing")]
    assert conditions == [('"!B"', '"B==1\'b0"'), ('"B"', '"B==1\'b1"'), ('"!A"', '"A==1\'b0"'),
                          ('"A"', '"A==1\'b1"')]
    # each group holds its own model's tables: the second arc's values start at 1.1
    second = pins(xor)["X"].find("timing")[1].find("cell_rise")[0]
    assert dict(second.complex)["values"].startswith('"1.1')


def test_left_out_xor_arc_is_named_by_its_sense(kit, tmp_path):
    text = write_small(kit, tmp_path, ["xor2_1"], left_out={"xor2_1/A->X/negative_unate": "missed by 6%"})
    groups = [(group.simple["related_pin"], group.simple["timing_sense"])
              for group in pins(cells(text)["xor2_1"])["X"].find("timing")]
    assert ('"A"', "negative_unate") not in groups and ('"A"', "positive_unate") in groups and len(groups) == 3
    assert "xor2_1/A->X/negative_unate: missed by 6%" in text
    with pytest.raises(LibertyError, match="names no arc"):
        write_small(kit, tmp_path, ["xor2_1"], left_out={"xor2_1/A->X": "no sense given"})


def test_model_with_the_other_sense_fails(kit, tmp_path):
    model = small_model("nand2_1")
    model.arcs[0].timing_sense = "positive_unate"
    with pytest.raises(LibertyError, match="does not describe"):
        write_liberty(kit, kit_header(kit), [model], UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")


# setup, hold and pulse width

def with_constraints(cell):
    from odring.cells import CELLS
    from odring.model import ConstraintModel, ConstraintTable
    model = small_model(cell)
    for number, check in enumerate(CELLS[cell].constraints):
        tables = {}
        for kind in check.tables:
            if check.is_pulse:
                tables[kind] = ConstraintTable([0.01, 0.5, 1.5], [], [[0.12 + number], [0.83], [2.5]])
            else:
                tables[kind] = ConstraintTable([0.01, 0.5, 1.5], [0.01, 0.5, 1.5],
                                               [[0.1 * number + 0.01 * row + 0.001 * column - 0.05
                                                 for column in range(3)] for row in range(3)])
        model.constraints.append(ConstraintModel(check.pin, check.related_pin, check.timing_type, tables))
    return model


def test_constraint_groups_sit_on_the_constrained_pin(kit, tmp_path):
    text = write_liberty(kit, kit_header(kit), [with_constraints("dlxtp_1"), with_constraints("dfrtp_2")],
                         UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")
    latch_pins = pins(cells(text)["dlxtp_1"])
    groups = [(group.simple["related_pin"], group.simple["timing_type"], sorted(item.kind for item in group.groups))
              for group in latch_pins["D"].find("timing")]
    assert groups == [('"GATE"', "setup_falling", ["fall_constraint", "rise_constraint"]),
                      ('"GATE"', "hold_falling", ["fall_constraint", "rise_constraint"])]
    pulse = latch_pins["GATE"].find("timing")[0]
    assert pulse.simple["timing_type"] == "min_pulse_width"
    assert [item.kind for item in pulse.groups] == ["rise_constraint"]
    assert pulse.groups[0].args == ["constraint_3_0_1"]
    assert dict(pulse.groups[0].complex)["values"] == '"2.12, 0.83, 2.5"'
    # the kit's template names, declared once
    templates = {group.args[0]: group for group in library(text).groups if group.kind == "lu_table_template"}
    assert templates["vio_3_3_1"].simple == {"variable_1": "related_pin_transition",
                                             "variable_2": "constrained_pin_transition"}
    assert templates["constraint_3_0_1"].simple == {"variable_1": "related_pin_transition"}
    setup = latch_pins["D"].find("timing")[0].find("rise_constraint")[0]
    assert setup.args == ["vio_3_3_1"]
    # rows by related pin transition, columns by constrained pin transition
    assert re.sub(r"\s+", " ", dict(setup.complex)["values"]).startswith('"-0.05, -0.049, -0.048", "-0.04,')
    flop_pins = pins(cells(text)["dfrtp_2"])
    assert [item.kind for item in flop_pins["CLK"].find("timing")[0].groups] == ["rise_constraint", "fall_constraint"]


def test_left_out_constraint_is_not_written(kit, tmp_path):
    text = write_liberty(kit, kit_header(kit), [with_constraints("dlxtp_1")], UseCase.from_name("tt_025C_1v80"),
                         tmp_path / "out.lib", left_out={"dlxtp_1/D/hold_falling": "missed"})
    types = [group.simple["timing_type"] for group in pins(cells(text)["dlxtp_1"])["D"].find("timing")]
    assert types == ["setup_falling"]
    with pytest.raises(LibertyError, match="names no arc"):
        write_liberty(kit, kit_header(kit), [with_constraints("dlxtp_1")], UseCase.from_name("tt_025C_1v80"),
                      tmp_path / "out.lib", left_out={"dlxtp_1/D/hold_rising": "missed"})


def test_garbled_constraint_fails(kit, tmp_path):
    model = with_constraints("dlxtp_1")
    model.constraints[0].tables["rise_constraint"].values[1].pop()
    with pytest.raises(LibertyError, match="values are not 3 rows of 3"):
        write_liberty(kit, kit_header(kit), [model], UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")
    model = with_constraints("dlxtp_1")
    model.constraints[0].timing_type = "setup_rising"
    with pytest.raises(LibertyError, match="does not describe"):
        write_liberty(kit, kit_header(kit), [model], UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")
    model = with_constraints("dlxtp_1")
    model.constraints[2].tables["rise_constraint"].index_2 = [0.01, 0.5, 1.5]
    with pytest.raises(LibertyError):
        write_liberty(kit, kit_header(kit), [model], UseCase.from_name("tt_025C_1v80"), tmp_path / "out.lib")
