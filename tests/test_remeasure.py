from pathlib import Path

import pytest

from odring.config import Config
from odring.constraints import constraint_deck
from odring.remeasure import (FITTED, INSIDE, PREDICTED, ConstraintEntry, RemeasureError, Row, TableEntry,
                              check_constraint_entry, check_temps, constraint_searches, fit_grid, largest_difference,
                              nominal_tables, parse_entry, report_text, role, table_lines, tight_deck)

ROOT = Path(__file__).parents[1]
LIBRARY = ROOT / "liberty" / "plain" / "tt_025C_1v80.lib"
GATE = "inv_1/A->Y:cell_fall:1.5:0.0005"
SETUP = "dlxtp_1/D/setup_falling/rise_constraint:1.5:0.01"
ENTRY_TEMPS = (20.0, 25.0, 30.0, 45.0, 60.0, 65.0, 70.0)


def config():
    return Config.load(ROOT / "configs" / "default.toml")


def verdict(line: str) -> str:
    return line.strip("| ").rsplit("|", 1)[-1].strip()


# entries

def test_entries_parse_as_plot_and_the_constraint_sweep_name_them():
    gate = parse_entry(GATE)
    assert isinstance(gate, TableEntry)
    assert (gate.arc.key, gate.table, gate.slew, gate.load) == ("inv_1/A->Y", "cell_fall", 1.5, 0.0005)
    setup = parse_entry(SETUP)
    assert isinstance(setup, ConstraintEntry)
    assert (setup.check.key, setup.table, setup.slews) == ("dlxtp_1/D/setup_falling", "rise_constraint", (1.5, 0.01))
    pulse = parse_entry("dlxtp_1/GATE/min_pulse_width/rise_constraint:0.5")
    assert pulse.slews == (0.5,)


@pytest.mark.parametrize("text, message", [
    ("inv_1/A->Y:cell_fall:1.5", "is not ARC:TABLE:SLEW:LOAD"),
    ("inv_1/A->Y:cell_fall:slow:0.0005", "is not ARC:TABLE:SLEW:LOAD"),
    ("inv_1/A->Y:cell_fall:-1.5:0.0005", "not a positive number"),
    ("dlxtp_1/D/setup_falling/rise_constraint:1.5", r"is not CELL/PIN/TIMING_TYPE/TABLE:RELATED:CONSTRAINED"),
    ("dlxtp_1/D/setup_falling/rise_constraint:1.5:fast", r"is not CELL/PIN/TIMING_TYPE/TABLE:RELATED:CONSTRAINED"),
    ("dlxtp_1/GATE/min_pulse_width/rise_constraint:1.5:0.01", r"TABLE:RELATED$"),
    ("dlxtp_1/D/setup_falling:1.5:0.01", "is not CELL/PIN/TIMING_TYPE/TABLE"),
])
def test_garbled_entry_fails(text, message):
    with pytest.raises(RemeasureError, match=message):
        parse_entry(text)


@pytest.mark.parametrize("text, message", [
    ("inv_1/B->Y:cell_fall:1.5:0.0005", "no arc inv_1/B->Y"),
    ("inv_1/A->Y:cell_delay:1.5:0.0005", "cell_delay is not one of"),
    ("inv_9/A->Y:cell_fall:1.5:0.0005", "unknown cell"),
    ("dlxtp_1/D/setup_rising/rise_constraint:1.5:0.01", "no constraint table"),
    ("dlxtp_1/GATE/min_pulse_width/fall_constraint:1.5", "no constraint table"),
])
def test_missing_arc_or_table_fails(text, message):
    with pytest.raises(RemeasureError, match=message):
        parse_entry(text)


def test_entry_off_the_grid_fails(kit):
    with pytest.raises(RemeasureError, match="no entry of tt_025C_1v80.lib"):
        nominal_tables(LIBRARY, parse_entry("inv_1/A->Y:cell_fall:1.4:0.0005"))
    with pytest.raises(RemeasureError, match="not on the kit's index"):
        check_constraint_entry(kit, parse_entry("dlxtp_1/D/setup_falling/rise_constraint:1.5:0.02"))
    tables = nominal_tables(LIBRARY, parse_entry(GATE))
    assert set(tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


# temperatures

def test_fit_grid_is_the_sweeps_own():
    assert fit_grid(parse_entry(GATE), config()) == ENTRY_TEMPS
    assert fit_grid(parse_entry(SETUP), config()) == (20.0, 30.0, 45.0, 60.0, 70.0)


def test_temperatures_without_the_fit_grid_fail():
    with pytest.raises(RemeasureError, match="lack 25, 65 °C of the fit grid"):
        check_temps([-40, 20, 30, 45, 60, 70, 125], ENTRY_TEMPS, 1.6)
    with pytest.raises(RemeasureError, match="given twice"):
        check_temps([*ENTRY_TEMPS, 20], ENTRY_TEMPS, 1.6)
    with pytest.raises(RemeasureError, match="outside -40 to 125"):
        check_temps([*ENTRY_TEMPS, 150], ENTRY_TEMPS, 1.6)
    with pytest.raises(RemeasureError, match="supply 2.1 V"):
        check_temps(ENTRY_TEMPS, ENTRY_TEMPS, 2.1)
    assert check_temps([125, *ENTRY_TEMPS, -40], ENTRY_TEMPS, 1.6) == (-40.0, *ENTRY_TEMPS, 125.0)


def test_roles():
    grid = (20.0, 30.0, 45.0, 60.0, 70.0)
    assert [role(temp, grid) for temp in (-40, 20, 25, 70, 125)] == [PREDICTED, FITTED, INSIDE, FITTED, PREDICTED]


# table

@pytest.mark.parametrize("tight, fitted, expected", [
    # 5% of 100 ps is 5 ps
    (0.100, 0.10499, "inside"),
    (0.100, 0.10501, "outside"),
    (0.100, 0.09501, "inside"),
    (0.100, 0.09499, "outside"),
    # 5% of 10 ps is below the 2 ps floor
    (0.010, 0.01199, "inside"),
    (0.010, 0.01201, "outside"),
    (-0.010, -0.00801, "inside"),
    (-0.010, -0.00799, "outside"),
])
def test_verdict_at_the_limit(tight, fitted, expected):
    line = table_lines([Row(125.0, PREDICTED, tight, tight, fitted)])[-1]
    assert verdict(line) == expected


def test_row_against_a_hand_calculation():
    # By hand, tight - normal is 50.1 - 50.3 = -0.2 ps and fit - tight is 53.6 - 50.1 = +3.5 ps, against a limit
    # of max(5% of 50.1, 2) = 2.505 ps, so the fit misses.
    row = Row(-40.0, PREDICTED, 0.0503, 0.0501, 0.0536)
    expected = "| -40 | predicted | 50.300 | 50.100 | -0.200 | 53.600 | +3.500 | 2.505 | outside |"
    assert table_lines([row])[-1] == expected


def test_report_names_its_command_and_largest_difference():
    rows = [Row(20.0, FITTED, 0.0737, 0.0736, 0.0736), Row(25.0, INSIDE, 0.0761, 0.0758, 0.0759)]
    assert largest_difference(rows) is rows[1]
    text = report_text("an entry", "odring remeasure --entry x", rows, ["A note."])
    first, *rest = text.splitlines()
    assert first == ("Generated by odring.remeasure from our own ngspice runs (`odring remeasure --entry x`). "
                     "Do not edit.")
    assert "# an entry" in rest and "A note." in rest
    assert sum(line.startswith("| 2") for line in rest) == 2


# constraint decks

def test_tight_deck_bisects_from_the_full_bracket(kit, thresholds):
    entry = parse_entry(SETUP)
    searches = constraint_searches(entry, thresholds, 1.6, [25.0, 30.0])
    normal = constraint_deck(kit, thresholds, entry.cell, 1.6, searches)
    assert "narrow = 1" in normal.text and "(hi - lo > 0.00025)" in normal.text

    tight = tight_deck(kit, thresholds, entry, 1.6, constraint_searches(entry, thresholds, 1.6, [30.0])[0])
    assert "narrow = 1" not in tight.text
    # a bracket of 3.3 ns takes 19 halvings to reach 0.01 ps
    assert "(n < 19) & (hi - lo > 1e-05)" in tight.text


def test_a_clock_gate_pulse_is_remeasured_from_both_captures(kit, thresholds):
    entry = parse_entry("dlclkp_1/CLK/min_pulse_width/fall_constraint:0.01")
    searches = constraint_searches(entry, thresholds, 1.6, [25.0, 30.0])
    assert [(search.temp, search.state) for search in searches] == [
        (25.0, "enabling"), (25.0, "disabling"), (30.0, "enabling"), (30.0, "disabling")]
    # each capture's tight run has its own deck
    names = {tight_deck(kit, thresholds, entry, 1.6, search).name for search in searches}
    assert names == {f"remeasure/tight/dlclkp_1/1.600/{temp:g}/{state}"
                     for temp in (25.0, 30.0) for state in ("enabling", "disabling")}
