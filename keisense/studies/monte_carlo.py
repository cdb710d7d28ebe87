"""Offset of the sense amplifier over many mismatch samples, with each sigma's confidence interval.

python -m keisense.studies.monte_carlo [--samples 300] [--netlist extracted] [--from build/mc]
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

from keisense.studies.sim import read_log, run_sim

CONFIG = "signoff/sense_amp.toml"
LIMITS = "signoff/sense_amp.limits.toml"
BENCH = "offset"
CORNER = "tt"
SIGMA_ROW = "offset_sigma"
THREE_SIGMA_ROW = "offset_3sigma"
TARGET_SIGMA_MV = 8.5
LEVEL = 0.95

# signoff sim numbers the samples of --seed S from S * 10000 + 1, and sample N runs ngspice
# with seed N, so seed 0 gives samples 1 to N, the first 40 being those of the offset rows
SEED_STRIDE = 10000

HISTOGRAM = "offset_histogram.png"
REPORT = "report.md"


class McError(RuntimeError):
    pass


# chi-square quantiles

def _lower_gamma(a, x):
    """Regularized lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    scale = math.exp(a * math.log(x) - x - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        for step in range(1, 10000):
            term *= x / (a + step)
            total += term
            if abs(term) < abs(total) * 1e-15:
                return total * scale
        raise McError(f"incomplete gamma series did not converge at a={a}, x={x}")

    # continued fraction for the upper part (modified Lentz)
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for step in range(1, 10000):
        an = -step * (step - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        fraction *= delta
        if abs(delta - 1) < 1e-15:
            return 1 - scale * fraction
    raise McError(f"incomplete gamma fraction did not converge at a={a}, x={x}")


def chi2_quantile(probability, dof):
    """x with P(chi2 with dof degrees of freedom <= x) = probability.

    Found by bisection of the regularized incomplete gamma function, which is exact to the
    bisection's resolution, so the project needs no scipy for it.
    """
    if not 0 < probability < 1 or dof < 1:
        raise McError(f"no chi-square quantile for p={probability}, {dof} degrees of freedom")
    low, high = 0.0, dof + 40 * math.sqrt(2 * dof) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if _lower_gamma(dof / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(sigma, count, level=LEVEL):
    """Confidence interval of a sample sigma of count normal values."""
    tail = (1 - level) / 2
    dof = count - 1
    return (sigma * math.sqrt(dof / chi2_quantile(1 - tail, dof)),
            sigma * math.sqrt(dof / chi2_quantile(tail, dof)))


# statistics

def statistics(values):
    count = len(values)
    if count < 2:
        raise McError(f"{count} samples, a sigma needs at least 2")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "interval": sigma_interval(sigma, count)}


def limits(path=LIMITS):
    """Bounds of the offset rows and their temperatures, from the locked limits file."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise McError(f"cannot read {path}: {error}") from error
    for name in (SIGMA_ROW, THREE_SIGMA_ROW):
        if name not in rows:
            raise McError(f"{path} has no row {name}")
        if rows[name].get("unit") != "mV":
            raise McError(f"{path}: row {name} is not in mV")
    sigma, three_sigma = rows[SIGMA_ROW], rows[THREE_SIGMA_ROW]
    if "max" not in sigma or "min" not in three_sigma or "max" not in three_sigma:
        raise McError(f"{path}: {SIGMA_ROW} needs a max and {THREE_SIGMA_ROW} a min and a max")
    temps = sigma.get("at", {}).get("temp")
    if not temps:
        raise McError(f"{path}: row {SIGMA_ROW} names no temperatures")
    return {"sigma_max": float(sigma["max"]), "three_sigma_min": float(three_sigma["min"]),
            "three_sigma_max": float(three_sigma["max"]), "temps": [float(temp) for temp in temps]}


def verdicts(result, bounds, target=TARGET_SIGMA_MV):
    return {"target": result["sigma"] <= target,
            SIGMA_ROW: result["sigma"] <= bounds["sigma_max"],
            THREE_SIGMA_ROW: bounds["three_sigma_min"] <= result["low"] and result["high"] <= bounds["three_sigma_max"]}


def worst(results):
    """(temp, sigma) of the largest sigma and (temp, value) of the mean +- 3 sigma furthest from zero."""
    sigma_temp = max(results, key=lambda temp: results[temp]["sigma"])
    spread = max(((temp, results[temp][side]) for temp in results for side in ("low", "high")),
                 key=lambda item: abs(item[1]))
    return (sigma_temp, results[sigma_temp]["sigma"]), spread


# run folder

def read_sample(folder):
    """vos_mv of one sample's run.log, refusing a run that ngspice voided or that hit the bracket."""
    log = os.path.join(folder, "run.log")
    figures = read_log(log, ("vos_mv", "bracket_edge"), McError)
    vos_mv, edge = figures["vos_mv"], figures["bracket_edge"]
    if edge not in (0, 1):
        raise McError(f"{log}: bracket_edge is {edge:g}, not 0 or 1")
    if edge:
        raise McError(f"{log}: the bisection ended on the edge of its bracket, so vos_mv = {vos_mv:g} is void")
    return vos_mv


def sample_numbers(samples, seed):
    return range(seed * SEED_STRIDE + 1, seed * SEED_STRIDE + samples + 1)


def read_run(folder, temps, samples, seed=0, bench=BENCH):
    """{temp: [vos_mv of each sample in order]} of a signoff sim run of an offset bench."""
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        raise McError(f"{runs} is missing")
    pattern = re.compile(rf"{CORNER}_temp_(-?\d+(?:\.\d+)?)_sample_(\d+)")
    found = {}
    for name in sorted(os.listdir(runs)):
        match = pattern.fullmatch(name)
        if not match:
            raise McError(f"{runs}: {name} is not a {CORNER} sample folder")
        found.setdefault(float(match.group(1)), {})[int(match.group(2))] = os.path.join(runs, name)

    others = sorted(set(found) - set(temps))
    if others:
        raise McError(f"{runs} holds samples at {', '.join(f'{temp:g}' for temp in others)} C, which were not asked for")
    expected = set(sample_numbers(samples, seed))
    values = {}
    for temp in temps:
        folders = found.get(temp, {})
        missing = sorted(expected - set(folders))
        extra = sorted(set(folders) - expected)
        if missing:
            raise McError(f"{runs}: {len(missing)} of {samples} samples missing at {temp:g} C "
                          f"(first: sample {missing[0]})")
        if extra:
            raise McError(f"{runs}: {len(extra)} samples at {temp:g} C beyond the {samples} asked "
                          f"(first: sample {extra[0]})")
        values[temp] = [read_sample(folders[number]) for number in sorted(folders)]
    return values


def check_report(folder, temps, samples, netlist):
    """signoff's values.csv must count every sample of each temperature on the asked netlist."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == SIGMA_ROW]
    except OSError as error:
        raise McError(f"cannot read {path}: {error}") from error
    pattern = re.compile(rf"{CORNER} temp=(-?[\d.]+), sigma of (\d+) samples")
    counted = {}
    for row in rows:
        match = pattern.fullmatch(row.get("where") or "")
        if not match:
            raise McError(f"{path}: unread {SIGMA_ROW} line {row.get('where')!r}")
        counted[float(match.group(1))] = (int(match.group(2)), row.get("netlist"))

    for temp in temps:
        if temp not in counted:
            raise McError(f"{path}: no {SIGMA_ROW} at {temp:g} C, so signoff judged no sigma there")
        count, used = counted[temp]
        if count != samples:
            raise McError(f"{path}: signoff counted {count} of the {samples} samples at {temp:g} C")
        # signoff sim falls back to the schematic when there is no layout, and says so only here
        if (netlist == "schematic") != (used == "schematic"):
            raise McError(f"{path}: the run used the {used} netlist, not the {netlist} one"
                          + (" (sense_amp has no layout yet)" if used == "schematic" else ""))


def run_signoff(out, temps, samples, seed, netlist, jobs=None):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(samples),
               "--seed", str(seed), "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps), "--out", out]
    if netlist == "schematic":
        command.append("--schematic")
    if jobs:
        command += ["-j", str(jobs)]
    run_sim(command, out, McError)
    return command


# report

def table(results, bounds, netlist, command=None, target=TARGET_SIGMA_MV):
    mark = {True: "met", False: "missed"}
    lines = []
    if command:
        lines += [f"`{' '.join(command)}`", ""]
    lines += [f"Offset of sense_amp at {CORNER}, {netlist} netlist, {LEVEL * 100:g} % interval of sigma from the "
              "chi-square distribution.", "",
              f"| temp (C) | samples | sigma (mV) | {LEVEL * 100:g} % interval (mV) | mean (mV) | mean - 3 sigma (mV) "
              f"| mean + 3 sigma (mV) | target sigma <= {target:g} | {SIGMA_ROW} <= {bounds['sigma_max']:g} "
              f"| {THREE_SIGMA_ROW} {bounds['three_sigma_min']:g} to {bounds['three_sigma_max']:g} |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for temp, result in results.items():
        low, high = result["interval"]
        verdict = verdicts(result, bounds, target)
        lines.append(f"| {temp:g} | {result['count']} | {result['sigma']:.2f} | {low:.2f} to {high:.2f} "
                     f"| {result['mean']:+.2f} | {result['low']:+.2f} | {result['high']:+.2f} "
                     f"| {mark[verdict['target']]} | {mark[verdict[SIGMA_ROW]]} | {mark[verdict[THREE_SIGMA_ROW]]} |")
    (sigma_temp, sigma), (spread_temp, spread) = worst(results)
    lines += ["", f"Largest sigma {sigma:.2f} mV at {sigma_temp:g} C, "
              f"furthest mean +- 3 sigma {spread:+.2f} mV at {spread_temp:g} C."]
    return "\n".join(lines)


def histogram(values, results, bounds, netlist, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    import numpy

    everything = [value for temp in values for value in values[temp]]
    edges = numpy.histogram_bin_edges(everything, bins=max(10, min(60, len(everything) // 15)))
    figure, axes = plot.subplots(len(values), 1, sharex=True, figsize=(7, 2.2 * len(values) + 0.6), squeeze=False)
    for axis, temp in zip(axes[:, 0], values):
        result = results[temp]
        low, high = result["interval"]
        axis.hist(values[temp], bins=edges, color="tab:blue", alpha=0.8)
        axis.axvline(result["mean"], color="black", linewidth=1)
        for edge in (result["low"], result["high"]):
            axis.axvline(edge, color="black", linestyle="--", linewidth=1)
        for bound in (bounds["three_sigma_min"], bounds["three_sigma_max"]):
            axis.axvline(bound, color="tab:red", linestyle=":", linewidth=1.5)
        axis.set_ylabel("samples")
        axis.set_title(f"{temp:g} C: sigma {result['sigma']:.2f} mV ({low:.2f} to {high:.2f}), "
                       f"mean {result['mean']:+.2f} mV, n = {result['count']}", fontsize=9)
    figure.suptitle(f"sense_amp offset at {CORNER}, {netlist} netlist", fontsize=10)
    axes[-1, 0].set_xlabel("input-referred offset vos_mv (mV); dashed mean +- 3 sigma, dotted offset_3sigma limits")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plot.close(figure)


def measure(folder, temps, samples, seed, netlist, command=None, limits_path=LIMITS):
    bounds = limits(limits_path)
    check_report(folder, temps, samples, netlist)
    values = read_run(folder, temps, samples, seed)
    results = {temp: statistics(values[temp]) for temp in temps}
    text = table(results, bounds, netlist, command)
    histogram(values, results, bounds, netlist, os.path.join(folder, HISTOGRAM))
    with open(os.path.join(folder, REPORT), "w") as handle:
        handle.write(text + "\n")
    return results, text


def _temps(text):
    try:
        return [float(temp) for temp in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of temperatures: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.monte_carlo")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    parser.add_argument("--temps", type=_temps, help="default: those of the offset rows")
    parser.add_argument("--jobs", type=int, help="cores for signoff (default: its own choice)")
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--out", default="build/mc", help="run folder, emptied by signoff first")
    where.add_argument("--from", dest="source", help="read an existing run folder and run nothing")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    try:
        temps = args.temps or limits()["temps"]
        command = None
        if args.source:
            folder = args.source
        else:
            folder = args.out
            command = run_signoff(folder, temps, args.samples, args.seed, args.netlist, args.jobs)
        _, text = measure(folder, temps, args.samples, args.seed, args.netlist, command)
    except McError as error:
        print(f"monte_carlo: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"\nHistogram: {os.path.join(folder, HISTOGRAM)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
