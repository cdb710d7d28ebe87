"""Matched device groups on one diffusion: ABBA pair, cross-coupled pair and ratioed mirror."""

from keisense import tech
from keisense.cell import Cell, make_device, name_um
from keisense.primitives.finger_row import draw_row

SOURCE = "S"
DUMMY = (SOURCE, True)


def _dummies(cell, kind, finger, length, regions, kit, source=SOURCE):
    """Device records of the two end dummies, whose gate and outer side sit on the source."""
    for inner in (regions[1], regions[-2]):
        cell.devices.append(make_device(kind, finger, length, 1, 1, (inner, source, source, "B"), kit=kit))


def _mark(cell, box):
    """Draw the matched-group marker over box, the group's diffusion with its dummies."""
    x0, y0, x1, y1 = box
    cell.rect(tech.MATCH_MARKER, x0, y0, x1, y1)


def _letters(sequence, drains):
    """Gates and regions for a row of letters, each a source-drain-source pair of fingers."""
    gates, regions = [DUMMY], [SOURCE, SOURCE]
    for letter in sequence:
        gate, drain = drains[letter]
        gates += [(gate, False), (gate, False)]
        regions += [drain, SOURCE]
    gates.append(DUMMY)
    regions.append(SOURCE)
    return gates, regions


def abba_sequence(nf, split_ends=False):
    """The letters of an ABBA pair of nf fingers a side, each a source-drain-source pair."""
    step = 8 if split_ends else 4
    if not isinstance(nf, int) or nf < step or nf % step:
        raise ValueError(f"an ABBA pair{' with split ends' if split_ends else ''} needs nf per device a multiple "
                         f"of {step}, not {nf!r}")
    return "ABBABAAB" * (nf // 8) if split_ends else "ABBA" * (nf // 4)


def abba_pair(kind, w, l, nf, kit=tech.KIT, track_space=None, split_ends=False):
    """Two equal devices A and B of total width w, nf fingers each, in common centroid.

    The fingers run A A B B B B A A (repeated for nf of 8 and more), each letter a
    source-drain-source pair, so every drain is an inner region and both ends are
    sources. A dummy gate at each end is tied to the source. Drain A leaves upwards to
    a Metal2 strap and drain B downwards to its mirror image, gate A on a Metal1 track
    above and gate B on one below. track_space widens the Metal1 space from the source
    straps to the gate tracks, for a pair whose gates must couple little to its source.

    With split_ends the letters run A B B A B A A B (nf a multiple of 8), so that each
    device has one dummy gate beside it instead of A both. A pair whose gates float during
    a decision needs this: the dummies' poly is on the source, and with A beside both of
    them its gate couples some 0.07 fF more to the source than B's.
    """
    sequence = abba_sequence(nf, split_ends)
    first = make_device(kind, w, l, nf, 1, ("DA", "GA", SOURCE, "B"), kit=kit)
    second = make_device(kind, w, l, nf, 1, ("DB", "GB", SOURCE, "B"), kit=kit)
    suffix = ("" if track_space is None else f"_ts{name_um(track_space)}") + ("_ends" if split_ends else "")
    cell = Cell(f"abba_pair_{kind}_w{name_um(first.w)}_l{name_um(first.l)}_nf{nf}{suffix}")
    cell.devices += [first, second]

    gates, regions = _letters(sequence, {"A": ("GA", "DA"), "B": ("GB", "DB")})
    _dummies(cell, kind, first.finger, first.l, regions, kit)
    boxes = draw_row(cell, kind, first.finger, first.l, gates, regions, SOURCE,
                     tracks={"GA": ("above", 0), "GB": ("below", 0)},
                     drains={"DA": "above", "DB": "below"}, track_space=track_space)

    _mark(cell, boxes["activ"])

    cell.add_port("DA", "Metal2", boxes[("drain", "DA")])
    cell.add_port("DB", "Metal2", boxes[("drain", "DB")])
    cell.add_port("GA", "Metal1", boxes[("track", "GA")], direction="input")
    cell.add_port("GB", "Metal1", boxes[("track", "GB")], direction="input")
    cell.add_port(SOURCE, "Metal1", boxes["source"])
    cell.add_port("B", None, None)
    cell.anchors.update(activ=boxes["activ"])
    return cell


def cross_pair(kind, w, l, nf=1, shared_source=True, kit=tech.KIT):
    """Two devices whose gates cross to each other's drain, laid out symmetric.

    Device A takes the left nf fingers and B their mirror image on the right. A's gates
    go down to a Metal1 track that B's drains reach through Metal2, and B's gates go up
    to one that A's drains reach, so the drawing maps onto itself under a half turn.
    With shared_source the middle source region is common (port S). Without it, as for
    the NMOS latch of a StrongARM whose sources are the input pair's drains, each device
    gets its own diffusion with its own dummies and source strap (ports SA and SB).
    """
    sources = (SOURCE, SOURCE) if shared_source else ("SA", "SB")
    first = make_device(kind, w, l, nf, 1, ("DA", "DB", sources[0], "B"), kit=kit)
    second = make_device(kind, w, l, nf, 1, ("DB", "DA", sources[1], "B"), kit=kit)
    suffix = "" if shared_source else "_split"
    cell = Cell(f"cross_pair_{kind}_w{name_um(first.w)}_l{name_um(first.l)}_nf{nf}{suffix}")
    cell.devices += [first, second]

    # regions counted outwards from the middle of the pair
    half = [None if index % 2 == 0 else "D" for index in range(nf + 1)]
    left = [sources[0] if net is None else "DA" for net in reversed(half)]
    right = [sources[1] if net is None else "DB" for net in half]
    if shared_source:
        regions = [SOURCE] + left + right[1:] + [SOURCE]
        gates = [DUMMY] + [("DB", False)] * nf + [("DA", False)] * nf + [DUMMY]
        _dummies(cell, kind, first.finger, first.l, regions, kit)
        boxes = draw_row(cell, kind, first.finger, first.l, gates, regions, SOURCE,
                         tracks={"DA": ("above", 0), "DB": ("below", 0)},
                         drains={"DA": "above", "DB": "below"})
        _mark(cell, boxes["activ"])
        cell.add_port("DA", "Metal1", boxes[("track", "DA")])
        cell.add_port("DB", "Metal1", boxes[("track", "DB")])
        cell.add_port(SOURCE, "Metal1", boxes["source"])
        cell.add_port("B", None, None)
        cell.anchors.update(activ=boxes["activ"])
        return cell

    rows = []
    for source, regions, gate, drain, gate_side, drain_side in (
            ("SA", [sources[0]] + left + [sources[0]], "DB", "DA", "below", "above"),
            ("SB", [sources[1]] + right + [sources[1]], "DA", "DB", "above", "below")):
        part = Cell(f"{cell.name}_{source}")
        gates = [(source, True)] + [(gate, False)] * nf + [(source, True)]
        _dummies(cell, kind, first.finger, first.l, regions, kit, source)
        boxes = draw_row(part, kind, first.finger, first.l, gates, regions, source,
                         tracks={gate: (gate_side, 0), drain: (drain_side, 0)}, drains={drain: drain_side})
        rows.append((part, boxes))

    shift = tech.snap(rows[0][1]["activ"][2] + tech.rule("Act.b"))
    for index, (part, _) in enumerate(rows):
        for polygon in part.gds.polygons:
            cell.gds.add(polygon.copy().translate(index * shift, 0))

    # each track runs across both diffusions
    (first_boxes, second_boxes) = (boxes for _, boxes in rows)
    for net in ("DA", "DB"):
        x0, y0, _, y1 = first_boxes[("track", net)]
        _, _, x1, _ = second_boxes[("track", net)]
        cell.add_port(net, "Metal1", cell.rect("Metal1", x0, y0, x1 + shift, y1))
    cell.add_port("SA", "Metal1", first_boxes["source"])
    x0, y0, x1, y1 = second_boxes["source"]
    cell.add_port("SB", "Metal1", (x0 + shift, y0, x1 + shift, y1))
    cell.add_port("B", None, None)
    _, y0, _, y1 = first_boxes["activ"]
    cell.anchors.update(activ=(0.0, y0, second_boxes["activ"][2] + shift, y1))
    _mark(cell, cell.anchors["activ"])
    return cell


def mirror_sequence(ratio):
    """Unit order of a 1:ratio mirror, symmetric about its middle.

    An even ratio puts one reference unit in the middle. An odd one takes two reference
    units and twice the outputs, since one unit can't sit at the centroid of an odd count.
    """
    if not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"a mirror ratio must be a whole number of at least 1, not {ratio!r}")
    if ratio % 2 == 0:
        side = "O" * (ratio // 2)
        return side + "R" + side
    outer = (ratio + 1) // 2
    return "O" * outer + "R" + "O" * (2 * ratio - 2 * outer) + "R" + "O" * outer


def ratioed_mirror(kind, w, l, ratio, kit=tech.KIT):
    """A 1:ratio current mirror from equal units of width w, interdigitated with end dummies.

    Each unit is a source-drain-source pair of fingers of w / 2. The reference drain is
    tied to the common gate track above through Metal2, and the output drain leaves
    downwards to a Metal2 strap.
    """
    sequence = mirror_sequence(ratio)
    references, outputs = sequence.count("R"), sequence.count("O")
    unit = make_device(kind, w, l, 2, 1, ("IREF", "IREF", SOURCE, "B"), kit=kit)
    reference = make_device(kind, references * unit.w, l, 2 * references, 1, ("IREF", "IREF", SOURCE, "B"), kit=kit)
    output = make_device(kind, outputs * unit.w, l, 2 * outputs, 1, ("IOUT", "IREF", SOURCE, "B"), kit=kit)
    if reference.finger != unit.finger or output.finger != unit.finger:
        raise ValueError(f"unit width {w} um does not split into equal fingers")
    cell = Cell(f"ratioed_mirror_{kind}_w{name_um(unit.w)}_l{name_um(unit.l)}_r{ratio}")
    cell.devices += [reference, output]

    gates, regions = _letters(sequence, {"R": ("IREF", "IREF"), "O": ("IREF", "IOUT")})
    _dummies(cell, kind, unit.finger, unit.l, regions, kit)
    boxes = draw_row(cell, kind, unit.finger, unit.l, gates, regions, SOURCE,
                     tracks={"IREF": ("above", 0)}, drains={"IREF": "above", "IOUT": "below"})
    _mark(cell, boxes["activ"])

    cell.add_port("IREF", "Metal1", boxes[("track", "IREF")])
    cell.add_port("IOUT", "Metal2", boxes[("drain", "IOUT")])
    cell.add_port(SOURCE, "Metal1", boxes["source"])
    cell.add_port("B", None, None)
    cell.anchors.update(activ=boxes["activ"])
    return cell
