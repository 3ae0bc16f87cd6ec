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
