"""Energy of one decision cycle split by the parts of the sense amplifier.

python -m keisense.studies.energy_split [--corner ff] [--temp 125]

Each part's supply connections are moved to a node of their own, fed from VDD through a 0 V
source in a copy of the netlist, and the decision bench integrates each source's current over
the BL-high cycle. The SAE driver of the bench takes the rest of the supply charge.
"""

import argparse
import os
import re
import sys

from keisense.blocks.sense_amp import DESIGNS, bench_parameters, sense_amp
from keisense.verify.bench import BenchError, parse_figures
from keisense.verify.bench import run as run_deck

DECISION = "benches/sense_amp/decision.sp"
SUPPLY = "VDD"
# the BL-high cycle of the decision bench, as its energy figure takes it
CYCLE = ("0.95n", "2.95n")


class SplitError(ValueError):
    pass


def split_netlist(block):
    """The block's netlist with each group's supply on its own node, and the group names."""
    text = block.spice()
    lines = text.splitlines()
    header = f".subckt {block.name} "
    starts = [index for index, line in enumerate(lines) if line.startswith(header)]
    if len(starts) != 1:
        raise SplitError(f"no single subcircuit {block.name}")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if lines[index] == ".ends"), None)
    if end is None:
        raise SplitError(f"subcircuit {block.name} has no .ends")

    placed = [placement for placement in block.placements if placement.cell.has_devices()]
    groups = []
    for number, placement in enumerate(placed, start=1):
        if not placement.group:
            raise SplitError(f"instance X{number} ({placement.cell.name}) belongs to no group")
        prefix = f"X{number} "
        rows = [index for index in range(start, end) if lines[index].startswith(prefix)]
        if len(rows) != 1:
            raise SplitError(f"no single instance X{number}")
        words = lines[rows[0]].split()
        node = f"{SUPPLY}_{placement.group}"
        lines[rows[0]] = " ".join(node if word == SUPPLY else word for word in words)
        if placement.group not in groups:
            groups.append(placement.group)
    feeds = [f"V{group} {SUPPLY} {SUPPLY}_{group} 0" for group in groups]
    lines[end:end] = feeds
    return "\n".join(lines) + "\n", groups


def split_deck(deck_text, groups, instance="xdut"):
    """The decision deck with an energy figure for each group over the BL-high cycle."""
    measures = []
    for group in groups:
        source = f"v.{instance}.v{group}".lower()
        measures += [f"meas tran charge_{group} integ i({source}) from={CYCLE[0]} to={CYCLE[1]}",
                     f"let energy_{group}_fj = charge_{group} * supply * 1e15",
                     f'echo "energy_{group}_fj = $&energy_{group}_fj"']
    if deck_text.count("\n.endc") != 1:
        raise SplitError("the deck has no single .endc")
    return deck_text.replace("\n.endc", "\n" + "\n".join(measures) + "\n.endc")


def energy_split(block, folder, corner="ff", temp=125):
    """Energy in fJ of each group and of the whole cycle."""
    os.makedirs(folder, exist_ok=True)
    text, groups = split_netlist(block)
    netlist, parameters, deck = (os.path.join(folder, name) for name in ("split.spice", "parameters.inc", "split.sp"))
    with open(netlist, "w") as handle:
        handle.write(text)
    with open(parameters, "w") as handle:
        handle.write(bench_parameters())
    with open(DECISION) as handle:
        deck_text = handle.read()
    with open(deck, "w") as handle:
        handle.write(split_deck(deck_text, groups))
    run_deck(deck, [netlist, parameters], folder, [], corner=corner, temp=temp)
    with open(os.path.join(folder, "run.log")) as handle:
        output = handle.read()
    parts = parse_figures(output, [f"energy_{group}_fj" for group in groups])
    totals = [float(value) for value in re.findall(r"^energy_fj = (\S+)$", output, re.M)]
    if len(totals) != 2:
        raise SplitError(f"the deck printed {len(totals)} energy figures, not 2")
    energies = {group: parts[f"energy_{group}_fj"] for group in groups}
    energies["SAE driver (bench)"] = totals[0] - sum(energies.values())
    return energies, totals[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.energy_split")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="isolated")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--out", default="build/studies/energy_split")
    args = parser.parse_args(argv)
    try:
        energies, total = energy_split(sense_amp(DESIGNS[args.design]), args.out, args.corner, args.temp)
    except (BenchError, SplitError, OSError) as error:
        print(f"energy_split: cannot run: {error}")
        return 1
    print(f"energy of the {args.design} design's BL-high cycle at {args.corner}, {args.temp:g} C")
    print("| part | energy (fJ) |")
    print("|---|---|")
    for part, energy in energies.items():
        print(f"| {part} | {energy:.1f} |")
    print(f"| total | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
