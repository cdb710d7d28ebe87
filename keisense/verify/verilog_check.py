"""python -m keisense.verify.verilog_check MODEL [--bench FILE]: the Verilog model under Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

BENCH = "tests/cases/verilog/sense_amp_tb.v"
LINE = re.compile(r"^check (\w+) (ok|FAIL)(.*)$")
EXPECT = re.compile(r'expect\("(\w+)"')
# Icarus's own line when $finish runs
FINISH = re.compile(r"^\S+:\d+: \$finish called at ")


class VerilogCheckError(RuntimeError):
    pass


def expected_checks(bench):
    try:
        with open(bench) as handle:
            names = EXPECT.findall(handle.read())
    except OSError as error:
        raise VerilogCheckError(f"cannot read the bench {bench}: {error}") from error
    if not names:
        raise VerilogCheckError(f"{bench} calls expect() nowhere")
    if len(set(names)) != len(names):
        raise VerilogCheckError(f"{bench} names a check twice")
    return names


def read_output(text, names):
    """{name: (ok, detail)} from the bench's output; every line must be read."""
    found, done = {}, False
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if line == "checks done":
            done = True
            continue
        match = LINE.match(line)
        if not match:
            raise VerilogCheckError(f"a line of the bench's output is not a check: {line!r}")
        name, verdict, detail = match.groups()
        if name in found:
            raise VerilogCheckError(f"check {name} printed twice")
        if name not in names:
            raise VerilogCheckError(f"check {name} is not one of the bench's")
        found[name] = (verdict == "ok", detail.strip())
    if not done:
        raise VerilogCheckError("the bench stopped before its end ('checks done' missing)")
    missing = [name for name in names if name not in found]
    if missing:
        raise VerilogCheckError(f"checks that printed nothing: {', '.join(missing)}")
    return found


def run(model, bench=BENCH, timeout=60):
    """{name: (ok, detail)} of the bench run on model with Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VerilogCheckError(f"{tool} is not installed")
    for path in (model, bench):
        if not os.path.isfile(path):
            raise VerilogCheckError(f"no file {path}")
    names = expected_checks(bench)
    with tempfile.TemporaryDirectory() as folder:
        compiled = os.path.join(folder, "bench.vvp")
        try:
            built = subprocess.run(["iverilog", "-g2005", "-o", compiled, model, bench], capture_output=True,
                                   text=True, timeout=timeout)
            if built.returncode != 0:
                raise VerilogCheckError(f"iverilog failed: {(built.stderr or built.stdout).strip()}")
            ran = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise VerilogCheckError(f"{error.cmd[0]} ran past {timeout} s") from error
        if ran.returncode != 0:
            raise VerilogCheckError(f"vvp failed: {(ran.stderr or ran.stdout).strip()}")
    return read_output(ran.stdout, names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.verify.verilog_check")
    parser.add_argument("model")
    parser.add_argument("--bench", default=BENCH)
    args = parser.parse_args(argv)
    try:
        found = run(args.model, args.bench)
    except VerilogCheckError as error:
        print(f"verilog check: {error}", file=sys.stderr)
        return 1
    failed = [name for name, (ok, _) in found.items() if not ok]
    for name, (ok, detail) in found.items():
        print(f"{args.model}: {name} {'ok' if ok else 'FAIL ' + detail}")
    if failed:
        print(f"verilog check: {len(failed)} of {len(found)} checks failed", file=sys.stderr)
        return 1
    print(f"verilog check: {args.model} passes all {len(found)} checks of {args.bench}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
