"""python -m keisense.views.datasheet --run TEXT: the datasheet's rows table from values.csv."""

import argparse
import csv
import re
import sys
import tomllib

LIMITS = "signoff/sense_amp.limits.toml"
VALUES = "build/signoff/sense_amp/spec/values.csv"
DOC = "doc/sense_amp.md"
ROWS_BEGIN = "<!-- rows: written by python -m keisense.views.datasheet; do not edit by hand -->"
ROWS_END = "<!-- end of rows -->"
# the row's own figure for each sample run is left out; its statistics rows stand for it
SAMPLE = re.compile(r" sample \d+$")


class DatasheetError(ValueError):
    pass


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    rows = []
    for row in data.get("spec", []):
        if row.get("stretch"):
            continue
        rows.append({"name": row["name"], "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", "")})
    if not rows:
        raise DatasheetError(f"{path} has no binding row")
    return rows, [corner["name"] for corner in data.get("corner", [])]


def read_values(path=VALUES):
    """{row: [(where, value), ...]} of signoff's values.csv, per-sample lines left out."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        where = line.get("where") or ""
        if SAMPLE.search(where):
            continue
        try:
            value = float(line["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: {line.get('row')} at {where!r} has no number: {line.get('value')!r}") from error
        found.setdefault(line["row"], []).append((where, value))
    return found


def _place(where, corners):
    """The corner or temperature a where names."""
    match = re.match(r"(\w+) temp=(-?[\d.]+)", where)
    if match:
        return f"{float(match.group(2)):g} C"
    name = where.split()[0] if where else ""
    if name in corners:
        return name
    if where.startswith("the bounding box"):
        return "layout"
    raise DatasheetError(f"{where!r} names no corner of the specification")


def margin(row, value):
    """Distance of value inside the row's bounds; negative when outside."""
    sides = []
    if row["max"] is not None:
        sides.append(row["max"] - value)
    if row["min"] is not None:
        sides.append(value - row["min"])
    if not sides:
        raise DatasheetError(f"row {row['name']} has no bound")
    return min(sides)


def rows_table(limits, values, corners):
    lines = ["| row | limit | value at each corner or temperature | worst | margin | verdict |",
             "|---|---|---|---|---|---|"]
    for row in limits:
        found = values.get(row["name"])
        if not found:
            raise DatasheetError(f"the run reported no value of row {row['name']}")
        places = {}
        for where, value in found:
            place = _place(where, corners)
            # both signs or both bounds of a place: keep the worse
            if place not in places or margin(row, value) < margin(row, places[place]):
                places[place] = value
        worst_place = min(places, key=lambda place: margin(row, places[place]))
        worst = places[worst_place]
        bound = " to ".join(f"{value:g}" for value in (row["min"], row["max"]) if value is not None)
        if row["min"] is None:
            bound = f"at most {row['max']:g}"
        elif row["max"] is None:
            bound = f"at least {row['min']:g}"
        each = ", ".join(f"{place} {value:.4g}" for place, value in places.items())
        gap = margin(row, worst)
        unit = f" {row['unit']}" if row["unit"] else ""
        lines.append(f"| {row['name']} | {bound}{unit} | {each} | {worst:.4g} at {worst_place} | "
                     f"{gap:+.4g}{unit} | {'met' if gap >= 0 else 'missed'} |")
    return "\n".join(lines)


def write_doc(doc, table, run):
    try:
        with open(doc) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {doc}: {error}") from error
    if text.count(ROWS_BEGIN) != 1 or text.count(ROWS_END) != 1 or text.index(ROWS_BEGIN) > text.index(ROWS_END):
        raise DatasheetError(f"{doc} needs one pair of row markers")
    head, rest = text.split(ROWS_BEGIN)
    _, tail = rest.split(ROWS_END)
    with open(doc, "w") as handle:
        handle.write(f"{head}{ROWS_BEGIN}\n{run}\n\n{table}\n{ROWS_END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.views.datasheet")
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    args = parser.parse_args(argv)
    try:
        limits, corners = read_limits(args.limits)
        table = rows_table(limits, read_values(args.values), corners)
        write_doc(args.doc, table, args.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {len(limits)} rows written into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
