"""Corner Liberty from our own cell models, with units and thresholds taken from the kit."""

import math
import re
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy

from .cells import Cell, DelayArc, get_cell, identity
from .kit import HEADER_CORNER, Kit, cell_area, kit_pin_limit
from .liberty_reader import LIMITS, PG_PINS, UNITS, Complex, Group, KitHeader, LibertyError, Simple
from .model import ArcModel, CellModel, ConstraintModel, ConstraintTable, Table, UseCase

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
INDENT = "    "


# numbers and tables

def number(value: float) -> str:
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
    return numpy.format_float_positional(value, precision=7, unique=False, fractional=False, trim="-")


def quoted(text: str) -> str:
    return f'"{text}"'


def template_name(rows: int, columns: int) -> str:
    return f"del_1_{rows}_{columns}"


def table_group(kind: str, table: Table) -> Group:
    return Group(kind, [template_name(len(table.index_1), len(table.index_2))], [
        Complex("index_1", [quoted(", ".join(number(value) for value in table.index_1))]),
        Complex("index_2", [quoted(", ".join(number(value) for value in table.index_2))]),
        Complex("values", [quoted(", ".join(number(value) for value in row)) for row in table.values], rows=True),
    ])


def constraint_template_name(rows: int, columns: int) -> str:
    """The kit's names: vio_3_3_1 for setup and hold, constraint_3_0_1 for a pulse width."""
    return f"vio_{rows}_{columns}_1" if columns else f"constraint_{rows}_0_1"


def constraint_table_group(kind: str, table: ConstraintTable) -> Group:
    statements = [Complex("index_1", [quoted(", ".join(number(value) for value in table.index_1))])]
    if table.index_2:
        statements.append(Complex("index_2", [quoted(", ".join(number(value) for value in table.index_2))]))
        rows = [quoted(", ".join(number(value) for value in row)) for row in table.values]
    else:
        rows = [quoted(", ".join(number(row[0]) for row in table.values))]
    statements.append(Complex("values", rows, rows=True))
    return Group(kind, [constraint_template_name(len(table.index_1), len(table.index_2))], statements)


def constraint_template_group(rows: int, columns: int) -> Group:
    statements = [Simple("variable_1", "related_pin_transition")]
    if columns:
        statements.append(Simple("variable_2", "constrained_pin_transition"))
    statements.append(Complex("index_1", [quoted(", ".join(str(count) for count in range(1, rows + 1)))]))
    if columns:
        statements.append(Complex("index_2", [quoted(", ".join(str(count) for count in range(1, columns + 1)))]))
    return Group("lu_table_template", [constraint_template_name(rows, columns)], statements, spaced=True)


def template_group(rows: int, columns: int) -> Group:
    return Group("lu_table_template", [template_name(rows, columns)], [
        Simple("variable_1", "input_net_transition"),
        Simple("variable_2", "total_output_net_capacitance"),
        Complex("index_1", [quoted(", ".join(str(count) for count in range(1, rows + 1)))]),
        Complex("index_2", [quoted(", ".join(str(count) for count in range(1, columns + 1)))]),
    ], spaced=True)


# text

def group_lines(group: Group, indent: str = "") -> list[str]:
    inner = indent + INDENT
    lines = [f"{indent}{group.kind} ({', '.join(quoted(arg) for arg in group.args)}) {{"]
    for item in group.statements:
        if isinstance(item, Simple):
            lines.append(f"{inner}{item.name} : {item.value};")
        elif isinstance(item, Complex) and item.rows and len(item.args) > 1:
            # one row a line, continued with a backslash
            lines.append(f"{inner}{item.name} ({item.args[0]}, \\")
            lines += [f"{inner}        {arg}, \\" for arg in item.args[1:-1]]
            lines.append(f"{inner}        {item.args[-1]});")
        elif isinstance(item, Complex):
            lines.append(f"{inner}{item.name} ({item.text});")
        else:
            if item.spaced:
                lines.append("")
            lines += group_lines(item, inner)
    lines.append(f"{indent}}}")
    return lines


def _comment_text(text: str) -> list[str]:
    if "*/" in text:
        raise LibertyError(f"comment text may not hold '*/': {text!r}")
    return text.splitlines() or [""]


# left-out cells and arcs

def _left_out_sets(left_out: dict[str, str]) -> tuple[set[str], set[str]]:
    cells, arcs = set(), set()
    for key in left_out:
        name, _, arc = key.partition("/")
        try:
            cell = get_cell(name)
        except ValueError:
            raise LibertyError(f"left-out key {key!r} names no known cell") from None
        if not arc:
            cells.add(cell.name)
            continue
        known = {item.key for item in cell.arcs} | {item.key for item in cell.constraints}
        normal = f"{cell.name}/{arc}"
        if normal not in known:
            raise LibertyError(f"left-out key {key!r} names no arc of {cell.name}; arcs are {sorted(known)}")
        arcs.add(normal)
    return cells, arcs


# model checks

def _check_model(model: CellModel, cell: Cell, written: list[tuple[DelayArc, ArcModel | None]],
                 use_case: UseCase) -> None:
    where = cell.name
    if model.use_case != use_case.name:
        raise LibertyError(f"{where}: model is for use case {model.use_case}, library is {use_case.name}")

    for pin in cell.inputs:
        capacitance = model.capacitance.get(pin)
        if not capacitance or "rise" not in capacitance or "fall" not in capacitance:
            raise LibertyError(f"{where}: no rise and fall capacitance for input {pin}")
        if not all(math.isfinite(value) and value > 0 for value in (capacitance["rise"], capacitance["fall"])):
            raise LibertyError(f"{where}: capacitance of {pin} is not a positive number: {capacitance}")

    described = {arc.identity for arc in cell.arcs}
    seen = set()
    for arc in model.arcs:
        name = f"{arc.related_pin}->{arc.pin} {arc.timing_sense}"
        if identity(arc) not in described:
            raise LibertyError(f"{where}: model has arc {name}, which the cell does not describe")
        if identity(arc) in seen:
            raise LibertyError(f"{where}: model has arc {name} twice")
        seen.add(identity(arc))

    checks = {(check.pin, check.timing_type): check for check in cell.constraints}
    for constraint in model.constraints:
        check = checks.get((constraint.pin, constraint.timing_type))
        if check is None or check.related_pin != constraint.related_pin:
            raise LibertyError(f"{where}: model has a {constraint.timing_type} of {constraint.pin} against "
                               f"{constraint.related_pin}, which the cell does not describe")
        if not constraint.tables or any(kind not in check.tables for kind in constraint.tables):
            raise LibertyError(f"{check.key}: tables {sorted(constraint.tables)}, the cell has {list(check.tables)}")
        for kind, table in constraint.tables.items():
            try:
                table.check()
            except ValueError as error:
                raise LibertyError(f"{check.key} {kind}: {error}") from None
            if check.is_pulse == bool(table.index_2):
                raise LibertyError(f"{check.key} {kind}: a pulse width has one index, a setup or hold two")

    for description, arc in written:
        if arc is None:
            raise LibertyError(f"{description.key}: no model for this arc and it is not left out")
        if (arc.timing_type, arc.timing_sense) != (description.timing_type, description.timing_sense):
            raise LibertyError(
                f"{description.key}: model is {arc.timing_type} {arc.timing_sense}, "
                f"the cell is {description.timing_type} {description.timing_sense}")
        for kind in TABLES:
            if kind not in arc.tables:
                raise LibertyError(f"{description.key}: no {kind} table")
            try:
                arc.tables[kind].check()
            except ValueError as error:
                raise LibertyError(f"{description.key} {kind}: {error}") from None


# cell kinds

@dataclass
class KindParts:
    """What a kind of cell adds to the common cell group."""
    # after area and footprint
    cell: list = field(default_factory=list)
    # by pin, after its direction
    pins: dict[str, list] = field(default_factory=dict)
    # after the output pin
    trailing: list = field(default_factory=list)


def latch_parts(cell: Cell, written: list[tuple[DelayArc, ArcModel]]) -> KindParts:
    edges = [arc for arc in cell.arcs if arc.is_edge]
    if len(edges) != 1 or not edges[0].data_pin:
        raise LibertyError(f"{cell.name}: a latch needs exactly one edge arc with a data pin")
    enable = edges[0].related_pin

    # OpenSTA needs the enable arc to read a latch's data arc, and warns without it
    types = {description.timing_type for description, _ in written}
    if "combinational" in types and not any(description.is_edge for description, _ in written):
        raise LibertyError(f"{cell.name}: the enable arc is left out but the data arc is not; leave out the cell")

    level = enable if edges[0].timing_type == "rising_edge" else f"!{enable}"
    latch = Group("latch", ["IQ", "IQ_N"], [Simple("enable", quoted(level)),
                                             Simple("data_in", quoted(edges[0].data_pin))])
    return KindParts(cell=[latch], pins={enable: [Simple("clock", "true")],
                                         cell.output: [Simple("function", quoted("IQ"))]})


def clock_gate_parts(cell: Cell, written: list[tuple[DelayArc, ArcModel]]) -> KindParts:
    clocks = [arc.related_pin for arc in cell.arcs if arc.pin == cell.output]
    enables = [pin for pin in cell.inputs if pin not in clocks and pin != cell.test_pin]
    if len(set(clocks)) != 1 or len(enables) != 1:
        raise LibertyError(f"{cell.name}: only a clock gate with one clock and one enable is written")
    clock, gate = clocks[0], enables[0]
    test = [cell.test_pin] if cell.test_pin else []

    # M0 follows the enable, or the scan enable, while the clock is low and holds while it is high
    columns = [clock, gate] + test
    rows = [f"L {' '.join(levels)} : - : {'H' if 'H' in levels else 'L'}"
            for levels in product("LH", repeat=len(columns) - 1)]
    rows.append(f"H {' '.join('-' for _ in columns[1:])} : - : N")
    statetable = Group("statetable", [" ".join(columns), "M0"], [Simple("table", quoted(", ".join(rows)))])
    internal = Group("pin", ["M0"], [
        Simple("direction", "internal"),
        Simple("internal_node", quoted("M0")),
        Simple("related_power_pin", quoted("VPWR")),
        Simple("related_ground_pin", quoted("VGND")),
    ])

    pins = {
        clock: [Simple("clock", "true"), Simple("clock_gate_clock_pin", "true")],
        gate: [Simple("clock_gate_enable_pin", "true")],
        cell.output: [Simple("clock_gate_out_pin", "true"), Simple("state_function", quoted(f"({clock}*M0)"))],
    }
    if cell.test_pin:
        pins[cell.test_pin] = [Simple("clock_gate_test_pin", "true")]
    kind = "latch_posedge_precontrol" if cell.test_pin else "latch_posedge"
    return KindParts(cell=[Simple("clock_gating_integrated_cell", quoted(kind))], pins=pins,
                     trailing=[internal, statetable])


def flip_flop_parts(cell: Cell, written: list[tuple[DelayArc, ArcModel]]) -> KindParts:
    edges = [arc for arc in cell.arcs if arc.is_edge]
    if len(edges) != 1 or not edges[0].data_pin:
        raise LibertyError(f"{cell.name}: a flip-flop needs exactly one clock arc with a data pin")
    if not written:
        raise LibertyError(f"{cell.name}: the clock arc is left out; leave out the cell")
    clock = edges[0].related_pin
    clocked_on = clock if edges[0].timing_type == "rising_edge" else f"!{clock}"
    statements = [Simple("clocked_on", quoted(clocked_on)), Simple("next_state", quoted(edges[0].data_pin))]
    if cell.clear:
        statements.append(Simple("clear", quoted(cell.clear)))
    ff = Group("ff", ["IQ", "IQ_N"], statements)
    return KindParts(cell=[ff], pins={clock: [Simple("clock", "true")],
                                      cell.output: [Simple("function", quoted("IQ"))]})


def combinational_parts(cell: Cell, written: list[tuple[DelayArc, ArcModel]]) -> KindParts:
    if not cell.function:
        raise LibertyError(f"{cell.name}: a combinational cell needs its function")
    return KindParts(pins={cell.output: [Simple("function", quoted(cell.function))]})


KINDS = {"latch": latch_parts, "clock_gate": clock_gate_parts, "flip_flop": flip_flop_parts,
         "combinational": combinational_parts}


# cells

def arc_condition(description: DelayArc) -> list[Simple]:
    """when and sdf_cond of an arc that shares its pins with another (xor2_1's two senses), from the side pins it
    was characterised with. Without them OpenSTA writes two IOPATHs of one pin pair into SDF and reads both
    back as one."""
    if not description.variant:
        return []
    if not description.side:
        raise LibertyError(f"{description.key}: an arc that shares its pins needs side pins to state its condition")
    levels = sorted(description.side.items())
    when = "&".join(("" if level == "vdd" else "!") + pin for pin, level in levels)
    sdf = " && ".join(f"{pin}==1'b{1 if level == 'vdd' else 0}" for pin, level in levels)
    return [Simple("when", quoted(when)), Simple("sdf_cond", quoted(sdf))]


def timing_group(arc: ArcModel, description: DelayArc) -> Group:
    return Group("timing", [], [
        Simple("related_pin", quoted(arc.related_pin)),
        Simple("timing_type", arc.timing_type),
        Simple("timing_sense", arc.timing_sense),
    ] + arc_condition(description) + [table_group(kind, arc.tables[kind]) for kind in TABLES])


def constraint_group(constraint: ConstraintModel) -> Group:
    return Group("timing", [], [
        Simple("related_pin", quoted(constraint.related_pin)),
        Simple("timing_type", constraint.timing_type),
    ] + [constraint_table_group(kind, constraint.tables[kind]) for kind in CONSTRAINT_TABLES
         if kind in constraint.tables])


def max_transition(pin: str, written: list[tuple[DelayArc, ArcModel]],
                   constraints: list[ConstraintModel]) -> float | None:
    """The smallest last breakpoint of the pin's transition over every written table on which it is an axis, so
    that no table is read past its end below the limit (fourth round, U4); None for a pin on no table."""
    ends = [table.index_1[-1] for _, arc in written if arc.related_pin == pin for table in arc.tables.values()]
    for constraint in constraints:
        for table in constraint.tables.values():
            if constraint.related_pin == pin:
                ends.append(table.index_1[-1])
            if constraint.pin == pin and table.index_2:
                ends.append(table.index_2[-1])
    return min(ends) if ends else None


def max_capacitance(kit: Kit, cell: Cell, arcs: list[ArcModel]) -> float | None:
    """The smallest last load over the written tables, so that no tool extrapolates past the largest load we
    wrote, and never above the kit's limit; None without a table."""
    loads = [table.index_2[-1] for arc in arcs for table in arc.tables.values()]
    if not loads:
        return None
    kit_limit = kit_pin_limit(kit, cell.name, cell.output, "max_capacitance")
    return min(loads + ([kit_limit] if kit_limit is not None else []))


def pin_limits(kit: Kit, model: CellModel) -> dict[str, tuple[str, float | None, float | None]]:
    """Each pin's max_transition or max_capacitance as written, beside the kit's."""
    cell = get_cell(model.cell)
    arcs = [(description, arc) for description in cell.arcs for arc in model.arcs
            if identity(arc) == description.identity]
    limits = {pin: ("max_transition", max_transition(pin, arcs, model.constraints),
                    kit_pin_limit(kit, cell.name, pin, "max_transition")) for pin in cell.inputs}
    limits[cell.output] = ("max_capacitance", max_capacitance(kit, cell, model.arcs),
                           kit_pin_limit(kit, cell.name, cell.output, "max_capacitance"))
    return limits


def pg_pin_group(pin: str, kind: str, bias: str | None) -> Group:
    group = Group("pg_pin", [pin], [Simple("voltage_name", quoted(pin)), Simple("pg_type", quoted(kind))])
    if bias:
        group.statements.append(Simple("related_bias_pin", quoted(bias)))
    else:
        group.statements.append(Simple("physical_connection", quoted("device_layer")))
    return group


def cell_group(kit: Kit, model: CellModel, cell: Cell, parts: KindParts,
               written: list[tuple[DelayArc, ArcModel]], constraints: list[ConstraintModel] = ()) -> Group:
    full = kit.full_name(cell.name)
    rails = [Simple("related_power_pin", quoted("VPWR")), Simple("related_ground_pin", quoted("VGND"))]
    group = Group("cell", [full], [
        Simple("area", number(cell_area(kit, cell.name))),
        Simple("cell_footprint", quoted(re.sub(r"_[0-9]+$", "", full))),
    ], spaced=True)
    group.statements += parts.cell
    group.statements += [pg_pin_group(*pin) for pin in PG_PINS]

    # inputs
    for pin in cell.inputs:
        capacitance = model.capacitance[pin]
        limit = max_transition(pin, written, constraints)
        group.statements.append(Group("pin", [pin], [Simple("direction", "input")] + parts.pins.get(pin, []) + rails + [
            # the larger of rise and fall, so a tool that reads only capacitance sees the heavier load
            Simple("capacitance", number(max(capacitance["rise"], capacitance["fall"]))),
            Simple("rise_capacitance", number(capacitance["rise"])),
            Simple("fall_capacitance", number(capacitance["fall"])),
        ] + ([Simple("max_transition", number(limit))] if limit is not None else [])
          + [constraint_group(constraint) for constraint in constraints if constraint.pin == pin]))

    # output
    output = Group("pin", [cell.output], [Simple("direction", "output")] + parts.pins.get(cell.output, []) + rails)
    limit = max_capacitance(kit, cell, [arc for _, arc in written])
    if limit is not None:
        output.statements.append(Simple("max_capacitance", number(limit)))
    output.statements += [timing_group(arc, description) for description, arc in written]
    group.statements.append(output)

    group.statements += parts.trailing
    return group


# library

def _header_lines(use_case: UseCase, view: str, kit_file: str,
                  left_out: dict[str, str], notes: list[str]) -> list[str]:
    comment = [
        "Generated by odring.liberty from our own ngspice runs.",
        f"Use case {use_case.name} (process {use_case.process}, {number(use_case.vdd)} V, {number(use_case.temp)} C), netlist view {view}.",
        f"Units, thresholds, slew derate and operating-condition fields are read from {kit_file}.",
        "Setup, hold and pulse width are bisected in ngspice; reset arcs, recovery, removal, power and leakage are "
        "not characterised and are not written.",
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


def library_group(kit: Kit, header: KitHeader, use_case: UseCase, view: str) -> Group:
    """Header fields copied from the kit, with the use case's supply and temperature."""
    vdd, temp = number(use_case.vdd), number(use_case.temp)
    group = Group("library", [f"{kit.library}__odring_{view}_{use_case.name}"], [Complex("technology", [header.technology])])
    group.statements += [Simple(name, header.simple[name]) for name in UNITS]
    group.statements.append(Complex("capacitive_load_unit", [header.capacitive_load_unit]))
    group.statements += [Simple(name, header.simple[name]) for name in LIMITS]
    group.statements += [
        Simple("nom_process", header.simple["nom_process"]),
        Simple("nom_voltage", vdd),
        Simple("nom_temperature", temp),
    ]

    # supplies and conditions
    group.statements += [Complex("voltage_map", [quoted(net), number(use_case.vdd if value else 0.0)])
                         for net, value in header.voltage_map]
    group.statements.append(Group("operating_conditions", [use_case.name], [
        Simple("process", header.process),
        Simple("voltage", vdd),
        Simple("temperature", temp),
        Simple("tree_type", header.tree_type),
    ]))
    group.statements.append(Simple("default_operating_conditions", quoted(use_case.name)))
    return group


def write_liberty(kit: Kit, header: KitHeader, models: list[CellModel], use_case: UseCase, path: Path,
                  left_out: dict[str, str] | None = None, notes: list[str] | None = None) -> str:
    """Write the library and return its text.

    left_out keys are a cell ("dlxtp_1") or an arc key ("dlxtp_1/GATE->Q").
    """
    left_out = dict(left_out or {})
    notes = list(notes or [])
    if not models:
        raise LibertyError("no cell models to write")
    if use_case.process != HEADER_CORNER.split("_")[0]:
        raise LibertyError(f"{use_case.name}: the kit header gives a process value for {HEADER_CORNER} only")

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
        except ValueError as error:
            raise LibertyError(str(error)) from None
        if cell.name in names:
            raise LibertyError(f"{cell.name}: more than one model")
        names.add(cell.name)
        if cell.name in left_cells:
            continue
        if cell.kind not in KINDS:
            raise LibertyError(f"{cell.name}: cell kind {cell.kind!r} is not written yet")
        by_identity = {identity(arc): arc for arc in model.arcs}
        written = [(description, by_identity.get(description.identity))
                   for description in cell.arcs if description.key not in left_arcs]
        _check_model(model, cell, written, use_case)
        constraints = [constraint for constraint in model.constraints
                       if f"{cell.name}/{constraint.pin}/{constraint.timing_type}" not in left_arcs]
        cells.append((model, cell, KINDS[cell.kind](cell, written), written, constraints))

    library = library_group(kit, header, use_case, view)
    sizes = sorted({(len(arc.tables[kind].index_1), len(arc.tables[kind].index_2))
                    for _, _, _, written, _ in cells for _, arc in written for kind in TABLES})
    library.statements += [template_group(rows, columns) for rows, columns in sizes]
    checks = sorted({(len(table.index_1), len(table.index_2)) for *_, constraints in cells
                     for constraint in constraints for table in constraint.tables.values()})
    library.statements += [constraint_template_group(rows, columns) for rows, columns in checks]
    library.statements += [cell_group(kit, model, cell, parts, written, constraints)
                           for model, cell, parts, written, constraints in cells]

    lines = _header_lines(use_case, view, header.source, left_out, notes) + group_lines(library)
    text = "\n".join(lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text
