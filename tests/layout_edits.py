"""Edits of a built GDS for the rule-check tests: a gate taken out, a ring cut open."""

import gdstk

from keisense import tech


def _top(path):
    library = gdstk.read_gds(path)
    (top,) = library.top_level()
    top.flatten()
    return top


def _write(top, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path)
    return path


def _shapes(top, layer):
    key = tech.LAYERS[layer]
    return [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == key]


def drop_end_gate(path, out, end):
    """Remove the poly of the leftmost or rightmost gate of the cell."""
    top = _top(path)
    gates = gdstk.boolean(_shapes(top, "GatPoly"), _shapes(top, "Activ"), "and")
    centres = sorted((box[0][0] + box[1][0]) / 2 for box in (gate.bounding_box() for gate in gates))
    x = centres[0] if end == "left" else centres[-1]
    for polygon in _shapes(top, "GatPoly"):
        (x0, _), (x1, _) = polygon.bounding_box()
        if x0 <= x <= x1 and x1 - x0 < 1.5:
            top.remove(polygon)
    return _write(top, out)


def cut_ring(path, out, side, width=tech.GRID):
    """Cut the ring's diffusion across the middle of one side with a slit of width."""
    top = _top(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    middle_x, middle_y = tech.snap((x0 + x1) / 2), tech.snap((y0 + y1) / 2)
    slit = {"left": ((x0 - 1, middle_y), (x0 + 0.5, middle_y + width)),
            "right": ((x1 - 0.5, middle_y), (x1 + 1, middle_y + width)),
            "bottom": ((middle_x, y0 - 1), (middle_x + width, y0 + 0.5)),
            "top": ((middle_x, y1 - 0.5), (middle_x + width, y1 + 1))}[side]
    number, datatype = tech.LAYERS["Activ"]
    activ = _shapes(top, "Activ")
    for polygon in activ:
        top.remove(polygon)
    top.add(*gdstk.boolean(activ, gdstk.rectangle(*slit), "not", layer=number, datatype=datatype))
    return _write(top, out)
