import math

import pytest

from odring.checks import worst
from odring.corners import (SLOPE_FLOOR_PS, ArcFit, CornerError, Operating, SlopeCheck, coefficient_row,
                            corner_tables, fit_arc, read_coefficients, slope_checks, unseen_comparisons,
                            write_coefficients)
from odring.fit import FIT_TEMPS, EntryFit, StudyFit
from odring.forms import PRESENT, Choice, Fitted
from odring.model import Table
from odring.sweep import TABLES

# the fit grid's temperatures with the two added for the hold-out score
ENTRY_TEMPS = (20.0, 25.0, 30.0, 45.0, 60.0, 65.0, 70.0)


def nominal_tables() -> dict[str, Table]:
    # corners that all differ, with one breakpoint inserted between swept ones on each axis
    index_1, index_2 = [0.1, 0.2, 0.4, 0.6, 0.8], [0.001, 0.002, 0.005]
    values = [[0.10 + 0.3 * x + 20 * y + 0.01 * i for i, y in enumerate(index_2)] for x in index_1]
    return {name: Table(index_1, index_2, [row[:] for row in values]) for name in TABLES}


def tc_of(a: int, b: int) -> float:
    # m = 0 and sc = 1 give a ratio of 1 + tc * 100 at 125 °C, different at every entry
    return (0.05 + 0.1 * a + 0.03 * b + 0.001 * a * b) / 100


def synthetic_fit(nominal: dict[str, Table], index_1=(0.1, 0.2, 0.4, 0.6, 0.8), index_2=(0.001, 0.002, 0.005)) -> ArcFit:
    """An entry fit at each swept breakpoint, every written one by default, with its own ratio at 125 °C."""
    fit = ArcFit("dlxtp_1/D->Q", list(index_1), list(index_2))
    for name in TABLES:
        fit.entries[name] = {}
        for a, x in enumerate(fit.index_1):
            for b, y in enumerate(fit.index_2):
                d0 = nominal[name].values[nominal[name].index_1.index(x)][nominal[name].index_2.index(y)]
                fit.entries[name][x, y] = Choice(PRESENT, Fitted(PRESENT, {1.8: EntryFit(d0, 1.0, 0.0, tc_of(a, b))},
                                                                 (1.8,)), d0)
    return fit


def test_every_written_entry_is_its_own_fit():
    nominal = nominal_tables()
    tables, between = corner_tables(synthetic_fit(nominal), nominal, 125.0, 1.8)
    assert not between
    table = tables["cell_rise"]
    assert table.index_1 == [0.1, 0.2, 0.4, 0.6, 0.8] and table.index_2 == [0.001, 0.002, 0.005]
    # d0 * (1 + tc * 100) at 125 °C, at a refined breakpoint on both axes, in the last interval and at a corner
    for a, b in ((1, 1), (3, 1), (4, 2), (0, 0)):
        d0 = nominal["cell_rise"].values[a][b]
        assert table.values[a][b] == pytest.approx(d0 * (1 + 100 * tc_of(a, b)), rel=1e-12)


def test_a_written_breakpoint_without_a_fit_of_its_own_fails():
    # the kit's breakpoints 0.1, 0.4, 0.8 by 0.001, 0.005 swept, the refined 0.2, 0.6 and 0.002 not
    nominal = nominal_tables()
    fit = synthetic_fit(nominal, (0.1, 0.4, 0.8), (0.001, 0.005))
    with pytest.raises(CornerError, match=r"the written entry \(0.1, 0.002\) has no fit of its own"):
        corner_tables(fit, nominal, 125.0, 1.8)


def test_written_table_keeps_to_the_swept_range():
    nominal = nominal_tables()
    fit = synthetic_fit(nominal, (0.1, 0.2, 0.4))
    tables, _ = corner_tables(fit, nominal, 125.0, 1.8)
    assert tables["cell_fall"].index_1 == [0.1, 0.2, 0.4]
    assert len(tables["cell_fall"].values) == 3


def test_fit_arc_needs_every_run():
    nominal = nominal_tables()
    records = {(1.8, temp, 0.1, 0.001): {name: 0.15 for name in TABLES} for temp in ENTRY_TEMPS[:-1]}
    with pytest.raises(CornerError, match="no run at 70 °C"):
        fit_arc("dlxtp_1/D->Q", nominal, [0.1], [0.001], records, [1.8], ENTRY_TEMPS, 0.0)


# unseen corners, 5% or 2 ps

def unseen_case(measured_ns: float):
    table = Table([0.1, 0.2], [0.001, 0.002], [[1.0, 1.0], [1.0, 1.0]])
    written = {name: table for name in TABLES}
    records = {(1.6, 125.0, 0.1, 0.001): {name: measured_ns for name in TABLES}}
    return unseen_comparisons("dlxtp_1/D->Q", written, records, 1.6, 125.0)


def test_unseen_limits():
    # 1 ns written: 5% of the measured value rules
    assert all(item.passed for item in unseen_case(1.0 / 1.0499))
    assert not any(item.passed for item in unseen_case(1.0 / 1.0501))


def test_unseen_floor():
    table = Table([0.1, 0.2], [0.001, 0.002], [[0.02, 0.02], [0.02, 0.02]])
    written = {name: table for name in TABLES}
    inside = {(1.6, 125.0, 0.1, 0.001): {name: 0.02 - 1.99e-3 for name in TABLES}}
    past = {(1.6, 125.0, 0.1, 0.001): {name: 0.02 - 2.01e-3 for name in TABLES}}
    assert all(item.passed for item in unseen_comparisons("k", written, inside, 1.6, 125.0))
    assert not any(item.passed for item in unseen_comparisons("k", written, past, 1.6, 125.0))


def test_unseen_worst_in_both_orders():
    table = Table([0.1, 0.2], [0.001, 0.002], [[1.0, 1.0], [1.0, 1.0]])
    written = {name: table for name in TABLES}
    first = {(1.6, 125.0, 0.1, 0.001): {name: 0.97 for name in TABLES},
             (1.6, 125.0, 0.2, 0.002): {name: 0.95 for name in TABLES}}
    second = {(1.6, 125.0, 0.1, 0.001): {name: 0.95 for name in TABLES},
              (1.6, 125.0, 0.2, 0.002): {name: 0.97 for name in TABLES}}
    assert worst(unseen_comparisons("k", written, first, 1.6, 125.0)).name.endswith("(0.2, 0.002)")
    assert worst(unseen_comparisons("k", written, second, 1.6, 125.0)).name.endswith("(0.1, 0.001)")


def test_unseen_reads_the_written_table_off_grid_in_both_axes_and_in_the_last_interval():
    # corners that all differ; (0.35, 0.004) lies in the last interval of both axes
    table = Table([0.1, 0.2, 0.4], [0.001, 0.002, 0.005], [[1.0, 1.1, 1.3], [1.2, 1.4, 1.7], [1.5, 1.9, 2.6]])
    records = {(1.6, 125.0, 0.35, 0.004): {name: 2.0 for name in TABLES},
               (1.6, 125.0, 0.15, 0.0015): {name: 1.2 for name in TABLES}}
    found = {item.point: item for item in unseen_comparisons("k", {name: table for name in TABLES}, records, 1.6,
                                                             125.0)}
    u, v = 0.75, 2 / 3
    by_hand = (1 - u) * (1 - v) * 1.4 + u * (1 - v) * 1.9 + (1 - u) * v * 1.7 + u * v * 2.6
    assert found[0.35, 0.004].measured_ps == pytest.approx(1e3 * by_hand, rel=1e-12)
    by_hand = 0.25 * (1.0 + 1.2 + 1.1 + 1.4)
    assert found[0.15, 0.0015].measured_ps == pytest.approx(1e3 * by_hand, rel=1e-12)


def test_unseen_without_runs_fails():
    table = Table([0.1, 0.2], [0.001, 0.002], [[1.0, 1.0], [1.0, 1.0]])
    with pytest.raises(CornerError, match="no direct run"):
        unseen_comparisons("k", {name: table for name in TABLES}, {}, 1.6, 125.0)


def test_unseen_point_outside_the_table_fails():
    table = Table([0.1, 0.2], [0.001, 0.002], [[1.0, 1.0], [1.0, 1.0]])
    records = {(1.6, 125.0, 0.3, 0.001): {name: 1.0 for name in TABLES}}
    with pytest.raises(CornerError):
        unseen_comparisons("k", {name: table for name in TABLES}, records, 1.6, 125.0)


# study slope

def test_slope_limits():
    # 1 ps floor for small changes, a quarter of the measured change for large ones
    assert SlopeCheck("a", 0.99 + 1.0, 1.0).passed
    assert not SlopeCheck("a", 1.01 + 1.0, 1.0).passed
    assert not SlopeCheck("a", 1.0 - 1.01, 1.0).passed
    assert SlopeCheck("b", 10.0 + 2.49, 10.0).passed
    assert not SlopeCheck("b", 10.0 + 2.51, 10.0).passed
    assert not SlopeCheck("c", -10.0, 10.0).passed
    assert SlopeCheck("a", 0.0, 0.0).limit_ps == SLOPE_FLOOR_PS


def test_slope_checks_catch_a_flipped_tc():
    truth = StudyFit(0.2, 1.0, 0.5, 1.5, 1.0e-3, 0.0)
    delays = {(1.8, temp): truth.predict(temp, 1.8) for temp in FIT_TEMPS}
    assert all(check.passed for check in slope_checks("k", "rise", truth, delays, [1.8], FIT_TEMPS))
    flipped = StudyFit(0.2, 1.0, 0.5, 1.5, -1.0e-3, 0.0)
    (check,) = slope_checks("k", "rise", flipped, delays, [1.8], FIT_TEMPS)
    assert not check.passed
    assert check.measured_ps == pytest.approx(10.0, rel=1e-9)
    with pytest.raises(CornerError, match="no measured value"):
        slope_checks("k", "rise", truth, delays, [1.6], FIT_TEMPS)


# the coefficients file

def operating() -> Operating:
    return Operating("dlxtp_1/D->Q", "ring", {"rise": (0.02, 0.002), "fall": (0.02, 0.002)},
                     {"rise": 0.19, "fall": 0.21}, {})


def test_coefficients_round_trip(tmp_path):
    fit = StudyFit(0.19, 0.98, 0.61, 1.32, 1.234e-3, -5.6e-4)
    path = tmp_path / "coefficients.csv"
    write_coefficients(path, [coefficient_row(operating(), "rise", fit)], "test")
    read = read_coefficients(path)[("dlxtp_1/D->Q", "rise")]
    for temp, vdd in ((-40, 1.6), (125, 1.95)):
        assert read.predict(temp, vdd) == pytest.approx(fit.predict(temp, vdd), rel=1e-7)


@pytest.mark.parametrize("text, message", [
    ("arc,edge\ndlxtp_1/D->Q,rise\n", "no column"),
    ("arc,edge,source,slew_ns,load_pf,d0_ps,SC,Vt,alpha,TC,TCV\n"
     "dlxtp_1/D->Q,rise,ring,0.02,0.002,190,0.98,0.6,1.3,abc,0\n", "not a number"),
    ("arc,edge,source,slew_ns,load_pf,d0_ps,SC,Vt,alpha,TC,TCV\n"
     "dlxtp_1/D->Q,rise,ring,0.02,0.002,190,0.98,0.6,1.3,nan,0\n", "not finite"),
    ("arc,edge,source,slew_ns,load_pf,d0_ps,SC,Vt,alpha,TC,TCV\n", "no coefficients"),
])
def test_garbled_coefficients_fail(tmp_path, text, message):
    path = tmp_path / "coefficients.csv"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        read_coefficients(path)


def test_missing_coefficients_fail(tmp_path):
    with pytest.raises(CornerError, match="missing"):
        read_coefficients(tmp_path / "coefficients.csv")


def test_nan_free_ratio_at_25c():
    nominal = nominal_tables()
    tables, _ = corner_tables(synthetic_fit(nominal), nominal, 25.0, 1.8)
    assert all(math.isclose(a, b) for a, b in zip(tables["cell_rise"].values[0], nominal["cell_rise"].values[0]))

