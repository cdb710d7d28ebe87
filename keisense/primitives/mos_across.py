"""One finger drawn across the line y = 0: its diffusion runs up, its gate lies along the line,
so that its two regions are mirror images about it, as a switch between a mirrored pair of
nets needs."""

import gdstk

from keisense import tech
from keisense.cell import Cell, make_device, name_um
from keisense.primitives.mos_array import CONTACT, CONTACT_ENCLOSURE, END_CAP, METAL1_CAP, PAD, fingers

METAL1_SPACE = tech.rule("M1.b")
METAL1_AREA = tech.rule("M1.d")
CONTACT_ON_POLY_TO_ACTIV = tech.rule("Cnt.e")
POLY_OVER_CONTACT = tech.rule("Cnt.d")

# a square Metal1 pad over one contact that meets the area rule
REGION_PAD = tech.snap_up(max(CONTACT + 2 * CONTACT_ENCLOSURE, METAL1_AREA ** 0.5))
# Each region's Metal1 runs on to the right by this much, beside the other region's, so
# that a router on a grid of this pitch can drop a via on it away from the gate contact.
REACH = 0.46


def _drawn(kind, finger, length):
    """The finger drawn with its gate upright at x = gate (the turn comes after): regions
    left and right, each under a Metal1 pad that runs on below the diffusion, the gate
    contact above it.
    Returns the cell, the gate's x and the boxes of the left pad, right pad and gate pad."""
    cell = Cell("across")
    geometry = fingers(finger, length, 1)
    cell.rect("Activ", 0.0, 0.0, geometry.width, finger)
    left, right = geometry.draw_contacts(cell)
    middle = geometry.middle
    pads = [cell.rect("Metal1", centre - REGION_PAD / 2, middle - REGION_PAD / 2 - REACH,
                      centre + REGION_PAD / 2, middle + REGION_PAD / 2) for centre in (left, right)]
    gate = geometry.gate_x[0]

    # the gate contact's Metal1 keeps M1.b from the region pads, the contact Cnt.e from Activ
    pad_top = middle + REGION_PAD / 2
    gate_pad_height = tech.snap_up(max(CONTACT + 2 * METAL1_CAP, METAL1_AREA / REGION_PAD))
    contact_y = tech.snap_up(max(pad_top + METAL1_SPACE + METAL1_CAP + CONTACT / 2,
                                 geometry.activ_top + CONTACT_ON_POLY_TO_ACTIV + CONTACT / 2))
    gate_pad_bottom = contact_y - CONTACT / 2 - METAL1_CAP
    gate_pad = cell.rect("Metal1", gate - REGION_PAD / 2, gate_pad_bottom,
                         gate + REGION_PAD / 2, gate_pad_bottom + gate_pad_height)
    poly_pad = max(length, PAD)
    cell.rect("GatPoly", gate - length / 2, geometry.activ_bottom - END_CAP, gate + length / 2,
              contact_y - CONTACT / 2 - POLY_OVER_CONTACT)
    cell.rect("GatPoly", gate - poly_pad / 2, contact_y - CONTACT / 2 - POLY_OVER_CONTACT,
              gate + poly_pad / 2, contact_y + CONTACT / 2 + POLY_OVER_CONTACT)
    cell.rect("Cont", gate - CONTACT / 2, contact_y - CONTACT / 2, gate + CONTACT / 2, contact_y + CONTACT / 2)
    if kind == "pmos":
        implant = tech.rule("pSD.i")
        cell.rect("pSD", -implant, geometry.activ_bottom - implant, geometry.width + implant,
                  geometry.activ_top + implant)
    return cell, gate, pads, gate_pad


def _turned(box, gate):
    """A box of the upright drawing turned a quarter to the left about (gate, 0), then moved so
    that the gate lies on y = 0: (x, y) goes to (-y, x - gate)."""
    x0, y0, x1, y1 = box
    return (-y1, x0 - gate, -y0, x1 - gate)


def mos_across(kind, w, l, kit=tech.KIT):
    """One finger of width w and length l whose gate lies on y = 0 with its contact at the left.

    The drain D is the region above the gate and the source S the one below, each under a
    Metal1 pad that runs on to the right, the two mirror images of each other about y = 0, and the gate G is a
    Metal1 pad on the line. The body is left to the ring or well that the parent draws.
    """
    device = make_device(kind, w, l, 1, 1, ("D", "G", "S", "B"), kit=kit)
    upright, gate, (left, right), gate_pad = _drawn(kind, device.finger, device.l)
    cell = Cell(f"mos_across_{kind}_w{name_um(device.w)}_l{name_um(device.l)}")
    cell.devices.append(device)
    for polygon in upright.gds.polygons:
        turned = polygon.copy()
        turned.rotate(1.5707963267948966)
        turned.translate(0.0, -gate)
        points = [(tech.snap(x), tech.snap(y)) for x, y in turned.points]
        cell.gds.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
    drain, source, gate_box = (_turned(box, gate) for box in (right, left, gate_pad))
    cell.add_port("D", "Metal1", drain)
    cell.add_port("G", "Metal1", gate_box, direction="input")
    cell.add_port("S", "Metal1", source)
    cell.add_port("B", None, None)
    cell.anchors.update(drain=drain, source=source, gate_pad=gate_box)
    return cell
