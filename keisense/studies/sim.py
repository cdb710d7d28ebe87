"""Running signoff sim for a study and reading the figures of one run's log."""

import math
import os
import re
import subprocess


def run_sim(command, out, error):
    """Run a signoff sim command, keep its output in out/signoff.log, and raise error if it broke."""
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as failure:
        raise error(f"cannot run signoff: {failure}") from failure
    text = result.stdout + result.stderr
    if os.path.isdir(out):
        with open(os.path.join(out, "signoff.log"), "w") as handle:
            handle.write(" ".join(command) + "\n" + text)

    # Exit 1 also means a missed row, which many samples against a 40-sample bound can give,
    # so the caller judges the run by reading every sample.
    if result.returncode not in (0, 1):
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise error(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")
    return command


def read_block_netlist(path, error):
    """The lines of a netlist that must hold the sense amplifier's subcircuit, for the studies
    that run copies of an extraction."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure}") from failure
    if not any(line.lower().startswith(".subckt sense_amp ") for line in lines):
        raise error(f"{path} holds no .subckt sense_amp")
    return lines


def read_log(log, names, error):
    """{name: value} of figures printed once each in a run's log, refusing a run ngspice voided."""
    found = read_repeated(log, {name: 1 for name in names}, error)
    return {name: values[0] for name, values in found.items()}


def read_repeated(log, counts, error):
    """{name: [values]} of figures printed counts[name] times each in a run's log, as a bench
    that echoes a figure for each of its cycles prints them; a run ngspice voided is refused."""
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as failure:
        raise error(f"cannot read {log}: {failure}") from failure

    # signoff voids a run with an ngspice error, and the deck may still have echoed its figures
    voided = re.search(r"^[ \t]*error\b.*$", text, re.MULTILINE | re.IGNORECASE)
    if voided:
        raise error(f"{log}: ngspice reported {voided.group(0).strip()!r}")

    figures = {}
    for name, count in counts.items():
        found = re.findall(rf"^[ \t]*{name}[ \t]*=(.*)$", text, re.MULTILINE)
        if len(found) != count:
            raise error(f"{log}: {name} printed {len(found)} times, not {'once' if count == 1 else count}")
        values = []
        for raw in found:
            try:
                value = float(raw.strip())
            except ValueError:
                raise error(f"{log}: {name} is not a number: {raw.strip()!r}") from None
            if not math.isfinite(value):
                raise error(f"{log}: {name} is {value}")
            values.append(value)
        figures[name] = values
    return figures
