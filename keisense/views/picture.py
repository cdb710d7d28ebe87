"""A PNG of a GDS with the kit's layer colours, for the datasheets.

python -m keisense.views.picture GDS PNG [--width 1200]
"""

import argparse
import os
import sys

from keisense import tech

# the kit's layer properties, as KLayout's technology for the kit draws them
LAYER_PROPERTIES = ("libs.tech", "klayout", "tech", "sg13g2.lyp")


class PictureError(RuntimeError):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set")
    path = os.path.join(root, tech.KIT, *LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise PictureError(f"no layer properties of {tech.KIT} under {root}")
    return path


def draw(gds, png, width=1200):
    """Write png, a picture of the top cell of gds fitted into width pixels, and return its size."""
    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise PictureError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"the top cell of {gds} is empty")
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise PictureError(f"KLayout wrote no picture to {png}")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.views.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    try:
        width, height = draw(args.gds, args.png, args.width)
    except PictureError as error:
        print(f"picture: {error}")
        return 1
    print(f"{args.png}: {width} x {height} pixels of {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
