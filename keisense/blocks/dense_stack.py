"""Dense rows stacked in pairs back to back on their rails, NMOS below and PMOS in one n-well, in one ring."""

from keisense import tech
from keisense.blocks.floorplan import TAP_WIDTH, _well_margins, ring_around, tap_strip
from keisense.cell import Cell
from keisense.primitives.mos_array import PAD
from keisense.primitives.rings import RING_WIDTH

# Two rows share their rail region: the poly pads of the dummy gates on the two rails must
# keep Gat.b at one x, so the rails' centres lie this far apart and are joined on Metal1.
RAIL_OFFSET = tech.snap_up(PAD + tech.rule("Gat.b"))
# space between the tracks of one pair and those of the next
PAIR_SPACE = 0.5


def _reflected(box):
    x0, y0, x1, y1 = box
    return (x0, -y1, x1, -y0)


def stack(rows, name, paired=True):
    """rows, each a row cell with anchors kind, pins (layer, box, net) and rail_y (its rail's
    centre), stacked bottom to top in the order given, NMOS first. With paired, each two rows
    of a kind stand back to back: the lower one mirrored so that its tracks face down, their
    rails side by side and joined. Returns the core with anchors pins, tap and ring."""
    kinds = [row.anchors["kind"] for row in rows]
    if kinds != sorted(kinds):
        raise ValueError("the NMOS rows go below the PMOS rows")
    cell = Cell(name)
    pins = []
    rails = {"nmos": [], "pmos": []}

    def put(row, y, reflect):
        origin = cell.place(row, 0.0, y, reflect=reflect)
        for layer, box, net in row.anchors["pins"]:
            x0, y0, x1, y1 = _reflected(box) if reflect else box
            placed = (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
            pins.append((layer, placed, net))
            if box == row.anchors["rail_box"]:
                rails[row.anchors["kind"]].append(placed)

    def place(kind_rows, y):
        index = 0
        while index < len(kind_rows):
            lower = kind_rows[index]
            _, low0, _, low1 = lower.bbox()
            if paired and index + 1 < len(kind_rows):
                upper = kind_rows[index + 1]
                _, up0, up1_x, up1 = upper.bbox()
                lower_y = y + low1
                lower_rail = lower_y - lower.anchors["rail_y"]
                upper_rail = lower_rail + RAIL_OFFSET
                upper_y = upper_rail - upper.anchors["rail_y"]
                put(lower, lower_y, True)
                put(upper, upper_y, False)
                # the two rails joined over the whole width of the narrower row
                half = lower.anchors["rail_height"] / 2
                start = max(lower.anchors["rail_box"][0], upper.anchors["rail_box"][0])
                stop = min(lower.anchors["rail_box"][2], upper.anchors["rail_box"][2])
                joined = cell.rect("Metal1", start, lower_rail - half, stop, upper_rail + half)
                pins.append(("Metal1", joined, lower.anchors["rail"]))
                y = upper_y + up1 + PAIR_SPACE
                index += 2
            else:
                put(lower, y - low0, False)
                y = y - low0 + low1 + PAIR_SPACE
                index += 1
        return y - PAIR_SPACE

    nmos = [row for row in rows if row.anchors["kind"] == "nmos"]
    pmos = [row for row in rows if row.anchors["kind"] == "pmos"]
    top_of_nmos = place(nmos, 0.0)
    enclosure, gap = _well_margins()
    well_bottom = top_of_nmos + gap
    top_of_pmos = place(pmos, well_bottom + enclosure)
    p_right = max(row.bbox()[2] for row in pmos)
    p_left = min(row.bbox()[0] for row in pmos)
    tap_bottom = top_of_pmos + enclosure
    cell.rect("NWell", p_left - enclosure, well_bottom, p_right + enclosure,
              tap_bottom + TAP_WIDTH + tech.rule("NW.e"))
    cell.anchors["tap"] = tap_strip(cell, p_left, p_right, tap_bottom)
    pins.append(("Metal1", cell.anchors["tap"], "VDD"))

    cell.anchors["ring"] = ring_around(cell)
    (rx0, ry0, rx1, ry1), _ = cell.anchors["ring"]
    # The NMOS rails run on to the ring's left side, so the ring and they are one piece of
    # VSS that needs no routing. Only the ring's sides name it to the router, which cannot
    # reach a side, so no wire of the router leaves the ring.
    for box in rails["nmos"]:
        near = [other for other in rails["nmos"] if abs(other[1] - box[1]) < RAIL_OFFSET + 1e-6]
        cell.rect("Metal1", rx0, min(other[1] for other in near), box[0], max(other[3] for other in near))
    for box in ((rx0 - RING_WIDTH, ry0, rx0, ry1), (rx1, ry0, rx1 + RING_WIDTH, ry1)):
        pins.append(("Metal1", box, "VSS"))
    cell.anchors["pins"] = pins
    return cell
