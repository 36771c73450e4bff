"""Corner Liberty from our own cell models, with units and thresholds taken from the kit."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .cells import Cell, get_cell
from .kit import Kit, cell_area, liberty_header
from .model import ArcModel, CellModel, Table

KIT_CORNER = "tt_025C_1v80"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
PG_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)

UNITS = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "bus_naming_style",
)
LIMITS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_inout_pin_cap",
    "default_fanout_load",
)
REQUIRED = UNITS + LIMITS + ("nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions")


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class UseCase:
    name: str
    process: str
    vdd: float
    temp: float

    @classmethod
    def from_name(cls, name: str) -> "UseCase":
        match = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)", name)
        if not match:
            raise LibertyError(f"use case {name!r} is not of the form tt_025C_1v80")
        process, minus, degrees, volts, fraction = match.groups()
        temp = -float(degrees) if minus else float(degrees)
        return cls(name, process, float(f"{volts}.{fraction}"), temp)


# Kit header

@dataclass
class Group:
    kind: str
    args: list[str]
    simple: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, str]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)


@dataclass
class KitHeader:
    source: str
    simple: dict[str, str]
    technology: str
    capacitive_load_unit: str
    voltage_map: list[tuple[str, float]]
    process: str
    tree_type: str


def _unquote(text: str) -> str:
    text = text.strip()
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def _split_args(text: str) -> list[str]:
    return [_unquote(part) for part in re.split(r',(?=(?:[^"]*"[^"]*")*[^"]*$)', text) if part.strip()]


def parse_groups(text: str, source: str) -> Group:
    """Group tree of Liberty text; an unclosed group at the end is allowed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    root = Group("root", [])
    stack = [root]
    buffer = []
    quoted = False

    for char in text:
        if char == '"':
            quoted = not quoted
        if quoted or char not in "{};":
            buffer.append(char)
            continue
        statement = "".join(buffer).strip()
        buffer = []

        if char == "{":
            match = re.fullmatch(r"(\w+)\s*\((.*)\)", statement, re.S)
            if not match:
                raise LibertyError(f"{source}: cannot parse group opening {statement!r}")
            group = Group(match.group(1), _split_args(match.group(2)))
            stack[-1].groups.append(group)
            stack.append(group)
        elif char == "}":
            if statement:
                raise LibertyError(f"{source}: statement without ';' before '}}': {statement!r}")
            if len(stack) == 1:
                raise LibertyError(f"{source}: unbalanced '}}'")
            stack.pop()
        else:
            simple = re.fullmatch(r"(\w+)\s*:\s*(.*)", statement, re.S)
            complex_ = re.fullmatch(r"(\w+)\s*\((.*)\)", statement, re.S)
            if simple:
                stack[-1].simple[simple.group(1)] = simple.group(2).strip()
            elif complex_:
                stack[-1].complex.append((complex_.group(1), complex_.group(2).strip()))
            else:
                raise LibertyError(f"{source}: cannot parse statement {statement!r}")

    if "".join(buffer).strip():
        raise LibertyError(f"{source}: text after the last statement: {''.join(buffer).strip()[:60]!r}")
    return root


def parse_header(text: str, source: str = "kit header") -> KitHeader:
    root = parse_groups(text, source)
    libraries = [group for group in root.groups if group.kind == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"{source}: expected one library group, found {len(libraries)}")
    library = libraries[0]

    missing = [name for name in REQUIRED if name not in library.simple]
    if missing:
        raise LibertyError(f"{source}: missing {', '.join(missing)}")

    complex_ = {}
    voltage_map = []
    for name, args in library.complex:
        if name == "voltage_map":
            fields = _split_args(args)
            if len(fields) != 2:
                raise LibertyError(f"{source}: cannot read voltage_map ({args})")
            voltage_map.append((fields[0], float(fields[1])))
        else:
            complex_.setdefault(name, args)
    for name in ("technology", "capacitive_load_unit"):
        if name not in complex_:
            raise LibertyError(f"{source}: missing {name}")
    nets = {net for net, _ in voltage_map}
    absent = [pin for pin, _, _ in PG_PINS if pin not in nets]
    if absent:
        raise LibertyError(f"{source}: no voltage_map for {', '.join(absent)}")

    # our tables are in ns, pF and V
    time_unit = _unquote(library.simple["time_unit"])
    voltage_unit = _unquote(library.simple["voltage_unit"])
    load_unit = _split_args(complex_["capacitive_load_unit"])
    if (time_unit, voltage_unit) != ("1ns", "1V") or len(load_unit) != 2 \
            or float(load_unit[0]) != 1 or load_unit[1].lower() != "pf":
        raise LibertyError(f"{source}: units are {time_unit}, {voltage_unit} and {load_unit}, not 1ns, 1V and 1 pf")

    name = _unquote(library.simple["default_operating_conditions"])
    conditions = [group for group in library.groups if group.kind == "operating_conditions" and group.args == [name]]
    if not conditions:
        raise LibertyError(f"{source}: no operating_conditions group {name!r}")
    for attribute in ("process", "tree_type"):
        if attribute not in conditions[0].simple:
            raise LibertyError(f"{source}: operating_conditions {name!r} has no {attribute}")

    return KitHeader(
        source=source,
        simple={name: library.simple[name] for name in REQUIRED},
        technology=complex_["technology"],
        capacitive_load_unit=complex_["capacitive_load_unit"],
        voltage_map=voltage_map,
        process=conditions[0].simple["process"],
        tree_type=conditions[0].simple["tree_type"],
    )


# Numbers and tables

def number(value: float) -> str:
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
    return numpy.format_float_positional(value, precision=7, unique=False, fractional=False, trim="-")


def _check_table(table: Table, where: str) -> None:
    for axis in ("index_1", "index_2"):
        index = getattr(table, axis)
        if len(index) < 2 or any(not math.isfinite(value) for value in index):
            raise LibertyError(f"{where}: {axis} needs two or more finite breakpoints, has {index}")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {axis} is not strictly increasing: {index}")
    if len(table.values) != len(table.index_1):
        raise LibertyError(f"{where}: {len(table.values)} rows for {len(table.index_1)} index_1 breakpoints")
    for row, values in enumerate(table.values):
        if len(values) != len(table.index_2):
            raise LibertyError(f"{where}: row {row} has {len(values)} values for {len(table.index_2)} index_2 breakpoints")
        if any(not math.isfinite(value) for value in values):
            raise LibertyError(f"{where}: row {row} holds a value that is not finite")


def template_name(rows: int, columns: int) -> str:
    return f"del_1_{rows}_{columns}"


def _table_lines(kind: str, table: Table, indent: str) -> list[str]:
    inner = indent + "    "
    rows = [", ".join(number(value) for value in row) for row in table.values]
    lines = [f'{indent}{kind} ("{template_name(len(table.index_1), len(table.index_2))}") {{']
    lines.append(f'{inner}index_1 ("{", ".join(number(value) for value in table.index_1)}");')
    lines.append(f'{inner}index_2 ("{", ".join(number(value) for value in table.index_2)}");')
    lines.append(f'{inner}values ("{rows[0]}"' + ("" if len(rows) == 1 else ", \\"))
    for position, row in enumerate(rows[1:], start=2):
        lines.append(f'{inner}        "{row}"' + (", \\" if position < len(rows) else ""))
    lines[-1] += ");"
    lines.append(f"{indent}}}")
    return lines


# Left-out cells and arcs

def arc_key(cell: str, related_pin: str, pin: str) -> str:
    return f"{cell.split('__')[-1]}/{related_pin}->{pin}"


def _left_out_sets(left_out: dict[str, str]) -> tuple[set[str], set[str]]:
    cells, arcs = set(), set()
    for key in left_out:
        name, _, arc = key.partition("/")
        try:
            cell = get_cell(name)
        except KeyError:
            raise LibertyError(f"left-out key {key!r} names no known cell") from None
        if not arc:
            cells.add(cell.name)
            continue
        known = {arc_key(cell.name, item.related_pin, item.pin) for item in cell.arcs}
        normal = f"{cell.name}/{arc}"
        if normal not in known:
            raise LibertyError(f"left-out key {key!r} names no arc of {cell.name}; arcs are {sorted(known)}")
        arcs.add(normal)
    return cells, arcs


def _comment_text(text: str) -> list[str]:
    if "*/" in text:
        raise LibertyError(f"comment text may not hold '*/': {text!r}")
    return text.splitlines() or [""]


# Cells

def _check_model(model: CellModel, cell: Cell, written_arcs: list, use_case: UseCase) -> None:
    where = cell.name
    if model.use_case != use_case.name:
        raise LibertyError(f"{where}: model is for use case {model.use_case}, library is {use_case.name}")

    for pin in cell.inputs:
        capacitance = model.capacitance.get(pin)
        if not capacitance or "rise" not in capacitance or "fall" not in capacitance:
            raise LibertyError(f"{where}: no rise and fall capacitance for input {pin}")
        if not all(math.isfinite(value) and value > 0 for value in (capacitance["rise"], capacitance["fall"])):
            raise LibertyError(f"{where}: capacitance of {pin} is not a positive number: {capacitance}")

    described = {(arc.related_pin, arc.pin) for arc in cell.arcs}
    seen = set()
    for arc in model.arcs:
        key = (arc.related_pin, arc.pin)
        if key not in described:
            raise LibertyError(f"{where}: model has arc {arc.related_pin}->{arc.pin}, which the cell does not describe")
        if key in seen:
            raise LibertyError(f"{where}: model has arc {arc.related_pin}->{arc.pin} twice")
        seen.add(key)

    for description, arc in written_arcs:
        name = arc_key(cell.name, description.related_pin, description.pin)
        if arc is None:
            raise LibertyError(f"{name}: no model for this arc and it is not left out")
        if (arc.timing_type, arc.timing_sense) != (description.timing_type, description.timing_sense):
            raise LibertyError(
                f"{name}: model is {arc.timing_type} {arc.timing_sense}, "
                f"the cell is {description.timing_type} {description.timing_sense}")
        for kind in TABLES:
            if kind not in arc.tables:
                raise LibertyError(f"{name}: no {kind} table")
            _check_table(arc.tables[kind], f"{name} {kind}")


def _latch_pins(cell: Cell) -> tuple[str, str]:
    edges = [arc for arc in cell.arcs if arc.timing_type in ("rising_edge", "falling_edge")]
    if len(edges) != 1 or not edges[0].data_pin:
        raise LibertyError(f"{cell.name}: a latch needs exactly one edge arc with a data pin")
    enable = edges[0].related_pin
    return (enable if edges[0].timing_type == "rising_edge" else f"!{enable}"), edges[0].data_pin


def _gate_pins(cell: Cell) -> tuple[str, str]:
    clocks = [arc.related_pin for arc in cell.arcs if arc.pin == cell.output]
    enables = [pin for pin in cell.inputs if pin not in clocks]
    # a test enable pin (sdlclkp) would need its own statetable column
    if len(set(clocks)) != 1 or len(enables) != 1:
        raise LibertyError(f"{cell.name}: only a clock gate with one clock and one enable is written")
    return clocks[0], enables[0]


def _timing_lines(arc: ArcModel, indent: str) -> list[str]:
    inner = indent + "    "
    lines = [f"{indent}timing () {{"]
    lines.append(f'{inner}related_pin : "{arc.related_pin}";')
    lines.append(f"{inner}timing_type : {arc.timing_type};")
    lines.append(f"{inner}timing_sense : {arc.timing_sense};")
    for kind in TABLES:
        lines += _table_lines(kind, arc.tables[kind], inner)
    lines.append(f"{indent}}}")
    return lines


def _cell_lines(kit: Kit, model: CellModel, cell: Cell, written_arcs: list) -> list[str]:
    full = kit.full_name(cell.name)
    pad = " " * 8
    inner = " " * 12
    lines = [f'    cell ("{full}") {{']
    lines.append(f"{pad}area : {number(cell_area(kit, cell.name))};")
    lines.append(f'{pad}cell_footprint : "{re.sub(r"_[0-9]+$", "", full)}";')

    if cell.kind == "latch":
        enable, data = _latch_pins(cell)
        clock_pins = {enable.lstrip("!")}
        lines += [f'{pad}latch ("IQ", "IQ_N") {{', f'{inner}enable : "{enable}";',
                  f'{inner}data_in : "{data}";', f"{pad}}}"]
    elif cell.kind == "clock_gate":
        clock, gate = _gate_pins(cell)
        clock_pins = {clock}
        lines.append(f'{pad}clock_gating_integrated_cell : "latch_posedge";')
    else:
        raise LibertyError(f"{cell.name}: cell kind {cell.kind!r} is not written yet")

    # power pins
    for pin, kind, bias in PG_PINS:
        lines.append(f'{pad}pg_pin ("{pin}") {{')
        lines.append(f'{inner}voltage_name : "{pin}";')
        lines.append(f'{inner}pg_type : "{kind}";')
        if bias:
            lines.append(f'{inner}related_bias_pin : "{bias}";')
        else:
            lines.append(f'{inner}physical_connection : "device_layer";')
        lines.append(f"{pad}}}")

    # inputs
    for pin in cell.inputs:
        capacitance = model.capacitance[pin]
        lines.append(f'{pad}pin ("{pin}") {{')
        lines.append(f"{inner}direction : input;")
        if pin in clock_pins:
            lines.append(f"{inner}clock : true;")
        if cell.kind == "clock_gate":
            lines.append(f"{inner}{'clock_gate_clock_pin' if pin == clock else 'clock_gate_enable_pin'} : true;")
        lines.append(f'{inner}related_power_pin : "VPWR";')
        lines.append(f'{inner}related_ground_pin : "VGND";')
        # capacitance is the larger of rise and fall, so a tool that reads only capacitance sees the heavier load
        lines.append(f"{inner}capacitance : {number(max(capacitance['rise'], capacitance['fall']))};")
        lines.append(f"{inner}rise_capacitance : {number(capacitance['rise'])};")
        lines.append(f"{inner}fall_capacitance : {number(capacitance['fall'])};")
        lines.append(f"{pad}}}")

    # output
    lines.append(f'{pad}pin ("{cell.output}") {{')
    lines.append(f"{inner}direction : output;")
    if cell.kind == "latch":
        lines.append(f'{inner}function : "IQ";')
    else:
        lines.append(f"{inner}clock_gate_out_pin : true;")
        lines.append(f'{inner}state_function : "({clock}*M0)";')
    lines.append(f'{inner}related_power_pin : "VPWR";')
    lines.append(f'{inner}related_ground_pin : "VGND";')
    # no tool should extrapolate past the largest load we simulated
    loads = [table.index_2[-1] for _, arc in written_arcs for table in arc.tables.values()]
    if loads:
        lines.append(f"{inner}max_capacitance : {number(min(loads))};")
    for _, arc in written_arcs:
        lines += _timing_lines(arc, inner)
    lines.append(f"{pad}}}")

    # enable latch of the clock gate
    if cell.kind == "clock_gate":
        lines += [f'{pad}pin ("M0") {{', f"{inner}direction : internal;", f'{inner}internal_node : "M0";',
                  f'{inner}related_power_pin : "VPWR";', f'{inner}related_ground_pin : "VGND";', f"{pad}}}"]
        # M0 follows the enable while the clock is low and holds while it is high
        lines += [f'{pad}statetable ("{clock} {gate}", "M0") {{',
                  f'{inner}table : "L L : - : L, L H : - : H, H - : - : N";', f"{pad}}}"]

    lines.append("    }")
    return lines


# Library

def _header_lines(use_case: UseCase, view: str, kit_file: str,
                  left_out: dict[str, str], notes: list[str]) -> list[str]:
    comment = [
        "Generated by odring.liberty from our own ngspice runs.",
        f"Use case {use_case.name} (process {use_case.process}, {number(use_case.vdd)} V, {number(use_case.temp)} C), netlist view {view}.",
        f"Units, thresholds, slew derate and operating-condition fields are read from {kit_file}.",
        "Constraints, power and leakage are not characterised and are not written.",
    ]
    if left_out:
        comment.append("Left out of this library:")
        for key in sorted(left_out):
            reason = _comment_text(left_out[key])
            comment.append(f"  {key}: {reason[0]}")
            comment += [f"    {line}" for line in reason[1:]]
    for note in notes:
        comment += _comment_text(note)
    return ["/*"] + [f" {line}".rstrip() for line in comment] + ["*/"]


def write_liberty(kit: Kit, models: list[CellModel], use_case: UseCase, path: Path,
                  left_out: dict[str, str] | None = None, notes: list[str] | None = None) -> str:
    """Write the library and return its text.

    left_out keys are a cell ("dlxtp_1") or an arc ("dlxtp_1/GATE->Q", related pin first).
    """
    left_out = dict(left_out or {})
    notes = list(notes or [])
    if not models:
        raise LibertyError("no cell models to write")
    source = kit.liberty(KIT_CORNER).name
    header = parse_header(liberty_header(kit, KIT_CORNER), source)
    if use_case.process != KIT_CORNER.split("_")[0]:
        raise LibertyError(f"{use_case.name}: the kit header gives a process value for {KIT_CORNER} only")

    views = {model.view for model in models}
    if len(views) != 1:
        raise LibertyError(f"models of more than one view: {sorted(views)}")
    view = views.pop()
    left_cells, left_arcs = _left_out_sets(left_out)

    # cells to write
    cells = []
    names = set()
    for model in models:
        try:
            cell = get_cell(model.cell)
        except KeyError as error:
            raise LibertyError(str(error)) from None
        if cell.name in names:
            raise LibertyError(f"{cell.name}: more than one model")
        names.add(cell.name)
        if cell.name in left_cells:
            continue
        by_pins = {(arc.related_pin, arc.pin): arc for arc in model.arcs}
        written = [
            (description, by_pins.get((description.related_pin, description.pin)))
            for description in cell.arcs
            if arc_key(cell.name, description.related_pin, description.pin) not in left_arcs
        ]
        _check_model(model, cell, written, use_case)

        # OpenSTA needs the enable arc to read a latch's data arc, and warns without it
        types = {description.timing_type for description, _ in written}
        if cell.kind == "latch" and "combinational" in types and not types & {"rising_edge", "falling_edge"}:
            raise LibertyError(f"{cell.name}: the enable arc is left out but the data arc is not; leave out the cell")
        cells.append((model, cell, written))

    # library attributes
    lines = _header_lines(use_case, view, source, left_out, notes)
    lines.append(f'library ("{kit.library}__odring_{view}_{use_case.name}") {{')
    pad = "    "
    lines.append(f"{pad}technology ({header.technology});")
    for name in UNITS:
        lines.append(f"{pad}{name} : {header.simple[name]};")
    lines.append(f"{pad}capacitive_load_unit ({header.capacitive_load_unit});")
    for name in LIMITS:
        lines.append(f"{pad}{name} : {header.simple[name]};")
    lines.append(f"{pad}nom_process : {header.simple['nom_process']};")
    lines.append(f"{pad}nom_voltage : {number(use_case.vdd)};")
    lines.append(f"{pad}nom_temperature : {number(use_case.temp)};")

    # supplies and conditions
    for net, value in header.voltage_map:
        lines.append(f'{pad}voltage_map ("{net}", {number(use_case.vdd if value else 0.0)});')
    lines.append(f'{pad}operating_conditions ("{use_case.name}") {{')
    lines.append(f"{pad}    process : {header.process};")
    lines.append(f"{pad}    voltage : {number(use_case.vdd)};")
    lines.append(f"{pad}    temperature : {number(use_case.temp)};")
    lines.append(f"{pad}    tree_type : {header.tree_type};")
    lines.append(f"{pad}}}")
    lines.append(f'{pad}default_operating_conditions : "{use_case.name}";')

    # templates
    sizes = sorted({(len(arc.tables[kind].index_1), len(arc.tables[kind].index_2))
                    for _, _, written in cells for _, arc in written for kind in TABLES})
    for rows, columns in sizes:
        lines.append("")
        lines.append(f'{pad}lu_table_template ("{template_name(rows, columns)}") {{')
        lines.append(f'{pad}    variable_1 : input_net_transition;')
        lines.append(f'{pad}    variable_2 : total_output_net_capacitance;')
        lines.append(f'{pad}    index_1 ("{", ".join(str(count) for count in range(1, rows + 1))}");')
        lines.append(f'{pad}    index_2 ("{", ".join(str(count) for count in range(1, columns + 1))}");')
        lines.append(f"{pad}}}")

    for model, cell, written in cells:
        lines.append("")
        lines += _cell_lines(kit, model, cell, written)
    lines.append("}")

    text = "\n".join(lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text
