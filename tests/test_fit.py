import math

import numpy as np
import pytest

from odring.checks import worst
from odring.fit import (FIT_SUPPLIES, FIT_TEMPS, EntryFit, FitError, StudyFit, fit_entry, fit_study,
                        measured_slope, residuals, supply_scale)
from odring.forms import PRESENT, Fitted


# table model of one entry

def test_known_curvature_comes_back():
    truth = EntryFit(0.25, 0.93, -1.4, 3.0e-4)
    fit = fit_entry(FIT_TEMPS, [truth.predict(temp) for temp in FIT_TEMPS], 0.25)
    assert fit.m == pytest.approx(-1.4, abs=1e-3)
    assert fit.sc == pytest.approx(0.93, abs=1e-4)
    assert fit.tc == pytest.approx(3.0e-4, abs=1e-6)
    # so the unseen ends come back too
    for temp in (-40, 125):
        assert fit.predict(temp) == pytest.approx(truth.predict(temp), rel=1e-5)


def test_positive_exponent_and_falling_delay():
    truth = EntryFit(0.1, 1.05, 0.8, -2.0e-3)
    fit = fit_entry(FIT_TEMPS, [truth.predict(temp) for temp in FIT_TEMPS], 0.1)
    assert fit.predict(125) == pytest.approx(truth.predict(125), rel=1e-5)


def test_negative_delay_of_a_slow_ramp():
    # inv_1 falls before its input reaches 50% at a 1.5 ns ramp into 0.5 fF, and the delay runs through zero
    truth = EntryFit(-0.063, 1.1, -0.9, -3.0e-2)
    values = [truth.predict(temp) for temp in FIT_TEMPS]
    assert min(values) < 0 < max(values)
    fit = fit_entry(FIT_TEMPS, values, -0.063)
    assert all(item.passed for item in residuals(fit.predict, FIT_TEMPS, values, "inv_1"))
    assert fit.predict(125) == pytest.approx(truth.predict(125), abs=1e-6)


def test_too_few_points_fail():
    with pytest.raises(FitError, match="4 or more"):
        fit_entry([20, 45, 70], [0.1, 0.11, 0.12], 0.1)
    with pytest.raises(FitError, match="4 or more"):
        fit_entry([20, 20, 45, 70], [0.1, 0.1, 0.11, 0.12], 0.1)


@pytest.mark.parametrize("values, d0", [
    ([0.1, 0.11, math.nan, 0.12, 0.13], 0.1),
    ([0.1, 0.11, 0.12, 0.13], 0.1),
    ([0.1, 0.11, 0.12, 0.12, 0.13], 0.0),
    ([0.1, 0.11, 0.12, 0.12, 0.13], math.inf),
])
def test_garbled_points_fail(values, d0):
    with pytest.raises(FitError):
        fit_entry(FIT_TEMPS, values, d0)


# fit residual, 0.3% or 0.3 ps

def test_residual_limits():
    fit = EntryFit(1.0, 1.0, 0.0, 0.0)
    temps = [20, 30, 45, 60]
    # at 1 ns the 0.3% term rules (3 ps)
    inside = residuals(fit.predict, temps, [1.0, 1.0, 1.0, 1.0 / (1 + 2.99e-3)], "inside")
    past = residuals(fit.predict, temps, [1.0, 1.0, 1.0, 1.0 / (1 + 3.01e-3)], "past")
    assert all(item.passed for item in inside)
    assert not past[-1].passed
    # at 20 ps the 0.3 ps floor rules
    small = EntryFit(0.02, 1.0, 0.0, 0.0)
    assert residuals(small.predict, temps, [0.02, 0.02, 0.02, 0.02 - 0.29e-3], "floor")[-1].passed
    assert not residuals(small.predict, temps, [0.02, 0.02, 0.02, 0.02 - 0.31e-3], "floor")[-1].passed


def test_worst_residual_in_both_orders():
    fit = EntryFit(1.0, 1.0, 0.0, 0.0)
    first = residuals(fit.predict, [20, 30, 45, 60], [1.0, 0.996, 1.0, 0.998], "a")
    second = residuals(fit.predict, [20, 30, 45, 60], [1.0, 0.998, 1.0, 0.996], "b")
    assert worst(first).name == "a/30C"
    assert worst(second).name == "b/60C"


# supply

def predict_supply(fits: dict, temp: float, vdd: float):
    return Fitted(PRESENT, fits, tuple(sorted(fits))).predict(temp, vdd)


def test_grid_supply_is_not_interpolated():
    fits = {1.8: EntryFit(0.1, 1.0, -1.0, 0.0), 1.95: EntryFit(0.1, 0.9, -1.0, 0.0)}
    value, between = predict_supply(fits, 125, 1.8)
    assert not between and value == fits[1.8].predict(125)


def trade(fit: EntryFit, exponent: float) -> EntryFit:
    """The sc and tc that fit the same 20 to 70 °C values with another exponent."""
    ratios = np.array([fit.ratio(temp) for temp in FIT_TEMPS])
    basis = np.array([[((temp + 273.15) / 298.15) ** exponent, temp - 25] for temp in FIT_TEMPS])
    (sc, tc), *_ = np.linalg.lstsq(basis, ratios, rcond=None)
    return EntryFit(fit.d0, float(sc), exponent, float(tc))


def test_delays_not_coefficients_are_interpolated():
    # m and 1 - m fit the grid supplies equally well over 20 to 70 °C, and part at 125 °C
    low = EntryFit(0.2, 1.0, 1.5, 1.0e-3)
    high = trade(low, 1 - 1.5)
    for temp in FIT_TEMPS:
        assert high.predict(temp) == pytest.approx(low.predict(temp), rel=2e-3)
    fits = {1.80: low, 1.95: high}
    value, between = predict_supply(fits, 125, 1.875)
    assert between
    assert value == pytest.approx((low.predict(125) + high.predict(125)) / 2, rel=1e-12)

    # the coefficients interpolated halfway miss the interpolated delay by more than the fit's 2% share
    mixed = EntryFit(0.2, (low.sc + high.sc) / 2, (low.m + high.m) / 2, (low.tc + high.tc) / 2)
    assert abs(mixed.predict(125) / value - 1) > 0.02

    # a quarter of the way
    value, _ = predict_supply(fits, 125, 1.8375)
    assert value == pytest.approx(0.75 * low.predict(125) + 0.25 * high.predict(125), rel=1e-12)


def test_supply_outside_the_grid_fails():
    fits = {1.8: EntryFit(0.1, 1.0, -1.0, 0.0), 1.95: EntryFit(0.1, 0.9, -1.0, 0.0)}
    with pytest.raises(FitError, match="outside"):
        predict_supply(fits, 25, 1.6)


# the study's coefficients

def test_study_coefficients_come_back():
    truth = StudyFit(0.19, 0.97, 0.55, 1.3, 1.5e-3, -2.0e-3)
    points = [(temp, vdd, truth.predict(temp, vdd)) for vdd in FIT_SUPPLIES for temp in FIT_TEMPS]
    fit = fit_study(points, 0.19)
    assert fit.tc == pytest.approx(1.5e-3, rel=0.02)
    assert fit.tcv == pytest.approx(-2.0e-3, rel=0.05)
    for temp, vdd in ((-40, 1.6), (125, 1.6), (-40, 1.95), (125, 1.95)):
        assert fit.predict(temp, vdd) == pytest.approx(truth.predict(temp, vdd), rel=2e-3)


def test_study_needs_three_supplies():
    truth = StudyFit(0.19, 0.97, 0.55, 1.3, 1.5e-3, 0.0)
    points = [(temp, vdd, truth.predict(temp, vdd)) for vdd in (1.6, 1.8) for temp in FIT_TEMPS]
    with pytest.raises(FitError, match="3 or more supplies"):
        fit_study(points, 0.19)
    with pytest.raises(FitError):
        fit_study([(20, 1.8, math.nan)] + points, 0.19)


def test_supply_scale_by_hand():
    # (1.6 / 1.8) * ((1.8 - 0.5) / (1.6 - 0.5)) ** 1.5
    assert supply_scale(1.6, 0.5, 1.5) == pytest.approx(0.888888889 * (1.3 / 1.1) ** 1.5, rel=1e-9)
    assert supply_scale(1.8, 0.5, 1.5) == 1.0


def test_study_slope_by_hand():
    fit = StudyFit(0.2, 1.0, 0.5, 1.5, 1.0e-3, 0.0)
    # sc * d0 * s(1.8) * TC = 0.2 ns * 1e-3 per °C
    assert fit.slope(1.8) == pytest.approx(2.0e-4, rel=1e-12)


def test_measured_slope():
    assert measured_slope([20, 30, 45, 60, 70], [1.0 + 0.002 * (temp - 20) for temp in (20, 30, 45, 60, 70)]) \
        == pytest.approx(0.002, rel=1e-9)
    with pytest.raises(FitError):
        measured_slope([20, 30, 45], [1.0, 1.1, 1.2])
