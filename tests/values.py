"""Figures of the last sign-off run, read from its values table."""

import csv
import math
from pathlib import Path

VALUES = Path(__file__).resolve().parents[1] / "build" / "signoff" / "garprim" / "spec" / "values.csv"


def number(text, where):
    """A finite float from text, or ValueError naming where it was read."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where} reads {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where} reads {text!r}, which is not a number")
    return value


def layout_figures(path, row, where):
    """Every value of one row at one corner, in print order, each from the extracted layout.

    FileNotFoundError for a missing table, ValueError for a value that is not a
    finite number or that came from the schematic.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `signoff run signoff/garprim.toml` first")
    with open(path, newline="") as stream:
        found = [line for line in csv.DictReader(stream) if line.get("row") == row and line.get("where") == where]

    values = []
    for line in found:
        value = number(line.get("value"), f"{path}: {row} at {where}")
        # a schematic figure has no wiring in it
        if line.get("netlist") != "layout":
            raise ValueError(f"{path}: {row} at {where} comes from the {line.get('netlist')!r} netlist, not the layout")
        values.append(value)
    return values
