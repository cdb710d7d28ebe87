"""python -m keisense.studies.crossings [--run]: the decision bench at the corner list's crossings (outside CI)."""

import argparse
import os
import sys
import tomllib

from keisense.studies.sim import read_repeated, run_sim

CONFIG = "benches/sense_amp/crossings.toml"
LIMITS = "signoff/sense_amp.limits.toml"
BENCH = "decision"
OUT = "build/studies/crossings"
# figure of the decision bench, the row that judges it, and how many times one run prints it
FIGURES = {"errors": ("decision_errors", 1), "resolve_ps": ("resolve_time", 2), "kickback_mv": ("kickback", 2),
           "energy_fj": ("energy", 2)}


class CrossingsError(RuntimeError):
    pass


def crossing_corners(path=CONFIG):
    try:
        with open(path, "rb") as handle:
            corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CrossingsError(f"cannot read the corners of {path}: {error}") from error
    if not corners:
        raise CrossingsError(f"{path} adds no corner")
    return corners


def row_limits(path=LIMITS):
    """{row: max} of the rows that the decision bench's figures are judged by."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error
    found = {}
    for row, _ in FIGURES.values():
        if row not in rows or "max" not in rows[row]:
            raise CrossingsError(f"{path} has no row {row} with a max")
        found[row] = float(rows[row]["max"])
    return found


def read_decision(log):
    """{figure: worst value} of one decision run: the larger of the two signs where it prints both."""
    found = read_repeated(log, {name: count for name, (_, count) in FIGURES.items()}, CrossingsError)
    return {name: max(values) for name, values in found.items()}


def verdicts(figures, limits):
    """{figure: (value, limit, met)}."""
    return {name: (value, limits[FIGURES[name][0]], value <= limits[FIGURES[name][0]])
            for name, value in figures.items()}


def table(results, limits):
    lines = ["| corner | errors | resolve_time (ps) | kickback (mV) | energy (fJ) |", "|---|---|---|---|---|"]
    for corner, figures in results.items():
        cells = []
        for name, (value, limit, met) in verdicts(figures, limits).items():
            cells.append(f"{value:.4g}{'' if met else ' (missed)'}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.crossings")
    parser.add_argument("--run", action="store_true", help="run the decision bench at each crossing first")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        corners, limits = crossing_corners(), row_limits()
        results = {}
        for corner in corners:
            folder = os.path.join(args.out, corner)
            if args.run:
                run_sim(["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", folder], folder,
                        CrossingsError)
            results[corner] = read_decision(os.path.join(folder, "spec", BENCH, corner, "run.log"))
        print(table(results, limits))
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
