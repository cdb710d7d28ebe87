"""Drawing of dense diffusions: gate contacts above on Metal1 tracks, a rail strap below and
Metal2 straps over the diffusion, one finger width per gate."""

from dataclasses import dataclass

from keisense import tech
from keisense.cell import cut_row
from keisense.primitives.mos_array import (CONTACT, CONTACT_ENCLOSURE, CONTACT_SPACE, CONTACT_TO_GATE, DRAIN_COLUMN,
                                           END_CAP, METAL1_CAP, PAD, POLY_TO_ACTIV, SOURCE_COLUMN, STRAP, VIA1,
                                           VIA1_CAP, _strap)

# Activ of the wider gate runs this far past its edge where the finger width steps
EXTENSION = tech.rule("Act.c")
ISLAND_SPACE = tech.rule("Act.b")
METAL1_SPACE = tech.rule("M1.b")
METAL2_STRAP = tech.rule("Mn.a")
METAL2_SPACE = tech.rule("Mn.b")
TRACK_PITCH = tech.snap_up(STRAP + METAL1_SPACE)
LEVEL_PITCH = tech.snap_up(METAL2_STRAP + METAL2_SPACE)
VIA_HALF = VIA1 / 2 + VIA1_CAP
# A tie's Metal2 stub ends an end cap below its via, and keeps the Metal2 space from the
# highest strap, so tie vias sit higher than one more strap level would.
TIE_OFFSET = tech.snap_up(METAL2_STRAP / 2 + METAL2_SPACE + VIA_HALF)
# lowest via centre on a region column whose contacts start at the diffusion's edge
FIRST_LEVEL = tech.snap_up(CONTACT_ENCLOSURE - METAL1_CAP + VIA1_CAP + VIA1 / 2)
# how far a strap that is reached from the side runs past the end of the row
SIDE_ACCESS = 1.0
GATE_CLEARANCE = max(tech.rule("Cnt.e") + CONTACT / 2, POLY_TO_ACTIV + PAD / 2)
INNER = 2 * CONTACT_TO_GATE + CONTACT
NARROW_INNER = max(INNER, PAD + 2 * POLY_TO_ACTIV)
OUTER = CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE
NARROW_OUTER = max(OUTER, PAD + POLY_TO_ACTIV)


@dataclass(frozen=True)
class Gate:
    """One finger of a dense row: its gate net, finger width and length, and whether it is
    a dummy, whose gate sits on the rail."""

    net: str
    width: float
    length: float
    dummy: bool = False


@dataclass(frozen=True)
class Island:
    """One diffusion of a row: gates from left to right and the net of each of the
    len(gates) + 1 regions between and beside them."""

    gates: tuple
    regions: tuple

    def __post_init__(self):
        if not self.gates:
            raise ValueError("a diffusion needs at least one gate")
        if len(self.regions) != len(self.gates) + 1:
            raise ValueError(f"{len(self.gates)} gates need {len(self.gates) + 1} regions, not {len(self.regions)}")


@dataclass(frozen=True)
class Region:
    net: str
    x: float
    contacts_y: tuple
    narrow: bool


def _place(island, x):
    """Gate centres and regions of island with its left end at x, and its right end."""
    gates = island.gates
    narrow = [min(gate.width for gate in gates[max(index - 1, 0):index + 1]) < PAD - 1e-9
              for index in range(len(gates) + 1)]
    gate_x, regions = [], []
    edge = x
    for index, net in enumerate(island.regions):
        band = min(gate.width for gate in gates[max(index - 1, 0):index + 1])
        contacts = (PAD / 2,) if narrow[index] else tuple(
            cut_row(0.0, band, CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE))
        if not contacts:
            raise ValueError(f"a {band} um finger holds no contact")
        if index == 0:
            centre = edge + CONTACT_ENCLOSURE + CONTACT / 2 if not narrow[0] else edge + PAD / 2
            edge += NARROW_OUTER if narrow[0] else OUTER
        elif index == len(gates):
            edge += NARROW_OUTER if narrow[index] else OUTER
            centre = edge - (CONTACT_ENCLOSURE + CONTACT / 2 if not narrow[index] else PAD / 2)
        else:
            gap = NARROW_INNER if narrow[index] else INNER
            centre = edge + gap / 2
            edge += gap
        regions.append(Region(net, tech.snap(centre), contacts, narrow[index]))
        if index < len(gates):
            gate_x.append(tech.snap(edge + gates[index].length / 2))
            edge += gates[index].length
    return gate_x, regions, tech.snap(edge)


def _draw_activ(cell, island, gate_x, regions, start, end):
    """One Activ rectangle a gate, reaching over the regions beside it where its finger is
    no wider than its neighbour's, and a dog-bone pad at every narrow region."""
    gates = island.gates
    for index, (gate, x) in enumerate(zip(gates, gate_x)):
        left_edge, right_edge = x - gate.length / 2, x + gate.length / 2
        if index == 0:
            x0 = start
        elif gates[index - 1].width >= gate.width - 1e-9:
            x0 = gate_x[index - 1] + gates[index - 1].length / 2
        else:
            x0 = left_edge - EXTENSION
        if index == len(gates) - 1:
            x1 = end
        elif gates[index + 1].width >= gate.width - 1e-9:
            x1 = gate_x[index + 1] - gates[index + 1].length / 2
        else:
            x1 = right_edge + EXTENSION
        cell.rect("Activ", x0, 0.0, x1, gate.width)
    for index, region in enumerate(regions):
        if not region.narrow:
            continue
        if index == 0:
            x0 = start
        elif index == len(regions) - 1:
            x0 = end - PAD
        else:
            x0 = region.x - PAD / 2
        cell.rect("Activ", x0, 0.0, x0 + PAD, PAD)


def _spans(items, reach):
    """Each name's x extent over its positions, widened by reach."""
    return {name: (min(xs) - reach, max(xs) + reach) for name, xs in items.items()}


def _colour(spans, minimum, space, fixed=None):
    """An index for every name such that names of one index keep space between their
    spans, each span first lengthened to minimum. fixed gives indices the caller chose."""
    fixed = dict(fixed or {})
    grown = {}
    for name, (x0, x1) in spans.items():
        extra = max(0.0, (minimum - (x1 - x0)) / 2)
        grown[name] = (x0 - extra, x1 + extra)
    taken = {}
    for name, index in fixed.items():
        taken.setdefault(index, []).append(grown[name])
    result = dict(fixed)
    for name in sorted(grown, key=lambda name: (grown[name][0], name)):
        if name in result:
            continue
        x0, x1 = grown[name]
        index = 0
        while any(x0 < other1 + space - 1e-9 and other0 < x1 + space - 1e-9
                  for other0, other1 in taken.get(index, [])):
            index += 1
        taken.setdefault(index, []).append((x0, x1))
        result[name] = index
    return result


def draw_dense(cell, kind, islands, rail, internal=(), tracks=None, levels=None):
    """Draw islands side by side into cell and return the boxes of its straps and tracks.

    Every region on the rail net is strapped down to one Metal1 rail below the row, where
    each dummy gate is contacted. Every other gate net gets a Metal1 track above the
    row, the nearest tracks first, and its gates are contacted there. A region net that is
    also a gate net (a cross-coupled drain) reaches its track through a Via1 and a Metal2
    stub at each region. Any other region net gets a Metal2 strap over the row, unless it
    holds a single region and is named in internal, so that it does not leave the row.
    tracks and levels, if given, fix the index of a gate net's track or a strap's level.
    """
    gate_nets = {gate.net for island in islands for gate in island.gates if not gate.dummy}
    for island in islands:
        for gate in island.gates:
            if gate.dummy and gate.net != rail:
                raise ValueError(f"{cell.name}: a dummy gate sits on the rail {rail}, not on {gate.net}")
            if not gate.dummy and gate.net == rail:
                raise ValueError(f"{cell.name}: the gate net {rail} is the rail; draw that device as a dummy")

    # place
    placed, x = [], 0.0
    for island in islands:
        gate_x, regions, end = _place(island, x)
        placed.append((island, gate_x, regions, x, end))
        x = end + ISLAND_SPACE
    width = placed[-1][4]
    top = max(gate.width for island in islands for gate in island.gates)

    region_x = {}
    for _, _, regions, _, _ in placed:
        for region in regions:
            region_x.setdefault(region.net, []).append(region.x)
    ties = sorted(net for net in region_x if net in gate_nets)
    strapped = {net: xs for net, xs in region_x.items()
                if net != rail and net not in ties and (len(xs) > 1 or net not in internal)}

    # Metal2 strap levels and the tie level above them
    strap_spans = _spans(strapped, VIA_HALF)
    level = _colour(strap_spans, tech.rule("Mn.d") / METAL2_STRAP, METAL2_SPACE, levels)
    count = max(level.values(), default=-1) + 1
    level_y = [tech.snap(FIRST_LEVEL + index * LEVEL_PITCH) for index in range(count)]
    tie_y = tech.snap(level_y[-1] + TIE_OFFSET) if level_y else FIRST_LEVEL

    # region columns
    column_top = {}
    for net, xs in region_x.items():
        for x in xs:
            via = level_y[level[net]] if net in strapped else tie_y if net in ties else None
            column_top[(net, x)] = via
    tops = []
    for _, _, regions, _, _ in placed:
        for region in regions:
            contact_top = region.contacts_y[-1] + CONTACT / 2 + METAL1_CAP
            via = column_top[(region.net, region.x)]
            if via is not None:
                high = max(contact_top, via + VIA_HALF)
                low = min(region.contacts_y[0] - CONTACT / 2 - METAL1_CAP, via - VIA_HALF)
                high = max(high, low + tech.rule("M1.d") / DRAIN_COLUMN)
                tops.append(tech.snap_up(high))
            else:
                tops.append(contact_top)
    rail_y = tech.snap(-max(METAL1_SPACE + STRAP / 2 - (CONTACT_ENCLOSURE - METAL1_CAP), GATE_CLEARANCE))
    track_base = tech.snap_up(max(max(tops) + METAL1_SPACE + STRAP / 2, top + GATE_CLEARANCE))

    # gate tracks, with the tied regions' vias on them
    reach = {}
    for island, gate_x, _, _, _ in placed:
        for gate, x in zip(island.gates, gate_x):
            if not gate.dummy:
                reach.setdefault(gate.net, []).append(x)
    for net in ties:
        reach[net] += region_x[net]
    track_spans = _spans(reach, VIA_HALF)
    track = _colour(track_spans, tech.rule("M1.d") / STRAP, METAL1_SPACE, tracks)

    def track_y(net):
        return tech.snap(track_base + track[net] * TRACK_PITCH)

    boxes = {}
    index = 0
    for island, gate_x, regions, start, end in placed:
        _draw_activ(cell, island, gate_x, regions, start, end)
        for region in regions:
            for contact_y in region.contacts_y:
                cell.rect("Cont", region.x - CONTACT / 2, contact_y - CONTACT / 2,
                          region.x + CONTACT / 2, contact_y + CONTACT / 2)
            via = column_top[(region.net, region.x)]
            contact_low = region.contacts_y[0] - CONTACT / 2 - METAL1_CAP
            if via is not None:
                contact_low = min(contact_low, via - VIA_HALF)
            if region.net == rail:
                cell.rect("Metal1", region.x - SOURCE_COLUMN / 2, rail_y, region.x + SOURCE_COLUMN / 2,
                          region.contacts_y[-1] + CONTACT / 2 + METAL1_CAP)
            else:
                cell.rect("Metal1", region.x - DRAIN_COLUMN / 2, contact_low, region.x + DRAIN_COLUMN / 2, tops[index])
            if via is not None:
                cell.rect("Via1", region.x - VIA1 / 2, via - VIA1 / 2, region.x + VIA1 / 2, via + VIA1 / 2)
            if region.net in ties:
                y = track_y(region.net)
                cell.rect("Via1", region.x - VIA1 / 2, y - VIA1 / 2, region.x + VIA1 / 2, y + VIA1 / 2)
                cell.rect("Metal2", region.x - METAL2_STRAP / 2, via - VIA_HALF, region.x + METAL2_STRAP / 2,
                          y + VIA_HALF)
            index += 1

        # gates: dummies down to the rail, the others up to their tracks
        for gate, x in zip(island.gates, gate_x):
            pad = max(gate.length, PAD)
            contact_y = rail_y if gate.dummy else track_y(gate.net)
            if gate.dummy:
                cell.rect("GatPoly", x - gate.length / 2, contact_y, x + gate.length / 2, gate.width + END_CAP)
            else:
                cell.rect("GatPoly", x - gate.length / 2, -END_CAP, x + gate.length / 2, contact_y)
            cell.rect("GatPoly", x - pad / 2, contact_y - PAD / 2, x + pad / 2, contact_y + PAD / 2)
            cell.rect("Cont", x - CONTACT / 2, contact_y - CONTACT / 2, x + CONTACT / 2, contact_y + CONTACT / 2)

    for net, (x0, x1) in track_spans.items():
        boxes[("track", net)] = _strap(cell, "Metal1", x0, x1, track_y(net), STRAP, tech.rule("M1.d"))
    # A strap with straps over and under it along its whole length can only be reached from
    # the side, so it runs on past the end of the row.
    for net, (x0, x1) in strap_spans.items():
        index = level[net]
        covered = [any(level[other] == index + step and strap_spans[other][0] <= x0 + 1e-9
                       and strap_spans[other][1] >= x1 - 1e-9 for other in strap_spans) for step in (-1, 1)]
        if all(covered):
            x1 = max(x1, width + SIDE_ACCESS)
        boxes[("strap", net)] = _strap(cell, "Metal2", x0, x1, level_y[index], METAL2_STRAP, tech.rule("Mn.d"))
    boxes["rail"] = _strap(cell, "Metal1", 0.0, width, rail_y, STRAP, tech.rule("M1.d"))

    if kind == "pmos":
        implant = tech.rule("pSD.i")
        narrow = any(region.narrow for _, _, regions, _, _ in placed for region in regions)
        cell.rect("pSD", -implant, -implant, width + implant, max(top, PAD if narrow else 0.0) + implant)
    boxes["activ"] = [(start, 0.0, end, max(gate.width for gate in island.gates))
                      for island, _, _, start, end in placed]
    boxes["gate_x"] = [x for _, gate_x, _, _, _ in placed for x in gate_x]
    boxes["region_x"] = region_x
    boxes["tracks"], boxes["levels"] = track, level
    return boxes
