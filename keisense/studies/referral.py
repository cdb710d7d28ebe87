"""Input-referred offset of a known shift on one device of each group of the sense amplifier.

python -m keisense.studies.referral [--corner tt] [--temp 27] [--halved]
"""

import argparse
import math
import os
import re
import sys

from keisense.blocks.sense_amp import DESIGNS, bench_parameters, sense_amp
from keisense.verify.bench import BenchError, run

OFFSET_BENCH = "benches/sense_amp/offset.sp"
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.referral")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="baseline")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/studies/referral")
    parser.add_argument("--halved", action="store_true", help="also the offset with one input device at half width")
    args = parser.parse_args(argv)
    block = sense_amp(DESIGNS[args.design])
    try:
        rows, total = estimate(block, args.out, args.corner, args.temp)
        print(f"referral of the {args.design} design at {args.corner}, {args.temp:g} C, a {SHIFT_MV:g} mV shift "
              f"on device A of each matched pair")
        print("| pair | referred (mV per 10 mV) | share of the offset (mV) |")
        print("|---|---|---|")
        for name, gain, share in rows:
            print(f"| {name} | {gain * SHIFT_MV:+.2f} | {share:.2f} |")
        print(f"| root sum square | | {total:.2f} |")
        if args.halved:
            halved = edit_device(block.spice(), input_pair(block), 1, width_scale=0.5)
            value = offset_mv(halved, os.path.join(args.out, "halved"), args.corner, args.temp)
            print(f"input device A at half width: offset {value:.2f} mV")
    except (BenchError, EditError, OSError) as error:
        print(f"referral: cannot run: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
