"""Energy of one decision cycle by part, with an extraction's wiring on the block's nets, outside CI.

python -m keisense.studies.extracted_split --layout dense --extracted-fj 177.4

Every capacitor of signoff's extracted netlist is put between its signal nets and VSS in a copy
of the plan's schematic, a coupling capacitor on each of its two nets, and the decision bench
splits the BL-high cycle by part at ff_hot with and without them (keisense/studies/wiring.py).
"""

import argparse
import os
import sys

from keisense.blocks.sense_amp_dense import dense_block
from keisense.blocks.sense_amp_dense_mirrored import mirrored_block
from keisense.cell import Cell
from keisense.studies.energy_split import SplitError
from keisense.studies.wiring import (ENERGY_CORNER, WiringError, block_nets, corners, wired_energy_split)
from keisense.verify.bench import BenchError
from keisense.verify.figures import FigureError

NETLIST = "build/signoff/sense_amp/netlists/sense_amp.spice"
SUPPLIES = ("VDD", "VSS")
# parts that draw no supply of their own, priced by the total without them
PRICED = ("equaliser",)
BLOCKS = {"dense": mirrored_block, "dense_folded": dense_block}


class ExtractionError(ValueError):
    pass


def _farads(text, where):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise ExtractionError(f"{where}: cannot read the capacitance {text!r}") from None


def wiring(path, nets):
    """Capacitance in fF on each signal net of nets from the extraction's capacitors, a coupling
    capacitor counted on both of its nets, and the total of all capacitors counted once.
    Extracted names are matched to nets without regard to case."""
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no extracted netlist")
    known = {net.lower(): net for net in nets}
    per_net, total, count = {}, 0.0, 0
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words or words[0][0] not in "Cc":
                continue
            where = f"{path}:{number}"
            if len(words) != 4:
                raise ExtractionError(f"{where}: a capacitor line is 'Cname net net value', not {line.strip()!r}")
            value = _farads(words[3], where) * 1e15
            total += value
            count += 1
            for end in words[1:3]:
                net = known.get(end.lower())
                if net is None:
                    raise ExtractionError(f"{where}: {end} is no net of the block")
                if net not in SUPPLIES:
                    per_net[net] = per_net.get(net, 0.0) + value
    if not count:
        raise ExtractionError(f"{path}: no capacitor")
    return per_net, total


def without(block, group):
    """A copy of block without the placements of one part, to price a part that draws no supply
    of its own, as the equaliser between FN and FP."""
    kept = [placement for placement in block.placements if placement.group != group]
    if len(kept) == len(block.placements):
        raise ExtractionError(f"{block.name} places no part {group!r}")
    cell = Cell(block.name)
    for placement in kept:
        cell.place(placement.cell, nets=placement.nets, group=placement.group)
    for port in block.ports:
        cell.add_port(port.name, port.layer, port.box, direction=port.direction)
    return cell


def cost_per_ff(extracted_fj, schematic_fj, wiring_ff):
    """Energy that the wiring adds, in fJ for each fF of it."""
    if wiring_ff <= 0:
        raise ExtractionError(f"no wiring to divide by ({wiring_ff} fF)")
    return (extracted_fj - schematic_fj) / wiring_ff


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.extracted_split")
    parser.add_argument("--layout", choices=sorted(BLOCKS), default="dense")
    parser.add_argument("--netlist", default=NETLIST, help="signoff's extracted netlist of the block")
    parser.add_argument("--extracted-fj", type=float, required=True,
                        help="signoff's energy at ff_hot on the same extraction, the worst sign")
    parser.add_argument("--out", default="build/studies/extracted_split")
    args = parser.parse_args(argv)
    try:
        block = BLOCKS[args.layout]()
        ports, internal = block_nets(block)
        capacitors, total = wiring(args.netlist, ports + internal)
        hot = [point for point in corners() if point[0] == ENERGY_CORNER]
        if len(hot) != 1:
            raise WiringError(f"no single corner {ENERGY_CORNER}")
        _, process, vdd, temp = hot[0]
        bare, bare_total = wired_energy_split(block, {}, os.path.join(args.out, "bare"), process, vdd, temp)
        wired, wired_total = wired_energy_split(block, capacitors, os.path.join(args.out, "wired"), process, vdd, temp)
        priced = {}
        for part in PRICED:
            if any(placement.group == part for placement in block.placements):
                alone = without(block, part)
                _, bare_without = wired_energy_split(alone, {}, os.path.join(args.out, f"bare_no_{part}"), process, vdd, temp)
                _, wired_without = wired_energy_split(alone, capacitors, os.path.join(args.out, f"wired_no_{part}"),
                                                      process, vdd, temp)
                priced[part] = (bare_total - bare_without, wired_total - wired_without)
    except (ExtractionError, WiringError, SplitError, BenchError, FigureError, OSError) as error:
        print(f"extracted_split: cannot run: {error}")
        return 1
    print(f"energy of the BL-high cycle by part at {ENERGY_CORNER} (fJ), {args.layout} plan, wiring from {args.netlist}")
    print("| part | schematic | with the extraction's wiring to VSS |")
    print("|---|---|---|")
    for part in wired:
        print(f"| {part} | {bare[part]:.1f} | {wired[part]:.1f} |")
    print(f"| total | {bare_total:.1f} | {wired_total:.1f} |")
    for part, (bare_cost, wired_cost) in priced.items():
        print(f"| {part}, the total with it less the total without it | {bare_cost:.1f} | {wired_cost:.1f} |")
    print(f"extracted capacitors counted once: {total:.2f} fF")
    print(f"signoff's energy on the extraction: {args.extracted_fj:.1f} fJ, "
          f"{cost_per_ff(args.extracted_fj, bare_total, total):.2f} fJ a fF of wiring over the schematic")
    print(f"the same copy with the wiring to VSS: {cost_per_ff(wired_total, bare_total, total):.2f} fJ a fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
