"""Topology study: every candidate of the sense amplifier with the same benches.

python -m keisense.studies.topology [--jobs 3] [--out build/studies/topology]

For each design it runs the decision bench at every corner of the specification, estimates
the offset from the referral gains of its matched pairs at tt (three temperatures) and at ss,
-40 C, splits the energy by part at ff_hot, and sizes its floorplan.
"""

import argparse
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor

from keisense.blocks.floorplan import floorplan
from keisense.blocks.sense_amp import BASELINE, DOUBLE_TAIL, ISOLATED, bench_parameters, sense_amp
from keisense.studies.energy_split import energy_split
from keisense.studies.referral import estimate
from keisense.verify.sense_amp_estimates import read_decision, run_decision

LIMITS = "signoff/sense_amp.limits.toml"
DESIGNS = {"baseline StrongARM": BASELINE, "isolated StrongARM": ISOLATED, "double-tail with cancellation": DOUBLE_TAIL}
OFFSET_POINTS = (("tt", 27), ("tt", -40), ("tt", 125), ("ss", -40))
ROWS = {"resolve_ps": 400, "kickback_mv": 20, "energy_fj": 80}


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return [(corner["name"], corner["process"], corner["temp"]) for corner in limits["corner"]]


def _decision(job):
    design, sizes, corner, process, temp, out = job
    folder = os.path.join(out, _slug(design), corner)
    os.makedirs(folder, exist_ok=True)
    netlist, parameters = os.path.join(folder, "sense_amp.spice"), os.path.join(folder, "parameters.inc")
    with open(netlist, "w") as handle:
        handle.write(sense_amp(sizes).spice())
    with open(parameters, "w") as handle:
        handle.write(bench_parameters(sizes))
    return design, corner, read_decision(run_decision(folder, [netlist, parameters], process, 1.2, temp))


def _offset(job):
    design, sizes, process, temp, out = job
    rows, total = estimate(sense_amp(sizes), os.path.join(out, _slug(design), f"referral_{process}{temp}"),
                           process, temp)
    return design, (process, temp), rows, total


def _energy(job):
    design, sizes, out = job
    return design, energy_split(sense_amp(sizes), os.path.join(out, _slug(design), "energy_ff_hot"), "ff", 125)


def _slug(design):
    return design.replace(" ", "_").replace("-", "_")


def study(designs, out, jobs=3):
    points = corners()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        decisions = list(pool.map(_decision, [(design, sizes, name, process, temp, out)
                                              for design, sizes in designs.items()
                                              for name, process, temp in points]))
        offsets = list(pool.map(_offset, [(design, sizes, process, temp, out) for design, sizes in designs.items()
                                          for process, temp in OFFSET_POINTS]))
        energies = list(pool.map(_energy, [(design, sizes, out) for design, sizes in designs.items()]))
    areas = {design: floorplan(sense_amp(sizes))[1] for design, sizes in designs.items()}
    return points, decisions, offsets, energies, areas


def report(designs, points, decisions, offsets, energies, areas):
    lines = []
    by_design = {}
    for design, corner, figures in decisions:
        by_design.setdefault(design, {})[corner] = figures
    for design in designs:
        lines += [f"### {design}", "", "| corner | resolve (ps) | kickback (mV) | energy (fJ) | errors |",
                  "|---|---|---|---|---|"]
        for name, _, _ in points:
            figures = by_design[design][name]
            cells = [" / ".join(f"{value:.1f}" for value in figures[key]) for key in ROWS]
            lines.append(f"| {name} | {' | '.join(cells)} | {figures['errors'][0]:.0f} |")
        lines.append("")

    lines += ["### Worst corner of each design", "",
              "| design | resolve (ps) | kickback (mV) | energy (fJ) | errors | offset estimate (mV) | floorplan (um2) |",
              "|---|---|---|---|---|---|---|"]
    for design in designs:
        worst = {key: max(value for figures in by_design[design].values() for value in figures[key]) for key in ROWS}
        errors = max(figures["errors"][0] for figures in by_design[design].values())
        offset = max(total for name, _, _, total in offsets if name == design)
        width, height = areas[design]
        lines.append(f"| {design} | {worst['resolve_ps']:.1f} | {worst['kickback_mv']:.1f} | "
                     f"{worst['energy_fj']:.1f} | {errors:.0f} | {offset:.1f} | {width * height:.1f} |")
    lines.append("")

    lines += ["### Offset referred from each matched pair", ""]
    for design in designs:
        lines += [f"{design}:", "", "| pair | point | gain | share (mV) |", "|---|---|---|---|"]
        for name, (process, temp), rows, total in offsets:
            if name != design:
                continue
            for pair, gain, share in rows:
                lines.append(f"| {pair} | {process} {temp:g} C | {gain:+.3f} | {share:.2f} |")
            lines.append(f"| root sum square | {process} {temp:g} C | | {total:.2f} |")
        lines.append("")

    lines += ["### Energy by part at ff_hot, BL-high cycle", ""]
    for design, (parts, total) in energies:
        lines += [f"{design}:", "", "| part | energy (fJ) |", "|---|---|"]
        lines += [f"| {part} | {value:.1f} |" for part, value in parts.items()]
        lines += [f"| total | {total:.1f} |", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.topology")
    parser.add_argument("--out", default="build/studies/topology")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    results = study(DESIGNS, args.out, args.jobs)
    text = report(DESIGNS, *results)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "report.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
