import pytest

from odring.model import Table, Thresholds, UseCase

GRID = Table([1.0, 2.0, 4.0], [10.0, 20.0, 30.0], [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]])


# interpolation

def test_inside_first_cell():
    # corners 1, 3, 2, 5 at u = v = 0.25
    assert GRID.interpolate(1.25, 12.5) == pytest.approx(1.8125, abs=1e-12)


def test_inside_last_cell():
    # corners 5, 9, 8, 15 at u = 0.75, v = 0.2
    assert GRID.interpolate(3.5, 22.0) == pytest.approx(9.05, abs=1e-12)


def test_on_breakpoints():
    assert GRID.interpolate(4.0, 30.0) == 15.0
    assert GRID.interpolate(2.0, 10.0) == 3.0


@pytest.mark.parametrize("x, y", [(0.5, 15.0), (2.0, 35.0), (4.0001, 30.0), (2.0, 9.99)])
def test_outside_fails(x, y):
    with pytest.raises(ValueError, match="outside"):
        GRID.interpolate(x, y)


@pytest.mark.parametrize("table", [
    Table([1.0, 2.0, 4.0], [10.0, 20.0, 30.0], [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0]]),
    Table([1.0, 2.0, 4.0], [10.0, 20.0, 30.0], [[1.0, 2.0, 4.0], [3.0, 5.0], [6.0, 9.0, 15.0]]),
    Table([1.0, 4.0, 2.0], [10.0, 20.0, 30.0], [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]]),
    Table([1.0, 2.0, 4.0], [10.0], [[1.0], [3.0], [6.0]]),
])
def test_garbled_table_fails(table):
    with pytest.raises(ValueError):
        table.interpolate(2.0, 10.0)


# use cases

def test_use_case_from_name():
    assert UseCase.from_name("tt_n40C_1v60") == UseCase("tt_n40C_1v60", "tt", 1.6, -40.0)
    assert UseCase.from_name("tt_125C_1v95") == UseCase("tt_125C_1v95", "tt", 1.95, 125.0)
    with pytest.raises(ValueError, match="tt_025C_1v80"):
        UseCase.from_name("typical")


# thresholds

def levels(**changes):
    values = dict(input_rise=40.0, input_fall=45.0, output_rise=55.0, output_fall=60.0, slew_lower_rise=30.0,
                  slew_lower_fall=25.0, slew_upper_rise=70.0, slew_upper_fall=65.0, slew_derate=1.0)
    values.update(changes)
    return Thresholds(**values)


def test_levels_by_edge():
    thresholds = levels()
    assert thresholds.delay_levels("rise", "fall") == (0.40, 0.60)
    assert thresholds.delay_levels("fall", "rise") == (0.45, 0.55)
    assert thresholds.slew_levels("rise") == (0.30, 0.70)
    assert thresholds.slew_levels("fall") == (0.65, 0.25)


def test_ramp_span_with_derate():
    # a 1 ns table slew between 30% and 70% is a 2.5 ns full ramp; with a derate of 0.5 the
    # thresholds are 0.5 ns apart, so the full ramp is 1.25 ns
    assert levels().ramp_span == pytest.approx(0.4, abs=1e-15)
    assert levels(slew_derate=0.5).ramp_span == pytest.approx(0.8, abs=1e-15)
    assert levels(slew_derate=0.5).table_transition(0.5e-9) == pytest.approx(1.0)
    assert levels().table_transition(0.5e-9) == pytest.approx(0.5)
    kit_like = levels(slew_lower_rise=20.0, slew_lower_fall=20.0, slew_upper_rise=80.0, slew_upper_fall=80.0)
    assert kit_like.ramp_span == 0.6


@pytest.mark.parametrize("changes", [
    {"input_rise": 0.0}, {"output_fall": 100.0}, {"slew_lower_rise": 75.0},
    {"slew_derate": 0.0}, {"slew_upper_fall": 70.0}, {"input_fall": float("nan")},
])
def test_bad_thresholds_fail(changes):
    with pytest.raises(ValueError):
        levels(**changes)
