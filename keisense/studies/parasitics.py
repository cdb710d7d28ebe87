"""Which parasitics of the extracted sense amplifier set its offset, outside CI.

python -m keisense.studies.parasitics [--netlist build/signoff/sense_amp/netlists/sense_amp.spice]

Copies of signoff's extracted netlist are run through the offset bench as the schematic
(signoff sim -D schematic=COPY --schematic), at tt and 125 C over signoff's 40 samples:

- junctions: a device whose source and drain are one net (the dummies tied to T, TL and VSS
  and the cancelling devices on X) is extracted with the Metal1 area and perimeter of that
  net as its source area (9.09 um2 on T, where the whole input row's diffusion is about
  4 um2). The copy gives such a source the area and perimeter of the device's own drain.
- each further copy also leaves out every capacitor that touches the named nets.

The copies are study netlists only; signoff judges the block on its own extraction.
"""

import argparse
import os
import re
import sys

from keisense.studies.monte_carlo import McError, check_report, read_run, statistics
from keisense.studies.sim import read_block_netlist, run_sim

CONFIG = "signoff/sense_amp.toml"
NETLIST = "build/signoff/sense_amp/netlists/sense_amp.spice"
TEMP = 125.0
SAMPLES = 40
# name: nets whose capacitors are left out, None for the junction copy alone, ALL for all
VARIANTS = {
    "junctions": None,
    "no_OA_OB": ("OA", "OB"),
    "no_FN_FP": ("FN", "FP"),
    "no_T": ("T",),
    "no_wiring": ("ALL",),
}
SIZES = ("ad", "as", "pd", "ps")


class ParasiticsError(RuntimeError):
    pass


def _device(line, number):
    fields = line.split()
    if len(fields) < 6:
        raise ParasiticsError(f"line {number}: a device needs d g s b and a model: {line.strip()!r}")
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise ParasiticsError(f"line {number}: {field!r} is not KEY=VALUE")
        values[key.lower()] = value
    return fields, values


def correct_junctions(lines):
    """(lines, changes): each device whose drain is its source gets its drain's area and
    perimeter as its source's. changes lists (device, net, old as, old ps, new as, new ps)."""
    out, changes = [], []
    for number, line in enumerate(lines, start=1):
        if line[:1].upper() != "X":
            out.append(line)
            continue
        fields, values = _device(line, number)
        if fields[1] != fields[3]:
            out.append(line)
            continue
        missing = [key for key in SIZES if key not in values]
        if missing:
            raise ParasiticsError(f"line {number}: {fields[0]} has its source on its drain but no "
                                  f"{', '.join(missing)}")
        changes.append((fields[0], fields[1], values["as"], values["ps"], values["ad"], values["pd"]))
        line = re.sub(r"(?i)\bas=\S+", "as=" + values["ad"], line)
        line = re.sub(r"(?i)\bps=\S+", "ps=" + values["pd"], line)
        out.append(line)
    return out, changes


def strip_capacitors(lines, nets):
    """(lines, count): lines without the capacitors that touch any of nets ("ALL" for every
    capacitor). A named net that no capacitor touches is an error, so a misspelt net fails."""
    wanted = {net.upper() for net in nets}
    out, removed, touched = [], 0, set()
    for number, line in enumerate(lines, start=1):
        if line[:1].upper() != "C":
            out.append(line)
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ParasiticsError(f"line {number}: a capacitor needs two nets and a value: {line.strip()!r}")
        ends = {fields[1].upper(), fields[2].upper()}
        if "ALL" in wanted or ends & wanted:
            removed += 1
            touched |= ends & wanted
            continue
        out.append(line)
    if "ALL" in wanted:
        touched.add("ALL")
    unknown = sorted(wanted - touched)
    if unknown:
        raise ParasiticsError(f"no capacitor touches {', '.join(unknown)}")
    return out, removed


def read_netlist(path):
    return read_block_netlist(path, ParasiticsError)


def write_variants(netlist, out):
    """{name: path} of the study netlists, and the junction changes."""
    lines, changes = correct_junctions(read_netlist(netlist))
    if not changes:
        raise ParasiticsError(f"{netlist}: no device has its source on its drain, so there is nothing to correct")
    os.makedirs(out, exist_ok=True)
    paths = {}
    for name, nets in VARIANTS.items():
        text = lines if nets is None else strip_capacitors(lines, nets)[0]
        path = os.path.join(out, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(f"* written by keisense.studies.parasitics from {netlist}: {name}\n")
            handle.writelines(text)
        paths[name] = path
    return paths, changes


def run_variant(path, folder, jobs=None):
    command = ["signoff", "sim", CONFIG, "offset", "--schematic", "-D", f"schematic={path}", "--corner", "tt",
               "--samples", str(SAMPLES), "--at", f"temp={TEMP:g}", "--out", folder]
    if jobs:
        command += ["-j", str(jobs)]
    run_sim(command, folder, ParasiticsError)
    return command


def sigma(folder):
    try:
        check_report(folder, [TEMP], SAMPLES, "schematic")
        return statistics(read_run(folder, [TEMP], SAMPLES)[TEMP])
    except McError as error:
        raise ParasiticsError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.parasitics")
    parser.add_argument("--netlist", default=NETLIST, help="signoff's extracted netlist of the block")
    parser.add_argument("--out", default="build/studies/parasitics")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        paths, changes = write_variants(args.netlist, args.out)
        for device, net, old_as, old_ps, new_as, new_ps in changes:
            print(f"{device} on {net}: as={old_as} ps={old_ps} becomes as={new_as} ps={new_ps}")
        print(f"\n| copy | sigma (mV) | mean (mV) | samples |\n|---|---|---|---|")
        for name, path in paths.items():
            folder = os.path.join(args.out, name)
            run_variant(path, folder, args.jobs)
            found = sigma(folder)
            print(f"| {name} | {found['sigma']:.2f} | {found['mean']:+.2f} | {found['count']} |")
    except ParasiticsError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
