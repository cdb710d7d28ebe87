"""python -m keisense TARGET --out DIR writes the views of a target."""

import argparse
import os
import sys

from keisense.blocks.sense_amp import DENSE_ISOLATED, bench_parameters, sense_amp
from keisense.blocks.sense_amp_dense import dense_block, dense_layout
from keisense.blocks.sense_amp_dense_mirrored import mirrored_block, mirrored_layout
from keisense.blocks.sense_amp_layout import LAYOUTS, sense_amp_layout
from keisense.grid import grid_cells
from keisense.views.lef import lef_abstract
from keisense.views.symbol import symbol
from keisense.views.verilog import verilog_model


# the dense plans draw their own primitives, so their schematics are drawn from them too
DENSE = "dense"
DENSE_FOLDED = "dense_folded"
# the dense plan drawn with isolated inputs (DENSE_ISOLATED), the default
ISOLATED = "isolated"


def grid_views(layout=ISOLATED, width=None):
    return [(cell, True) for cell in grid_cells()]


def sense_amp_views(layout=ISOLATED, width=None):
    if layout == DENSE_FOLDED:
        return [(dense_block(), False), (dense_layout(width=width), "layout only")]
    if width is not None:
        raise ValueError(f"the layout plan {layout!r} folds to no width; only {DENSE_FOLDED} does")
    if layout == DENSE:
        return [(mirrored_block(), False), (mirrored_layout(), "layout only")]
    if layout == ISOLATED:
        return [(mirrored_block(DENSE_ISOLATED), False), (mirrored_layout(DENSE_ISOLATED), "layout only")]
    return [(sense_amp(), False), (sense_amp_layout(layout=layout), "layout only")]


TARGETS = {"grid": grid_views, "sense_amp": sense_amp_views}


def block_views(out, drawn):
    """The sense amplifier's abstract views from its drawn layout: (path, text) of its LEF,
    xschem symbol and Verilog model."""
    return [(f"{out}/lef/sense_amp.lef", lef_abstract(drawn)), (f"{out}/xschem/sense_amp.sym", symbol()),
            (f"{out}/verilog/sense_amp.v", verilog_model())]


def write_views(views, out):
    for cell, layout in views:
        written = []
        if layout:
            cell.write_gds(f"{out}/gds/{cell.name}.gds")
            written.append(f"{out}/gds/{cell.name}.gds")
        # The sense amplifier's schematic is its hierarchy of primitives, and its layout cell
        # carries the same devices flat, so the layout writes only the GDS.
        if layout != "layout only":
            cell.write_spice(f"{out}/spice/{cell.name}.spice")
            written.append(f"{out}/spice/{cell.name}.spice")
        print(f"{cell.name}: {' '.join(written)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense")
    parser.add_argument("target", choices=sorted(TARGETS) + ["all"])
    parser.add_argument("--out", default="build")
    parser.add_argument("--layout", default=ISOLATED, choices=sorted(LAYOUTS) + [DENSE, DENSE_FOLDED, ISOLATED],
                        help="the sense amplifier's layout plan (doc/studies/layout.md)")
    parser.add_argument("--width", type=float, default=None,
                        help=f"the width in um that the {DENSE_FOLDED} layout folds its rows to (least area if not given)")
    args = parser.parse_args(argv)
    targets = sorted(TARGETS) if args.target == "all" else [args.target]
    # every cell is drawn before any file is written, so a bad parameter writes nothing
    views = [view for target in targets for view in TARGETS[target](args.layout, args.width)]
    write_views(views, args.out)
    if "sense_amp" in targets:
        os.makedirs(f"{args.out}/spice", exist_ok=True)
        with open(f"{args.out}/spice/sense_amp_params.inc", "w") as handle:
            handle.write(bench_parameters())
        print(f"sense_amp bench parameters: {args.out}/spice/sense_amp_params.inc")
        drawn = next(cell for cell, layout in views if layout == "layout only")
        for path, text in block_views(args.out, drawn):
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as handle:
                handle.write(text)
            print(f"sense_amp view: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
