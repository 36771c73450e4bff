import tomllib

import pytest

from conftest import CASES, ROOT
from odring.cells import get_cell
from odring.checks import Comparison
from odring.delay_bench import ArcRun
from odring.liberty_reader import parse_groups, table_transitions
from odring.sweep import TABLES, arc_by_key

CASE = CASES / "written_breakpoints" / "unseen_misses.toml"
ROWS = tomllib.loads(CASE.read_text())["entry"]


def row_id(row: dict) -> str:
    return f"{row['use_case']}:{row['arc']}:{row['table']}:{row['slew']:g}:{row['load']:g}"


def stated_cell(text: str, source: str, cell: str):
    """The cell's group in a written library, with its nom_voltage and nom_temperature, or None when it is left
    out."""
    libraries = parse_groups(text, source).find("library")
    assert len(libraries) == 1, f"{source} holds {len(libraries)} libraries"
    library = libraries[0]
    found = library.find("cell", f"sky130_fd_sc_hd__{cell}")
    point = float(library.simple["nom_voltage"]), float(library.simple["nom_temperature"])
    return (found[0] if found else None), point


def pin_limit(group, pin: str, name: str) -> float:
    pins = group.find("pin", pin)
    assert pins, f"{group.args[0]} has no pin {pin}"
    assert name in pins[0].simple, f"{group.args[0]} pin {pin} states no {name}"
    return float(pins[0].simple[name])


@pytest.mark.ngspice
@pytest.mark.parametrize("row", ROWS, ids=row_id)
def test_a_written_breakpoint_inside_the_stated_range_meets_the_bound(row, kit, thresholds, shared_runs):
    library = ROOT / "liberty" / "plain" / f"{row['use_case']}.lib"
    text = library.read_text()
    arc = arc_by_key(row["arc"])
    cell = get_cell(arc.cell)
    group, (vdd, temp) = stated_cell(text, library.name, cell.name)
    if group is None:
        pytest.skip(f"{cell.name} is left out of {library.name}, which claims nothing for it")
    slew, load = row["slew"], row["load"]
    limits = pin_limit(group, arc.related_pin, "max_transition"), pin_limit(group, arc.pin, "max_capacitance")
    if slew > limits[0] or load > limits[1]:
        pytest.skip(f"({slew:g}, {load:g}) lies past {library.name}'s max_transition {limits[0]:g} or "
                    f"max_capacitance {limits[1]:g} of {cell.name}")

    # a timer reads the table bilinearly; inside the stated range it must never read past the table's end
    table = table_transitions(text, library.name, TABLES)[arc.key][row["table"]]
    written = table.interpolate(slew, load)
    run = ArcRun(kit, thresholds, cell, arc, vdd, temp, shared_runs,
                 name=f"written_{cell.name}_{row['table']}_{row['use_case']}_{slew:g}_{load:g}")
    direct = run([(slew, load)])[0][row["table"]]
    comparison = Comparison(row_id(row), 1e3 * written, 1e3 * direct)
    assert comparison.passed, (f"{comparison.name}: library {comparison.measured_ps:.2f} ps, direct "
                               f"{comparison.reference_ps:.2f} ps, {comparison.error_ps:+.2f} ps "
                               f"({comparison.error_pct:+.2f}%, limit {comparison.limit_ps:.2f} ps)")
