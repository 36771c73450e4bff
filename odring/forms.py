"""Candidate entry models and the hold-out score that picks one per entry on the fit grid alone.

The unseen runs lie 55 K to 60 K beyond a 50 K fit span, so the score fits each form on the lower half of
20 to 70 °C and predicts the upper end, and the reverse (third round, T1). It never opens the unseen runs.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from .checks import Comparison
from .fit import REFERENCE_TEMP, RESIDUAL_PCT, RESIDUAL_PS, FitError, between_supplies, fit_entry, residuals
from .model import NOMINAL

PRESENT = "present"
ADDITIVE = "additive"
TIED = "tied"
QUADRATIC = "quadratic"
# per supply, then across supply
FORMS = (PRESENT, ADDITIVE, TIED, QUADRATIC)
JOINT = (TIED, QUADRATIC)
# the middle of the fit range, which both halves hold
MIDDLE = 45.0
# a supply hold-out leaves out one end supply and needs this many fit supplies
SUPPLY_HOLDOUT_SUPPLIES = 4
# the tied form's threshold shift per kelvin, searched on a grid and refined (V/K)
KAPPA_RANGE = (-0.01, 0.01)
KAPPA_STEP = 0.0002


class ScoreError(ValueError):
    pass


def weights(values: np.ndarray) -> np.ndarray:
    """Each point weighted by its fit residual limit, 0.3% or 0.3 ps, in ns."""
    return 1.0 / np.maximum(RESIDUAL_PCT / 100 * np.abs(values), RESIDUAL_PS * 1e-3)


# the forms, each fitted on points (temp, vdd, value in ns)

@dataclass(frozen=True)
class AdditiveFit:
    """d(T) = c + a * (T - 25) + b * (T - 25)^2, in ns; c holds d0 and the supply's own offset."""
    c: float
    a: float
    b: float

    def predict(self, temp: float) -> float:
        t = temp - REFERENCE_TEMP
        return self.c + self.a * t + self.b * t * t


def fit_additive(temps, values, what: str) -> AdditiveFit:
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if len(set(temps.tolist())) < 4:
        raise FitError(f"{what}: the additive form needs 4 or more temperatures, has {sorted(set(temps.tolist()))}")
    t = temps - REFERENCE_TEMP
    w = weights(values)
    basis = np.stack([np.ones_like(t), t, t * t], 1) * w[:, None]
    terms = np.linalg.lstsq(basis, values * w, rcond=None)[0]
    return AdditiveFit(*(float(value) for value in terms))


def _tied_basis(temps: np.ndarray, supplies: np.ndarray, kappa: float) -> np.ndarray:
    t = temps - REFERENCE_TEMP
    w = supplies - NOMINAL[0] + kappa * t
    return np.stack([np.ones_like(w), w, w * w, w ** 3, t], 1)


@dataclass(frozen=True)
class TiedFit:
    """A threshold shift with temperature read as a shift in supply: the supply curve at V + kappa * (T - 25)."""
    kappa: float
    terms: tuple

    def predict(self, temp: float, vdd: float) -> float:
        return float(_tied_basis(np.array([temp], float), np.array([vdd], float), self.kappa)[0] @ np.array(self.terms))


def _solve(basis: np.ndarray, values: np.ndarray, w: np.ndarray) -> tuple[np.ndarray, float]:
    terms = np.linalg.lstsq(basis * w[:, None], values * w, rcond=None)[0]
    return terms, float((((basis @ terms) - values) * w) @ (((basis @ terms) - values) * w))


def fit_tied(temps, supplies, values, what: str) -> TiedFit:
    temps, supplies, values = (np.asarray(item, float) for item in (temps, supplies, values))
    if len(set(supplies.tolist())) < 2 or len(set(temps.tolist())) < 3 or values.size < 6:
        raise FitError(f"{what}: the tied form needs two supplies, three temperatures and six points")
    w = weights(values)
    kappas = np.arange(KAPPA_RANGE[0], KAPPA_RANGE[1] + KAPPA_STEP / 2, KAPPA_STEP)
    errors = [_solve(_tied_basis(temps, supplies, kappa), values, w)[1] for kappa in kappas]
    best = int(np.nanargmin(errors))
    low, high = kappas[max(best - 1, 0)], kappas[min(best + 1, kappas.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _solve(_tied_basis(temps, supplies, left), values, w)[1] <= _solve(_tied_basis(temps, supplies, right),
                                                                               values, w)[1]:
            high = right
        else:
            low = left
    kappa = (low + high) / 2
    terms, _ = _solve(_tied_basis(temps, supplies, kappa), values, w)
    return TiedFit(float(kappa), tuple(float(value) for value in terms))


def _quadratic_basis(temps: np.ndarray, supplies: np.ndarray) -> np.ndarray:
    t, u = temps - REFERENCE_TEMP, supplies - NOMINAL[0]
    return np.stack([np.ones_like(t), u, t, u * u, u * t, t * t], 1)


@dataclass(frozen=True)
class QuadraticFit:
    terms: tuple

    def predict(self, temp: float, vdd: float) -> float:
        return float(_quadratic_basis(np.array([temp], float), np.array([vdd], float))[0] @ np.array(self.terms))


def fit_quadratic(temps, supplies, values, what: str) -> QuadraticFit:
    temps, supplies, values = (np.asarray(item, float) for item in (temps, supplies, values))
    if len(set(supplies.tolist())) < 3 or len(set(temps.tolist())) < 3 or values.size < 7:
        raise FitError(f"{what}: the quadratic form needs three supplies, three temperatures and seven points")
    terms, _ = _solve(_quadratic_basis(temps, supplies), values, weights(values))
    return QuadraticFit(tuple(float(value) for value in terms))


# one entry's points and a fitted form as one predictor

@dataclass(frozen=True)
class Points:
    """One entry's values in ns at (vdd, temp), and its nominal value."""
    d0: float
    values: dict

    def __post_init__(self):
        if not (isinstance(self.d0, (int, float)) and math.isfinite(self.d0)):
            raise ScoreError(f"nominal value {self.d0!r} is not a number")
        for key, value in self.values.items():
            if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
                raise ScoreError(f"the value at {key[0]:g} V and {key[1]:g} °C is not a number: {value!r}")

    @property
    def supplies(self) -> list[float]:
        return sorted({vdd for vdd, _ in self.values})

    def temps(self, vdd: float) -> list[float]:
        return sorted(temp for point_vdd, temp in self.values if point_vdd == vdd)

    def only(self, supplies=None, temps=None) -> "Points":
        return Points(self.d0, {(vdd, temp): value for (vdd, temp), value in self.values.items()
                                if (supplies is None or vdd in supplies) and (temps is None or temp in temps)})


@dataclass(frozen=True)
class Fitted:
    form: str
    # per-supply forms: {vdd: fit with predict(temp)}; joint forms: one fit with predict(temp, vdd)
    fits: object
    supplies: tuple

    def at_supply(self, temp: float, vdd: float) -> float:
        if self.form in JOINT:
            return self.fits.predict(temp, vdd)
        if vdd not in self.fits:
            raise ScoreError(f"the {self.form} form has no fit at {vdd:g} V")
        return self.fits[vdd].predict(temp)

    def predict(self, temp: float, vdd: float) -> tuple[float, bool]:
        """The value at (temp, vdd) and whether it was interpolated in supply. Every form is read at the grid
        supplies and interpolated linearly between them, so that the written notes hold for each."""
        low, high, share = between_supplies(vdd, self.supplies)
        if share == 0.0:
            return self.at_supply(temp, low), False
        return (1 - share) * self.at_supply(temp, low) + share * self.at_supply(temp, high), True


def fit_form(form: str, points: Points, what: str) -> Fitted:
    supplies = points.supplies
    if form == PRESENT:
        fits = {vdd: fit_entry(points.temps(vdd), [points.values[vdd, temp] for temp in points.temps(vdd)],
                               points.d0, f"{what}/{vdd:.2f}V") for vdd in supplies}
    elif form == ADDITIVE:
        fits = {vdd: fit_additive(points.temps(vdd), [points.values[vdd, temp] for temp in points.temps(vdd)],
                                  f"{what}/{vdd:.2f}V") for vdd in supplies}
    elif form in JOINT:
        keys = sorted(points.values)
        temps, vdds = [temp for _, temp in keys], [vdd for vdd, _ in keys]
        values = [points.values[key] for key in keys]
        fits = (fit_tied if form == TIED else fit_quadratic)(temps, vdds, values, what)
    else:
        raise ScoreError(f"no entry form {form!r}; the forms are {', '.join(FORMS)}")
    return Fitted(form, fits, tuple(supplies))


def fit_residuals(fitted: Fitted, points: Points, what: str) -> dict[float, list[Comparison]]:
    """The fit residual (0.3% or 0.3 ps) at every fit point, by supply."""
    return {vdd: residuals(lambda temp, vdd=vdd: fitted.at_supply(temp, vdd), points.temps(vdd),
                           [points.values[vdd, temp] for temp in points.temps(vdd)], f"{what}/{vdd:.2f}V")
            for vdd in points.supplies}


def residual_usage(fitted: Fitted, points: Points) -> float:
    """The largest share of the fit residual limit over every fit point."""
    return max(item.usage for items in fit_residuals(fitted, points, "").values() for item in items)


# the hold-out score

@dataclass(frozen=True)
class Score:
    # the largest error at 20 °C predicted from the upper half, and at 70 °C from the lower half, over every
    # supply, in shares of the unseen gate's limit: the cold side stands for -40 °C, the hot side for 125 °C
    cold: float
    hot: float
    # the largest error at an end supply held out, for a joint form; None for a per-supply form
    supply: float | None = None

    @property
    def temperature(self) -> float:
        """The worse side, which ranks the forms for an entry that serves both."""
        return max(self.cold, self.hot)


def halves(temps) -> tuple[list[float], list[float]]:
    """The lower and the upper half of the fit range; both hold its middle."""
    temps = sorted(temps)
    lower = [temp for temp in temps if temp <= MIDDLE]
    upper = [temp for temp in temps if temp >= MIDDLE]
    if MIDDLE not in temps:
        raise ScoreError(f"the fit temperatures {temps} lack the middle, {MIDDLE:g} °C")
    return lower, upper


def _worst(fitted: Fitted, points: Points, held: list[tuple[float, float]], what: str) -> float:
    """The largest share of the unseen gate's limit, 5% or 2 ps, over the held-out points."""
    try:
        return max(Comparison(what, 1e3 * fitted.at_supply(temp, vdd), 1e3 * points.values[vdd, temp]).usage
                   for vdd, temp in held)
    except ValueError as error:
        raise ScoreError(str(error)) from None


def score_form(form: str, points: Points, what: str) -> Score:
    """Fit on each half of the range, predict the far end of the other, at every supply; a joint form also
    leaves out each end supply in turn."""
    supplies = points.supplies
    for vdd in supplies:
        if points.temps(vdd) != points.temps(supplies[0]):
            raise ScoreError(f"{what}: {vdd:g} V has temperatures {points.temps(vdd)}, not those of "
                             f"{supplies[0]:g} V")
    temps = points.temps(supplies[0])
    lower, upper = halves(temps)
    found = []
    for fitted_on, held in ((upper, temps[0]), (lower, temps[-1])):
        try:
            fitted = fit_form(form, points.only(temps=fitted_on), f"{what} on {fitted_on[0]:g} to {fitted_on[-1]:g} C")
        except FitError as error:
            raise ScoreError(str(error)) from None
        found.append(_worst(fitted, points, [(vdd, held) for vdd in supplies], what))
    if form not in JOINT:
        return Score(*found)
    if len(supplies) < SUPPLY_HOLDOUT_SUPPLIES:
        raise ScoreError(f"{what}: a supply hold-out needs {SUPPLY_HOLDOUT_SUPPLIES} fit supplies, has {supplies}")
    by_supply = []
    for held in (supplies[0], supplies[-1]):
        kept = [vdd for vdd in supplies if vdd != held]
        try:
            fitted = fit_form(form, points.only(supplies=kept), f"{what} without {held:g} V")
        except FitError as error:
            raise ScoreError(str(error)) from None
        by_supply.append(_worst(fitted, points, [(held, temp) for temp in temps], what))
    return Score(*found, max(by_supply))


# the rule that picks one form per entry

@dataclass
class Choice:
    form: str
    fitted: Fitted
    d0: float
    scores: dict = field(default_factory=dict)
    # forms that were no candidate, with the reason
    dropped: dict = field(default_factory=dict)
    # the chosen form's fit residual by supply
    residuals: dict = field(default_factory=dict)


def forms_for(joint: bool) -> tuple:
    """The forms an entry is scored in: the joint ones only where the supply hold-out can run."""
    return FORMS if joint else (PRESENT, ADDITIVE)


def choose(points: Points, noise: float, what: str, joint: bool = True) -> Choice:
    """The entry's form by the hold-out score.

    A form whose fit over the whole grid misses the 0.3% or 0.3 ps residual is no candidate. The joint
    forms are first ranked against each other by the supply hold-out, which only they can take. The present
    form stays unless a candidate's score is lower than its own by more than noise; when the present form is
    no candidate, the candidate with the lowest score is taken; when none is, the present form is kept and its
    residual miss is reported as before."""
    if not (math.isfinite(noise) and noise >= 0):
        raise ScoreError(f"{what}: the score's noise {noise!r} is not a number of zero or more")
    forms = forms_for(joint)
    fitted, scores, dropped = {}, {}, {}
    for form in forms:
        try:
            fitted[form] = fit_form(form, points, what)
        except FitError as error:
            if form == PRESENT:
                raise ScoreError(str(error)) from None
            dropped[form] = f"no fit: {error}"
            continue
        scores[form] = score_form(form, points, what)
        if residual_usage(fitted[form], points) > 1.0:
            dropped[form] = "misses the fit residual"
    if not joint:
        dropped.update({form: "the supply hold-out needs four fit supplies" for form in JOINT})
    joint_kept = sorted((scores[form].supply, FORMS.index(form), form) for form in JOINT
                        if form in scores and form not in dropped)
    for _, _, form in joint_kept[1:]:
        dropped[form] = f"ranked below {joint_kept[0][2]} by the supply hold-out"
    candidates = [form for form in forms if form in scores and form not in dropped]
    chosen = PRESENT
    if candidates:
        best = min(candidates, key=lambda form: (scores[form].temperature, FORMS.index(form)))
        if PRESENT not in candidates or scores[best].temperature < scores[PRESENT].temperature - noise:
            chosen = best
    return Choice(chosen, fitted[chosen], points.d0, scores, dropped, fit_residuals(fitted[chosen], points, what))


def score_noise(pairs: list[tuple[Points, Points]], what: str, joint: bool = True) -> float:
    """The largest change of any form's score between the sweep's step and the step halved, over a fixed sample
    of entries; a sample with no entry cannot measure it."""
    if not pairs:
        raise ScoreError(f"{what}: no entry of the noise sample to measure the score's noise on")
    changes = []
    forms = forms_for(joint)
    for number, (sweep, halved) in enumerate(pairs):
        if set(sweep.values) != set(halved.values):
            raise ScoreError(f"{what}: entry {number} of the noise sample holds other points with the step halved")
        for form in forms:
            first, second = score_form(form, sweep, what), score_form(form, halved, what)
            changes.append(abs(first.temperature - second.temperature))
    return max(changes)
