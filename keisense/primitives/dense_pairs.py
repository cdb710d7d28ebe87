"""Matched pairs in the dense style: the ABBA pair in one row, the cross-quad in two, the cross-coupled pair."""

from keisense import tech
from keisense.cell import Cell, make_device, name_um
from keisense.primitives.dense_fingers import METAL2_SPACE, METAL2_STRAP, VIA_HALF, Gate, Island, draw_dense
from keisense.primitives.matched import _mark
from keisense.primitives.mos_array import STRAP, VIA1

SOURCE = "S"
RAIL = "R"
BODY = "B"


def _pair_devices(kind, w, l, nf, nets_a, nets_b, kit):
    first = make_device(kind, w, l, nf, 1, nets_a + (BODY,), kit=kit)
    second = make_device(kind, w, l, nf, 1, nets_b + (BODY,), kit=kit)
    return first, second


def _with_dummies(cell, kind, finger, length, gates, regions, rail, kit):
    """gates and regions with a dummy at each end whose gate and outer region are the rail."""
    for inner in (regions[0], regions[-1]):
        cell.devices.append(make_device(kind, finger, length, 1, 1, (inner, rail, rail, BODY), kit=kit))
    dummy = Gate(rail, finger, length, True)
    return Island((dummy,) + tuple(gates) + (dummy,), (rail,) + tuple(regions) + (rail,))


def _letters(sequence, finger, length):
    """Gates and regions of a row of letters, each a source-drain-source pair of fingers."""
    nets = {"A": ("GA", "DA"), "B": ("GB", "DB")}
    gates, regions = [], [SOURCE]
    for letter in sequence:
        gate, drain = nets[letter]
        gates += [Gate(gate, finger, length)] * 2
        regions += [drain, SOURCE]
    return gates, regions


def _source_ports(cell, boxes, source_on_rail):
    """Port S on the rail, or on its Metal2 strap beside the rail's own port R."""
    if source_on_rail:
        cell.add_port(SOURCE, "Metal1", boxes["rail"])
        return
    cell.add_port(SOURCE, "Metal2", boxes[("strap", SOURCE)])
    cell.add_port(RAIL, "Metal1", boxes["rail"])


def _source_name(source_on_rail):
    return "" if source_on_rail else "_rail"


def dense_abba(kind, w, l, nf, source_on_rail=False, kit=tech.KIT):
    """Two equal devices A and B of total width w and nf fingers each, as A A B B B B A A in
    one dense row, each letter a source-drain-source pair of fingers.

    nf is 4 or a multiple of 4. Two fingers a side cannot be balanced in one row (device A
    would own both drains beside the dummies), so that pair is a cross_quad. The dummies'
    gates and outer regions sit on the rail R, so the source S carries no dummy's outer
    region; with source_on_rail the source is the rail itself and there is no port R.
    """
    if nf == 2:
        raise ValueError("an ABBA pair of 2 fingers a side can't be balanced in one row; draw it as a cross_quad")
    if not isinstance(nf, int) or nf < 4 or nf % 4:
        raise ValueError(f"a dense ABBA pair needs nf per device a multiple of 4, not {nf!r}")
    rail = SOURCE if source_on_rail else RAIL
    first, second = _pair_devices(kind, w, l, nf, ("DA", "GA", SOURCE), ("DB", "GB", SOURCE), kit)
    cell = Cell(f"dense_abba_{kind}_w{name_um(first.w)}_l{name_um(first.l)}_nf{nf}{_source_name(source_on_rail)}")
    cell.devices += [first, second]
    gates, regions = _letters("ABBA" * (nf // 4), first.finger, first.l)
    island = _with_dummies(cell, kind, first.finger, first.l, gates, regions, rail, kit)
    boxes = draw_dense(cell, kind, [island], rail, tracks={"GA": 0, "GB": 1}, levels={"DA": 0, "DB": 1})
    _mark(cell, boxes["activ"][0])

    cell.add_port("DA", "Metal2", boxes[("strap", "DA")])
    cell.add_port("DB", "Metal2", boxes[("strap", "DB")])
    cell.add_port("GA", "Metal1", boxes[("track", "GA")], direction="input")
    cell.add_port("GB", "Metal1", boxes[("track", "GB")], direction="input")
    _source_ports(cell, boxes, source_on_rail)
    cell.add_port(BODY, None, None)
    cell.anchors.update(activ=boxes["activ"][0], boxes=boxes)
    return cell


def cross_quad(kind, w, l, source_on_rail=False, kit=tech.KIT):
    """Two equal devices A and B of 2 fingers each, one finger a letter, as A B over B A
    in two dense rows, the source in the middle of each row.

    The lower row is drawn mirrored about the shared rail, so its tracks lie below. Each
    device has one drain beside a dummy in each row, at the left in one and at the right in
    the other. The rows' gates and drains are joined by Metal2 columns beyond the ends of
    the rows, A's nets at the left and B's (and a source off the rail) at the right.
    """
    rail = SOURCE if source_on_rail else RAIL
    first, second = _pair_devices(kind, w, l, 2, ("DA", "GA", SOURCE), ("DB", "GB", SOURCE), kit)
    cell = Cell(f"cross_quad_{kind}_w{name_um(first.w)}_l{name_um(first.l)}{_source_name(source_on_rail)}")
    cell.devices += [first, second]

    rows = []
    for sequence in ("AB", "BA"):
        part = Cell(f"{cell.name}_{sequence.lower()}")
        gates = [Gate(f"G{letter}", first.finger, first.l) for letter in sequence]
        regions = [f"D{sequence[0]}", SOURCE, f"D{sequence[1]}"]
        island = _with_dummies(cell, kind, first.finger, first.l, gates, regions, rail, kit)
        # the source, if strapped, lies lowest, so that one Metal2 line joins the rows' straps
        levels = {"DA": 0, "DB": 1} if source_on_rail else {SOURCE: 0, "DA": 1, "DB": 2}
        boxes = draw_dense(part, kind, [island], rail, tracks={"GA": 0, "GB": 1}, levels=levels)
        rows.append((part, boxes))
    (upper, upper_boxes), (lower, lower_boxes) = rows
    rail_y = (upper_boxes["rail"][1] + upper_boxes["rail"][3]) / 2
    for polygon in upper.gds.polygons:
        cell.gds.add(polygon.copy())
    for polygon in lower.gds.polygons:
        cell.gds.add(polygon.copy().mirror((0, rail_y), (1, rail_y)))

    def reflected(box):
        x0, y0, x1, y1 = box
        return (x0, 2 * rail_y - y1, x1, 2 * rail_y - y0)

    # joining columns, the drain's nearer the row than the gate's
    drawn = [box for boxes in (upper_boxes, lower_boxes) for key, box in boxes.items()
             if key == "rail" or (isinstance(key, tuple) and key[0] in ("track", "strap"))]
    x0, x1 = min(box[0] for box in drawn), max(box[2] for box in drawn)
    pitch = METAL2_STRAP + METAL2_SPACE + 2 * (VIA_HALF - METAL2_STRAP / 2)
    columns = {"DA": x0 - METAL2_SPACE - VIA_HALF, "GA": x0 - METAL2_SPACE - VIA_HALF - pitch,
               "DB": x1 + METAL2_SPACE + VIA_HALF, "GB": x1 + METAL2_SPACE + VIA_HALF + pitch}
    if not source_on_rail:
        (middle,) = upper_boxes["region_x"][SOURCE]
        strap = upper_boxes[("strap", SOURCE)]
        cell.rect("Metal2", middle - METAL2_STRAP / 2, reflected(strap)[1], middle + METAL2_STRAP / 2, strap[3])
    ports = {}
    for net, x in columns.items():
        kind_of = "track" if net.startswith("G") else "strap"
        top = upper_boxes[(kind_of, net)]
        bottom = reflected(lower_boxes[(kind_of, net)])
        layer = "Metal1" if kind_of == "track" else "Metal2"
        for box in (top, bottom):
            y = (box[1] + box[3]) / 2
            reach = (min(box[0], x - VIA_HALF), box[1], max(box[2], x + VIA_HALF), box[3])
            cell.rect(layer, *reach)
            if kind_of == "track":
                cell.rect("Via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        column = cell.rect("Metal2", x - METAL2_STRAP / 2, bottom[1] - (VIA_HALF - STRAP / 2 if kind_of == "track" else 0),
                           x + METAL2_STRAP / 2, top[3] + (VIA_HALF - STRAP / 2 if kind_of == "track" else 0))
        ports[net] = (layer, top)
        ports[net + "_column"] = column

    activ = [upper_boxes["activ"][0], reflected(lower_boxes["activ"][0])]
    for box in activ:
        _mark(cell, box)
    cell.add_port("DA", "Metal2", ports["DA"][1])
    cell.add_port("DB", "Metal2", ports["DB"][1])
    cell.add_port("GA", "Metal1", ports["GA"][1], direction="input")
    cell.add_port("GB", "Metal1", ports["GB"][1], direction="input")
    _source_ports(cell, upper_boxes, source_on_rail)
    cell.add_port(BODY, None, None)
    cell.anchors.update(activ=(activ[0][0], activ[1][1], activ[0][2], activ[0][3]))
    return cell


def dense_cross(kind, w, l, nf=1, source_on_rail=True, kit=tech.KIT):
    """Two devices whose gates cross to each other's drain, in one dense row.

    Device A takes the left nf fingers and B their mirror image on the right. Each drain
    reaches the other device's gate track through Metal2 stubs. The dummies' gates and
    outer regions sit on the rail; with source_on_rail that is the source S, otherwise the
    source gets a Metal2 strap and the rail is the port R.
    """
    rail = SOURCE if source_on_rail else RAIL
    first, second = _pair_devices(kind, w, l, nf, ("DA", "DB", SOURCE), ("DB", "DA", SOURCE), kit)
    cell = Cell(f"dense_cross_{kind}_w{name_um(first.w)}_l{name_um(first.l)}_nf{nf}{_source_name(source_on_rail)}")
    cell.devices += [first, second]

    half = [None if index % 2 == 0 else "D" for index in range(nf + 1)]
    left = [SOURCE if net is None else "DA" for net in reversed(half)]
    right = [SOURCE if net is None else "DB" for net in half]
    gates = [Gate("DB", first.finger, first.l)] * nf + [Gate("DA", first.finger, first.l)] * nf
    island = _with_dummies(cell, kind, first.finger, first.l, gates, left + right[1:], rail, kit)
    boxes = draw_dense(cell, kind, [island], rail, tracks={"DB": 0, "DA": 1})
    _mark(cell, boxes["activ"][0])

    cell.add_port("DA", "Metal1", boxes[("track", "DA")])
    cell.add_port("DB", "Metal1", boxes[("track", "DB")])
    _source_ports(cell, boxes, source_on_rail)
    cell.add_port(BODY, None, None)
    cell.anchors.update(activ=boxes["activ"][0], boxes=boxes)
    return cell
