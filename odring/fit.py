"""The table model of each entry and the study's coefficients of each arc, fitted over 20 to 70 °C."""

import math
from dataclasses import dataclass

import numpy as np

from .checks import Comparison
from .model import NOMINAL

FIT_TEMPS = (20.0, 30.0, 45.0, 60.0, 70.0)
FIT_SUPPLIES = (1.60, 1.70, 1.80, 1.95)
UNSEEN_TEMPS = (-40.0, 125.0)
# supplies between grid supplies that the unseen check runs too (second review, case 2)
BETWEEN_SUPPLIES = (1.65, 1.875)
KELVIN = 273.15
REFERENCE_TEMP = NOMINAL[1]

# the fit residual (R10): 0.3% or 0.3 ps, whichever is larger
RESIDUAL_PCT = 0.3
RESIDUAL_PS = 0.3

# The exponent is searched on a grid and then refined, because m and TC trade against each other
# over 20 to 70 °C and a local solver can stop on either side of the valley.
EXPONENT_RANGE = (-6.0, 6.0)
EXPONENT_STEP = 0.01
MIN_TEMPS = 4

# supply term search of the study's coefficients (V, and the alpha-power exponent)
THRESHOLD_RANGE = (0.0, 1.4)
ALPHA_RANGE = (0.5, 3.0)
MIN_SUPPLIES = 3


class FitError(ValueError):
    pass


def _points(temps, values, what: str, positive: bool = True) -> tuple[np.ndarray, np.ndarray]:
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1:
        raise FitError(f"{what}: {temps.size} temperatures for {values.size} values")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise FitError(f"{what}: a temperature or value is not a number")
    if positive and np.any(values <= 0):
        raise FitError(f"{what}: a value is not positive")
    if len(set(temps.tolist())) < MIN_TEMPS or len(set(temps.tolist())) != temps.size:
        raise FitError(f"{what}: needs {MIN_TEMPS} or more distinct temperatures, has {temps.tolist()}")
    return temps, values


# table model of one entry at one supply

@dataclass(frozen=True)
class EntryFit:
    """d(T) = d0 * (sc * ((T + 273.15) / 298.15) ** m + tc * (T - 25))"""
    d0: float
    sc: float
    m: float
    tc: float

    def ratio(self, temp: float) -> float:
        return self.sc * ((temp + KELVIN) / (REFERENCE_TEMP + KELVIN)) ** self.m + self.tc * (temp - REFERENCE_TEMP)

    def predict(self, temp: float) -> float:
        return self.d0 * self.ratio(temp)


def _linear_terms(temps: np.ndarray, ratios: np.ndarray, exponents: np.ndarray, floor: float):
    """Least-squares sc and tc for every exponent, each point weighted by its residual limit; returns sc, tc
    and the squared error. floor is the 0.3 ps term of the limit in units of d0."""
    scaled = (temps + KELVIN) / (REFERENCE_TEMP + KELVIN)
    first = scaled[None, :] ** exponents[:, None]
    second = np.broadcast_to(temps - REFERENCE_TEMP, first.shape)
    # A gate's delay at a slow ramp into a small load runs through zero (inv_1 at 1.5 ns and 0.5 fF),
    # so a relative weight alone would blow up there.
    weights = 1.0 / np.maximum(RESIDUAL_PCT / 100 * np.abs(ratios), floor)
    a, b, y = first * weights, second * weights, np.broadcast_to(ratios * weights, first.shape)
    aa, ab, bb = (a * a).sum(1), (a * b).sum(1), (b * b).sum(1)
    ay, by = (a * y).sum(1), (b * y).sum(1)
    determinant = aa * bb - ab * ab
    sc = (ay * bb - by * ab) / determinant
    tc = (aa * by - ab * ay) / determinant
    error = ((sc[:, None] * a + tc[:, None] * b - y) ** 2).sum(1)
    return sc, tc, error


def fit_entry(temps, values, d0: float, what: str = "entry") -> EntryFit:
    """The entry's own sc, m and tc at one supply, on its values in ns at the fit temperatures."""
    if not (math.isfinite(d0) and d0 != 0):
        raise FitError(f"{what}: nominal value {d0!r} is not a non-zero number")
    temps, values = _points(temps, values, what, positive=False)
    ratios = values / d0
    floor = RESIDUAL_PS * 1e-3 / abs(d0)
    exponents = np.arange(EXPONENT_RANGE[0], EXPONENT_RANGE[1] + EXPONENT_STEP / 2, EXPONENT_STEP)
    _, _, error = _linear_terms(temps, ratios, exponents, floor)
    best = int(np.nanargmin(error))

    # golden-section refinement inside the grid step around the best exponent
    low, high = exponents[max(best - 1, 0)], exponents[min(best + 1, exponents.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - golden * (high - low), low + golden * (high - low)
        errors = _linear_terms(temps, ratios, np.array([left, right]), floor)[2]
        if errors[0] <= errors[1]:
            high = right
        else:
            low = left
    exponent = np.array([(low + high) / 2])
    sc, tc, _ = _linear_terms(temps, ratios, exponent, floor)
    fit = EntryFit(float(d0), float(sc[0]), float(exponent[0]), float(tc[0]))
    if not all(math.isfinite(value) for value in (fit.sc, fit.m, fit.tc)):
        raise FitError(f"{what}: the fit did not converge")
    return fit


def residuals(predict, temps, values, name: str) -> list[Comparison]:
    """predict(temp), the value of a fitted form, against the simulated one at every fit point, in ps."""
    temps, values = _points(temps, values, name, positive=False)
    return [Comparison(f"{name}/{temp:g}C", 1e3 * predict(temp), 1e3 * value, RESIDUAL_PCT, RESIDUAL_PS)
            for temp, value in zip(temps.tolist(), values.tolist())]


def between_supplies(vdd: float, supplies) -> tuple[float, float, float]:
    """The two grid supplies around vdd and vdd's share of the way from the lower one (0 on a grid supply)."""
    grid = sorted(supplies)
    if not grid or not grid[0] - 1e-9 <= vdd <= grid[-1] + 1e-9:
        raise FitError(f"supply {vdd:g} V is outside the fit supplies {grid}")
    for low, high in zip(grid, grid[1:]):
        if low - 1e-9 <= vdd <= high + 1e-9:
            if abs(vdd - low) < 1e-9:
                return low, low, 0.0
            if abs(vdd - high) < 1e-9:
                return high, high, 0.0
            return low, high, (vdd - low) / (high - low)
    return grid[0], grid[0], 0.0


# the study's coefficients of one arc and edge

def supply_scale(vdd: float, threshold: float, alpha: float) -> float:
    return (vdd / NOMINAL[0]) * ((NOMINAL[0] - threshold) / (vdd - threshold)) ** alpha


@dataclass(frozen=True)
class StudyFit:
    """d(T, V) = sc * d0 * s(V) * (1 + (tc + tcv * (V - 1.80)) * (T - 25))"""
    d0: float
    sc: float
    threshold: float
    alpha: float
    tc: float
    tcv: float

    def tc_at(self, vdd: float) -> float:
        return self.tc + self.tcv * (vdd - NOMINAL[0])

    def predict(self, temp: float, vdd: float) -> float:
        scale = supply_scale(vdd, self.threshold, self.alpha)
        return self.sc * self.d0 * scale * (1 + self.tc_at(vdd) * (temp - REFERENCE_TEMP))

    def slope(self, vdd: float) -> float:
        """d delay / d T at vdd, in the unit of d0 per °C."""
        return self.sc * self.d0 * supply_scale(vdd, self.threshold, self.alpha) * self.tc_at(vdd)


def fit_study(points: list[tuple[float, float, float]], d0: float, what: str = "arc") -> StudyFit:
    """points: (temp, vdd, delay) on the fit grid, delay in the unit of d0."""
    if not (math.isfinite(d0) and d0 > 0):
        raise FitError(f"{what}: nominal value {d0!r} is not a positive number")
    data = np.asarray(points, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)) or np.any(data[:, 2] <= 0):
        raise FitError(f"{what}: points must be finite (temp, vdd, positive delay) triples")
    temps, supplies, delays = data.T
    if len(set(supplies.tolist())) < MIN_SUPPLIES:
        raise FitError(f"{what}: the supply term needs {MIN_SUPPLIES} or more supplies, has {sorted(set(supplies))}")
    for vdd in set(supplies.tolist()):
        _points(temps[supplies == vdd], delays[supplies == vdd], f"{what} at {vdd:g} V")
    if supplies.min() <= THRESHOLD_RANGE[1]:
        raise FitError(f"{what}: a supply of {supplies.min():g} V lies inside the threshold range")

    # Given Vt and alpha the model is linear in sc, sc*tc and sc*tcv, so those are solved
    # exactly on a grid of (Vt, alpha), with relative errors.
    def solve(thresholds: np.ndarray, alphas: np.ndarray):
        scale = (supplies / NOMINAL[0])[None, None, :] * (
            (NOMINAL[0] - thresholds[:, None, None]) / (supplies[None, None, :] - thresholds[:, None, None])
        ) ** alphas[None, :, None]
        basis = np.stack([scale, scale * (temps - REFERENCE_TEMP), scale * (supplies - NOMINAL[0]) * (temps - REFERENCE_TEMP)], -1)
        basis = basis * d0 / delays[None, None, :, None]
        target = np.ones_like(delays)
        normal = np.einsum("abni,abnj->abij", basis, basis)
        right = np.einsum("abni,n->abi", basis, target)
        terms = np.linalg.solve(normal, right[..., None])[..., 0]
        error = ((np.einsum("abni,abi->abn", basis, terms) - target) ** 2).sum(-1)
        return terms, error

    thresholds = np.arange(THRESHOLD_RANGE[0], THRESHOLD_RANGE[1] + 1e-9, 0.02)
    alphas = np.arange(ALPHA_RANGE[0], ALPHA_RANGE[1] + 1e-9, 0.02)
    for _ in range(3):
        terms, error = solve(thresholds, alphas)
        i, j = np.unravel_index(int(np.nanargmin(error)), error.shape)
        best = thresholds[i], alphas[j]
        spans = (thresholds[1] - thresholds[0]), (alphas[1] - alphas[0])
        thresholds = np.clip(np.linspace(best[0] - spans[0], best[0] + spans[0], 21), *THRESHOLD_RANGE)
        alphas = np.clip(np.linspace(best[1] - spans[1], best[1] + spans[1], 21), *ALPHA_RANGE)
    terms, error = solve(np.array([best[0]]), np.array([best[1]]))
    sc, sc_tc, sc_tcv = terms[0, 0]
    fit = StudyFit(float(d0), float(sc), float(best[0]), float(best[1]), float(sc_tc / sc), float(sc_tcv / sc))
    if not all(math.isfinite(value) for value in (fit.sc, fit.tc, fit.tcv)):
        raise FitError(f"{what}: the fit did not converge")
    return fit


def measured_slope(temps, values) -> float:
    """Least-squares slope of value against temperature."""
    temps, values = _points(temps, values, "slope")
    return float(np.polyfit(temps, values, 1)[0])
