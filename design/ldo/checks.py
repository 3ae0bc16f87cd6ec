"""Checks of the study: each holds the worst figure over its corners and loads against one limit."""

from dataclasses import dataclass
import math


@dataclass
class Check:
    key: str            # the row's name, as sizing.py prints it when it fails
    about: str
    limit: float
    side: str           # "min" or "max"
    value: float
    where: str
    unit: str

    @property
    def passed(self):
        if not math.isfinite(self.value):
            return False
        return self.value >= self.limit if self.side == "min" else self.value <= self.limit

    def line(self):
        sign = ">=" if self.side == "min" else "<="
        verdict = "pass" if self.passed else "FAIL"
        return f"{verdict} {self.key}: {self.value:.4g} {self.unit} at {self.where} ({sign} {self.limit:g} {self.unit})"


def worst(values, side):
    """(where, value) of the lowest value for a "min" limit or the highest for a "max" limit.

    values maps a place to a number; a value that is not a finite number is
    the worst of all, because nothing about it can be trusted.
    """
    if not values:
        raise ValueError("no values to pick the worst of")
    if side not in ("min", "max"):
        raise ValueError(f"side {side!r} is neither min nor max")
    found = None
    for where, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            return where, float("nan")
        if found is None or (value < found[1] if side == "min" else value > found[1]):
            found = (where, value)
    return found


def check(key, about, limit, side, values, unit):
    where, value = worst(values, side)
    return Check(key, about, limit, side, value, where, unit)


def failures(found):
    return [item for item in found if not item.passed]


def drift(committed, fresh, relative, place="document"):
    """Places where two copies of the study's figures differ: numbers by more than relative, anything else at all."""
    if isinstance(committed, bool) or isinstance(fresh, bool):
        return [] if committed is fresh else [place]
    if isinstance(committed, (int, float)) and isinstance(fresh, (int, float)):
        if not (math.isfinite(committed) and math.isfinite(fresh)):
            return [] if str(committed) == str(fresh) else [place]
        return [] if abs(committed - fresh) <= relative * max(abs(committed), abs(fresh)) else [place]
    if isinstance(committed, dict) and isinstance(fresh, dict):
        found = [f"{place}.{key}" for key in sorted(set(committed) ^ set(fresh))]
        for key in committed:
            if key in fresh:
                found += drift(committed[key], fresh[key], relative, f"{place}.{key}")
        return found
    if isinstance(committed, list) and isinstance(fresh, list):
        if len(committed) != len(fresh):
            return [place]
        return [item for index, (one, other) in enumerate(zip(committed, fresh))
                for item in drift(one, other, relative, f"{place}[{index}]")]
    return [] if committed == fresh else [place]
