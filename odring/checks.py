"""Error bounds of the project's own comparisons."""

import math
from dataclasses import dataclass

BOUND_PCT = 5.0
FLOOR_PS = 2.0


@dataclass
class Comparison:
    name: str
    measured_ps: float
    reference_ps: float
    bound_pct: float = BOUND_PCT
    floor_ps: float = FLOOR_PS
    # the (slew, load) or constraint entry it was judged at, where a range is decided on it
    point: tuple = ()

    def __post_init__(self):
        for value in (self.measured_ps, self.reference_ps):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{self.name}: not a finite value: {value!r}")

    @property
    def error_ps(self) -> float:
        return self.measured_ps - self.reference_ps

    @property
    def error_pct(self) -> float:
        return 100.0 * self.error_ps / abs(self.reference_ps) if self.reference_ps else math.inf

    @property
    def limit_ps(self) -> float:
        """5% or 2 ps, whichever is larger."""
        return max(self.bound_pct / 100.0 * abs(self.reference_ps), self.floor_ps)

    @property
    def usage(self) -> float:
        return abs(self.error_ps) / self.limit_ps

    @property
    def passed(self) -> bool:
        return abs(self.error_ps) <= self.limit_ps


def worst(comparisons: list[Comparison]) -> Comparison:
    """The comparison that uses the largest share of its limit."""
    if not comparisons:
        raise ValueError("no comparisons to judge")
    return max(comparisons, key=lambda comparison: comparison.usage)
