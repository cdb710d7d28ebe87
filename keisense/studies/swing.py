"""python -m keisense.studies.swing [--run]: bitline swing against the offset, and SAE timing (outside CI)."""

import argparse
import os
import sys

from keisense.studies.monte_carlo import McError, read_run, statistics
from keisense.studies.sim import read_log, run_sim

CONFIG = "signoff/sense_amp.toml"
FLOATING_BENCH = "floating_offset"
SWING_BENCH = "swing"
TEMPS = (-40.0, 27.0, 125.0)
SAMPLES = 300
BITLINE_FF = 100.0
SIGMAS = (3, 4, 5, 6, 7)
# the column's bitline_margin row asks for 6 sigmas
TARGET_SIGMAS = 6
CELL_CURRENTS_UA = (10.0, 20.0, 40.0)
SWING_MV = (5, 10, 20, 50, 100)
SWING_CORNERS = ("tt", "ss_hot")


class SwingError(RuntimeError):
    pass


def offsets(driven, floating, temps=TEMPS, samples=SAMPLES, driven_temps=TEMPS):
    """{temp: {"driven": stats, "floating": stats, "sigma": larger sigma, "mean": its run's mean}}.

    driven is make mc's run of the offset rows' bench at driven_temps, floating a run of the
    floating-bitline bench on the same samples at temps, which sees the kickback as a read does.
    """
    if set(temps) - set(driven_temps):
        raise SwingError(f"the driven run holds no samples at {sorted(set(temps) - set(driven_temps))} C")
    try:
        values = {"driven": read_run(driven, driven_temps, samples),
                  "floating": read_run(floating, temps, samples, bench=FLOATING_BENCH)}
    except McError as error:
        raise SwingError(str(error)) from error
    found = {}
    for temp in temps:
        entry = {kind: statistics(values[kind][temp]) for kind in values}
        larger = max(("driven", "floating"), key=lambda kind: entry[kind]["sigma"])
        entry.update(sigma=entry[larger]["sigma"], mean=entry[larger]["mean"], larger=larger)
        found[temp] = entry
    return found


def swing_for(found, sigmas):
    """(N sigma swing, its temperature) and (|mean| + N sigma swing, its temperature) in mV."""
    spread_temp = max(found, key=lambda temp: found[temp]["sigma"])
    total_temp = max(found, key=lambda temp: abs(found[temp]["mean"]) + sigmas * found[temp]["sigma"])
    return ((sigmas * found[spread_temp]["sigma"], spread_temp),
            (abs(found[total_temp]["mean"]) + sigmas * found[total_temp]["sigma"], total_temp))


def develop_ps(swing_mv, current_ua, capacitance_ff=BITLINE_FF):
    """Time for a cell current to pull a bitline of capacitance_ff down by swing_mv, C dV / I."""
    if current_ua <= 0 or capacitance_ff <= 0:
        raise SwingError(f"a cell current and a bitline capacitance must be positive, not {current_ua} uA and "
                         f"{capacitance_ff} fF")
    # fF x mV / uA = 1e-15 x 1e-3 / 1e-6 s = 1e-12 s
    return capacitance_ff * swing_mv / current_ua


def read_swing(folder, corner):
    """{millivolts: resolve ps} of one signoff sim run of the swing bench."""
    log = os.path.join(folder, "spec", SWING_BENCH, corner, "run.log")
    names = [f"resolve_{millivolts}mv_ps" for millivolts in SWING_MV]
    figures = read_log(log, names, SwingError)
    return {millivolts: figures[f"resolve_{millivolts}mv_ps"] for millivolts in SWING_MV}


def resolve_at(resolve, swing_mv):
    """Resolve time at swing_mv, linear between the bench's differences; none outside them."""
    points = sorted(resolve.items())
    if not points[0][0] <= swing_mv <= points[-1][0]:
        raise SwingError(f"{swing_mv:.2f} mV lies outside the swing bench's {points[0][0]} to {points[-1][0]} mV")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= swing_mv <= x1:
            return y0 + (y1 - y0) * (swing_mv - x0) / (x1 - x0)
    raise SwingError(f"no interval holds {swing_mv} mV")


def report(found, resolve):
    lines = ["| temperature | driven sigma / mean (mV) | floating sigma / mean (mV) | larger sigma (mV) |",
             "|---|---|---|---|"]
    for temp, entry in found.items():
        driven, floating = entry["driven"], entry["floating"]
        lines.append(f"| {temp:g} C | {driven['sigma']:.2f} / {driven['mean']:+.2f} | {floating['sigma']:.2f} / "
                     f"{floating['mean']:+.2f} | {entry['sigma']:.2f} ({entry['larger']}) |")
    lines += ["", "| sigmas | N sigma (mV) | abs(mean) + N sigma (mV) |", "|---|---|---|"]
    for sigmas in SIGMAS:
        (spread, spread_temp), (total, total_temp) = swing_for(found, sigmas)
        lines.append(f"| {sigmas} | {spread:.1f} at {spread_temp:g} C | {total:.1f} at {total_temp:g} C |")
    (_, _), (total, _) = swing_for(found, TARGET_SIGMAS)
    times = {corner: resolve_at(resolve[corner], total) for corner in resolve}
    lines += ["", f"At {TARGET_SIGMAS} sigmas and the systematic offset, {total:.1f} mV on {BITLINE_FF:g} fF, the "
              "latch resolves in " + " and ".join(f"{time:.0f} ps at {corner}" for corner, time in times.items())
              + ":", "",
              "| cell current (uA) | develop (ps) | " + " | ".join(f"develop and resolve at {corner} (ps)"
                                                       for corner in resolve) + " |",
              "|---|---|" + "---|" * len(resolve)]
    for current in CELL_CURRENTS_UA:
        develop = develop_ps(total, current)
        cells = " | ".join(f"{develop + time:.0f}" for time in times.values())
        lines.append(f"| {current:g} | {develop:.0f} | {cells} |")
    return "\n".join(lines)


def plot(found, resolve, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 3.8))
    for temp, entry in found.items():
        for kind, style in (("driven", "--"), ("floating", "-")):
            stats = entry[kind]
            left.plot(SIGMAS, [abs(stats["mean"]) + n * stats["sigma"] for n in SIGMAS], style,
                      label=f"{kind}, {temp:g} C")
    left.axvline(TARGET_SIGMAS, color="grey", linewidth=0.8)
    left.set_xlabel("offset sigmas N")
    left.set_ylabel("abs(mean) + N sigma (mV)")
    left.set_title("bitline swing needed at SAE", fontsize=10)
    left.legend(fontsize=7)
    for corner, times in resolve.items():
        right.plot(list(times), list(times.values()), "o-", label=corner)
    right.set_xscale("log")
    right.set_xlabel("bitline difference at SAE (mV)")
    right.set_ylabel("SAE to output at 90 % (ps)")
    right.set_title("resolve time, swing bench", fontsize=10)
    right.legend(fontsize=8)
    figure.suptitle("sense_amp, extracted default layout, tt offset over 300 samples "
                    "(written by keisense/studies/swing.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def run(floating, swing, temps=TEMPS, samples=SAMPLES, jobs=None):
    commands = [["signoff", "sim", CONFIG, FLOATING_BENCH, "--corner", "tt", "--samples", str(samples), "--at",
                 "temp=" + ",".join(f"{temp:g}" for temp in temps), "--out", floating]]
    commands += [["signoff", "sim", CONFIG, SWING_BENCH, "--corner", corner, "--out", f"{swing}_{corner}"]
                 for corner in SWING_CORNERS]
    for command in commands:
        if jobs:
            command += ["-j", str(jobs)]
        run_sim(command, command[command.index("--out") + 1], SwingError)
    return commands


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.studies.swing")
    parser.add_argument("--run", action="store_true", help="run the floating and swing benches first")
    parser.add_argument("--driven", default="build/mc", help="make mc NETLIST=extracted's run folder")
    parser.add_argument("--floating", default="build/studies/swing/floating")
    parser.add_argument("--swing", default="build/studies/swing/resolve", help="prefix of the swing runs' folders")
    parser.add_argument("--out", default="doc/studies/swing.png")
    parser.add_argument("--temps", default="-40,27,125", help="temperatures of the floating run, in C")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        temps = tuple(float(temp) for temp in args.temps.split(","))
    except ValueError:
        print(f"swing: --temps {args.temps!r} is not a list of temperatures", file=sys.stderr)
        return 1
    try:
        if args.run:
            run(args.floating, args.swing, temps, jobs=args.jobs)
        found = offsets(args.driven, args.floating, temps)
        resolve = {corner: read_swing(f"{args.swing}_{corner}", corner) for corner in SWING_CORNERS}
        print(report(found, resolve))
        plot(found, resolve, args.out)
        print(f"\nplot: {args.out}")
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
