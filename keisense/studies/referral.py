"""Input-referred offset of the sense amplifier from every mismatch parameter of every device.

python -m keisense.studies.referral [--design double_tail] [--temps -40 27 125] [--jobs 2]
                                    [--mc-sigma=-40=10.12,27=10.43,125=11.66]
"""

import argparse
import math
import os
import re
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from keisense import tech
from keisense.blocks.sense_amp import DESIGNS, bench_parameters, sense_amp
from keisense.verify.bench import BenchError, models_dir, parse_figures, run

OFFSET_BENCH = "benches/sense_amp/offset.sp"


# Threshold shift on one device of each matched pair, for the topology study

SHIFT_MV = 10.0

# group: (subcircuit name prefix, device, kind); device 1 of each primitive is the one on
# the BL side, whose drain or source pulls LN down when BL is high
GROUPS = {
    "input pair": ("abba_pair_nmos_", 1, "nmos"),
    "latch NMOS": ("cross_pair_nmos_", 1, "nmos"),
    "latch PMOS": ("cross_pair_pmos_", 1, "pmos"),
}
# the kit's threshold mismatch constants, mV um
AVT_MV_UM = {"nmos": 3.9, "pmos": 2.2}
MATCHED = ("abba_pair_", "cross_pair_")


def matched_groups(block):
    """(subcircuit, kind, w, l) of every matched pair the block places, each once, where w and l
    are those of one device of the pair."""
    found = {}
    for placement in block.placements:
        cell = placement.cell
        if cell.name.startswith(MATCHED) and cell.name not in found:
            device = cell.devices[0]
            kind = "nmos" if device.model.endswith("nmos") else "pmos"
            found[cell.name] = (cell.name, kind, device.w, device.l)
    return list(found.values())


def input_pair(block):
    """Name of the matched pair whose gates take the bitlines, directly or behind switches."""
    found = {placement.cell.name for placement in block.placements
             if placement.cell.name.startswith("abba_pair_") and placement.nets.get("GA") in ("BL", "G")}
    if len(found) != 1:
        raise EditError(f"{len(found)} input pairs in {block.name}, not one")
    return found.pop()


def pair_sigma_mv(kind, w, l):
    return math.sqrt(2) * AVT_MV_UM[kind] / math.sqrt(w * l)


class EditError(ValueError):
    pass


def _subcircuit(lines, prefix):
    """Start and end line of the one subcircuit whose name starts with prefix."""
    found = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt ") and len(line.split()) > 1 and line.split()[1].startswith(prefix)]
    if len(found) != 1:
        raise EditError(f"{len(found)} subcircuits named {prefix}*, not one")
    start = found[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return start, end
    raise EditError(f"subcircuit {lines[start].split()[1]} has no .ends")


def edit_device(netlist, prefix, device, shift_mv=0.0, kind="nmos", width_scale=1.0):
    """The netlist with device XM<device> of the subcircuit named prefix* changed.

    shift_mv raises the device's threshold magnitude through a source in series with its
    gate (the gate sees less drive by that much). width_scale multiplies its w.
    """
    lines = netlist.splitlines()
    start, end = _subcircuit(lines, prefix)
    name = f"XM{device}"
    rows = [index for index in range(start + 1, end) if lines[index].split()[:1] == [name]]
    if len(rows) != 1:
        raise EditError(f"{len(rows)} devices {name} in {lines[start].split()[1]}, not one")
    row = rows[0]
    words = lines[row].split()
    if len(words) < 6 or not all("=" not in word for word in words[:6]):
        raise EditError(f"cannot read device line: {lines[row]}")

    added = []
    if shift_mv:
        gate, shifted = words[2], f"{words[2]}_shifted"
        words[2] = shifted
        volts = shift_mv / 1000
        if kind == "nmos":
            added.append(f"VSHIFT {gate} {shifted} {volts:g}")
        elif kind == "pmos":
            added.append(f"VSHIFT {shifted} {gate} {volts:g}")
        else:
            raise EditError(f"unknown kind {kind!r}")
    if width_scale != 1.0:
        for index, word in enumerate(words):
            match = re.fullmatch(r"w=([0-9.]+)u", word)
            if match:
                words[index] = f"w={float(match.group(1)) * width_scale:g}u"
                break
        else:
            raise EditError(f"no w= on {lines[row]}")
    lines[row] = " ".join(words)
    lines[row + 1:row + 1] = added
    return "\n".join(lines) + "\n"


def offset_mv(netlist_text, folder, corner, temp):
    """vos_mv of the offset bench on a netlist, outside signoff."""
    os.makedirs(folder, exist_ok=True)
    netlist, parameters = os.path.join(folder, "sense_amp.spice"), os.path.join(folder, "parameters.inc")
    with open(netlist, "w") as handle:
        handle.write(netlist_text)
    with open(parameters, "w") as handle:
        handle.write(bench_parameters())
    figures = run(OFFSET_BENCH, [netlist, parameters], folder, ["vos_mv", "bracket_edge"], corner=corner, temp=temp)
    if figures["bracket_edge"]:
        raise BenchError(f"the bisection ended on its bracket's edge at {figures['vos_mv']} mV")
    return figures["vos_mv"]


def referral(netlist, out, corner="tt", temp=27):
    """(group, offset with the shift, referred mV for the shift) for each group, and the nominal offset."""
    nominal = offset_mv(netlist, os.path.join(out, "nominal"), corner, temp)
    rows = []
    for group, (prefix, device, kind) in GROUPS.items():
        edited = edit_device(netlist, prefix, device, SHIFT_MV, kind)
        shifted = offset_mv(edited, os.path.join(out, group.replace(" ", "_")), corner, temp)
        rows.append((group, shifted, shifted - nominal))
    return nominal, rows


def estimate(block, out, corner="tt", temp=27):
    """Referral gain and input share of every matched pair, and their root sum square, in mV."""
    netlist = block.spice()
    nominal = offset_mv(netlist, os.path.join(out, "nominal"), corner, temp)
    rows = []
    for name, kind, w, l in matched_groups(block):
        edited = edit_device(netlist, name, 1, SHIFT_MV, kind)
        shifted = offset_mv(edited, os.path.join(out, name), corner, temp)
        gain = (shifted - nominal) / SHIFT_MV
        rows.append((name, gain, abs(gain) * pair_sigma_mv(kind, w, l)))
    return rows, math.sqrt(sum(share ** 2 for _, _, share in rows))


# Every mismatch parameter of every device

class KitError(ValueError):
    pass


PARAMETERS = ("delvto", "factuo", "dw", "dl")
# instance parameter of the study copy of the kit's subcircuits for each, and its value unshifted
SHIFTS = {"delvto": ("dvt", 0.0), "factuo": ("fu", 1.0), "dw": ("ddw", 0.0), "dl": ("ddl", 0.0)}
# what the study copy puts in place of each of the kit's agauss() draws
DRAWS = {"w": "w+ddw", "l": "l+ddl", "delvto": "dvt", "factuo": "fu"}
SHIFT_SUFFIX = "_shift"
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"
MODEL_LIBRARY = "sg13g2_moslv_mod_mismatch.lib"

# Each run shifts one parameter of one device by 3 sigma, which moves the offset by up to 17 mV
# and stays close to linear (the input pair is run at -3 sigma as well to show it). The bench's
# 13 decisions resolve only 0.073 mV, so the study's copy of the deck makes 20 over the same
# +-300 mV bracket, 0.57 uV, and keeps the bench's edge flag.
SHIFT_SIGMAS = 3.0
STEPS = 20
BRACKET_MV = 600.0
WANTED = ["vos_mv", "bracket_edge", "decisions"]
GAP_PCT = 15.0


@dataclass(frozen=True)
class Target:
    """One transistor of the flattened block, named by its instance in the block and its line in the cell."""

    instance: str
    device: str
    cell: str
    group: str
    kind: str
    w: float
    l: float
    m: int
    gate: str
    source: str


def mismatch_constants(path):
    """{kind: {parameter: constant}} from the kit's mismatch library: delvto in V um, factuo in um,
    dw and dl in m."""
    with open(path) as handle:
        text = handle.read()
    constants = {}
    for kind in tech.MODELS:
        constants[kind] = {}
        for parameter in PARAMETERS:
            name = f"sg13g2_lv_{kind}_{parameter}_mm"
            found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
            if len(found) != 1:
                raise KitError(f"{path}: {len(found)} definitions of {name}, not one")
            try:
                value = float(found[0])
            except ValueError:
                raise KitError(f"{path}: {name} = {found[0]!r} is not a number") from None
            if not 0 < value < 0.1:
                raise KitError(f"{path}: {name} = {value} is not a mismatch constant")
            constants[kind][parameter] = value
    return constants


def kit_sigma(constants, kind, parameter, w, l, m=1):
    """One sigma of parameter for one instance of w x l um, in the unit of its shift (V, 1, m, m)."""
    constant = constants[kind][parameter]
    if parameter in ("dw", "dl"):
        return constant
    return constant / math.sqrt(m * w * l)


def _draw(match, counts, model):
    key = match.group(1)
    if key not in DRAWS:
        raise KitError(f"{model}: no study value for the draw of {key}")
    counts[key] += 1
    return f"{key}='{DRAWS[key]}'"


def shift_library(text, folder):
    """The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits, renamed, with an instance parameter in
    place of every agauss() draw and every include made absolute to folder."""
    lines = text.splitlines()
    copies = ["* the kit's MOS subcircuits with set shifts in place of the mismatch draws, "
              "written by keisense at run time"]
    for model in tech.MODELS.values():
        start, end = _named_subcircuit(lines, model, KitError)
        header = lines[start].split()
        copy = [" ".join([header[0], model + SHIFT_SUFFIX] + header[2:]),
                "+ " + " ".join(f"{name}={value:g}" for name, value in SHIFTS.values())]
        counts = dict.fromkeys(DRAWS, 0)
        for line in lines[start + 1:end]:
            line = re.sub(r"\b(\w+)\s*=\s*'agauss\([^']*\)'", lambda match: _draw(match, counts, model), line)
            include = re.fullmatch(r"(\s*\.include\s+)(\S+)\s*", line, re.I)
            if include and not os.path.isabs(include.group(2)):
                line = include.group(1) + os.path.join(folder, include.group(2))
            if "agauss" in line.lower():
                raise KitError(f"{model}: cannot read the draw in {line.strip()}")
            copy.append(line)
        if not counts["w"] or len(set(counts.values())) != 1:
            raise KitError(f"{model}: the draws {counts} are not one of each on every device line")
        copies += [""] + copy + [".ends"]
    return "\n".join(copies) + "\n"


def _named_subcircuit(lines, name, error=None):
    """Start and end line of the one subcircuit called name."""
    error = error or EditError
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [name]]
    if len(found) != 1:
        raise error(f"{len(found)} subcircuits named {name}, not one")
    for end in range(found[0] + 1, len(lines)):
        if lines[end].strip().lower().startswith(".ends"):
            return found[0], end
    raise error(f"subcircuit {name} has no .ends")


def targets(block):
    """Every transistor of block, dummies included, each placement of a cell separately."""
    if block.devices:
        raise EditError(f"{block.name} has devices of its own, and the study shifts those of placed cells only")
    found, count = [], 0
    for placement in block.placements:
        cell = placement.cell
        if not cell.has_devices():
            continue
        # numbered as Cell.spice numbers them; shift_netlist checks the cell on that line
        count += 1
        if any(sub.cell.has_devices() for sub in cell.placements):
            raise EditError(f"{cell.name} places cells of its own, which the study does not flatten")
        group = f"{placement.group}: {cell.name}" if placement.group else cell.name
        for index, device in enumerate(cell.devices, start=1):
            kinds = [kind for kind, model in tech.MODELS.items() if model == device.model]
            if len(kinds) != 1:
                raise EditError(f"{cell.name}: no kit device {device.model}")
            nets = placement.nets
            found.append(Target(f"X{count}", f"XM{index}", cell.name, group, kinds[0], device.w, device.l,
                                device.m, nets.get(device.g, device.g), nets.get(device.s, device.s)))
    return found


def shift_netlist(netlist, top, target, shifts):
    """The netlist with the one device of target calling the study copy of its model.

    shifts maps parameters to the values of their instance parameters (factuo 1 is unshifted).
    The device's cell is copied under a new name for the one instance of target, so the other
    placements of the cell keep the kit's model.
    """
    unknown = sorted(set(shifts) - set(PARAMETERS))
    if unknown:
        raise EditError(f"no shift named {unknown}")
    lines = netlist.splitlines()
    start, end = _named_subcircuit(lines, top)
    rows = [index for index in range(start + 1, end) if lines[index].split()[:1] == [target.instance]]
    if len(rows) != 1:
        raise EditError(f"{len(rows)} instances {target.instance} in {top}, not one")
    words = lines[rows[0]].split()
    if words[-1] != target.cell:
        raise EditError(f"{target.instance} of {top} places {words[-1]}, not {target.cell}")
    copy_name = target.cell + SHIFT_SUFFIX
    if any(line.split()[1:2] == [copy_name] for line in lines if line.lower().startswith(".subckt")):
        raise EditError(f"the netlist already holds {copy_name}")

    cell_start, cell_end = _named_subcircuit(lines, target.cell)
    body = lines[cell_start:cell_end + 1]
    rows_in_cell = [index for index, line in enumerate(body) if line.split()[:1] == [target.device]]
    if len(rows_in_cell) != 1:
        raise EditError(f"{len(rows_in_cell)} devices {target.device} in {target.cell}, not one")
    device = body[rows_in_cell[0]].split()
    if len(device) < 6 or device[5] not in tech.MODELS.values():
        raise EditError(f"cannot read device line: {body[rows_in_cell[0]]}")
    device[5] += SHIFT_SUFFIX
    device += [f"{SHIFTS[parameter][0]}={value:.9g}" for parameter, value in shifts.items()]
    body[rows_in_cell[0]] = " ".join(device)
    header = body[0].split()
    body[0] = " ".join([header[0], copy_name] + header[2:])

    words[-1] = copy_name
    lines[rows[0]] = " ".join(words)
    lines[cell_end + 1:cell_end + 1] = [""] + body
    return "\n".join(lines) + "\n"


def study_deck(text, steps=STEPS):
    """The offset deck with steps decisions in its bisection, and their count printed."""
    lines = text.splitlines()
    loops = [index for index, line in enumerate(lines) if re.fullmatch(r"\s*repeat\s+\d+\s*", line)]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(loops) != 1 or len(ends) != 1:
        raise BenchError(f"the offset deck has {len(loops)} bisection loops and {len(ends)} .endc, not one of each")
    lines[ends[0]:ends[0]] = ['echo "decisions = $&decisions"']
    lines[loops[0]:loops[0] + 1] = ["let decisions = 0", f"repeat {steps}", "  let decisions = decisions + 1"]
    lines[0] += f" ({steps} decisions, written by keisense for the referral study)"
    return "\n".join(lines) + "\n"


def checked_offset(figures, steps):
    if figures["decisions"] != steps:
        raise BenchError(f"the bisection made {figures['decisions']:g} decisions, not {steps}")
    if figures["bracket_edge"]:
        raise BenchError(f"the bisection ended on its bracket's edge at {figures['vos_mv']} mV")
    return figures["vos_mv"]


def read_output(text, steps=STEPS):
    """vos_mv from the printout of the study's deck."""
    return checked_offset(parse_figures(text, WANTED), steps)


def prepare(out, steps=STEPS):
    """Write the study's deck and model copy into out and return their paths."""
    models = os.path.join(models_dir(), "models")
    os.makedirs(out, exist_ok=True)
    deck, library = os.path.join(out, "offset_study.sp"), os.path.join(out, "shift_models.lib")
    with open(OFFSET_BENCH) as handle:
        deck_text = study_deck(handle.read(), steps)
    with open(os.path.join(models, MODEL_LIBRARY)) as handle:
        library_text = shift_library(handle.read(), models)
    for path, text in ((deck, deck_text), (library, library_text)):
        with open(path, "w") as handle:
            handle.write(text)
    return deck, library


def measure(netlist, parameters, folder, deck, library, corner, temp, steps=STEPS):
    """vos_mv of the study's deck on one netlist."""
    os.makedirs(folder, exist_ok=True)
    paths = [os.path.join(folder, "sense_amp.spice"), os.path.join(folder, "parameters.inc")]
    for path, text in zip(paths, (netlist, parameters)):
        with open(path, "w") as handle:
            handle.write(text)
    figures = run(deck, [library] + paths, folder, WANTED, corner=corner, temp=temp)
    return checked_offset(figures, steps)


def _measure(job):
    key, arguments = job
    return key, measure(*arguments)


def _slug(temp):
    return f"t{temp:g}"


def linearity_targets(block, found):
    """The input pair's two active devices, which the study also shifts the other way."""
    name = input_pair(block)
    return [target for target in found if target.cell == name and target.gate != target.source]


def study(block, sizes, out, corner="tt", temps=(27,), jobs=2, steps=STEPS):
    """The nominal and zero-shift offsets and every device's share of each parameter, at each temp."""
    models = os.path.join(models_dir(), "models")
    constants = mismatch_constants(os.path.join(models, MISMATCH_LIBRARY))
    deck, library = prepare(out, steps)
    netlist, parameters, top = block.spice(), bench_parameters(sizes), block.name
    found = targets(block)
    checked = linearity_targets(block, found)
    if not checked:
        raise EditError(f"no active device in the input pair of {block.name}")

    runs = []
    for temp in temps:
        folder = os.path.join(out, _slug(temp))
        common = (deck, library, corner, temp, steps)
        runs.append(((temp, "nominal"), (netlist, parameters, os.path.join(folder, "nominal")) + common))
        zero = shift_netlist(netlist, top, checked[0], {parameter: SHIFTS[parameter][1] for parameter in PARAMETERS})
        runs.append(((temp, "zero"), (zero, parameters, os.path.join(folder, "zero_shift")) + common))
        for target in found:
            signs = (1, -1) if target in checked else (1,)
            for parameter in PARAMETERS:
                sigma = kit_sigma(constants, target.kind, parameter, target.w, target.l, target.m)
                for sign in signs:
                    value = SHIFTS[parameter][1] + sign * SHIFT_SIGMAS * sigma
                    edited = shift_netlist(netlist, top, target, {parameter: value})
                    name = f"{target.instance}_{target.device}_{parameter}_{'plus' if sign > 0 else 'minus'}"
                    runs.append(((temp, target, parameter, sign), (edited, parameters, os.path.join(folder, name))
                                 + common))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        offsets = dict(pool.map(_measure, runs))

    results = {}
    for temp in temps:
        nominal = offsets[(temp, "nominal")]
        # the copy runs the kit's own expressions with zeros added, so anything but the same
        # bisection result means the copy is not the kit's model
        if offsets[(temp, "zero")] != nominal:
            raise BenchError(f"the unshifted study copy gives {offsets[(temp, 'zero')]} mV at {temp:g} C, "
                             f"not the nominal {nominal} mV")
        shares, linearity = [], []
        for target in found:
            for parameter in PARAMETERS:
                sigma = kit_sigma(constants, target.kind, parameter, target.w, target.l, target.m)
                plus = (offsets[(temp, target, parameter, 1)] - nominal) / SHIFT_SIGMAS
                shares.append((target, parameter, sigma, plus))
                if target in checked:
                    minus = (offsets[(temp, target, parameter, -1)] - nominal) / -SHIFT_SIGMAS
                    linearity.append((target, parameter, plus, minus))
        results[temp] = {"nominal": nominal, "zero": offsets[(temp, "zero")], "shares": shares,
                         "linearity": linearity}
    return results, len(runs)


def group_table(rows):
    """From (group, parameter, share) rows: the root sum square of each group and parameter, each
    group's total and the grand total, groups in the order first seen."""
    squares = {}
    for group, parameter, share in rows:
        if parameter not in PARAMETERS:
            raise ValueError(f"unknown parameter {parameter!r}")
        squares.setdefault(group, dict.fromkeys(PARAMETERS, 0.0))[parameter] += share ** 2
    table = {group: {parameter: math.sqrt(value) for parameter, value in sums.items()}
             for group, sums in squares.items()}
    totals = {group: math.sqrt(sum(sums.values())) for group, sums in squares.items()}
    grand = math.sqrt(sum(sum(sums.values()) for sums in squares.values()))
    return table, totals, grand


def largest(totals):
    return max(totals, key=totals.get)


def gap_pct(estimate, monte_carlo):
    return (estimate / monte_carlo - 1) * 100


def mc_sigmas(text):
    """{temp: sigma in mV} from T=VALUE,T=VALUE."""
    found = {}
    for item in text.split(","):
        match = re.fullmatch(r"\s*([-+]?\d+(?:\.\d*)?)\s*=\s*(\d+(?:\.\d*)?)\s*", item)
        if not match or float(match.group(2)) <= 0:
            raise argparse.ArgumentTypeError(f"{item!r} is not T=sigma in mV")
        temp = float(match.group(1))
        if temp in found:
            raise argparse.ArgumentTypeError(f"two sigmas at {temp:g} C")
        found[temp] = float(match.group(2))
    return found


def report(design, corner, temp, result, monte_carlo=None, steps=STEPS):
    """Markdown of one temperature's result."""
    rows = [(target.group, parameter, share) for target, parameter, _, share in result["shares"]]
    table, totals, grand = group_table(rows)
    counts = Counter(target.group for target, parameter, _, _ in result["shares"] if parameter == PARAMETERS[0])
    columns = group_table([("every device", parameter, share) for _, parameter, share in rows])[0]["every device"]

    lines = [f"### {design}, {corner}, {temp:g} C", "",
             f"Nominal offset {result['nominal']:.4f} mV, {result['zero']:.4f} mV with the study copy unshifted "
             f"on the input pair (resolution {BRACKET_MV / 2 ** steps * 1000:.2f} uV).", "",
             "| group | devices | delvto (mV) | factuo (mV) | dw (mV) | dl (mV) | total (mV) |",
             "|---|---|---|---|---|---|---|"]
    for group, values in table.items():
        cells = " | ".join(f"{values[parameter]:.3f}" for parameter in PARAMETERS)
        lines.append(f"| {group} | {counts[group]} | {cells} | {totals[group]:.3f} |")
    cells = " | ".join(f"{columns[parameter]:.3f}" for parameter in PARAMETERS)
    lines.append(f"| every device | {sum(counts.values())} | {cells} | {grand:.3f} |")
    lines += ["", f"Largest group: {largest(totals)} ({max(totals.values()):.3f} mV)."]

    lines += ["", f"Input pair at +{SHIFT_SIGMAS:g} and -{SHIFT_SIGMAS:g} sigma (share in mV):", "",
              "| device | gate | parameter | + | - |", "|---|---|---|---|---|"]
    for target, parameter, plus, minus in result["linearity"]:
        name = f"{target.instance}.{target.device}"
        lines.append(f"| {name} | {target.gate} | {parameter} | {plus:+.3f} | {minus:+.3f} |")

    lines.append("")
    if monte_carlo is None:
        lines.append(f"No Monte Carlo sigma given at {temp:g} C.")
    else:
        gap = gap_pct(grand, monte_carlo)
        verdict = "more than" if abs(gap) > GAP_PCT else "within"
        lines.append(f"Linear total {grand:.2f} mV against a Monte Carlo sigma of {monte_carlo:.2f} mV: "
                     f"gap {gap:+.1f} %, {verdict} {GAP_PCT:g} %.")
    return "\n".join(lines) + "\n"


def write_shares(path, result):
    with open(path, "w") as handle:
        handle.write("instance,device,group,kind,w_um,l_um,parameter,sigma,share_mv\n")
        for target, parameter, sigma, share in result["shares"]:
            handle.write(f"{target.instance},{target.device},{target.group},{target.kind},{target.w:g},{target.l:g},"
                         f"{parameter},{sigma:.6g},{share:.6f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.referral")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="double_tail")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temps", type=float, nargs="+", default=[-40.0, 27.0, 125.0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--mc-sigma", type=mc_sigmas, default={},
                        help="Monte Carlo sigmas to compare with, as T=mV,T=mV (write --mc-sigma=-40=...)")
    parser.add_argument("--out", default="build/studies/referral")
    parser.add_argument("--halved", action="store_true", help="also the offset with one input device at half width")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.mc_sigma) - set(args.temps))
    if unknown:
        temps = ", ".join(f"{temp:g}" for temp in unknown)
        parser.error(f"Monte Carlo sigmas at {temps} C, which the run does not study")
    sizes = DESIGNS[args.design]
    block = sense_amp(sizes)
    started = time.monotonic()
    try:
        results, count = study(block, sizes, args.out, args.corner, args.temps, args.jobs)
        for temp in args.temps:
            write_shares(os.path.join(args.out, _slug(temp), "shares.csv"), results[temp])
            print(report(args.design, args.corner, temp, results[temp], args.mc_sigma.get(temp)))
        print(f"{count} runs on {args.jobs} jobs in {time.monotonic() - started:.0f} s")
        if args.halved:
            halved = edit_device(block.spice(), input_pair(block), 1, width_scale=0.5)
            for temp in args.temps:
                value = offset_mv(halved, os.path.join(args.out, _slug(temp), "halved"), args.corner, temp)
                print(f"input device A at half width, {args.corner}, {temp:g} C: offset {value:.2f} mV")
    except (BenchError, EditError, KitError, OSError) as error:
        print(f"referral: cannot run: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
