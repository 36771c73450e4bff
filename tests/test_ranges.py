import math

import pytest

from odring.checks import Comparison
from odring.ranges import LOAD, TRANSITION, Axis, RangeError, RangeTable, cell_box, charged_axis, table_range

KIT_SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
KIT_LOADS = [0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276]
CONSTRAINT = [0.01, 0.5, 1.5]
CLK, D, GATE, Q = (Axis("CLK", TRANSITION), Axis("D", TRANSITION), Axis("GATE", TRANSITION), Axis("Q", LOAD))


def point(table: str, coordinates: tuple, error: float = 1.0, reference: float = 100.0) -> Comparison:
    """A judged point whose measured value is error times its reference, 100 ps (limit 5 ps)."""
    shown = ", ".join(f"{value:g}" for value in coordinates)
    return Comparison(f"{table}/125C_1v60/({shown})", reference * error, reference, point=tuple(coordinates))


def centres(index: list[float]) -> list[float]:
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def delay_table(name: str, axes, slews, loads, errors: dict | None = None) -> RangeTable:
    """Every entry and cell centre, exact unless errors gives it a share."""
    errors = errors or {}
    coordinates = [(x, y) for x in slews for y in loads] + [(x, y) for x in centres(slews) for y in centres(loads)]
    return RangeTable(name, name.rsplit("/", 1)[0], axes, (slews, loads),
                      [point(name, item, errors.get(item, 1.0)) for item in coordinates])


def constraint_table(name: str, axes, first, second, errors: dict | None = None) -> RangeTable:
    errors = errors or {}
    coordinates = [(x, y) for x in first for y in second] if second else [(x,) for x in first]
    return RangeTable(name, name.rsplit("/", 1)[0], axes, (first, second) if second else (first,),
                      [point(name, item, errors.get(item, 1.0)) for item in coordinates], by_value=bool(second))


# fourth round, U1 to U5

def test_a_setup_miss_at_a_slow_gate_ramp_keeps_the_whole_data_axis():
    # U1: the miss at (GATE 1.5, D 0.01) is charged to GATE, the slower pin
    setup = constraint_table("dlxtp_1/D/setup_falling/rise_constraint", (GATE, D), CONSTRAINT, CONSTRAINT,
                             {(1.5, 0.01): 1.2})
    delay = delay_table("dlxtp_1/GATE->Q/cell_rise", (GATE, Q), KIT_SLEWS, KIT_LOADS)
    box = cell_box([setup, delay])
    assert box.out is None
    assert box.ranges[setup.name] == (0.5, 1.5)
    assert box.limits[D] == 1.5 and box.limits[GATE] == 0.5
    # the delay table on GATE keeps its own range, so it is never read past its end below max_transition
    assert box.ranges[delay.name] == (1.5, KIT_LOADS[-1])
    assert [cut.axis for cut in box.cuts] == [GATE]


def test_each_table_keeps_its_own_largest_passing_breakpoint():
    # U4: clock-to-Q passes up to 0.651 ns and misses at 1.5 ns; the constraints pass to 0.5 ns only
    clock_to_q = delay_table("dfrtp_2/CLK->Q/cell_rise", (CLK, Q), KIT_SLEWS, KIT_LOADS, {(1.5, 0.0005): 1.08})
    setup = constraint_table("dfrtp_2/D/setup_rising/rise_constraint", (CLK, D), CONSTRAINT, CONSTRAINT,
                             {(1.5, 0.5): 0.9})
    box = cell_box([clock_to_q, setup])
    assert box.ranges[clock_to_q.name][0] == 0.650743
    assert box.ranges[setup.name] == (0.5, 1.5)
    assert box.limits[CLK] == 0.5


def test_passing_entries_around_a_missing_centre_are_cut_below():
    # U5: the entries at 1.5 ns pass at 4.0% and 4.6%, their cell centre misses
    slews, loads = KIT_SLEWS, KIT_LOADS
    centre = ((slews[-2] + slews[-1]) / 2, (loads[0] + loads[1]) / 2)
    table = delay_table("inv_1/A->Y/cell_fall", (Axis("A", TRANSITION), Axis("Y", LOAD)), slews, loads,
                        {(1.5, loads[0]): 1.040, (1.5, loads[1]): 1.046, centre: 1.053})
    ranges, cuts, out = table_range(table)
    assert out is None and ranges[0] == slews[-2]
    assert [item.name for item in cuts[0].points] == [f"{table.name}/125C_1v60/({centre[0]:g}, {centre[1]:g})"]


@pytest.mark.parametrize("error, cut", [(1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)])
def test_a_point_just_past_the_limit_cuts_and_one_just_inside_does_not(error, cut):
    table = delay_table("inv_1/A->Y/cell_rise", (Axis("A", TRANSITION), Axis("Y", LOAD)), KIT_SLEWS, KIT_LOADS,
                        {(1.5, 0.0005): error})
    ranges, cuts, _ = table_range(table)
    assert (ranges[0] == 0.650743) is cut and bool(cuts) is cut


@pytest.mark.parametrize("order", [0, 1])
def test_the_limit_of_a_pin_is_the_smallest_range_over_its_tables_in_either_order(order):
    rise = delay_table("dfrtp_2/CLK->Q/cell_rise", (CLK, Q), KIT_SLEWS, KIT_LOADS, {(1.5, 0.0005): 1.1})
    fall = delay_table("dfrtp_2/CLK->Q/cell_fall", (CLK, Q), KIT_SLEWS, KIT_LOADS, {(0.650743, 0.0005): 1.1})
    tables = [rise, fall] if order == 0 else [fall, rise]
    box = cell_box(tables)
    assert box.ranges[rise.name][0] == 0.650743 and box.ranges[fall.name][0] == 0.282311
    assert box.limits[CLK] == 0.282311 and box.limits[Q] == KIT_LOADS[-1]


def test_a_cut_below_two_breakpoints_leaves_the_cell_out():
    table = delay_table("dfrtp_2/CLK->Q/cell_rise", (CLK, Q), KIT_SLEWS, KIT_LOADS, {(0.0230506, 0.0005): 1.2})
    assert "keeps 1 breakpoint of CLK transition" in cell_box([table]).out
    width = constraint_table("dfrtp_2/CLK/min_pulse_width/rise_constraint", (CLK,), CONSTRAINT, [],
                             {(0.5,): 1.2})
    assert "keeps 1 breakpoint" in cell_box([width]).out
    # a block swept with one constrained breakpoint is not cut by having one
    block = constraint_table("dfrtp_2/D/setup_rising/rise_constraint", (CLK, D), [0.01, 0.5], [0.01])
    assert cell_box([block]).out is None and cell_box([block]).limits[D] == 0.01


def test_the_charge_goes_to_the_axis_the_point_lies_further_along():
    table = delay_table("inv_1/A->Y/cell_rise", (Axis("A", TRANSITION), Axis("Y", LOAD)), KIT_SLEWS, KIT_LOADS)
    assert charged_axis(table, point(table.name, (0.01, 0.322276))) == 1
    assert charged_axis(table, point(table.name, (1.5, 0.0005))) == 0
    # ties go to the transition
    assert charged_axis(table, point(table.name, (1.5, 0.322276))) == 0
    setup = constraint_table("x/D/setup_rising/rise_constraint", (CLK, D), CONSTRAINT, CONSTRAINT)
    assert charged_axis(setup, point(setup.name, (0.01, 1.5))) == 1
    assert charged_axis(setup, point(setup.name, (1.5, 0.01))) == 0
    assert charged_axis(setup, point(setup.name, (0.5, 0.5))) == 0


def test_a_load_cut_at_a_fast_ramp_sets_the_output_limit():
    table = delay_table("inv_1/A->Y/cell_rise", (Axis("A", TRANSITION), Axis("Y", LOAD)), KIT_SLEWS, KIT_LOADS,
                        {(0.01, KIT_LOADS[-1]): 1.3})
    box = cell_box([table])
    assert box.ranges[table.name] == (1.5, KIT_LOADS[-2]) and box.limits[Axis("Y", LOAD)] == KIT_LOADS[-2]


def test_a_point_removed_by_a_transition_cut_does_not_cut_the_load_too():
    # The centre lies further along the load than the transition, so it is charged to the load, but the slow
    # entry's transition cut, made first, leaves it outside already.
    loads = [0.0005, 0.3, 0.322276]
    slow = (1.5, 0.0005)
    heavy = ((0.650743 + 1.5) / 2, (0.3 + 0.322276) / 2)
    table = delay_table("inv_1/A->Y/cell_rise", (Axis("A", TRANSITION), Axis("Y", LOAD)), KIT_SLEWS, loads,
                        {slow: 1.2, heavy: 1.2})
    assert charged_axis(table, table.points[-1]) == 1
    ranges, cuts, _ = table_range(table)
    assert ranges == [0.650743, 0.322276] and len(cuts) == 1 and len(cuts[0].points) == 2


@pytest.mark.parametrize("garble, reason", [
    ("no points", "no judged point"),
    ("no coordinates", "does not give one coordinate"),
    ("not a number", "has no CLK transition coordinate"),
    ("off the table", "lies off the table"),
    ("index out of order", "is not increasing"),
])
def test_a_missing_or_garbled_judging_point_fails(garble, reason):
    table = delay_table("dfrtp_2/CLK->Q/cell_rise", (CLK, Q), KIT_SLEWS, KIT_LOADS)
    if garble == "no points":
        table.points = []
    elif garble == "no coordinates":
        table.points[0].point = ()
    elif garble == "not a number":
        table.points[0].point = (math.nan, 0.0005)
    elif garble == "off the table":
        table.points[0].point = (3.0, 0.0005)
    else:
        table.index = (list(reversed(KIT_SLEWS)), KIT_LOADS)
    with pytest.raises(RangeError, match=reason):
        cell_box([table])


def test_a_table_given_twice_fails():
    table = delay_table("dfrtp_2/CLK->Q/cell_rise", (CLK, Q), KIT_SLEWS, KIT_LOADS)
    with pytest.raises(RangeError, match="given twice"):
        cell_box([table, table])


def test_the_worst_point_cut_of_an_arc_in_either_order():
    first = {(1.5, 0.0005): 1.06}
    second = {(0.650743, 0.0005): 1.09}
    for errors in ((first, second), (second, first)):
        tables = [delay_table(f"dfrtp_2/CLK->Q/{name}", (CLK, Q), KIT_SLEWS, KIT_LOADS, found)
                  for name, found in zip(("cell_rise", "cell_fall"), errors)]
        missed = cell_box(tables).missed()
        assert missed["dfrtp_2/CLK->Q"].error_pct == pytest.approx(9.0)
