"""Hand estimates of the sense amplifier's decision figures, compared with the decision bench
at tt and 27 C on the schematic."""

import os
import re

from keisense import tech
from keisense.verify.bench import models_dir, run
from keisense.verify.estimates import within
from keisense.verify.figures import FigureError

DECISION = "benches/sense_amp/decision.sp"

EPSILON_0 = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9
BITLINE_F = 100e-15
OUTPUT_LOAD_F = 5e-15
# the SAE inverter of the decision bench, (w, l) in um
DRIVER = {"nmos": (1.0, 0.13), "pmos": (2.0, 0.13)}

# each figure of the decision bench and how often it prints it
DECISION_FIGURES = {"resolve_ps": 2, "latch_ps": 2, "kickback_mv": 2, "energy_fj": 2, "errors": 1}
# the latch node that falls in each sign's cycle, in the order the bench prints them
FALLING_NODES = ("LN", "LP")

KICKBACK_TOLERANCE = 0.35
ENERGY_TOLERANCE = 0.30
# LN passes VDD/2 while LP is still close behind it, so the gap to Q at 90 % of VDD holds the
# rest of the regeneration as well as the output inverter, about 140 ps at tt. At full drive
# the inverter alone needs some 25 ps for the 5 fF load and its own drains.
OUTPUT_DELAY_PS = (25.0, 250.0)

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def kit_parameters_path():
    return os.path.join(models_dir(), "models", "sg13g2_moslv_parm.lib")


def oxide_thickness(path, kind):
    """toxo of the kit's 1.2 V model of kind, in m.

    The kit writes it as a number times a corner factor, which is 1 at tt; the number is taken.
    """
    name = f"sg13g2_lv_{kind}_psp"
    with open(path) as handle:
        text = handle.read()
    blocks = re.findall(rf"^\.model\s+{name}\s+(.*?)(?=^\.model\s|\Z)", text, re.M | re.S)
    if len(blocks) != 1:
        raise FigureError(f"{path}: {len(blocks)} models {name}, not one")
    found = re.findall(r"\btoxo\s*=\s*'?([^\s'*]+)", blocks[0])
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} values of toxo in {name}, not one")
    if not re.fullmatch(NUMBER, found[0]):
        raise FigureError(f"{path}: toxo = {found[0]!r} in {name} is not a number")
    value = float(found[0])
    if not 1e-9 < value < 1e-8:
        raise FigureError(f"{path}: toxo = {value} m in {name} is not a thin oxide")
    return value


def oxide_capacitance(toxo):
    """Gate capacitance per area in F/um2."""
    return OXIDE_PERMITTIVITY * EPSILON_0 / toxo * 1e-12


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip("'"), re.I)
    if not match:
        raise FigureError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def gate_areas(path, top="sense_amp"):
    """Gate area in um2 on each net of top, as {(net, kind): area}, flattened.

    Nets inside a subcircuit below top carry the instance path, as X2.S.
    """
    subckts, current = {}, None
    with open(path) as handle:
        lines = handle.read().splitlines()

    # subcircuits and their instances
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subckts.setdefault(words[1], {"ports": words[2:], "instances": []})
        elif words[0].lower() == ".ends":
            current = None
        elif words[0][0] in "xX" and current is not None:
            current["instances"].append((number, words))
        else:
            raise FigureError(f"{path}:{number}: unread line: {line.strip()}")
    if top not in subckts:
        raise FigureError(f"{path}: no subcircuit {top}")

    kinds = {model: kind for kind, model in tech.MODELS.items()}
    areas = {}

    def walk(name, nets, prefix):
        for number, words in subckts[name]["instances"]:
            plain = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model, terminals = plain[-1], plain[1:-1]
            local = [nets.get(net, prefix + net) for net in terminals]
            if model in kinds:
                if len(local) != 4 or not {"w", "l"} <= params.keys():
                    raise FigureError(f"{path}:{number}: a {model} needs D G S B, w and l")
                area = spice_number(params["w"]) * spice_number(params["l"]) * 1e12
                area *= spice_number(params.get("m", "1"))
                key = (local[1], kinds[model])
                areas[key] = areas.get(key, 0.0) + area
            elif model in subckts:
                ports = subckts[model]["ports"]
                if len(ports) != len(local):
                    raise FigureError(f"{path}:{number}: {model} has {len(ports)} ports, not {len(local)}")
                walk(model, dict(zip(ports, local)), f"{prefix}{plain[0]}.")
            else:
                raise FigureError(f"{path}:{number}: unknown subcircuit or model {model}")

    walk(top, {port: port for port in subckts[top]["ports"]}, "")
    return areas


def gate_capacitance(areas, net, cox):
    """Gate capacitance in F on net, cox per kind in F/um2."""
    return sum(area * cox[kind] for (name, kind), area in areas.items() if name == net)


def channel_charge(areas, line, cox, level, vth):
    """Inversion charge in C of the input device whose gate is line, at its gate's level."""
    area = areas.get((line, "nmos"), 0.0)
    if area <= 0:
        raise FigureError(f"no nmos gate on {line}")
    return cox["nmos"] * area * (level - vth)


def kickback_estimate_mv(areas, cox, level, vth):
    """Departure in mV of the bitline that loses more to its input device's channel.

    The channel's charge comes off the floating bitline, whose 100 fF has the device's gate
    capacitance beside it.
    """
    departures = []
    for line in ("BL", "BLB"):
        gate = cox["nmos"] * areas.get((line, "nmos"), 0.0)
        departures.append(channel_charge(areas, line, cox, level, vth) / (BITLINE_F + gate) * 1e3)
    return max(departures)


def switched_capacitance(areas, cox, falling_node):
    """The capacitances in F charged from VDD through a full swing once in a cycle."""
    driver = sum(w * l * cox[kind] for kind, (w, l) in DRIVER.items())
    return {
        "SAE gates": gate_capacitance(areas, "SAE", cox),
        f"{falling_node} gates": gate_capacitance(areas, falling_node, cox),
        "output load": OUTPUT_LOAD_F,
        "SAE driver gates": driver,
    }


def energy_estimate_fj(areas, cox, falling_node, level, vth, vdd):
    """C V^2 of the switched gates and load, and the input pair's channel charge times VDD.

    The channel charge that the bitlines give up in evaluate goes to VDD through the precharge
    devices. Left out: the junction and overlap capacitance of every node (most of what DP, DN
    and T carry, having no gates), the partial swing of the other latch node, the channel
    charge of the latch and tail devices, and the crowbar current of the driver and the output
    inverters. The estimate therefore reads somewhat low.
    """
    switched = sum(switched_capacitance(areas, cox, falling_node).values())
    channels = sum(channel_charge(areas, line, cox, level, vth) for line in ("BL", "BLB"))
    return (switched * vdd**2 + channels * vdd) * 1e15


def read_decision(text):
    """The decision bench's figures, each as the list of its printed values in order.

    Every figure must appear as often as the bench prints it, and as a number.
    """
    found = {name: [] for name in DECISION_FIGURES}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in found:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise FigureError(f"{name} = {value} is not a number")
        found[name].append(float(value))
    for name, count in DECISION_FIGURES.items():
        if len(found[name]) != count:
            raise FigureError(f"{name} printed {len(found[name])} times, not {count}")
    return found


def run_decision(folder, netlists, corner="tt", vdd=1.2, temp=27):
    """Run the decision bench through bench.run and return the text that ngspice printed."""
    run(DECISION, netlists, folder, [], corner, vdd, temp)
    with open(os.path.join(folder, "run.log")) as handle:
        return handle.read()


def check(figures, areas, cox, level, vth, vdd):
    """Lines of the comparison for each sign and whether every one holds."""
    lines, good = [], True
    kickback = kickback_estimate_mv(areas, cox, level, vth)
    signs = ("BL high", "BLB high")

    for sign, measured in zip(signs, figures["kickback_mv"]):
        holds = within(measured, kickback, KICKBACK_TOLERANCE)
        good &= holds
        lines.append(f"{sign}: kickback {measured:.1f} mV against {kickback:.1f} mV from the input channel charge "
                     f"(ratio {measured / kickback:.2f}, within {KICKBACK_TOLERANCE:.0%}): {'holds' if holds else 'FAILS'}")

    for sign, node, measured in zip(signs, FALLING_NODES, figures["energy_fj"]):
        energy = energy_estimate_fj(areas, cox, node, level, vth, vdd)
        holds = within(measured, energy, ENERGY_TOLERANCE)
        good &= holds
        lines.append(f"{sign}: energy {measured:.1f} fJ against {energy:.1f} fJ from the switched gates and channels "
                     f"(ratio {measured / energy:.2f}, within {ENERGY_TOLERANCE:.0%}): {'holds' if holds else 'FAILS'}")

    shortest, longest = OUTPUT_DELAY_PS
    for sign, resolve, latch in zip(signs, figures["resolve_ps"], figures["latch_ps"]):
        delay = resolve - latch
        holds = latch > 0 and shortest <= delay <= longest
        good &= holds
        lines.append(f"{sign}: resolve {resolve:.1f} ps is {delay:.1f} ps after the latch node's {latch:.1f} ps "
                     f"(from {shortest:g} to {longest:g} ps): {'holds' if holds else 'FAILS'}")
    return lines, good
