"""Hand estimates of the primitive figures, compared with signoff's extracted results.

python -m keisense.verify.estimates build/signoff/primitives/spec/values.csv
"""

import argparse
import math
import os
import re
import sys

from keisense.verify.bench import BenchError, models_dir
from keisense.verify.figures import FigureError, figure, read_values

# the reference pair and mirror of the locked rows
PAIR = {"model": "nmos", "w": 2.0, "l": 0.5}
MIRROR_RATIO = 4
SIGMA_TOLERANCE = 0.25
RATIO_TOLERANCE = 0.01


def mismatch_path():
    return os.path.join(models_dir(), "models", "sg13g2_moslv_mismatch.lib")


def threshold_constant(path, kind):
    """The kit's Vth mismatch constant of kind in V um (sigma of one device times sqrt(W L))."""
    name = f"sg13g2_lv_{kind}_delvto_mm"
    with open(path) as handle:
        text = handle.read()
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} definitions of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not 0 < value < 0.1:
        raise FigureError(f"{path}: {name} = {value} V um is not a mismatch constant")
    return value


def pair_sigma_mv(constant, w, l):
    """Pelgrom: each device's Vth sigma is constant / sqrt(W L), and the pair's offset is the
    difference of two, so sqrt(2) of that."""
    return math.sqrt(2) * constant / math.sqrt(w * l) * 1000


def within(measured, estimate, tolerance):
    return abs(measured - estimate) <= tolerance * abs(estimate)


def check(values_path, kit_path):
    """Lines of the comparison and whether every one holds."""
    rows = read_values(values_path)
    lines, good = [], True

    estimate = pair_sigma_mv(threshold_constant(kit_path, PAIR["model"]), PAIR["w"], PAIR["l"])
    sigma = figure(rows, "pair_offset_sigma", "tt, sigma of 40 samples", "mV")
    holds = within(sigma, estimate, SIGMA_TOLERANCE)
    good &= holds
    lines.append(f"pair offset sigma {sigma:.3f} mV against {estimate:.3f} mV by Pelgrom "
                 f"({(sigma / estimate - 1) * 100:+.1f} %, within {SIGMA_TOLERANCE:.0%}): {'holds' if holds else 'FAILS'}")

    # equal units at equal Vgs and Vds carry equal currents, so Iout / Iref is the unit count
    error = figure(rows, "mirror_ratio_error", "tt", "%")
    ratio = MIRROR_RATIO * (1 + error / 100)
    holds = within(ratio, MIRROR_RATIO, RATIO_TOLERANCE)
    good &= holds
    lines.append(f"mirror ratio {ratio:.5f} at tt against {MIRROR_RATIO} output units to one reference "
                 f"(within {RATIO_TOLERANCE:.0%}): {'holds' if holds else 'FAILS'}")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.verify.estimates")
    parser.add_argument("values")
    parser.add_argument("--kit-mismatch", default=None)
    args = parser.parse_args(argv)
    try:
        lines, good = check(args.values, args.kit_mismatch or mismatch_path())
    except (OSError, FigureError, BenchError) as error:
        print(f"estimates: cannot compare: {error}")
        return 1
    for line in lines:
        print(f"estimates: {line}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
