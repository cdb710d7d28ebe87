"""python -m keisense.verify.symbol_check SYMBOL SPICE [--name NAME]: symbol pin order by xschem."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*\bname=(\w+)")
# the labels come with xschem itself
DEVICES = ("share", "xschem", "xschem_library", "devices")


class SymbolCheckError(RuntimeError):
    pass


def symbol_pins(path):
    """(name, x, y) of each pin of the symbol, in its order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SymbolCheckError(f"cannot read {path}: {error}") from error
    pins = []
    for line in lines:
        match = PIN.match(line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            pins.append((match.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    if not pins:
        raise SymbolCheckError(f"{path} has no pins")
    return pins


def subckt_ports(path, name):
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                    return words[2:]
    except OSError as error:
        raise SymbolCheckError(f"cannot read {path}: {error}") from error
    raise SymbolCheckError(f"{path} has no .subckt {name}")


def _devices_folder():
    xschem = shutil.which("xschem")
    if xschem is None:
        raise SymbolCheckError("xschem is not installed")
    folder = os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(xschem))), *DEVICES)
    if not os.path.isfile(os.path.join(folder, "lab_pin.sym")):
        raise SymbolCheckError(f"no lab_pin.sym in {folder}")
    return folder


def instance_pins(symbol, name, timeout=60):
    """The nets of the placed instance, in the order xschem netlists them."""
    devices = _devices_folder()
    pins = symbol_pins(symbol)
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(symbol, os.path.join(folder, f"{name}.sym"))
        lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}"]
        for index, (pin, x, y) in enumerate(pins, start=1):
            lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab={pin}}}")
        schematic = os.path.join(folder, "place.sch")
        with open(schematic, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with open(os.path.join(folder, "xschemrc"), "w") as handle:
            handle.write(f"set XSCHEM_LIBRARY_PATH {folder}:{devices}\n")
        try:
            ran = subprocess.run(["xschem", "--rcfile", os.path.join(folder, "xschemrc"), "-n", "-s", "-q", "-x",
                                  "-o", folder, schematic], capture_output=True, text=True, timeout=timeout,
                                 cwd=folder)
        except subprocess.TimeoutExpired as error:
            raise SymbolCheckError(f"xschem ran past {timeout} s") from error
        # xschem's exit status counts warnings too, so the netlist itself is what tells
        netlist = os.path.join(folder, "place.spice")
        if not os.path.isfile(netlist):
            raise SymbolCheckError(f"xschem (exit {ran.returncode}) wrote no netlist: {(ran.stderr or ran.stdout).strip()}")
        with open(netlist) as handle:
            for line in handle:
                words = line.split()
                if words and words[0] == "x1":
                    if words[-1] != name:
                        raise SymbolCheckError(f"the instance names {words[-1]}, not {name}")
                    return words[1:-1]
    raise SymbolCheckError("the netlist holds no line for the placed instance")


def check(symbol, spice, name):
    """(instance pins, subcircuit ports); they must be equal."""
    return instance_pins(symbol, name), subckt_ports(spice, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.verify.symbol_check")
    parser.add_argument("symbol")
    parser.add_argument("spice")
    parser.add_argument("--name", default="sense_amp")
    args = parser.parse_args(argv)
    try:
        pins, ports = check(args.symbol, args.spice, args.name)
    except SymbolCheckError as error:
        print(f"symbol check: {error}", file=sys.stderr)
        return 1
    if pins != ports:
        print(f"symbol check: {args.symbol} netlists as {' '.join(pins)}, the subcircuit's ports are "
              f"{' '.join(ports)}", file=sys.stderr)
        return 1
    print(f"symbol check: {args.symbol} netlists its pins as {args.spice}'s ports, {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
