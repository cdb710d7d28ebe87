"""Edits of a built GDS for the tests and faults: a gate taken out, a ring cut open, two nets bridged."""

import sys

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


# via stack pads on Metal3 and Metal4 are square and meet the area rule
STACK = ("Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
CUT = tech.rule("Vn.a")
PAD = tech.snap_up(max(tech.rule("Mn.d") ** 0.5, CUT + 2 * tech.rule("Vn.c1")))


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


def _near(a, b, gap):
    return a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap


def pin_box(top, net):
    """Layer and box of the pin shape under the top cell's label of net."""
    for label in top.labels:
        if label.text != net or label.texttype != tech.TEXT_DATATYPE:
            continue
        x, y = label.origin
        for polygon in top.polygons:
            box = _box(polygon)
            pin = (polygon.layer, polygon.datatype) == (label.layer, tech.PIN_DATATYPE)
            if pin and box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                layer = next(name for name, key in tech.LAYERS.items() if key == (label.layer, 0))
                return layer, box
        raise ValueError(f"{top.name}: label {net} has no pin shape under it")
    raise ValueError(f"{top.name}: no label {net} in the top cell")


def _touch(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def _net_shapes(shapes, layer, box):
    """Boxes of each routing layer joined to box through Metal2 to Metal5 and their vias."""
    own = {name: set() for name in STACK}
    own[layer].add(box)
    grown = True
    while grown:
        grown = False
        for index, name in enumerate(STACK):
            # a cut joins the metal above and below, and metal also joins its own level
            levels = [STACK[index - 1] if index else None, STACK[index + 1] if index + 1 < len(STACK) else None]
            if not name.startswith("Via"):
                levels.append(name)
            for candidate in shapes[name]:
                if candidate not in own[name] and any(_touch(candidate, mine)
                                                      for level in levels if level for mine in own[level]):
                    own[name].add(candidate)
                    grown = True
    return own


def _stack_centre(top, shapes, net, layer, box):
    """A point on the net's Metal2, the pin first, where a via stack up to Metal5 keeps the space
    to every other net's shapes."""
    if layer != "Metal2":
        raise ValueError(f"{top.name}: pin {net} is on {layer}, and the bridge starts on Metal2")
    own = _net_shapes(shapes, layer, box)

    # the pin first, then the rest of the net's Metal2, nearest points first
    points = []
    for x0, y0, x1, y1 in [box] + sorted(own["Metal2"] - {box}):
        along_x = x1 - x0 >= y1 - y0
        margin_x = CUT / 2 + (tech.rule("Vn.c1") if along_x else 0.005)
        margin_y = CUT / 2 + (0.005 if along_x else tech.rule("Vn.c1"))
        if x1 - x0 < 2 * margin_x - 1e-9 or y1 - y0 < 2 * margin_y - 1e-9:
            continue
        xs = [tech.snap(x0 + margin_x + index * tech.GRID)
              for index in range(int((x1 - x0 - 2 * margin_x) / tech.GRID + 1e-6) + 1)]
        ys = [tech.snap(y0 + margin_y + index * tech.GRID)
              for index in range(int((y1 - y0 - 2 * margin_y) / tech.GRID + 1e-6) + 1)]
        middle = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        points += sorted(((x, y) for x in xs for y in ys),
                         key=lambda point: abs(point[0] - middle[0]) + abs(point[1] - middle[1]))
    for x, y in points:
        cut = (x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        pad = (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        if any(_near(cut, other, tech.rule("Vn.b")) for name in ("Via2", "Via3", "Via4")
               for other in shapes[name] if other not in own[name]):
            continue
        if any(_near(pad, other, tech.rule("Mn.b")) for name in ("Metal3", "Metal4", "Metal5")
               for other in shapes[name] if other not in own[name]):
            continue
        return x, y
    raise ValueError(f"{top.name}: no room for a via stack on pin {net}")


def bridge(path, out, first, second):
    """Short two nets: a via stack from each one's pin to Metal5, and a Metal5 wire between them."""
    library = gdstk.read_gds(path)
    (top,) = library.top_level()
    shapes = {name: [_box(polygon) for polygon in top.get_polygons(layer=tech.LAYERS[name][0],
                                                                    datatype=tech.LAYERS[name][1])]
              for name in STACK}
    centres = [_stack_centre(top, shapes, net, *pin_box(top, net)) for net in (first, second)]
    for x, y in centres:
        for name in STACK[1:]:
            size = CUT if name.startswith("Via") else PAD
            number, datatype = tech.LAYERS[name]
            top.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2),
                                    layer=number, datatype=datatype))
    (ax, ay), (bx, by) = centres
    number, datatype = tech.LAYERS["Metal5"]
    half = PAD / 2
    top.add(gdstk.rectangle((min(ax, bx) - half, ay - half), (max(ax, bx) + half, ay + half),
                            layer=number, datatype=datatype))
    top.add(gdstk.rectangle((bx - half, min(ay, by) - half), (bx + half, max(ay, by) + half),
                            layer=number, datatype=datatype))
    library.write_gds(out)
    return out


def main(arguments):
    if len(arguments) != 4 or arguments[0] != "bridge":
        raise SystemExit("usage: python -m tests.layout_edits bridge GDS NET NET (edits GDS in place)")
    _, path, first, second = arguments
    bridge(path, path, first, second)


if __name__ == "__main__":
    main(sys.argv[1:])
