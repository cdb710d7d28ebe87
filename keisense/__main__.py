"""python -m keisense TARGET --out DIR writes the GDS and SPICE views of a target."""

import argparse
import sys

from keisense.grid import grid_cells

TARGETS = {"grid": grid_cells}


def write_views(cells, out):
    for cell in cells:
        cell.write_gds(f"{out}/gds/{cell.name}.gds")
        cell.write_spice(f"{out}/spice/{cell.name}.spice")
        print(f"{cell.name}: {out}/gds/{cell.name}.gds {out}/spice/{cell.name}.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense")
    parser.add_argument("target", choices=sorted(TARGETS) + ["all"])
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    targets = sorted(TARGETS) if args.target == "all" else [args.target]
    # every cell is drawn before any file is written, so a bad parameter writes nothing
    cells = [cell for target in targets for cell in TARGETS[target]()]
    write_views(cells, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
