"""The offset one precharge after a decision of each sign, with and without the equaliser, outside CI.

python -m keisense.studies.history --corners tt,ss_hot,ss_cold --out build/studies/history

The copy of the extracted netlist without the equaliser serves this study alone; the block is
signed off on its own extraction.
"""

import argparse
import glob
import os
import re
import sys

from keisense.studies.sim import read_block_netlist, read_log, run_sim

CONFIG = "signoff/sense_amp.toml"
NETLIST = "build/signoff/sense_amp/netlists/sense_amp.spice"
BENCH = "history"
CHECK_BENCH = "history_check"
CHECK_CORNER = "tt"
CHECK_OFFSET_MV = 1.0
FIGURES = ("vos_after_bl_mv", "vos_after_blb_mv", "history_mv", "bracket_edge_after_bl", "bracket_edge_after_blb",
           "unresolved_after_bl", "unresolved_after_blb")
CHECK_FIGURES = ("first_decided_bl", "decided_bl", "resolved", "q_v", "qb_v")
# the bench bisects +-300 mV in 13 decisions
BISECTION_STEP_MV = 600.0 / 2 ** 13
EDGE_MV = 299.9
# first sign: (label, threshold figure, bracket edge flag, count of unresolved decisions)
FIRSTS = {1: ("BL", "vos_after_bl_mv", "bracket_edge_after_bl", "unresolved_after_bl"),
          -1: ("BLB", "vos_after_blb_mv", "bracket_edge_after_blb", "unresolved_after_blb")}
VARIANTS = {"with": "with equaliser", "without": "without equaliser"}


class HistoryError(RuntimeError):
    pass


# netlist copy

def net(name):
    """A node name without the hierarchy that an extraction may put before it, in capitals."""
    return re.split(r"[/.:]", name)[-1].upper()


def is_equaliser(line):
    fields = line.split()
    if len(fields) < 6 or line[:1].upper() != "X" or fields[5].lower() != "sg13_lv_pmos":
        return False
    return net(fields[2]) == "SAE" and {net(fields[1]), net(fields[3])} == {"FN", "FP"}


def drop_equaliser(lines, where):
    """(lines without the equaliser's device line, that line); none or more than one candidate fails."""
    found = [number for number, line in enumerate(lines) if is_equaliser(line)]
    if len(found) != 1:
        named = ", ".join(f"line {number + 1}" for number in found) or "no line"
        raise HistoryError(f"{where}: {len(found)} candidates for the equaliser (sg13_lv_pmos between FN and FP "
                           f"gated by SAE): {named}")
    number = found[0]
    if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
        raise HistoryError(f"{where}: the equaliser on line {number + 1} continues on the next line")
    return lines[:number] + lines[number + 1:], lines[number]


def read_netlist(path):
    return read_block_netlist(path, HistoryError)


def write_without(netlist, out):
    """Path of the copy of netlist without the equaliser, and the line it left out."""
    lines, dropped = drop_equaliser(read_netlist(netlist), netlist)
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "without_equaliser.spice")
    with open(path, "w") as handle:
        handle.write(f"* written by keisense.studies.history from {netlist} without {dropped.split()[0]}\n")
        handle.writelines(lines)
    return path, dropped.strip()


# runs

def sim_command(bench, netlist, corners, folder, jobs, at=()):
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "-D", f"schematic={netlist}",
               "--corner", ",".join(corners), "--out", folder]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    if jobs:
        command += ["-j", str(jobs)]
    return command


def run_history(netlist, folder, corners, jobs=None):
    return run_sim(sim_command(BENCH, netlist, corners, folder, jobs), folder, HistoryError)


def run_check(netlist, folder, first, vd_mv, jobs=None):
    at = (("vd", f"{vd_mv / 1000:.8f}"), ("first", str(first)))
    return run_sim(sim_command(CHECK_BENCH, netlist, [CHECK_CORNER], folder, jobs, at), folder, HistoryError)


# reading

def flag(figures, name, log):
    value = figures[name]
    if value not in (0, 1):
        raise HistoryError(f"{log}: {name} is {value:g}, not 0 or 1")
    return int(value)


def read_history(log):
    """The history bench's figures of one run, refusing a bracket edge, an unresolved decision or a shift
    that is not the difference."""
    figures = read_log(log, FIGURES, HistoryError)
    for _, threshold, edge, unresolved in FIRSTS.values():
        if flag(figures, edge, log) or abs(figures[threshold]) > EDGE_MV:
            raise HistoryError(f"{log}: the bisection ended on the edge of its bracket, so {threshold} = "
                               f"{figures[threshold]:g} is void")
        if figures[unresolved] != 0:
            raise HistoryError(f"{log}: {unresolved} = {figures[unresolved]:g}, so {threshold} = "
                               f"{figures[threshold]:g} is void")
    difference = figures["vos_after_bl_mv"] - figures["vos_after_blb_mv"]
    if abs(figures["history_mv"] - difference) > 1e-3:
        raise HistoryError(f"{log}: history_mv = {figures['history_mv']:g} is not vos_after_bl_mv - "
                           f"vos_after_blb_mv = {difference:g}")
    return figures


def history_log(folder, corner):
    return os.path.join(folder, "spec", BENCH, corner, "run.log")


def check_log(folder):
    """The one run.log of a check run; the run folder is named after the --at values by signoff."""
    found = glob.glob(os.path.join(folder, "spec", CHECK_BENCH, "*", "run.log"))
    if len(found) != 1:
        raise HistoryError(f"{folder}: {len(found)} runs of {CHECK_BENCH}, not one")
    return found[0]


def read_check(log):
    figures = read_log(log, CHECK_FIGURES, HistoryError)
    for name in ("first_decided_bl", "decided_bl", "resolved"):
        flag(figures, name, log)
    return figures


# verdicts and tables

def check_verdict(first, checks):
    """Refuse a check whose two points, {vd_mv: figures}, do not decide BLB below and BL above."""
    label = FIRSTS[first][0]
    if len(checks) != 2:
        raise HistoryError(f"the check after {label} high needs two points, not {len(checks)}")
    for vd_mv, figures in checks.items():
        if figures["first_decided_bl"] != (first > 0):
            raise HistoryError(f"the first decision at {vd_mv:+.4f} mV did not go to {label}")
        if not figures["resolved"]:
            raise HistoryError(f"after {label} high, the decision at {vd_mv:+.4f} mV did not resolve")
    (low, below), (high, above) = sorted(checks.items())
    if below["decided_bl"] == above["decided_bl"]:
        way = "BL" if above["decided_bl"] else "BLB"
        raise HistoryError(f"after {label} high, {low:+.4f} mV and {high:+.4f} mV both decided for {way}")
    if below["decided_bl"]:
        raise HistoryError(f"after {label} high, {low:+.4f} mV decided for BL and {high:+.4f} mV for BLB")


def largest_shift(results):
    """(corner, variant, history_mv) of the shift furthest from zero."""
    corner, variant = max(results, key=lambda key: abs(results[key]["history_mv"]))
    return corner, variant, results[corner, variant]["history_mv"]


def history_table(results):
    lines = ["| corner | equaliser | vos after BL high (mV) | vos after BLB high (mV) | history shift (mV) |",
             "|---|---|---|---|---|"]
    for (corner, variant), figures in results.items():
        lines.append(f"| {corner} | {VARIANTS[variant]} | {figures['vos_after_bl_mv']:+.3f} | "
                     f"{figures['vos_after_blb_mv']:+.3f} | {figures['history_mv']:+.3f} |")
    corner, variant, shift = largest_shift(results)
    lines += ["", f"The largest shift is {shift:+.3f} mV, at {corner} {VARIANTS[variant]}. The bisection's step is "
              f"{BISECTION_STEP_MV:.3f} mV, so a shift of 0 is one below that step."]
    return lines


def check_table(checks):
    lines = ["| first decision | vd (mV) | decided for | Q (V) | QB (V) |", "|---|---|---|---|---|"]
    for first, points in checks.items():
        for vd_mv, figures in sorted(points.items()):
            lines.append(f"| {FIRSTS[first][0]} high | {vd_mv:+.4f} | {'BL' if figures['decided_bl'] else 'BLB'} | "
                         f"{figures['q_v']:.4g} | {figures['qb_v']:.4g} |")
    return lines


# study

def measure(netlists, corners, out, jobs):
    """{(corner, variant): figures} of the history bench on each netlist of {variant: path}."""
    results = {}
    for variant, path in netlists.items():
        folder = os.path.join(out, variant)
        run_history(path, folder, corners, jobs)
        for corner in corners:
            results[corner, variant] = read_history(history_log(folder, corner))
    return results


def check(netlist, figures, out, jobs):
    """{first: {vd_mv: figures}} of the check a millivolt either side of each threshold at tt."""
    checks = {}
    for first, (label, threshold, _, _) in FIRSTS.items():
        points = {}
        for side, offset in (("below", -CHECK_OFFSET_MV), ("above", CHECK_OFFSET_MV)):
            vd_mv = figures[threshold] + offset
            folder = os.path.join(out, f"check_after_{label.lower()}_{side}")
            run_check(netlist, folder, first, vd_mv, jobs)
            points[vd_mv] = read_check(check_log(folder))
        check_verdict(first, points)
        checks[first] = points
    return checks


def report(netlist, dropped, results, checks):
    lines = [f"History of the sense amplifier on {netlist}, one 1 ns precharge after 200 mV of each sign; "
             f"the copy without the equaliser leaves out `{dropped}`. Each decision under test is read 4 ns after "
             "SAE rises.", ""]
    lines += history_table(results)
    lines += ["", f"At {CHECK_CORNER} with the equaliser, {CHECK_OFFSET_MV:g} mV either side of each threshold after "
              "a first decision of that sign:", ""]
    return "\n".join(lines + check_table(checks)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.history")
    parser.add_argument("--netlist", default=NETLIST, help="signoff's extracted netlist of the block")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold")
    parser.add_argument("--out", default="build/studies/history")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        if CHECK_CORNER not in corners:
            raise HistoryError(f"--corners must hold {CHECK_CORNER}, where the check runs")
        without, dropped = write_without(args.netlist, args.out)
        results = measure({"with": args.netlist, "without": without}, corners, args.out, args.jobs)
        checks = check(args.netlist, results[CHECK_CORNER, "with"], args.out, args.jobs)
        text = report(args.netlist, dropped, results, checks)
        with open(os.path.join(args.out, "report.md"), "w") as handle:
            handle.write(text)
    except HistoryError as error:
        print(f"history: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
