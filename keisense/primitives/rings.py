"""Guard rings: a p+ tap ring for NMOS and an n-well ring with an n+ tap for PMOS."""

import gdstk

from keisense import tech
from keisense.cell import Cell, cut_row, name_um

CONTACT = tech.rule("Cnt.a")
RING_WIDTH = CONTACT + 2 * tech.rule("Cnt.c")
# Contacts keep this far from the inner corner, so that those of two sides
# never meet across it (Cnt.b measured corner to corner)
CORNER_KEEP_OUT = tech.rule("Cnt.b") - tech.rule("Cnt.c")


def _ring_polygon(x0, y0, x1, y1, width):
    outer = gdstk.rectangle((x0 - width, y0 - width), (x1 + width, y1 + width))
    inner = gdstk.rectangle((x0, y0), (x1, y1))
    (ring,) = gdstk.boolean(outer, inner, "not")
    return ring


def _ring(name, inner_width, inner_height, width, net):
    if width < RING_WIDTH - 1e-9:
        raise ValueError(f"ring width {width} um is under {RING_WIDTH} um, which holds no contact")
    if min(inner_width, inner_height) <= 2 * CORNER_KEEP_OUT:
        raise ValueError(f"ring opening {inner_width} x {inner_height} um is too small")
    cell = Cell(name)
    x0, y0, x1, y1 = 0.0, 0.0, tech.snap(inner_width), tech.snap(inner_height)
    width = tech.snap(width)
    cell.polygon("Activ", _ring_polygon(x0, y0, x1, y1, width))
    cell.polygon("Metal1", _ring_polygon(x0, y0, x1, y1, width))

    # contacts in one row along the middle of each side, clear of the corners
    margin = tech.rule("Cnt.c")
    half = CONTACT / 2
    row = -width / 2
    for x in cut_row(x0 + CORNER_KEEP_OUT - margin, x1 - CORNER_KEEP_OUT + margin, CONTACT, tech.rule("Cnt.b"), margin):
        for y in (y0 + row, y1 - row):
            cell.rect("Cont", x - half, y - half, x + half, y + half)
    for y in cut_row(y0 + CORNER_KEEP_OUT - margin, y1 - CORNER_KEEP_OUT + margin, CONTACT, tech.rule("Cnt.b"), margin):
        for x in (x0 + row, x1 - row):
            cell.rect("Cont", x - half, y - half, x + half, y + half)

    cell.add_port(net, "Metal1", (x0 - width, y0 - width, x1 + width, y0))
    cell.anchors["opening"] = (x0, y0, x1, y1)
    return cell


def tap_ring(inner_width, inner_height, width=RING_WIDTH):
    """Closed p+ substrate tap ring around an opening whose lower left corner is the origin."""
    name = f"tap_ring_{name_um(inner_width)}_{name_um(inner_height)}_w{name_um(width)}"
    cell = _ring(name, inner_width, inner_height, width, "VSS")
    implant = tech.rule("pSD.c1")
    x0, y0, x1, y1 = cell.anchors["opening"]
    cell.polygon("pSD", _ring_polygon(x0 + implant, y0 + implant, x1 - implant, y1 - implant,
                                      tech.snap(width) + 2 * implant))
    return cell


def nwell_ring(inner_width, inner_height, width=RING_WIDTH):
    """Closed n+ well tap ring, with the n-well over the ring and all it encloses."""
    name = f"nwell_ring_{name_um(inner_width)}_{name_um(inner_height)}_w{name_um(width)}"
    cell = _ring(name, inner_width, inner_height, width, "VDD")
    well = tech.snap(width) + tech.rule("NW.e")
    x0, y0, x1, y1 = cell.anchors["opening"]
    cell.rect("NWell", x0 - well, y0 - well, x1 + well, y1 + well)
    return cell


def ring_clearance():
    """Space between the contents' bounding box and a ring's opening.

    It holds Act.b and Gat.d to the ring's diffusion, M1.e to its metal, and with the
    implant's own enclosure, pSD.d and pSD.j to an NFET and pSD.d1 to a PMOS implant.
    """
    return max(tech.rule("Act.b"), tech.rule("M1.e"), tech.rule("pSD.c1") + tech.rule("pSD.j"),
               tech.rule("pSD.c1") + tech.rule("pSD.d"), tech.rule("pSD.d1")) + 0.01
