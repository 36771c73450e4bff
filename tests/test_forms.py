import math

import pytest

from odring import forms
from odring.forms import (ADDITIVE, FORMS, PRESENT, QUADRATIC, TIED, Points, Score, ScoreError, choose, fit_additive,
                          fit_form, score_form, score_noise)

# the fit grid's temperatures with the two added for the hold-out score, and the four fit supplies
TEMPS = (20.0, 25.0, 30.0, 45.0, 60.0, 65.0, 70.0)
SUPPLIES = (1.60, 1.70, 1.80, 1.95)


def gate_share(fitted, truth, temp: float) -> float:
    """The worst error over the supplies at temp, in shares of the unseen gate's 5% or 2 ps."""
    return max(abs(fitted.at_supply(temp, vdd) - truth(temp, vdd)) / max(0.05 * abs(truth(temp, vdd)), 2e-3)
               for vdd in SUPPLIES)


def tied_cubic(temp: float, vdd: float) -> float:
    """A made-up entry whose curvature in temperature is a cubic in the supply shifted by 2 mV/K, in ns."""
    w = vdd - 1.80 + 0.002 * (temp - 25)
    return 0.04 * (1 - w + 2 * w * w + 10 * w ** 3)


def points_of(truth) -> Points:
    return Points(truth(25.0, 1.80), {(vdd, temp): truth(temp, vdd) for vdd in SUPPLIES for temp in TEMPS})


# the score ranks the forms

def test_score_ranks_the_forms_in_the_order_of_their_error_at_minus_40():
    points = points_of(tied_cubic)
    scores = {form: score_form(form, points, "cubic").cold for form in FORMS}
    at_minus_40 = {form: gate_share(fit_form(form, points, "cubic"), tied_cubic, -40.0) for form in FORMS}
    # the errors at -40 °C are well apart: the tied form follows the entry, then the additive, the present and
    # the quadratic forms, each at least 1.5 times the one before
    order = sorted(FORMS, key=at_minus_40.get)
    assert order == [TIED, ADDITIVE, PRESENT, QUADRATIC]
    assert all(at_minus_40[high] > 1.5 * at_minus_40[low] for low, high in zip(order[1:], order[2:]))
    assert sorted(FORMS, key=scores.get) == order
    assert choose(points, 0.01, "cubic").form == TIED


def present_favoured_cubic(temp: float, vdd: float) -> float:
    w = vdd - 1.80 + 0.002 * (temp - 25)
    return 0.04 * (1 - w + 2 * w * w - 5 * w ** 3)


@pytest.mark.xfail(strict=True, reason="listed miss: the half-range hold-out ranks the additive form above the "
                                       "present one here, while at -40 °C the present form misses by 0.29 and the "
                                       "additive by 0.46 of the gate's limit")
def test_score_ranks_present_above_additive_where_it_extrapolates_further():
    points = points_of(present_favoured_cubic)
    scores = {form: score_form(form, points, "cubic").cold for form in FORMS}
    at_minus_40 = {form: gate_share(fit_form(form, points, "cubic"), present_favoured_cubic, -40.0) for form in FORMS}
    assert at_minus_40[PRESENT] < at_minus_40[ADDITIVE]
    assert scores[PRESENT] < scores[ADDITIVE]


def straight(temp: float, vdd: float) -> float:
    return 0.05 * (1.80 / vdd) * (1 + 1.2e-3 * (temp - 25))


def test_a_straight_entry_keeps_the_present_form():
    points = points_of(straight)
    # every form follows a straight line, so none beats the present form by more than a thousandth of the limit
    assert all(score_form(form, points, "straight").temperature < 1e-3 for form in (PRESENT, ADDITIVE))
    assert choose(points, 1e-3, "straight").form == PRESENT


# the additive form through zero

def test_additive_form_through_zero_by_hand():
    # 2 ps - 0.1 ps/K * t + 0.001 ps/K^2 * t^2 with t = T - 25 runs through zero between 45 and 70 °C
    values = [0.002 - 1e-4 * (temp - 25) + 1e-6 * (temp - 25) ** 2 for temp in TEMPS]
    assert min(values) < 0 < max(values)
    fit = fit_additive(TEMPS, values, "through zero")
    # at -40 °C, t = -65: 2 + 6.5 + 4.225 = 12.725 ps
    assert 1e3 * fit.predict(-40.0) == pytest.approx(12.725, abs=1e-6)


# garbled or missing values fail the score

@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.04"])
def test_a_garbled_value_fails(value):
    values = {(vdd, temp): straight(temp, vdd) for vdd in SUPPLIES for temp in TEMPS}
    values[1.70, 45.0] = value
    with pytest.raises(ScoreError, match="1.7 V and 45 °C is not a number"):
        Points(0.05, values)


def test_a_missing_value_fails_the_score():
    points = points_of(straight)
    values = dict(points.values)
    del values[1.95, 65.0]
    with pytest.raises(ScoreError, match="1.95 V has temperatures"):
        score_form(PRESENT, Points(points.d0, values), "missing")


def test_a_range_without_its_middle_fails():
    points = points_of(straight).only(temps=[20.0, 25.0, 30.0, 60.0, 65.0, 70.0])
    with pytest.raises(ScoreError, match="lack the middle"):
        score_form(PRESENT, points, "no middle")


def test_halves_too_short_for_a_form_fail():
    # the fit grid alone gives each half three temperatures, too few for the present form's three terms
    points = points_of(straight).only(temps=[20.0, 30.0, 45.0, 60.0, 70.0])
    with pytest.raises(ScoreError, match="needs 4 or more distinct temperatures"):
        score_form(PRESENT, points, "short")


def test_joint_forms_need_four_supplies_for_the_supply_hold_out():
    points = points_of(straight).only(supplies=[1.60, 1.80, 1.95])
    with pytest.raises(ScoreError, match="needs 4 fit supplies"):
        score_form(TIED, points, "three supplies")
    assert choose(points, 1e-3, "three supplies", joint=False).dropped[TIED].startswith("the supply hold-out")


# the rule, with the scores given by the test

def set_scores(monkeypatch, table: dict) -> None:
    monkeypatch.setattr(forms, "score_form", lambda form, points, what: table[form])
    monkeypatch.setattr(forms, "residual_usage", lambda fitted, points: 0.5)


@pytest.mark.parametrize("noise, chosen", [(0.099, ADDITIVE), (0.101, PRESENT)])
def test_another_form_must_beat_the_present_one_by_more_than_the_noise(monkeypatch, noise, chosen):
    set_scores(monkeypatch, {PRESENT: Score(0.30, 0.10), ADDITIVE: Score(0.20, 0.10),
                             TIED: Score(0.5, 0.5, 0.1), QUADRATIC: Score(0.6, 0.6, 0.2)})
    assert choose(points_of(straight), noise, "rule").form == chosen


def test_a_worse_form_never_replaces_the_present_one(monkeypatch):
    set_scores(monkeypatch, {PRESENT: Score(0.10, 0.20), ADDITIVE: Score(0.30, 0.10),
                             TIED: Score(0.5, 0.5, 0.1), QUADRATIC: Score(0.6, 0.6, 0.2)})
    assert choose(points_of(straight), 0.0, "rule").form == PRESENT


@pytest.mark.parametrize("tied, quadratic, kept", [(0.1, 0.2, TIED), (0.2, 0.1, QUADRATIC)])
def test_the_supply_hold_out_ranks_the_joint_forms_in_both_orders(monkeypatch, tied, quadratic, kept):
    set_scores(monkeypatch, {PRESENT: Score(0.9, 0.9), ADDITIVE: Score(0.9, 0.9),
                             TIED: Score(0.3, 0.3, tied), QUADRATIC: Score(0.4, 0.4, quadratic)})
    choice = choose(points_of(straight), 0.0, "rule")
    assert choice.form == kept
    dropped = QUADRATIC if kept == TIED else TIED
    assert choice.dropped[dropped] == f"ranked below {kept} by the supply hold-out"


def test_a_form_that_misses_the_residual_is_no_candidate(monkeypatch):
    set_scores(monkeypatch, {PRESENT: Score(0.30, 0.30), ADDITIVE: Score(0.10, 0.10),
                             TIED: Score(0.5, 0.5, 0.1), QUADRATIC: Score(0.6, 0.6, 0.2)})
    monkeypatch.setattr(forms, "residual_usage", lambda fitted, points: 1.01 if fitted.form == ADDITIVE else 0.5)
    choice = choose(points_of(straight), 0.0, "rule")
    assert choice.form == PRESENT and choice.dropped[ADDITIVE] == "misses the fit residual"


@pytest.mark.parametrize("noise", [-0.01, math.nan])
def test_a_garbled_noise_fails(noise):
    with pytest.raises(ScoreError, match="noise"):
        choose(points_of(straight), noise, "rule")


# the score's noise

def test_noise_is_the_largest_change_when_the_step_is_halved():
    points = points_of(tied_cubic)
    nudged = Points(points.d0, {key: value + (2e-5 if key == (1.80, 20.0) else 0.0)
                                for key, value in points.values.items()})
    noise = score_noise([(points, points), (points, nudged)], "sample")
    changes = [abs(score_form(form, points, "x").temperature - score_form(form, nudged, "x").temperature)
               for form in FORMS]
    assert noise == pytest.approx(max(changes)) and noise > 0
    assert score_noise([(points, points)], "sample") == 0.0


def test_noise_without_a_sample_fails():
    with pytest.raises(ScoreError, match="no entry of the noise sample"):
        score_noise([], "sample")


def test_noise_with_other_points_halved_fails():
    points = points_of(straight)
    with pytest.raises(ScoreError, match="other points"):
        score_noise([(points, points.only(supplies=[1.60, 1.70, 1.80]))], "sample")
