"""Sizing attempts on the double-tail: each variant through the decision bench at every corner
and the offset bench over mismatch samples at tt, 125 C, on the schematic.

python -m keisense.studies.sizing [--samples 100] [--jobs 3] [--only NAME ...]

Every variant draws the same sample numbers, so the sigmas of two variants differ by their
design far more than by sampling, as long as the instance list is the same.
"""

import argparse
import dataclasses
import os
import re
import sys

from keisense.blocks.sense_amp import DOUBLE_TAIL, sense_amp
from keisense.studies.monte_carlo import McError, read_run, statistics
from keisense.studies.sim import run_sim
from keisense.studies.topology import corners
from keisense.studies.wiring import write_study

LIMITS = "signoff/sense_amp.limits.toml"
OFFSET_TEMP = 125.0
FIGURES = ("resolve_ps", "kickback_mv", "energy_fj")


class SizingError(RuntimeError):
    pass


# netlist edits on the block's own subcircuit

def _block_lines(text, name="sense_amp"):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SizingError(f"no single subcircuit {name}")
    end = next((index for index in range(starts[0], len(lines)) if lines[index] == ".ends"), None)
    if end is None:
        raise SizingError(f"subcircuit {name} has no .ends")
    return lines, starts[0], end


def _replace_instance(text, prefix, new_lines):
    """The netlist with the one block instance whose line starts with prefix replaced."""
    lines, start, end = _block_lines(text)
    rows = [index for index in range(start, end) if lines[index].startswith(prefix)]
    if len(rows) != 1:
        raise SizingError(f"{len(rows)} instances start with {prefix!r}, not one")
    lines[rows[0]:rows[0] + 1] = new_lines
    return "\n".join(lines) + "\n"


def _add_devices(text, new_lines):
    lines, _, end = _block_lines(text)
    lines[end:end] = new_lines
    return "\n".join(lines) + "\n"


def _tail_instance(text):
    lines, start, end = _block_lines(text)
    rows = [lines[index] for index in range(start, end) if lines[index].split()[1:5] == ["T", "SAE", "VSS", "VSS"]]
    if len(rows) != 1:
        raise SizingError("no single preamplifier tail from T to VSS")
    return rows[0].split()[0] + " T SAE VSS VSS"


def _latch_tail_instance(text):
    lines, start, end = _block_lines(text)
    rows = [lines[index] for index in range(start, end) if lines[index].split()[1:5] == ["TL", "SAEB", "VDD", "VDD"]]
    if len(rows) != 1:
        raise SizingError("no single latch tail from TL to VDD")
    return rows[0].split()[0] + " TL SAEB VDD VDD"


def tail_cut(text, width=0.6):
    """The preamplifier tail in series with two NMOS on LN and LP, so it stops once the latch decides."""
    prefix = _tail_instance(text)
    name, subcircuit = prefix.split()[0], None
    lines, start, end = _block_lines(text)
    for index in range(start, end):
        if lines[index].startswith(prefix):
            subcircuit = lines[index].split()[5]
    return _replace_instance(text, prefix, [
        f"{name} T SAE CUT1 VSS {subcircuit}",
        f"XCUT1 CUT1 LN CUT2 VSS sg13_lv_nmos w={width}u l=0.13u ng=1 m=1",
        f"XCUT2 CUT2 LP VSS VSS sg13_lv_nmos w={width}u l=0.13u ng=1 m=1"])


def cross_coupled_load(text, width=0.15):
    """Two PMOS from VDD, each on FN or FP with its gate on the other, as a regenerative load."""
    return _add_devices(text, [f"XLOAD1 FN FP VDD VDD sg13_lv_pmos w={width}u l=0.13u ng=1 m=1",
                               f"XLOAD2 FP FN VDD VDD sg13_lv_pmos w={width}u l=0.13u ng=1 m=1"])


def gated_latch_tail(text, width=0.5):
    """The latch tail as two PMOS on FN and FP in parallel, so the latch starts as they fall."""
    return _replace_instance(text, _latch_tail_instance(text), [
        f"XGATED1 TL FN VDD VDD sg13_lv_pmos w={width}u l=0.13u ng=1 m=1",
        f"XGATED2 TL FP VDD VDD sg13_lv_pmos w={width}u l=0.13u ng=1 m=1"])


def cascoded_inputs(text, width=1.2, fingers=2):
    """An NMOS cascode with its gate at VDD between each input device and FN or FP."""
    lines, start, end = _block_lines(text)
    rows = [index for index in range(start, end) if lines[index].split()[1:7] == ["FN", "FP", "BL", "BLB", "T", "VSS"]]
    if len(rows) != 1:
        raise SizingError("no single input pair from FN and FP to T")
    lines[rows[0]] = lines[rows[0]].replace(" FN FP BL BLB T VSS ", " DN DP BL BLB T VSS ", 1)
    lines[end:end] = [f"XCASCODE1 FN VDD DN VSS sg13_lv_nmos w={width}u l=0.13u ng={fingers} m=1",
                      f"XCASCODE2 FP VDD DP VSS sg13_lv_nmos w={width}u l=0.13u ng={fingers} m=1"]
    return "\n".join(lines) + "\n"


def mismatch_only(text, prefixes):
    """The netlist with mismatch switched off (mm_ok=0) on every device outside the subcircuits named."""
    lines, current = [], None
    for line in text.splitlines():
        if line.startswith(".subckt "):
            current = line.split()[1]
        if line.startswith("XM") and current and not current.startswith(tuple(prefixes)):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


# the attempts

def _sized(**changes):
    return dataclasses.replace(DOUBLE_TAIL, **changes), None


def _edited(edit, **changes):
    return dataclasses.replace(DOUBLE_TAIL, **changes), edit


VARIANTS = {
    "present design": _sized(),
    "input pair 4.8 um": _sized(input_w=4.8),
    "coupling pair 0.8 um": _sized(coupling_w=0.8),
    "coupling pair 1.6 um": _sized(coupling_w=1.6),
    "coupling pair l 0.2 um": _sized(coupling_l=0.2),
    "latch PMOS l 0.25 um": _sized(latch_p_l=0.25),
    "preamplifier tail 0.2 um": _sized(preamp_tail_w=0.2),
    "input pair nf 4": _sized(input_nf=4),
    "input pair l 0.18 um": _sized(input_l=0.18),
    "input pair l 0.18, cancelling 0.8 um": _sized(input_l=0.18, cancel_w=0.8),
    "latch tail 0.8 um": _sized(latch_tail_w=0.8),
    "latch tail 0.8, input 4.2, cancelling 0.7 um": _sized(latch_tail_w=0.8, input_w=4.2, cancel_w=0.7),
    "latch tail 0.8, input 4.8, cancelling 0.8 um": _sized(latch_tail_w=0.8, input_w=4.8, cancel_w=0.8),
    "tail stopped by LN and LP": _edited(tail_cut),
    "latch tail on FN and FP": _edited(gated_latch_tail),
    "cross-coupled PMOS load": _edited(cross_coupled_load),
    "cross-coupled load, tail stopped": _edited(lambda text: cross_coupled_load(tail_cut(text))),
    "cascoded input pair": _edited(cascoded_inputs),
    "cascoded input pair, cancelling 0.3 um": _edited(cascoded_inputs, cancel_w=0.3),
}
# variants that fail a binding row by far at every corner get no offset run
DECISION_ONLY = ("tail stopped by LN and LP", "latch tail on FN and FP", "cross-coupled PMOS load",
                 "cross-coupled load, tail stopped", "cascoded input pair",
                 "cascoded input pair, cancelling 0.3 um")
GROUPS = {
    "input pair alone": ("abba_pair_nmos_w3600n",),
    "coupling pair alone": ("abba_pair_nmos_w1200n",),
    "latch PMOS alone": ("cross_pair_pmos_",),
    "latch NMOS alone": ("cross_pair_nmos_",),
    "single devices alone": ("mos_array_",),
}


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def write_variant(folder, sizes, text):
    netlist, parameters = write_study(folder, text, sizes)
    config = os.path.join(folder, "study.toml")
    with open(config, "w") as handle:
        handle.write(f'include = "{LIMITS}"\nname = "sizing_{os.path.basename(folder)}"\n\n'
                     f'[library]\ncells = ["sense_amp"]\nlayout = ""\nschematic = "{os.path.abspath(netlist)}"\n\n'
                     f'[spice]\ninclude = ["{os.path.abspath(parameters)}"]\n\n'
                     f'[[bench]]\nname = "offset"\ndeck = "benches/sense_amp/offset.sp"\n\n'
                     f'[[bench]]\nname = "decision"\ndeck = "benches/sense_amp/decision.sp"\n')
    return config


def _sim(config, bench, out, extra, jobs):
    os.makedirs(out, exist_ok=True)
    run_sim(["signoff", "sim", config, bench, "--schematic", "-j", str(jobs), "--out", out] + extra, out, SizingError)


def _number(text, log):
    try:
        return float(text)
    except ValueError:
        raise SizingError(f"{log}: {text!r} is not a number") from None


def read_decision(folder, names):
    """{corner: {figure: [both signs]}} from the decision bench's run logs, with errors."""
    found = {}
    for corner in names:
        log = os.path.join(folder, "spec", "decision", corner, "run.log")
        try:
            with open(log) as handle:
                text = handle.read()
        except OSError as error:
            raise SizingError(f"cannot read {log}: {error}") from error
        errors = re.findall(r"^errors = (\S+)$", text, re.M)
        if len(errors) != 1:
            raise SizingError(f"{log}: errors printed {len(errors)} times, not once")
        figures = {"errors": _number(errors[0], log)}
        if figures["errors"] not in (0, 1, 2):
            raise SizingError(f"{log}: {figures['errors']:g} errors in two decisions")
        for figure in FIGURES:
            values = re.findall(rf"^{figure} = (\S+)$", text, re.M)
            # the bench prints a resolve time only for a right decision
            expected = 2 - int(figures["errors"]) if figure == "resolve_ps" else 2
            if len(values) != expected:
                raise SizingError(f"{log}: {figure} printed {len(values)} times, not {expected}")
            figures[figure] = [_number(value, log) for value in values] or [float("inf")]
        found[corner] = figures
    return found


def worst(decisions):
    """Largest value of each figure over every corner and sign, with its corner."""
    result = {}
    for figure in FIGURES + ("errors",):
        corner = max(decisions, key=lambda name: max(decisions[name][figure]) if figure != "errors"
                     else decisions[name][figure])
        value = decisions[corner][figure]
        result[figure] = (max(value) if figure != "errors" else value, corner)
    return result


def run_variant(name, out, samples, jobs, groups=None):
    sizes, edit = VARIANTS[name] if groups is None else VARIANTS["present design"]
    text = sense_amp(sizes).spice()
    if edit:
        text = edit(text)
    if groups:
        text = mismatch_only(text, groups)
    folder = os.path.join(out, slug(name))
    config = write_variant(folder, sizes, text)
    row = {"name": name}
    if groups is None:
        names = [corner for corner, _, _ in corners(LIMITS)]
        _sim(config, "decision", os.path.join(folder, "decision"), [], jobs)
        row["worst"] = worst(read_decision(os.path.join(folder, "decision"), names))
    if samples and name not in DECISION_ONLY:
        _sim(config, "offset", os.path.join(folder, "offset"),
             ["--samples", str(samples), "--corner", "tt", "--at", f"temp={OFFSET_TEMP:g}"], jobs)
        values = read_run(os.path.join(folder, "offset"), [OFFSET_TEMP], samples)[OFFSET_TEMP]
        row["offset"] = statistics(values)
    return row


def report(rows, samples):
    lines = [f"| variant | worst resolve (ps) | worst kickback (mV) | worst energy (fJ) | errors | "
             f"sigma, {samples} samples, tt 125 C (mV) |", "|---|---|---|---|---|---|"]
    for row in rows:
        if "worst" in row:
            cells = [f"{row['worst'][figure][0]:.1f} ({row['worst'][figure][1]})" for figure in FIGURES]
            cells.append(f"{row['worst']['errors'][0]:.0f}")
        else:
            cells = ["", "", "", ""]
        offset = row.get("offset")
        cells.append(f"{offset['sigma']:.2f} ({offset['interval'][0]:.2f} to {offset['interval'][1]:.2f})"
                     if offset else "not run")
        lines.append(f"| {row['name']} | {' | '.join(cells)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.sizing")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/studies/sizing")
    parser.add_argument("--only", nargs="*", help="variants or groups to run, by name")
    parser.add_argument("--groups", action="store_true", help="also the offset of each device group alone")
    args = parser.parse_args(argv)
    names = args.only or list(VARIANTS) + (list(GROUPS) if args.groups else [])
    unknown = [name for name in names if name not in VARIANTS and name not in GROUPS]
    if unknown:
        print(f"sizing: no variant {', '.join(unknown)}")
        return 1
    rows = []
    try:
        for name in names:
            row = run_variant(name, args.out, args.samples, args.jobs, GROUPS.get(name))
            rows.append(row)
            print(report([row], args.samples).splitlines()[-1], flush=True)
    except (SizingError, McError, OSError) as error:
        print(f"sizing: cannot run: {error}")
        return 1
    text = report(rows, args.samples)
    with open(os.path.join(args.out, "report.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
