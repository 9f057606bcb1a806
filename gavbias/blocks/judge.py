# ============================================================================
# judge.py  targets, worst corners and seed statistics
# ============================================================================

from __future__ import annotations

import math
import statistics
from collections.abc import Mapping
from dataclasses import dataclass


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    low:    float | None
    high:   float | None
    source: str                # where the plan sets it

    def __post_init__(self) -> None:
        if self.low is None and self.high is None:
            raise ValueError("a target needs a low or a high bound")
        if self.low is not None and self.high is not None and self.low > self.high:
            raise ValueError(f"a target from {self.low:g} to {self.high:g} holds nothing")

    def margin(self, value: float) -> float:
        """Distance inside the nearer bound, negative outside it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def met(self, value: float) -> bool:
        return self.margin(value) >= 0.0

    def text(self) -> str:
        if self.low is not None and self.high is not None:
            if self.low == -self.high:
                return f"within {self.high:g}"
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"{self.low:g} or more"
        return f"{self.high:g} or less"


@dataclass(frozen=True)
class Figure:
    name:    str
    about:   str
    unit:    str
    target:  Target | None            # None: printed beside the plan's figure, not judged
    note:    str = ""                 # the plan's figure or reason where there is no target
    corners: tuple[str, ...] = ()     # the corners it is taken at, every corner when empty


# ----------------------------------------------------------------------------
# Worst over corners or samples
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Worst:
    where: str
    value: float
    met:   bool


def worst(values: Mapping[str, float], target: Target) -> Worst:
    """The entry of least margin; the first of equal ones, in the mapping's order."""
    if not values:
        raise ValueError("no value to judge")
    for where, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{where}: {value!r} is no finite value")
    where = min(values, key=lambda key: target.margin(values[key]))
    return Worst(where, values[where], target.met(values[where]))


@dataclass(frozen=True)
class Spread:
    count:    int
    mean:     float
    sigma:    float
    least:    float
    greatest: float


def spread(values: list[float]) -> Spread:
    """Mean, sample standard deviation and range of at least two samples."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples, a spread needs two or more")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{value!r} is no finite sample")
    return Spread(len(values), statistics.fmean(values), statistics.stdev(values), min(values), max(values))
