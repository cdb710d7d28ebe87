"""One diffusion whose fingers belong to several devices, with end dummies and routing by net."""

from keisense import tech
from keisense.primitives.mos_array import (CONTACT, DRAIN_COLUMN, DRAIN_STRAP, END_CAP, METAL1_SPACE, PAD,
                                           POLY_TO_ACTIV, SOURCE_COLUMN, STRAP, VIA1, VIA1_CAP, _strap, fingers)

SIDES = ("above", "below")
TRACK_PITCH = STRAP + tech.rule("M1.b")
# drain straps on Metal2 sit this far from the drain vias, centre to centre
DRAIN_STRAP_OFFSET = DRAIN_STRAP + tech.rule("Mn.e")
VIA1_HALF = VIA1 / 2 + VIA1_CAP


def draw_row(cell, kind, finger, length, gates, regions, source, tracks, drains, track_space=None):
    """Draw the fingers of a matched primitive into cell and return the boxes of its straps.

    gates lists (net, dummy) for every gate from left to right, and regions the net of
    each of the len(gates) + 1 diffusion regions. Regions on the source net are strapped
    on Metal1 below the diffusion, where each dummy gate is contacted to that strap.
    tracks maps a gate net to (side, index) of its Metal1 track. drains maps a drain net
    to a side. A drain net that is also a gate net is tied to its own track through a
    Via1 at every drain; any other gets a Metal2 strap on its side, and a side holds at
    most one drain net, so that no Metal2 crosses another. track_space, if given, is the
    Metal1 space between the source straps and the first tracks (M1.b at least), which
    sets the coupling from the gate nets to the source.
    """
    if len(regions) != len(gates) + 1:
        raise ValueError(f"{cell.name}: {len(gates)} gates need {len(gates) + 1} regions, not {len(regions)}")
    for net, side in drains.items():
        if side not in SIDES:
            raise ValueError(f"{cell.name}: drain side {side!r} is not one of {SIDES}")
        if net in tracks and tracks[net][0] != side:
            raise ValueError(f"{cell.name}: drain {net} must leave on the side of its own gate track")
    if len(set(drains.values())) != len(drains):
        raise ValueError(f"{cell.name}: two drain nets on one side")
    for net, dummy in gates:
        if not dummy and net not in tracks:
            raise ValueError(f"{cell.name}: gate net {net} has no track")
    for net in regions:
        if net != source and net not in drains:
            raise ValueError(f"{cell.name}: region net {net} is neither the source nor a drain")

    count = len(gates)
    geometry = fingers(finger, length, count)
    width, middle = geometry.width, geometry.middle
    activ_bottom, activ_top = geometry.activ_bottom, geometry.activ_top
    drain_bottom, drain_top = geometry.drain_bottom, geometry.drain_top
    via_y = middle

    # Sources are strapped on both sides so that the nets above and below see the same
    # neighbours. The lower strap also holds the dummy gates' contacts, clear of the diffusion.
    dummy_clearance = max(tech.rule("Cnt.e") + CONTACT / 2, POLY_TO_ACTIV + PAD / 2)
    source_y = tech.snap(min(drain_bottom - METAL1_SPACE - STRAP / 2, activ_bottom - dummy_clearance))
    source_above = tech.snap_up(max(2 * middle - source_y, drain_top + METAL1_SPACE + STRAP / 2,
                                    activ_top + dummy_clearance))

    if track_space is not None and track_space < tech.rule("M1.b") - 1e-9:
        raise ValueError(f"{cell.name}: track_space {track_space} um is under M1.b, {tech.rule('M1.b')} um")
    first_pitch = TRACK_PITCH if track_space is None else tech.snap_up(STRAP + track_space)

    def track_y(net):
        side, index = tracks[net]
        offset = first_pitch + index * TRACK_PITCH
        if side == "above":
            return tech.snap(source_above + offset)
        if side == "below":
            return tech.snap(source_y - offset)
        raise ValueError(f"{cell.name}: track side {side!r} is not one of {SIDES}")

    cell.rect("Activ", 0.0, 0.0, width, finger)
    centres = geometry.draw_contacts(cell)
    gate_x = geometry.gate_x

    # diffusion regions
    source_x, drain_x = [], {net: [] for net in drains}
    for centre, net in zip(centres, regions):
        if net == source:
            source_x.append(centre)
            cell.rect("Metal1", centre - SOURCE_COLUMN / 2, source_y, centre + SOURCE_COLUMN / 2, source_above)
        else:
            drain_x[net].append(centre)
            cell.rect("Metal1", centre - DRAIN_COLUMN / 2, drain_bottom, centre + DRAIN_COLUMN / 2, drain_top)
            cell.rect("Via1", centre - VIA1 / 2, via_y - VIA1 / 2, centre + VIA1 / 2, via_y + VIA1 / 2)

    # gates: dummies go down to the source strap, the others to their own track
    pad_width = max(length, PAD)
    poly_bottom, poly_top = activ_bottom - END_CAP, activ_top + END_CAP
    track_x = {net: [] for net in tracks}
    for x, (net, dummy) in zip(gate_x, gates):
        if dummy:
            if net != source:
                raise ValueError(f"{cell.name}: a dummy gate must be tied to the source, not {net}")
            contact_y = source_y
            cell.rect("GatPoly", x - length / 2, contact_y, x + length / 2, poly_top)
        else:
            contact_y = track_y(net)
            track_x[net].append(x)
            if contact_y > via_y:
                cell.rect("GatPoly", x - length / 2, poly_bottom, x + length / 2, contact_y)
            else:
                cell.rect("GatPoly", x - length / 2, contact_y, x + length / 2, poly_top)
        cell.rect("GatPoly", x - pad_width / 2, contact_y - PAD / 2, x + pad_width / 2, contact_y + PAD / 2)
        cell.rect("Cont", x - CONTACT / 2, contact_y - CONTACT / 2, x + CONTACT / 2, contact_y + CONTACT / 2)

    # Every drain strap spans all drains and every track all gates, so that the nets of
    # a pair carry equal wiring whichever fingers they own
    all_drains = [x for net in drains for x in drain_x[net]]
    real_gates = [x for x, (_, dummy) in zip(gate_x, gates) if not dummy]
    strap_span = (min(all_drains) - VIA1_HALF, max(all_drains) + VIA1_HALF) if all_drains else None

    # drains: a Metal2 stub from each via to the net's track or strap
    boxes = {}
    for net, side in drains.items():
        xs = drain_x[net]
        if not xs:
            raise ValueError(f"{cell.name}: drain net {net} has no region")
        sign = 1 if side == "above" else -1
        if net in tracks:
            target = track_y(net)
            track_x[net].extend(xs)
            for x in xs:
                cell.rect("Via1", x - VIA1 / 2, target - VIA1 / 2, x + VIA1 / 2, target + VIA1 / 2)
            end = target + sign * VIA1_HALF
        else:
            target = tech.snap(via_y + sign * DRAIN_STRAP_OFFSET)
            boxes[("drain", net)] = _strap(cell, "Metal2", *strap_span, target, DRAIN_STRAP, tech.rule("Mn.d"))
            end = target + sign * DRAIN_STRAP / 2
        for x in xs:
            cell.rect("Metal2", x - DRAIN_STRAP / 2, via_y - sign * DRAIN_STRAP / 2, x + DRAIN_STRAP / 2, end)

    if any(not xs for xs in track_x.values()):
        raise ValueError(f"{cell.name}: a gate track reaches no gate")
    reached = real_gates + [x for xs in track_x.values() for x in xs]
    for net in tracks:
        boxes[("track", net)] = _strap(cell, "Metal1", min(reached) - VIA1_HALF, max(reached) + VIA1_HALF,
                                       track_y(net), STRAP, tech.rule("M1.d"))
    left, right = min(source_x) - SOURCE_COLUMN / 2, max(source_x) + SOURCE_COLUMN / 2
    boxes["source"] = _strap(cell, "Metal1", left, right, source_y, STRAP, tech.rule("M1.d"))
    boxes["source_above"] = _strap(cell, "Metal1", left, right, source_above, STRAP, tech.rule("M1.d"))

    if kind == "pmos":
        implant = tech.rule("pSD.i")
        cell.rect("pSD", -implant, activ_bottom - implant, width + implant, activ_top + implant)
    boxes["activ"] = (0.0, activ_bottom, width, activ_top)
    boxes["gate_x"] = gate_x
    boxes["region_x"] = centres
    return boxes
