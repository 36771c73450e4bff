"""Liberty as a group tree: the reader, and the kit header fields that our libraries copy."""

import re
from dataclasses import dataclass, field

from .cells import arc_key
from .model import Table, Thresholds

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
PG_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)


class LibertyError(ValueError):
    pass


# group tree

@dataclass
class Simple:
    name: str
    value: str


@dataclass
class Complex:
    name: str
    args: list[str]
    # written one argument a line, as the values of a table
    rows: bool = False

    @property
    def text(self) -> str:
        return ", ".join(self.args)


@dataclass
class Group:
    kind: str
    args: list[str]
    statements: list = field(default_factory=list)
    # written with a blank line before it
    spaced: bool = False

    @property
    def simple(self) -> dict[str, str]:
        return {item.name: item.value for item in self.statements if isinstance(item, Simple)}

    @property
    def complex(self) -> list[tuple[str, str]]:
        return [(item.name, item.text) for item in self.statements if isinstance(item, Complex)]

    @property
    def groups(self) -> list["Group"]:
        return [item for item in self.statements if isinstance(item, Group)]

    def find(self, kind: str, *args: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind and (not args or group.args == list(args))]


def unquote(text: str) -> str:
    text = text.strip()
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def split_args(text: str) -> list[str]:
    return [unquote(part) for part in re.split(r',(?=(?:[^"]*"[^"]*")*[^"]*$)', text) if part.strip()]


def parse_groups(text: str, source: str, first_only: bool = False) -> Group:
    """Group tree of Liberty text; an unclosed group at the end is allowed.

    With first_only, reading stops where the first top-level group closes, so the text of one
    cell cut from a library may run on into the next.
    """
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
            group = Group(match.group(1), split_args(match.group(2)))
            stack[-1].statements.append(group)
            stack.append(group)
        elif char == "}":
            if statement:
                raise LibertyError(f"{source}: statement without ';' before '}}': {statement!r}")
            if len(stack) == 1:
                raise LibertyError(f"{source}: unbalanced '}}'")
            stack.pop()
            if first_only and len(stack) == 1:
                return root
        else:
            simple = re.fullmatch(r"(\w+)\s*:\s*(.*)", statement, re.S)
            complex_ = re.fullmatch(r"(\w+)\s*\((.*)\)", statement, re.S)
            if simple:
                stack[-1].statements.append(Simple(simple.group(1), simple.group(2).strip()))
            elif complex_:
                stack[-1].statements.append(Complex(complex_.group(1), [complex_.group(2).strip()]))
            else:
                raise LibertyError(f"{source}: cannot parse statement {statement!r}")

    if "".join(buffer).strip():
        raise LibertyError(f"{source}: text after the last statement: {''.join(buffer).strip()[:60]!r}")
    return root


# kit header

@dataclass
class KitHeader:
    source: str
    simple: dict[str, str]
    technology: str
    capacitive_load_unit: str
    voltage_map: list[tuple[str, float]]
    process: str
    tree_type: str
    thresholds: Thresholds


def read_thresholds(simple: dict[str, str], source: str) -> Thresholds:
    def value(name: str) -> float:
        try:
            return float(unquote(simple[name]))
        except ValueError:
            raise LibertyError(f"{source}: {name} is not a number: {simple[name]!r}") from None

    try:
        return Thresholds(**{
            f"{kind}_{edge}": value(f"{kind}_threshold_pct_{edge}")
            for kind in ("input", "output", "slew_lower", "slew_upper") for edge in ("rise", "fall")
        }, slew_derate=value("slew_derate_from_library"))
    except ValueError as error:
        raise LibertyError(f"{source}: {error}") from None


def parse_header(text: str, source: str = "kit header") -> KitHeader:
    root = parse_groups(text, source)
    libraries = root.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: expected one library group, found {len(libraries)}")
    library = libraries[0]
    simple = library.simple

    missing = [name for name in REQUIRED if name not in simple]
    if missing:
        raise LibertyError(f"{source}: missing {', '.join(missing)}")

    complex_ = {}
    voltage_map = []
    for name, args in library.complex:
        if name == "voltage_map":
            fields = split_args(args)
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
    time_unit = unquote(simple["time_unit"])
    voltage_unit = unquote(simple["voltage_unit"])
    load_unit = split_args(complex_["capacitive_load_unit"])
    if (time_unit, voltage_unit) != ("1ns", "1V") or len(load_unit) != 2 \
            or float(load_unit[0]) != 1 or load_unit[1].lower() != "pf":
        raise LibertyError(f"{source}: units are {time_unit}, {voltage_unit} and {load_unit}, not 1ns, 1V and 1 pf")

    name = unquote(simple["default_operating_conditions"])
    conditions = library.find("operating_conditions", name)
    if not conditions:
        raise LibertyError(f"{source}: no operating_conditions group {name!r}")
    for attribute in ("process", "tree_type"):
        if attribute not in conditions[0].simple:
            raise LibertyError(f"{source}: operating_conditions {name!r} has no {attribute}")

    return KitHeader(
        source=source,
        simple={name: simple[name] for name in REQUIRED},
        technology=complex_["technology"],
        capacitive_load_unit=complex_["capacitive_load_unit"],
        voltage_map=voltage_map,
        process=conditions[0].simple["process"],
        tree_type=conditions[0].simple["tree_type"],
        thresholds=read_thresholds(simple, source),
    )


# grids of a written library

def table_index(table: Group) -> tuple[list[float], list[float]]:
    """index_1 and index_2 of a table group; a missing or garbled index raises KeyError or ValueError."""
    indices = dict(table.complex)
    return tuple([float(value) for value in split_args(indices[axis])[0].split(",")]
                 for axis in ("index_1", "index_2"))


CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width",
                    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling")


def timing_groups(text: str, source: str) -> dict[str, tuple[str, "Group"]]:
    """Every timing group of a written library by arc key, with its cell's name."""
    groups = {}
    for library in parse_groups(text, source).find("library"):
        for cell in library.find("cell"):
            for pin in cell.find("pin"):
                # setup, hold and pulse width groups are no delay arcs
                delays = [timing for timing in pin.find("timing")
                          if timing.simple.get("timing_type", "").strip('"') not in CONSTRAINT_TYPES]
                related = [unquote(timing.simple.get("related_pin", "")) for timing in delays]
                for timing in delays:
                    # a pin with two groups from one related pin (xor2_1) keys each by its sense
                    related_pin = unquote(timing.simple.get("related_pin", ""))
                    sense = timing.simple.get("timing_sense", "") if related.count(related_pin) > 1 else ""
                    key = arc_key(cell.args[0], related_pin, pin.args[0], sense)
                    if key in groups:
                        raise LibertyError(f"{source}: two timing groups of {key}")
                    groups[key] = (cell.args[0], timing)
    return groups


def table_grids(text: str, source: str) -> dict[str, tuple[list[float], list[float]]]:
    """index_1 and index_2 of the cell_rise table of every timing arc, by arc key."""
    grids = {}
    for key, (cell, timing) in timing_groups(text, source).items():
        tables = timing.find("cell_rise")
        if not tables:
            continue
        try:
            grids[key] = table_index(tables[0])
        except (KeyError, ValueError, IndexError):
            raise LibertyError(f"{source}: cannot read the cell_rise grid of {cell} {key}") from None
    if not grids:
        raise LibertyError(f"{source}: no cell_rise table to take a grid from")
    return grids


def table_transitions(text: str, source: str,
                      names: tuple = ("rise_transition", "fall_transition")) -> dict[str, dict[str, Table]]:
    """The rise and fall transition tables, or the tables named, of every timing arc, by arc key."""
    found = {}
    for key, (cell, timing) in timing_groups(text, source).items():
        tables = {}
        for name in names:
            groups = timing.find(name)
            if not groups:
                raise LibertyError(f"{source}: {key} has no {name} table")
            try:
                index_1, index_2 = table_index(groups[0])
                rows = [[float(value) for value in row.split(",")]
                        for row in split_args(dict(groups[0].complex)["values"])]
                tables[name] = Table(index_1, index_2, rows)
                tables[name].check()
            except (KeyError, ValueError, IndexError):
                raise LibertyError(f"{source}: cannot read the {name} table of {cell} {key}") from None
        found[key] = tables
    if not found:
        raise LibertyError(f"{source}: no timing group to take transitions from")
    return found


def constraint_values(text: str, source: str) -> tuple[float, float, dict[str, dict[tuple, float]]]:
    """A written library's nom_voltage and nom_temperature, and every value of its setup, hold and pulse width
    tables in ns, by table name (dlxtp_1/D/hold_falling/rise_constraint) and entry (related slew, then
    constrained slew where the table has one)."""
    libraries = parse_groups(text, source).find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: holds {len(libraries)} libraries, not one")
    library = libraries[0]
    try:
        vdd = float(library.simple["nom_voltage"])
        temp = float(library.simple["nom_temperature"])
    except (KeyError, ValueError):
        raise LibertyError(f"{source}: no nom_voltage or nom_temperature to place its values at") from None
    found = {}
    for cell in library.find("cell"):
        cell_name = unquote(cell.args[0]).split("__")[-1]
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                timing_type = timing.simple.get("timing_type", "").strip('"')
                if timing_type not in CONSTRAINT_TYPES:
                    continue
                for table in timing.groups:
                    name = f"{cell_name}/{unquote(pin.args[0])}/{timing_type}/{table.kind}"
                    if name in found:
                        raise LibertyError(f"{source}: two tables {name}")
                    try:
                        indices = dict(table.complex)
                        first = [float(value) for value in split_args(indices["index_1"])[0].split(",")]
                        second = ([float(value) for value in split_args(indices["index_2"])[0].split(",")]
                                  if "index_2" in indices else [])
                        rows = [[float(value) for value in row.split(",")] for row in split_args(indices["values"])]
                    except (KeyError, ValueError, IndexError):
                        raise LibertyError(f"{source}: cannot read the table {name}") from None
                    if second:
                        entries = [(related, constrained) for related in first for constrained in second]
                        values = [value for row in rows for value in row]
                    else:
                        entries = [(related,) for related in first]
                        values = rows[0] if len(rows) == 1 else []
                    if len(values) != len(entries) or any(len(row) != len(rows[0]) for row in rows):
                        raise LibertyError(f"{source}: the table {name} has {len(values)} values for "
                                           f"{len(entries)} index points")
                    found[name] = dict(zip(entries, values))
    return vdd, temp, found
