"""Input-referred offset of a known shift on one device of each group of the sense amplifier.

python -m keisense.studies.referral [--corner tt] [--temp 27] [--halved]
"""

import argparse
import os
import re
import sys

from keisense.blocks.sense_amp import BASELINE, bench_parameters, sense_amp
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.referral")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/studies/referral")
    parser.add_argument("--halved", action="store_true", help="also the offset with one input device at half width")
    args = parser.parse_args(argv)
    netlist = sense_amp(BASELINE).spice()
    try:
        nominal, rows = referral(netlist, args.out, args.corner, args.temp)
        print(f"referral at {args.corner}, {args.temp:g} C: nominal offset {nominal:.2f} mV, "
              f"shift of {SHIFT_MV:g} mV on the BL-side device of each group")
        print("| group | offset with the shift (mV) | referred (mV per 10 mV) |")
        print("|---|---|---|")
        for group, shifted, referred in rows:
            print(f"| {group} | {shifted:.2f} | {referred:+.2f} |")
        if args.halved:
            halved = edit_device(netlist, GROUPS["input pair"][0], 1, width_scale=0.5)
            value = offset_mv(halved, os.path.join(args.out, "halved"), args.corner, args.temp)
            print(f"input device on the BL side at half width: offset {value:.2f} mV")
    except (BenchError, EditError, OSError) as error:
        print(f"referral: cannot run: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
