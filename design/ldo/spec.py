"""The regulator's corners and limits, read from the locked specification."""

import math
from pathlib import Path
import tomllib

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ldo.limits.toml"


class SpecError(ValueError):
    """The limits file is missing, unreadable or lacks a row that the study needs."""


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"the specification {path} is missing")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not readable TOML: {error}") from None


def row(table, name):
    entries = table.get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError("the specification's rows are not an array of [[spec]] tables")
    found = [entry for entry in entries if entry.get("name") == name]
    if len(found) != 1:
        raise SpecError(f"the specification holds {len(found)} rows named {name!r} where one is expected")
    return found[0]


def bound(table, name, side):
    """The min or max of one row, as a finite number."""
    value = row(table, name).get(side)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"the specification's row {name!r} has no numeric {side}")
    return float(value)


def corners(table):
    """(name, process, passives, vdd, temp) of every corner, passives typ where the row gives none."""
    found = []
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError("the specification's corners are not an array of [[corner]] tables")
    for entry in entries:
        try:
            name, process, vdd, temp = entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"a corner of the specification is incomplete: {entry!r}") from None
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res != cap:
            raise SpecError(f"corner {name!r} takes res {res!r} and cap {cap!r}; the study runs both alike")
        found.append((name, process, res, vdd, temp))
    if [entry[0] for entry in found] != ["tt", "slow", "fast"]:
        raise SpecError(f"the specification's corners are {[entry[0] for entry in found]}, not tt, slow and fast")
    return found
