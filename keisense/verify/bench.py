"""Run one of our ngspice benches on a netlist of our choosing, outside signoff.

The tests use it for the sense checks of a bench: a deck run on hand-made netlists whose
answer is known. signoff's own runs of the same decks are the sign-off.
"""

import os
import re
import shutil
import subprocess

from keisense import tech

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# one ngspice run of a DC bench takes well under a second
TIMEOUT_S = 120


class BenchError(RuntimeError):
    pass


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = os.path.join(root, tech.KIT, "libs.tech", "ngspice")
    if not os.path.isdir(path):
        raise BenchError(f"no ngspice models of {tech.KIT} under {root}")
    return path


def compose(deck_text, netlists, corner="tt", vdd=1.2, temp=27):
    """The deck with our own model, corner and netlist lines in place of its own."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError("a deck must begin with a title line")
    models = os.path.join(models_dir(), "models", "cornerMOSlv.lib")
    head = [lines[0], f".lib {models} mos_{corner}", f".temp {temp}", f".param vdd={vdd}"]
    head += [f".include {os.path.abspath(path)}" for path in netlists]
    body = [line for line in lines[1:] if not re.match(r"\s*\.(lib|include|temp)\b", line, re.I)]
    return "\n".join(head + body) + "\n"


def parse_figures(text, wanted):
    """Figures printed as name = number. Every wanted name must appear once, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            name, value = match.groups()
            if name in found:
                raise BenchError(f"{name} printed twice")
            if not re.fullmatch(NUMBER, value):
                raise BenchError(f"{name} = {value} is not a number")
            found[name] = float(value)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def run(deck, netlists, folder, wanted, corner="tt", vdd=1.2, temp=27):
    """Run deck in folder on netlists and return the wanted figures."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    with open(deck) as handle:
        text = compose(handle.read(), netlists, corner, vdd, temp)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(models_dir(), ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("\nset num_threads=1\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran past {TIMEOUT_S} s on {deck}") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    # ngspice reports its own errors on lines that begin with "error"; a bench's own
    # figure named errors is not one of them
    if result.returncode != 0 or re.search(r"^\s*error(?!s\s*=)", output, re.I | re.M):
        raise BenchError(f"ngspice failed on {deck}; see {folder}/run.log")
    return parse_figures(output, wanted)
