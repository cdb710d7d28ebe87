"""Kickback of the sense amplifier over mismatch samples at one corner, against the kickback row.

python -m keisense.studies.kickback_spread [--corner ff_cold] [--samples 40] [--seed 7] [--from DIR]
"""

import argparse
import csv
import os
import re
import sys
import tomllib

from keisense.studies.monte_carlo import sample_numbers
from keisense.studies.sim import read_repeated, run_sim

CONFIG = "signoff/sense_amp.toml"
LIMITS = "signoff/sense_amp.limits.toml"
BENCH = "decision"
ROW = "kickback"
FIGURE = "kickback_mv"
CORNER = "ff_cold"
SAMPLES = 40
SEED = 7
JOBS = 2
OUT = "build/studies/kickback"
REPORT = "report.md"

# the decision bench's two cycles in the order it prints them
SIGNS = ("BL high", "BLB high")


class KickbackError(RuntimeError):
    pass


def kickback_limit(path=LIMITS):
    """Max of the kickback row, in mV, from the locked limits file."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KickbackError(f"cannot read {path}: {error}") from error
    row = rows.get(ROW)
    if row is None:
        raise KickbackError(f"{path} has no row {ROW}")
    if row.get("figure") != f"{BENCH}.{FIGURE}":
        raise KickbackError(f"{path}: row {ROW} judges {row.get('figure')!r}, not {BENCH}.{FIGURE}")
    if row.get("unit") != "mV":
        raise KickbackError(f"{path}: row {ROW} is not in mV")
    if not isinstance(row.get("max"), (int, float)) or isinstance(row.get("max"), bool):
        raise KickbackError(f"{path}: row {ROW} has no numeric max")
    return float(row["max"])


# run folder

def read_cycles(log):
    """{"kickback_mv": [one value a sign], "errors": count} of one decision run."""
    found = read_repeated(log, {FIGURE: len(SIGNS), "errors": 1}, KickbackError)
    negative = [value for value in found[FIGURE] if value < 0]
    if negative:
        raise KickbackError(f"{log}: {FIGURE} = {negative[0]:g} is negative, which a departure cannot be")
    errors = found["errors"][0]
    if errors != int(errors) or not 0 <= errors <= len(SIGNS):
        raise KickbackError(f"{log}: errors = {errors:g} is not a count of 0 to {len(SIGNS)} decisions")
    return {FIGURE: found[FIGURE], "errors": int(errors)}


def read_run(folder, samples, seed, corner=CORNER):
    """(nominal, {sample: figures}) of a signoff sim run of the decision bench at one corner."""
    runs = os.path.join(folder, "spec", BENCH)
    if not os.path.isdir(runs):
        raise KickbackError(f"{runs} is missing")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    nominal = None
    found = {}
    for name in sorted(os.listdir(runs)):
        match = pattern.fullmatch(name)
        if name == corner:
            nominal = os.path.join(runs, name)
        elif match:
            found[int(match.group(1))] = os.path.join(runs, name)
        else:
            raise KickbackError(f"{runs}: {name} is not a {corner} run of {BENCH}")
    if nominal is None:
        raise KickbackError(f"{runs}: the nominal run {corner} is missing")

    expected = set(sample_numbers(samples, seed))
    missing = sorted(expected - set(found))
    extra = sorted(set(found) - expected)
    if missing:
        raise KickbackError(f"{runs}: {len(missing)} of {samples} samples missing (first: sample {missing[0]})")
    if extra:
        raise KickbackError(f"{runs}: {len(extra)} samples beyond the {samples} of seed {seed} "
                            f"(first: sample {extra[0]})")
    figures = {number: read_cycles(os.path.join(found[number], "run.log")) for number in sorted(found)}
    return read_cycles(os.path.join(nominal, "run.log")), figures


def check_netlist(folder):
    """signoff's values.csv must show the kickback row judged on the extracted layout."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            used = {row.get("netlist") for row in csv.DictReader(handle) if row.get("row") == ROW}
    except OSError as error:
        raise KickbackError(f"cannot read {path}: {error}") from error
    if not used:
        raise KickbackError(f"{path} has no {ROW} row")

    # signoff sim falls back to the schematic when there is no extraction, and says so only here
    if used != {"layout"}:
        raise KickbackError(f"{path}: the {ROW} row ran on {', '.join(sorted(map(str, used)))}, not the layout"
                            + (" (sense_amp has no extraction)" if "schematic" in used else ""))


# figures

def spread(figures, limit):
    """Largest, smallest and mean kickback over every sample and sign, and what misses the limit."""
    if not figures:
        raise KickbackError("no samples to judge")
    values = [(value, number, sign) for number, sample in figures.items()
              for value, sign in zip(sample[FIGURE], SIGNS)]
    over = [number for number, sample in figures.items() if max(sample[FIGURE]) > limit]
    return {"samples": len(figures), "count": len(values), "limit": limit,
            "largest": max(values, key=lambda item: item[0]), "smallest": min(values, key=lambda item: item[0]),
            "mean": sum(value for value, _, _ in values) / len(values), "over": over,
            "errors": {number: sample["errors"] for number, sample in figures.items() if sample["errors"]}}


def verdict(figures, limit):
    """met only when every sign of every sample is at or under the limit."""
    if not figures:
        raise KickbackError("no samples to judge")
    return "met" if all(value <= limit for sample in figures.values() for value in sample[FIGURE]) else "missed"


def report(result, nominal, figures, corner, seed, command=None):
    largest, smallest = result["largest"], result["smallest"]
    numbers = sorted(figures)
    lines = []
    if command:
        lines += [f"`{' '.join(command)}`", ""]
    lines += [f"Kickback of sense_amp over mismatch at {corner}, extracted netlist, samples {numbers[0]} to "
              f"{numbers[-1]} (seed {seed}), against the {ROW} row's {result['limit']:g} mV.", "",
              "| | kickback (mV) | sample | sign |", "|---|---|---|---|",
              f"| largest | {largest[0]:.3f} | {largest[1]} | {largest[2]} |",
              f"| smallest | {smallest[0]:.3f} | {smallest[1]} | {smallest[2]} |",
              f"| mean | {result['mean']:.3f} | all {result['samples']} | both |"]
    for value, sign in zip(nominal[FIGURE], SIGNS):
        lines.append(f"| nominal | {value:.3f} | none | {sign} |")

    over = result["over"]
    if len(over) == result["samples"]:
        named = ", every one."
    elif over:
        named = f" ({', '.join(str(number) for number in over)})."
    else:
        named = "."
    lines += ["", f"Samples counted: {result['samples']}, {result['count']} figures.",
              f"Samples over {result['limit']:g} mV: {len(over)}{named}"]
    errors = result["errors"]
    if errors:
        seen = ", ".join(f"sample {number}: {count}" for number, count in errors.items())
        lines.append(f"Decision errors: {sum(errors.values())} in {len(errors)} samples ({seen}).")
    else:
        lines.append("Decision errors: none.")
    if nominal["errors"]:
        lines.append(f"Decision errors of the nominal run: {nominal['errors']}.")
    lines += ["", f"Verdict: {verdict(figures, result['limit'])}."]
    return "\n".join(lines)


def measure(folder, samples, seed, corner=CORNER, command=None, limits_path=LIMITS):
    limit = kickback_limit(limits_path)
    check_netlist(folder)
    nominal, figures = read_run(folder, samples, seed, corner)
    result = spread(figures, limit)
    text = report(result, nominal, figures, corner, seed, command)
    with open(os.path.join(folder, REPORT), "w") as handle:
        handle.write(text + "\n")
    return result, text


def run_signoff(out, samples, seed, corner=CORNER, jobs=JOBS):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "--seed", str(seed), "--out", out, "-j", str(jobs)]
    return run_sim(command, out, KickbackError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.kickback_spread")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=JOBS, help="cores for signoff")
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--out", default=OUT, help="run folder, emptied by signoff first")
    where.add_argument("--from", dest="source", help="read an existing run folder and run nothing")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        command = None
        if args.source:
            folder = args.source
        else:
            folder = args.out
            command = run_signoff(folder, args.samples, args.seed, args.corner, args.jobs)
        _, text = measure(folder, args.samples, args.seed, args.corner, command)
    except KickbackError as error:
        print(f"kickback_spread: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"\nReport: {os.path.join(folder, REPORT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
