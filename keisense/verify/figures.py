"""Read the figures that signoff leaves in build/signoff/NAME/spec/values.csv."""

import csv
import math

HEADER = ["row", "where", "value", "unit", "netlist"]


class FigureError(ValueError):
    pass


def read_values(path):
    """Rows of values.csv as {row: [(where, value, unit), ...]}. Anything unread fails."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise FigureError(f"{path}: header is not {','.join(HEADER)}")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise FigureError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise FigureError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise FigureError(f"{path}:{number}: value {value!r} is not finite")
        rows.setdefault(row, []).append((where, number_value, unit))
    return rows


def figure(rows, row, where, unit):
    """The one value of row at where, in unit."""
    if row not in rows:
        raise FigureError(f"no row {row}")
    found = [(value, got) for place, value, got in rows[row] if place == where]
    if len(found) != 1:
        raise FigureError(f"{len(found)} values of {row} at {where!r}, not one")
    value, got = found[0]
    if got != unit:
        raise FigureError(f"{row} is in {got}, not {unit}")
    return value
