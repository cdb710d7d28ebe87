"""Wiring allowance of the sense amplifier from the net lengths of its shared-diffusion floorplan.

python -m keisense.studies.wiring [--out build/studies/wiring] [--floorplan build/studies/floorplan]
"""

import argparse
import dataclasses
import os
import sys
import tomllib

import numpy

from keisense import tech
from keisense.blocks.sense_amp import DEFAULT, bench_parameters
from keisense.blocks.sense_amp_plan import (CUTS, METALS, NetError, PlanError, design_floorplan, input_finger_areas,
                                            net_pieces, spacing_faults)
from keisense.studies.energy_split import SplitError, split_deck, split_netlist
from keisense.verify.bench import BenchError, parse_figures
from keisense.verify.bench import run as run_deck
from keisense.verify.figures import FigureError
from keisense.verify.sense_amp_estimates import DECISION, read_decision, run_decision

LIMITS = "signoff/sense_amp.limits.toml"
SUPPLIES = ("VDD", "VSS")
# routing convention between the drawn rows
HORIZONTAL, VERTICAL = "Metal1", "Metal2"
CORE = "sense_amp_core"
ENERGY_CORNER = "ff_hot"
# nets charged from VDD through a full swing in the decision bench's BL-high cycle
FULL_SWING = ("FN", "FP", "X", "SAE", "SAEB", "OA", "OB", "LN", "Q")
# Bounds of the measured energy increase over the swing estimate. The estimate counts OB, the
# latch node that loses, as a full swing, which reads high, and leaves out the partial swings
# of T and TL and the crowbar current of slower edges, which read low.
ENERGY_RATIO = (0.75, 1.35)


class WiringError(ValueError):
    pass


# capacitance per length and per cut

def per_length_af(layer):
    """Capacitance in aF/um of a minimum-width wire on layer: area and both fringes."""
    if layer not in tech.WIRE_CAPACITANCE:
        raise WiringError(f"tech.WIRE_CAPACITANCE has no figure for {layer}")
    area, fringe = tech.WIRE_CAPACITANCE[layer]
    width = tech.rule("M1.a") if layer == "Metal1" else tech.rule("Mn.a")
    return area * width + 2 * fringe


def per_cut_af(cut):
    if cut not in tech.CUT_CAPACITANCE:
        raise WiringError(f"tech.CUT_CAPACITANCE has no figure for {cut}")
    return tech.CUT_CAPACITANCE[cut]


@dataclasses.dataclass
class NetLength:
    """Metal and cuts of one net in um and counts, as drawn in the rows and as routed."""

    drawn: dict = dataclasses.field(default_factory=lambda: {layer: 0.0 for layer in METALS})
    routed: dict = dataclasses.field(default_factory=lambda: {layer: 0.0 for layer in METALS})
    cuts: dict = dataclasses.field(default_factory=lambda: {cut: 0 for cut in CUTS})
    pieces: int = 0

    def length(self, layer):
        return self.drawn[layer] + self.routed[layer]

    def capacitance_ff(self):
        metal = sum(self.length(layer) * per_length_af(layer) for layer in METALS)
        return (metal + sum(count * per_cut_af(cut) for cut, count in self.cuts.items())) / 1000


def closest(first, second):
    """The nearest pair of rects of two pieces: (dx, dy, layer of first, layer of second)."""
    a = numpy.array([rect[:4] for rect in first], dtype=float)
    b = numpy.array([rect[:4] for rect in second], dtype=float)
    dx = numpy.maximum(0.0, numpy.maximum(b[None, :, 0] - a[:, None, 2], a[:, None, 0] - b[None, :, 2]))
    dy = numpy.maximum(0.0, numpy.maximum(b[None, :, 1] - a[:, None, 3], a[:, None, 1] - b[None, :, 3]))
    total = dx + dy
    i, j = numpy.unravel_index(numpy.argmin(total), total.shape)
    return float(dx[i, j]), float(dy[i, j]), first[i][4], second[j][4]


def route_vias(dx, dy, start, end):
    """Via1 cuts of one L-shaped route from a pin on layer start to one on layer end."""
    if dx > 0 and dy > 0:
        return min((start != HORIZONTAL) + 1 + (end != VERTICAL), (start != VERTICAL) + 1 + (end != HORIZONTAL))
    if dx > 0:
        return (start != HORIZONTAL) + (end != HORIZONTAL)
    if dy > 0:
        return (start != VERTICAL) + (end != VERTICAL)
    return int(start != end)


# A rectilinear minimum spanning tree between the nets' drawn pieces is never shorter than the
# shortest tree that joins them (a Steiner tree), and it is at most 1.5 times that, which leaves
# some room for detours around other nets that it does not see. Half the perimeter of the pins'
# bounding box, the other usual estimate, is exact for up to three pins and short beyond.
def spanning_tree(pieces):
    """Routed Metal1 and Metal2 lengths and Via1 count joining pieces, by Prim's algorithm."""
    routed = {layer: 0.0 for layer in METALS}
    vias = 0
    if not pieces:
        return routed, vias
    joined, waiting = [pieces[0]], list(pieces[1:])
    while waiting:
        best = None
        for index, piece in enumerate(waiting):
            for member in joined:
                dx, dy, start, end = closest(member["rects"], piece["rects"])
                if best is None or dx + dy < best[0]:
                    best = (dx + dy, index, dx, dy, start, end)
        _, index, dx, dy, start, end = best
        routed[HORIZONTAL] += dx
        routed[VERTICAL] += dy
        vias += route_vias(dx, dy, start, end)
        joined.append(waiting.pop(index))
    return routed, vias


def net_lengths(plan, nets):
    """NetLength of every net of nets in a Floorplan from sense_amp_plan."""
    by_net = net_pieces(plan.cell.gds, plan.pins)
    faults = spacing_faults(by_net)
    if faults:
        listed = "; ".join(f"{first} and {second} on {layer} near {point}" for layer, first, second, point in faults)
        raise WiringError(f"{len(faults)} metal spacing faults between nets: {listed}")
    missing = [net for net in nets if net not in by_net]
    if missing:
        raise WiringError(f"nets without metal in the floorplan: {', '.join(missing)}")
    lengths = {}
    for net in nets:
        length = NetLength(pieces=len(by_net[net]))
        for piece in by_net[net]:
            for layer in METALS:
                length.drawn[layer] += piece["metal"][layer]
            for cut in CUTS:
                length.cuts[cut] += piece["cuts"][cut]
        length.routed, vias = spanning_tree(by_net[net])
        length.cuts["Via1"] += vias
        lengths[net] = length
    return lengths


def block_nets(block):
    """Ports first, then internal nets in order of appearance."""
    ports = [port.name for port in block.ports]
    internal = []
    for placement in block.placements:
        for net in placement.nets.values():
            if net not in ports and net not in internal:
                internal.append(net)
    return ports, internal


def allowance(lengths):
    """Capacitance in fF on each signal net; supplies carry none."""
    return {net: length.capacitance_ff() for net, length in lengths.items() if net not in SUPPLIES}


# study netlist

def wrap(text, block, capacitors):
    """text (a netlist holding block's subcircuit) with that subcircuit renamed to sense_amp_core
    and a wrapper of block's name holding it and one capacitor from each net to VSS."""
    ports, internal = block_nets(block)
    unknown = [net for net in capacitors if net not in ports + internal]
    if unknown:
        raise WiringError(f"capacitors on nets that {block.name} does not have: {', '.join(unknown)}")
    header = f".subckt {block.name} {' '.join(ports)}"
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == header]
    if len(found) != 1:
        raise WiringError(f"{len(found)} lines {header!r} in the netlist, not one")
    lines[found[0]] = f".subckt {CORE} {' '.join(ports + internal)}"
    wrapper = [f".subckt {block.name} {' '.join(ports)}", f"Xcore {' '.join(ports + internal)} {CORE}"]
    for net, value in capacitors.items():
        wrapper.append(f"Cwire_{net} {net} VSS {value:.4f}f")
    wrapper.append(".ends")
    return "\n".join(lines + ["", "* wiring allowance from the floorplan's net lengths"] + wrapper) + "\n"


def write_study(folder, text, sizes=DEFAULT):
    os.makedirs(folder, exist_ok=True)
    netlist, parameters = os.path.join(folder, "sense_amp.spice"), os.path.join(folder, "parameters.inc")
    with open(netlist, "w") as handle:
        handle.write(text)
    with open(parameters, "w") as handle:
        handle.write(bench_parameters(sizes))
    return [netlist, parameters]


# decision bench and energy split

def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WiringError(f"cannot read {path}: {error}") from error
    try:
        found = [(row["name"], row["process"], row["vdd"], row["temp"]) for row in limits.get("corner", [])]
    except KeyError as error:
        raise WiringError(f"{path}: a corner without {error}") from error
    if not found:
        raise WiringError(f"{path} names no corner")
    return found


def area_limit(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "area"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WiringError(f"cannot read {path}: {error}") from error
    if len(rows) != 1 or "max" not in rows[0]:
        raise WiringError(f"{path} has no single area row with a max")
    return float(rows[0]["max"])


def decisions(folder, text, points, sizes=DEFAULT):
    """Decision figures of the netlist text at each (name, process, vdd, temp)."""
    results = {}
    for name, process, vdd, temp in points:
        run_folder = os.path.join(folder, name)
        netlists = write_study(run_folder, text, sizes)
        results[name] = read_decision(run_decision(run_folder, netlists, process, vdd, temp))
    return results


def worst(figures):
    """Largest resolve time, kickback and energy over both signs, and the errors."""
    return {"resolve_ps": max(figures["resolve_ps"]), "kickback_mv": max(figures["kickback_mv"]),
            "energy_fj": max(figures["energy_fj"]), "errors": figures["errors"][0]}


def worst_corner(results):
    """The largest resolve time, kickback and energy over corners, each with its corner."""
    table = {}
    for corner, figures in results.items():
        for name, value in worst(figures).items():
            if name != "errors" and (name not in table or value > table[name][0]):
                table[name] = (value, corner)
    return table


def wired_energy_split(block, capacitors, folder, corner="ff", vdd=1.2, temp=125, sizes=DEFAULT):
    """energy_split of the block with capacitors on its nets: each part's energy in fJ and the total."""
    text, groups = split_netlist(block)
    netlists = write_study(folder, wrap(text, block, capacitors), sizes)
    with open(DECISION) as handle:
        deck_text = handle.read()
    deck = os.path.join(folder, "split.sp")
    with open(deck, "w") as handle:
        handle.write(split_deck(deck_text, groups, instance="xdut.xcore"))
    run_deck(deck, netlists, folder, [], corner=corner, vdd=vdd, temp=temp)
    with open(os.path.join(folder, "run.log")) as handle:
        output = handle.read()
    parts = parse_figures(output, [f"energy_{group}_fj" for group in groups])
    totals = read_decision(output)["energy_fj"]
    energies = {group: parts[f"energy_{group}_fj"] for group in groups}
    energies["SAE driver (bench)"] = totals[0] - sum(energies.values())
    return energies, totals[0]


def swing_estimate_fj(capacitors, vdd):
    """Energy in fJ that the allowance adds to the BL-high cycle, C V^2 of the swinging nets."""
    missing = [net for net in FULL_SWING if net not in capacitors]
    if missing:
        raise WiringError(f"no allowance on {', '.join(missing)}")
    return sum(capacitors[net] for net in FULL_SWING) * vdd ** 2


def energy_check(measured_increase, estimate):
    low, high = ENERGY_RATIO
    ratio = measured_increase / estimate
    return ratio, low <= ratio <= high


# report

def net_table(lengths, capacitors):
    lines = ["| net | Metal1 um | Metal2 um | of which routed um | Cont | Via1 | C fF |",
             "|---|---|---|---|---|---|---|"]
    for net, length in lengths.items():
        routed = sum(length.routed.values())
        value = f"{capacitors[net]:.3f}" if net in capacitors else "supply"
        lines.append(f"| {net} | {length.length('Metal1'):.2f} | {length.length('Metal2'):.2f} | {routed:.2f} | "
                     f"{length.cuts['Cont']} | {length.cuts['Via1']} | {value} |")
    lines.append(f"| total on signal nets | | | | | | {sum(capacitors.values()):.3f} |")
    return lines


def corner_table(bare, wired):
    lines = ["| corner | resolve ps | kickback mV | energy fJ | errors |", "|---|---|---|---|---|"]
    for corner in wired:
        before, after = worst(bare[corner]), worst(wired[corner])
        lines.append(f"| {corner} | {before['resolve_ps']:.1f} -> {after['resolve_ps']:.1f} | "
                     f"{before['kickback_mv']:.1f} -> {after['kickback_mv']:.1f} | "
                     f"{before['energy_fj']:.1f} -> {after['energy_fj']:.1f} | "
                     f"{before['errors']:g} -> {after['errors']:g} |")
    for name, (value, corner) in worst_corner(wired).items():
        lines.append(f"largest {name} with the allowance: {value:.1f} at {corner}")
    lines.append(f"decision errors with the allowance: {sum(worst(figures)['errors'] for figures in wired.values()):g}")
    return lines


def floorplan_lines(block, plan, limit, sizes):
    lines = ["| row | kind | width x height um | diffusions | breaks |", "|---|---|---|---|---|"]
    for row in plan.rows:
        x0, y0, x1, y1 = row.bbox()
        lines.append(f"| {row.name} | {row.anchors['kind']} | {x1 - x0:.2f} x {y1 - y0:.2f} | "
                     f"{row.anchors['pieces']} | {row.anchors['breaks']} |")
    rows_area = sum((row.bbox()[2] - row.bbox()[0]) * (row.bbox()[3] - row.bbox()[1]) for row in plan.rows)
    verdict = "fits" if plan.area <= limit else "does not fit"
    lines += ["", f"rows' own bounding boxes: {rows_area:.2f} um2",
              f"floorplan with ring: {plan.width:.2f} x {plan.height:.2f} um = {plan.area:.2f} um2, "
              f"{verdict} the area row's {limit:g} um2", "",
              f"input pair at w = {sizes.input_w} um, l = {sizes.input_l} um:",
              "| input nf per device | floorplan um | area um2 |", "|---|---|---|"]
    for count, width, height, area in input_finger_areas(sizes):
        mark = " (the design's)" if count == sizes.input_nf else ""
        lines.append(f"| {count}{mark} | {width:.2f} x {height:.2f} | {area:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.wiring")
    parser.add_argument("--out", default="build/studies/wiring")
    parser.add_argument("--floorplan", default="build/studies/floorplan")
    args = parser.parse_args(argv)
    sizes = DEFAULT
    try:
        limit = area_limit()
        points = corners()
        block, plan = design_floorplan(sizes)
        os.makedirs(args.floorplan, exist_ok=True)
        plan.cell.write_gds(os.path.join(args.floorplan, f"{plan.cell.name}.gds"))
        print(f"shared-diffusion floorplan of {block.name}, from the plan in keisense/blocks/sense_amp_plan.py")
        print("\n".join(floorplan_lines(block, plan, limit, sizes)))

        with open(os.path.join(args.floorplan, "pins.csv"), "w") as handle:
            handle.write("# pins of the shared-diffusion floorplan, written by keisense.studies.wiring\n")
            handle.write("net,layer,x0,y0,x1,y1\n")
            for layer, (x0, y0, x1, y1), net in sorted(plan.pins, key=lambda pin: (pin[2], pin[0], pin[1])):
                handle.write(f"{net},{layer},{x0:.3f},{y0:.3f},{x1:.3f},{y1:.3f}\n")

        ports, internal = block_nets(block)
        lengths = net_lengths(plan, ports + internal)
        capacitors = allowance(lengths)
        print()
        print("wiring allowance per net (rectilinear spanning tree between the rows' metal, "
              "horizontal Metal1, vertical Metal2)")
        print(f"per um: Metal1 {per_length_af('Metal1'):.1f} aF, Metal2 {per_length_af('Metal2'):.1f} aF; "
              f"per cut: Cont {per_cut_af('Cont'):.1f} aF, Via1 {per_cut_af('Via1'):.1f} aF")
        print("\n".join(net_table(lengths, capacitors)))
        for first, second in (("FN", "FP"), ("OA", "OB"), ("BL", "BLB")):
            print(f"{first} - {second}: {capacitors[first] - capacitors[second]:+.3f} fF")

        bare_text = block.spice()
        wired_text = wrap(bare_text, block, capacitors)
        write_study(args.out, wired_text, sizes)
        print(f"\nstudy netlist: {os.path.join(args.out, 'sense_amp.spice')}")
        bare = decisions(os.path.join(args.out, "bare"), bare_text, points, sizes)
        wired = decisions(os.path.join(args.out, "wired"), wired_text, points, sizes)
        print("decision bench at every corner, without -> with the allowance (worst sign)")
        print("\n".join(corner_table(bare, wired)))

        hot = [point for point in points if point[0] == ENERGY_CORNER]
        if len(hot) != 1:
            raise WiringError(f"{LIMITS} has no single corner {ENERGY_CORNER}")
        _, process, vdd, temp = hot[0]
        without, total_without = wired_energy_split(block, {}, os.path.join(args.out, "split_bare"),
                                                    process, vdd, temp, sizes)
        with_allowance, total_with = wired_energy_split(block, capacitors, os.path.join(args.out, "split_wired"),
                                                        process, vdd, temp, sizes)
        print(f"\nenergy of the BL-high cycle by part at {ENERGY_CORNER} (fJ)")
        print("| part | without | with the allowance |")
        print("|---|---|---|")
        for part in with_allowance:
            print(f"| {part} | {without[part]:.1f} | {with_allowance[part]:.1f} |")
        print(f"| total | {total_without:.1f} | {total_with:.1f} |")
        estimate = swing_estimate_fj(capacitors, vdd)
        ratio, holds = energy_check(total_with - total_without, estimate)
        print(f"energy increase {total_with - total_without:.2f} fJ against {estimate:.2f} fJ from the swinging "
              f"nets' allowance (ratio {ratio:.2f}, from {ENERGY_RATIO[0]} to {ENERGY_RATIO[1]}): "
              f"{'holds' if holds else 'FAILS'}")
    except (PlanError, NetError, WiringError, BenchError, SplitError, FigureError, OSError, ValueError) as error:
        print(f"wiring: cannot run: {error}")
        return 1
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
