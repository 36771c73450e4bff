"""Temperature inversion, where delay falls as temperature rises."""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Inversion:
    kind: str
    minimum_temp: float
    minimum_ps: float
    depth_ps: float
    at_end: bool
    coldest_temp: float
    resolution_ps: float

    def describe(self) -> str:
        if self.kind == "none":
            return f"none, delay rises from {self.coldest_temp:g} °C"
        if self.kind == "flat":
            return f"flat within {2 * self.resolution_ps:.2f} ps"
        below = f"({self.depth_ps:.2f} ps below {self.coldest_temp:g} °C)"
        if self.at_end:
            return f"inversion, falls over the whole range, minimum at or past {self.minimum_temp:g} °C {below}"
        return f"inversion, minimum at {self.minimum_temp:.1f} °C {below}"


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _parabola_minimum(temps: list[float], delays_ps: list[float], smallest: int) -> tuple[float, float]:
    (t0, t1, t2), (d0, d1, d2) = temps, delays_ps
    slope_low = (d1 - d0) / (t1 - t0)
    slope_high = (d2 - d1) / (t2 - t1)
    curvature = (slope_high - slope_low) / (t2 - t0)

    # A line or a parabola that opens downward has no minimum of its own, so we keep the sample.
    if curvature <= 0:
        return temps[smallest], delays_ps[smallest]

    vertex = min(max((t0 + t1) / 2 - slope_low / (2 * curvature), t0), t2)
    return vertex, d0 + slope_low * (vertex - t0) + curvature * (vertex - t0) * (vertex - t1)


def find_inversion(temps: list[float], delays_ps: list[float], resolution_ps: float) -> Inversion:
    """Where delay bottoms out over temperature, and how far below the coldest delay."""
    try:
        temps, delays_ps = list(temps), list(delays_ps)
    except TypeError:
        raise ValueError("temperatures and delays must be lists of numbers") from None

    # input checks
    if not _finite(resolution_ps) or resolution_ps <= 0:
        raise ValueError(f"resolution must be a positive number of ps, not {resolution_ps!r}")
    if len(temps) < 3:
        raise ValueError(f"need at least three temperatures, got {len(temps)}")
    if len(delays_ps) != len(temps):
        raise ValueError(f"{len(temps)} temperatures but {len(delays_ps)} delays")
    if not all(_finite(temp) for temp in temps):
        raise ValueError(f"temperatures must be finite numbers: {temps}")
    if any(hotter <= colder for colder, hotter in zip(temps, temps[1:])):
        raise ValueError(f"temperatures must rise strictly: {temps}")
    if not all(_finite(delay) and delay > 0 for delay in delays_ps):
        raise ValueError(f"delays must be finite and positive: {delays_ps}")

    # smallest sample, the coldest one on a tie
    smallest = min(range(len(delays_ps)), key=delays_ps.__getitem__)
    if smallest == 0:
        return Inversion("none", temps[0], delays_ps[0], 0.0, False, temps[0], resolution_ps)

    # parabola through the smallest and its neighbours
    middle = min(smallest, len(temps) - 2)
    window = slice(middle - 1, middle + 2)
    minimum_temp, minimum_ps = _parabola_minimum(temps[window], delays_ps[window], smallest - (middle - 1))
    at_end = smallest == len(temps) - 1 and minimum_temp == temps[-1]

    depth_ps = delays_ps[0] - minimum_ps
    kind = "flat" if depth_ps < 2 * resolution_ps else "inversion"
    return Inversion(kind, minimum_temp, minimum_ps, depth_ps, at_end, temps[0], resolution_ps)


def find_in_rows(rows: list[dict], value_key: str, resolution_ps: float, temp_key: str = "temp_c") -> Inversion:
    """The same search over table rows, as read with csv.DictReader."""
    samples = []
    for number, row in enumerate(rows, 1):
        sample = []
        for key in (temp_key, value_key):
            if key not in row:
                raise ValueError(f"row {number} has no {key} column")
            try:
                sample.append(float(row[key]))
            except (TypeError, ValueError):
                raise ValueError(f"row {number}: {key} {row[key]!r} is not a number") from None
        samples.append(tuple(sample))

    samples.sort()
    return find_inversion([temp for temp, _ in samples], [delay for _, delay in samples], resolution_ps)
