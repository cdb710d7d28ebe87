"""Offset sigma of ABBA pairs on the extracted netlist against both schematic netlist forms.

python -m keisense.studies.netlist_form [--samples 1000] [--out build/studies/netlist_form] [--from FOLDER]
"""

import argparse
import csv
import dataclasses
import math
import os
import re
import sys
import tomllib

from keisense.cell import FORMS
from keisense.grid import grid_cells
from keisense.studies.monte_carlo import sample_numbers, sigma_interval
from keisense.studies.sim import read_log, run_sim
from keisense.verify.bench import BenchError, run

CONFIG = "doc/studies/netlist_form.toml"
CORNER = "tt"
FIGURE = "vos_mv"
# bench: (its sigma row, the pair it measures)
BENCHES = {
    "pair": ("pair_offset_sigma", "ringed_abba_pair_nmos_w2u_l500n_nf4"),
    "pair_l130n": ("pair_l130n_offset_sigma", "ringed_abba_pair_nmos_w1200n_l130n_nf8"),
}
EXTRACTED = "extracted"
SETS = (EXTRACTED,) + FORMS
REPORT = "report.md"
# the kit's width and length mismatch of one instance, um
DW_UM = 0.004
DL_UM = 0.002


class FormError(RuntimeError):
    pass


# views and runs

def _config(config):
    try:
        with open(config, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FormError(f"cannot read {config}: {error}") from error


def library_cells(config=CONFIG):
    try:
        return _config(config)["library"]["cells"]
    except KeyError:
        raise FormError(f"{config} lists no library cells") from None


def bench_decks(config=CONFIG):
    decks = {bench.get("name"): bench.get("deck") for bench in _config(config).get("bench", [])}
    missing = [bench for bench in BENCHES if not decks.get(bench)]
    if missing:
        raise FormError(f"{config} has no deck for {', '.join(missing)}")
    return {bench: decks[bench] for bench in BENCHES}


def write_views(views, cells):
    """The GDS and both schematic forms of every listed grid cell, where the study's configuration finds them."""
    drawn = {cell.name: cell for cell in grid_cells()}
    missing = sorted(set(cells) - set(drawn))
    if missing:
        raise FormError(f"{', '.join(missing)} not in the primitive grid")
    for name in cells:
        drawn[name].write_gds(os.path.join(views, "gds", f"{name}.gds"))
        for form in FORMS:
            drawn[name].write_spice(os.path.join(views, form, f"{name}.spice"), form)


def sim_command(name, out, samples, seed, views, jobs=None):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", CORNER, "--samples", str(samples),
               "--seed", str(seed), "--out", out, "-D", f"views={views}"]
    if name != EXTRACTED:
        command += ["--schematic", "-D", f"form={name}"]
    if jobs:
        command += ["-j", str(jobs)]
    return command


def run_set(name, out, samples, seed, views, jobs=None):
    command = sim_command(name, out, samples, seed, views, jobs)
    run_sim(command, out, FormError)
    return command


# reading a set

def read_sample(log):
    return read_log(log, (FIGURE,), FormError)[FIGURE]


def read_samples(folder, bench, samples, seed=0):
    """vos_mv of every sample of bench in a signoff sim folder, in sample order."""
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        raise FormError(f"{runs} is missing")
    pattern = re.compile(rf"{CORNER}_sample_(\d+)")
    found = {}
    for name in os.listdir(runs):
        match = pattern.fullmatch(name)
        if match:
            found[int(match.group(1))] = os.path.join(runs, name, "run.log")
        elif name != CORNER:
            # the nominal run sits in a folder named after the corner
            raise FormError(f"{runs}: {name} is not a {CORNER} sample folder")

    expected = list(sample_numbers(samples, seed))
    missing = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    if missing:
        raise FormError(f"{runs}: {len(missing)} of {samples} samples missing (first: sample {missing[0]})")
    if extra:
        raise FormError(f"{runs}: {len(extra)} samples beyond the {samples} asked (first: sample {extra[0]})")
    return [read_sample(found[number]) for number in expected]


def signoff_sigma(folder, row, samples, netlist):
    """The sigma that signoff itself reported for row, after checking its count and netlist."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = [line for line in csv.DictReader(handle) if line.get("row") == row]
    except OSError as error:
        raise FormError(f"cannot read {path}: {error}") from error
    if len(rows) != 1:
        raise FormError(f"{path}: {len(rows)} lines of {row}, not one")
    line = rows[0]
    match = re.fullmatch(rf"{CORNER}, sigma of (\d+) samples", line.get("where") or "")
    if not match:
        raise FormError(f"{path}: unread {row} line {line.get('where')!r}")
    if int(match.group(1)) != samples:
        raise FormError(f"{path}: signoff counted {match.group(1)} of the {samples} samples of {row}")
    used = line.get("netlist")
    wanted = "layout" if netlist == EXTRACTED else "schematic"
    if used != wanted:
        raise FormError(f"{path}: {row} ran on the {used} netlist, not the {wanted} one")
    try:
        return float(line["value"])
    except (TypeError, ValueError):
        raise FormError(f"{path}: {row} has no numeric value: {line.get('value')!r}") from None


def statistics(values):
    count = len(values)
    if count < 2:
        raise FormError(f"{count} samples, a sigma needs at least 2")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "interval": sigma_interval(sigma, count),
            "error": sigma / math.sqrt(2 * (count - 1))}


def read_set(folder, netlist, samples, seed=0):
    """{bench: statistics} of one set, each sigma checked against the one signoff printed."""
    results = {}
    for bench, (row, _) in BENCHES.items():
        result = statistics(read_samples(folder, bench, samples, seed))
        reported = signoff_sigma(folder, row, samples, netlist)
        if not math.isclose(result["sigma"], reported, rel_tol=1e-6):
            raise FormError(f"{folder}: sigma of {bench} is {result['sigma']:.6g} mV from the samples "
                            f"but {reported:.6g} mV in signoff's values.csv")
        results[bench] = result
    return results


# dw and dl terms on the nominal netlist

def _pair(name):
    """A fresh copy of grid cell name and the one pair placed in it."""
    cells = {cell.name: cell for cell in grid_cells()}
    if name not in cells:
        raise FormError(f"{name} is not in the primitive grid")
    pairs = [placement.cell for placement in cells[name].placements if placement.cell.devices]
    if len(pairs) != 1:
        raise FormError(f"{name} places {len(pairs)} cells with devices, not one pair")
    return cells[name], pairs[0]


def widened(name, width=0.0, length=0.0):
    """Grid cell name with device A of its pair widened and lengthened by these many um in all."""
    top, pair = _pair(name)
    device = pair.devices[0]
    pair.devices[0] = dataclasses.replace(device, finger=device.finger + width / device.nf, l=device.l + length)
    return top


def sensitivity(bench, cell, deck, folder):
    """Offset moves (mV) for dw on the whole width and for dl of device A, on nominal models in
    the ng form, and the fingers of that device."""
    values = {}
    for case, width, length in (("nominal", 0.0, 0.0), ("width", DW_UM, 0.0), ("length", 0.0, DL_UM)):
        where = os.path.join(folder, f"{bench}_{case}")
        netlist = os.path.join(where, f"{cell}.spice")
        widened(cell, width, length).write_spice(netlist)
        try:
            values[case] = run(deck, [netlist], where, [FIGURE])[FIGURE]
        except BenchError as error:
            raise FormError(f"{bench}, {case}: {error}") from error
    fingers = _pair(cell)[1].devices[0].nf
    return values["width"] - values["nominal"], values["length"] - values["nominal"], fingers


def form_variances(width_mv, length_mv, fingers):
    """Pair variance (mV2) of the dw and dl terms in each form.

    The ng form draws one dw on the whole width and one dl. The finger form draws both on
    every finger, so the fingers' dw add up to sqrt(fingers) times the whole-width move,
    while each dl moves one finger in fingers and their sum shrinks by sqrt(fingers).
    """
    return {"ng": 2 * (width_mv ** 2 + length_mv ** 2),
            "finger": 2 * (fingers * width_mv ** 2 + length_mv ** 2 / fingers)}


def expected_ratios(extracted_sigma, variances):
    """Sigma of each form over the extracted one, where the finger form matches the extraction
    (it lists the same instances) and the ng form differs only by its dw and dl terms."""
    variance = extracted_sigma ** 2 - variances["finger"] + variances["ng"]
    if variance <= 0:
        raise FormError(f"the dw and dl terms exceed the extracted variance of {extracted_sigma ** 2:.3g} mV2")
    return {"ng": math.sqrt(variance) / extracted_sigma, "finger": 1.0}


# comparison

def difference(form, extracted):
    """(sigma difference, its standard error) of two independent sets."""
    return (form["sigma"] - extracted["sigma"], math.hypot(form["error"], extracted["error"]))


def closer_form(extracted, forms):
    """The form whose sigma lies nearest the extracted one; a tie goes to the first listed."""
    if not forms:
        raise FormError("no schematic form to compare")
    return min(forms, key=lambda form: abs(forms[form] - extracted))


def table(results, samples, seed=0, commands=None, terms=None):
    """The report. terms maps a bench to its (dw move, dl move, fingers a device), in mV and a count."""
    numbers = sample_numbers(samples, seed)
    lines = []
    for name, command in (commands or {}).items():
        lines.append(f"{name}: `{' '.join(command)}`")
    if lines:
        lines.append("")
    lines += [f"Offset sigma of each pair at {CORNER} over {samples} samples ({numbers[0]} to {numbers[-1]}), with "
              "the 95 % interval of each sigma from the chi-square distribution with n - 1 degrees of freedom. "
              "The three sets draw the same seeds over different instance lists, so they are independent "
              "samples, not paired ones, and each difference carries the standard error of both.", ""]
    for bench, (_, cell) in BENCHES.items():
        extracted = results[EXTRACTED][bench]
        expected = {}
        if terms and bench in terms:
            width_mv, length_mv, fingers = terms[bench]
            variances = form_variances(width_mv, length_mv, fingers)
            expected = expected_ratios(extracted["sigma"], variances)
        lines += [f"{bench} ({cell})", "",
                  "| netlist | sigma (mV) | 95 % interval (mV) | mean (mV) | ratio to extracted "
                  "| expected ratio | difference (mV) | standard error (mV) |",
                  "|---|---|---|---|---|---|---|---|"]
        for name in SETS:
            result = results[name][bench]
            low, high = result["interval"]
            cells = [name, f"{result['sigma']:.3f}", f"{low:.3f} to {high:.3f}", f"{result['mean']:+.3f}"]
            if name == EXTRACTED:
                cells += ["1", "", "", ""]
            else:
                delta, error = difference(result, extracted)
                cells += [f"{result['sigma'] / extracted['sigma']:.3f}",
                          f"{expected[name]:.3f}" if expected else "", f"{delta:+.3f}", f"{error:.3f}"]
            lines.append("| " + " | ".join(cells) + " |")

        chosen = closer_form(extracted["sigma"], {form: results[form][bench]["sigma"] for form in FORMS})
        apart = {}
        for form in FORMS:
            delta, error = difference(results[form][bench], extracted)
            apart[form] = abs(delta) / error
        lines += ["", f"Closer to the extracted sigma: the {chosen} form. The ng form lies "
                  f"{apart['ng']:.1f} and the finger form {apart['finger']:.1f} standard errors from it."]
        if expected:
            lines.append(f"On the nominal netlist, {DW_UM * 1000:g} nm more width on device A moves the offset by "
                         f"{width_mv:+.3f} mV and {DL_UM * 1000:g} nm more length by {length_mv:+.3f} mV. With "
                         f"{fingers} fingers a device these terms give a pair sigma of "
                         f"{math.sqrt(variances['ng']):.3f} mV in the ng form and "
                         f"{math.sqrt(variances['finger']):.3f} mV in the finger form, which lists the same "
                         "instances as the extraction.")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.netlist_form")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--jobs", type=int, help="cores for signoff (default: its own choice)")
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--out", default="build/studies/netlist_form", help="study folder, one run folder a set")
    where.add_argument("--from", dest="source", help="read the sets of an earlier study folder instead of running signoff")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    folder = args.source or args.out
    commands = {}
    try:
        if not args.source:
            views = os.path.join(folder, "views")
            write_views(views, library_cells())
            for name in SETS:
                commands[name] = run_set(name, os.path.join(folder, name), args.samples, args.seed, views, args.jobs)
        results = {name: read_set(os.path.join(folder, name), name, args.samples, args.seed) for name in SETS}
        terms = {}
        for bench, deck in bench_decks().items():
            terms[bench] = sensitivity(bench, BENCHES[bench][1], deck, os.path.join(folder, "sensitivity"))
        text = table(results, args.samples, args.seed, commands, terms)
    except FormError as error:
        print(f"netlist_form: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, REPORT), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
