"""Shared-diffusion floorplan of the sense amplifier, its devices in rows as the layout will draw them."""

import dataclasses

import gdstk
import numpy

from keisense import tech
from keisense.blocks.floorplan import pack
from keisense.blocks.sense_amp import DoubleTailSizes, sense_amp
from keisense.cell import Cell
from keisense.primitives.device_row import RowDevice, device_row
from keisense.primitives.finger_row import SIDES, VIA1_HALF, draw_row
from keisense.primitives.mos_array import CONTACT, CONTACT_ENCLOSURE, STRAP, fingers

# Two neighbours of one finger width share one contact column, so the second starts this
# far before the end of the first and the shared region is as wide as an inner one
SHARED_OVERLAP = 2 * (CONTACT_ENCLOSURE + CONTACT / 2)
BREAK = tech.rule("Act.b")
# a one-gate track is lengthened to the Metal1 area rule
TRACK_END = max(VIA1_HALF, tech.rule("M1.d") / STRAP / 2)
TRACK_SPACE = tech.rule("M1.b")
METALS = ("Metal1", "Metal2")
CUTS = ("Cont", "Via1")
SPACES = {"Metal1": tech.rule("M1.b"), "Metal2": tech.rule("Mn.b")}

# Rows of the double-tail latch, each of one kind and from left to right. An entry names a
# primitive and the nets that pick exactly one of its instances in the block.
DOUBLE_TAIL_PLAN = (
    ("nmos", ("mos_array D=T", "abba_pair GA=BL")),
    ("nmos", ("mos_array D=Q", "abba_pair GA=FN", "cross_pair S=VSS", "mos_array D=QB")),
    ("nmos", ("mos_array D=SAEB", "mos_array D=X G=SAEB", "mos_array D=LN", "mos_array D=LP")),
    ("nmos", ("mos_array G=BL", "mos_array G=BLB")),
    ("pmos", ("mos_array D=FN", "mos_array D=FP", "mos_array D=SAEB", "mos_array D=X")),
    ("pmos", ("mos_array D=LN", "mos_array D=Q", "mos_array D=LP", "mos_array D=QB")),
    ("pmos", ("mos_array D=TL", "cross_pair S=TL")),
)

# The same devices with the output inverters beside the latch pairs that drive them, so that
# OA, OB, LN and LP stay in two rows, and the latch's PMOS tail among the other VDD devices.
DOUBLE_TAIL_MERGED_PLAN = (
    ("nmos", ("mos_array D=T", "abba_pair GA=BL")),
    ("nmos", ("mos_array D=Q", "mos_array D=LN", "abba_pair GA=FN", "cross_pair S=VSS", "mos_array D=LP",
              "mos_array D=QB")),
    ("nmos", ("mos_array D=SAEB", "mos_array D=X G=SAEB")),
    ("nmos", ("mos_array G=BL", "mos_array G=BLB")),
    ("pmos", ("mos_array D=FN", "mos_array D=FP", "mos_array D=SAEB", "mos_array D=X", "mos_array D=TL")),
    ("pmos", ("mos_array D=Q", "mos_array D=LN", "cross_pair S=TL", "mos_array D=LP", "mos_array D=QB")),
)

PLANS = {DoubleTailSizes: DOUBLE_TAIL_PLAN}


class PlanError(ValueError):
    pass


class NetError(ValueError):
    pass


def plan_for(sizes):
    for design, table in PLANS.items():
        if isinstance(sizes, design):
            return table
    raise PlanError(f"no shared-diffusion plan for {type(sizes).__name__}")


# resolving the plan

def _selector(kind, text):
    words = text.split()
    if not words:
        raise PlanError("an empty entry in the plan")
    pairs = {}
    for word in words[1:]:
        port, _, net = word.partition("=")
        if not port or not net:
            raise PlanError(f"plan entry {text!r}: {word!r} is not PORT=NET")
        pairs[port] = net
    return f"{words[0]}_{kind}_", pairs


def _describe(placement):
    nets = " ".join(f"{port}={net}" for port, net in placement.nets.items())
    return f"{placement.cell.name} ({nets})"


def resolve(table, block):
    """The plan's rows as (kind, [placement, ...]), every device instance of block exactly once."""
    placed = [placement for placement in block.placements if placement.cell.has_devices()]
    used = set()
    rows = []
    for number, (kind, entries) in enumerate(table, start=1):
        if kind not in tech.MODELS:
            raise PlanError(f"plan row {number}: unknown device kind {kind!r}")
        row = []
        for entry in entries:
            prefix, pairs = _selector(kind, entry)
            found = [index for index, placement in enumerate(placed)
                     if placement.cell.name.startswith(prefix)
                     and all(placement.nets.get(port) == net for port, net in pairs.items())
                     and index not in used]
            if not found:
                raise PlanError(f"plan row {number} names {kind} {entry!r}, which {block.name} does not have "
                                f"(or the plan names it twice)")
            if len(found) > 1:
                names = ", ".join(_describe(placed[index]) for index in found)
                raise PlanError(f"plan row {number}: {kind} {entry!r} matches {len(found)} instances: {names}")
            used.add(found[0])
            row.append(placed[found[0]])
        rows.append((kind, row))
    left = [_describe(placement) for index, placement in enumerate(placed) if index not in used]
    if left:
        raise PlanError(f"the plan leaves out {len(left)} instance(s) of {block.name}: {'; '.join(left)}")
    return rows


# items of a row

@dataclasses.dataclass
class Item:
    placement: object
    finger: float
    length: float
    # plain devices: gate net, and the nets at the two ends of each orientation
    gate: str = ""
    count: int = 0
    source: str = ""
    drain: str = ""
    regions: list = None

    @property
    def matched(self):
        return not self.placement.cell.name.startswith("mos_array_")

    def orientations(self):
        if self.matched:
            nets = self.placement.nets
            ports = {port.name for port in self.placement.cell.ports}
            left, right = ("SA", "SB") if "SA" in ports else ("S", "S")
            if left not in ports or right not in ports:
                raise PlanError(f"{self.placement.cell.name} has no source port at its ends")
            return [[nets[left], nets[right]]]
        first = [self.source if index % 2 == 0 else self.drain for index in range(self.count + 1)]
        second = [self.drain if index % 2 == 0 else self.source for index in range(self.count + 1)]
        return [first] if first == second else [first, second]


def _item(placement):
    devices = placement.cell.devices
    if not devices:
        raise PlanError(f"{placement.cell.name} holds no device record of its own")
    finger, length = devices[0].finger, devices[0].l
    item = Item(placement, finger, length)
    if item.matched:
        return item
    (device,) = devices
    nets = placement.nets
    item.gate, item.source, item.drain = nets[device.g], nets[device.s], nets[device.d]
    item.count = device.nf * device.m
    return item


def orient(items):
    """Regions of every item, chosen for the fewest diffusion breaks in the given order."""
    options = [item.orientations() for item in items]
    # cost and choice of each orientation of each item, by dynamic programming
    best = [[(0, None) for _ in options[0]]]
    for index in range(1, len(items)):
        row = []
        for regions in options[index]:
            costs = [(cost + (previous[-1] != regions[0]), choice)
                     for choice, ((cost, _), previous) in enumerate(zip(best[-1], options[index - 1]))]
            row.append(min(costs))
        best.append(row)
    choice = min(range(len(best[-1])), key=lambda option: best[-1][option][0])
    for index in range(len(items) - 1, -1, -1):
        items[index].regions = options[index][choice]
        choice = best[index][choice][1]
    return sum(items[index].regions[-1] != items[index + 1].regions[0] for index in range(len(items) - 1))


# pieces: one draw_row diffusion of plain devices, or one matched cell

@dataclasses.dataclass
class Piece:
    items: list
    kind: str
    finger: float
    length: float
    x: float = 0.0
    tracks: dict = None
    # metal at x = 0 as (x0, y0, x1, y1, layer, net), gate tracks left out
    outline: list = None
    # diffusion drawn from the previous piece to this one when a wide shared region joins them
    filler: tuple = None

    @property
    def matched(self):
        return self.items[0].matched

    @property
    def regions(self):
        if self.matched:
            return self.items[0].regions
        nets = list(self.items[0].regions)
        for item in self.items[1:]:
            nets += item.regions[1:]
        return nets

    @property
    def gates(self):
        return [(item.gate, False) for item in self.items for _ in range(item.count)]

    @property
    def source(self):
        counts = {}
        for item in self.items:
            counts[item.source] = counts.get(item.source, 0) + 1
        return max(counts, key=lambda net: (counts[net], net == self.items[0].source))

    @property
    def drains(self):
        source = self.source
        return dict(zip(dict.fromkeys(net for net in self.regions if net != source), SIDES))

    @property
    def geometry(self):
        return fingers(self.finger, self.length, len(self.gates))

    @property
    def width(self):
        if self.matched:
            x0, _, x1, _ = self.items[0].placement.cell.anchors["activ"]
            return x1 - x0
        return self.geometry.width

    def draw(self, cell, tracks):
        return draw_row(cell, self.kind, self.finger, self.length, self.gates, self.regions, self.source,
                        tracks, self.drains)

    def device_row(self):
        """The piece as a device_row primitive, with the plan's orientation, source and tracks."""
        devices, flags = [], []
        for item in self.items:
            devices.append(RowDevice(round(item.finger * item.count, 4), item.count, item.drain, item.gate,
                                     item.source))
            flags.append(item.drain != item.source and item.regions[0] == item.drain)
        cell = device_row(self.kind, self.length, devices, flipped=flags, source=self.source, tracks=self.tracks)
        if cell.anchors["regions"] != self.regions:
            raise PlanError(f"device_row drew the regions {cell.anchors['regions']}, not the plan's {self.regions}")
        return cell


def _fits(piece, item):
    if piece.matched or item.matched or (piece.finger, piece.length) != (item.finger, item.length):
        return False
    if piece.regions[-1] != item.regions[0]:
        return False
    nets = set(piece.regions) | set(item.regions)
    trial = Piece(piece.items + [item], piece.kind, piece.finger, piece.length)
    return len(nets) - 1 <= len(SIDES) and trial.source in nets


def _piece_pins(boxes, source):
    """(layer, box, net, is a gate track) of the straps that draw_row returned."""
    pins = []
    for key, box in boxes.items():
        if isinstance(key, tuple):
            pins.append(("Metal2" if key[0] == "drain" else "Metal1", box, key[1], key[0] == "track"))
        elif key in ("source", "source_above"):
            pins.append(("Metal1", box, source, False))
    return pins


def _matched_pins(placement):
    pins = []
    for port in placement.cell.ports:
        if port.layer is not None:
            track = port.layer == "Metal1" and port.name not in ("S", "SA", "SB")
            pins.append((port.layer, port.box, placement.nets[port.name], track))
    return pins


def _trial_tracks(piece):
    """A track for every gate net, each on its own index, for a drawing that only measures."""
    counts = {side: 0 for side in SIDES}
    tracks = {}
    for net in dict.fromkeys(net for net, dummy in piece.gates if not dummy):
        side = piece.drains.get(net) or min(SIDES, key=lambda name: counts[name])
        tracks[net] = (side, counts[side])
        counts[side] += 1
    return tracks


def _outline(piece):
    if piece.matched:
        placement = piece.items[0].placement
        cell, pins = placement.cell, _matched_pins(placement)
        shift = -cell.anchors["activ"][0]
    else:
        cell = Cell("trial")
        pins = _piece_pins(piece.draw(cell, _trial_tracks(piece)), piece.source)
        shift = 0.0
    tracks = {(layer, tuple(round(value, 4) for value in box)) for layer, box, _, track in pins if track}
    outline = []
    for net, found in net_pieces(cell.gds, [pin[:3] for pin in pins]).items():
        for piece_of_net in found:
            for *box, layer in piece_of_net["rects"]:
                if (layer, tuple(round(value, 4) for value in box)) not in tracks:
                    x0, y0, x1, y1 = box
                    outline.append((x0 + shift, y0, x1 + shift, y1, layer, net))
    return outline


def clearance(left, right):
    """Least offset from left's diffusion start to right's at which no metal of two nets in the
    two outlines comes closer than its layer's space."""
    need = float("-inf")
    for layer in METALS:
        first = [rect for rect in left if rect[4] == layer]
        second = [rect for rect in right if rect[4] == layer]
        if not first or not second:
            continue
        space = SPACES[layer]
        a = numpy.array([rect[:4] for rect in first], dtype=float)
        b = numpy.array([rect[:4] for rect in second], dtype=float)
        other = numpy.array([[x[5] != y[5] for y in second] for x in first])
        level = (a[:, None, 1] < b[None, :, 3] + space) & (b[None, :, 1] < a[:, None, 3] + space)
        mask = other & level
        if mask.any():
            need = max(need, float(numpy.max((a[:, None, 2] + space - b[None, :, 0])[mask])))
    return need


def pieces(items, kind, separate=False):
    """Group oriented items into draw_row diffusions and matched cells, each with its x.

    With separate, neighbours of different finger widths get a diffusion break instead of a
    step, as the layout draws them: abutted, their contact columns come 0.14 um apart (Cnt.b,
    M1.b) on the kit's DRC deck.
    """
    found = []
    for item in items:
        if found and _fits(found[-1], item):
            found[-1].items.append(item)
        else:
            found.append(Piece([item], kind, item.finger, item.length))
    for piece in found:
        piece.outline = _outline(piece)
    for index, piece in enumerate(found):
        if not index:
            continue
        previous = found[index - 1]
        end = previous.x + previous.width
        step = junction(previous, piece)
        if separate and step == 0.0:
            step = BREAK
        nominal = end + step
        if separate and nominal >= end:
            # straps of one net on two separate diffusions keep the space as well
            needed = clearance([rect[:5] + ("left",) for rect in previous.outline],
                               [rect[:5] + ("right",) for rect in piece.outline])
        else:
            needed = clearance(previous.outline, piece.outline)
        piece.x = max(nominal, tech.snap_up(previous.x + needed)) if needed > float("-inf") else nominal
        shared = nominal < end if separate else previous.regions[-1] == piece.regions[0]
        if piece.x > nominal and shared:
            # Metal of two other nets keeps the pieces apart, so the shared region widens and
            # its two contact columns keep the contact space.
            piece.x = max(piece.x, end + CONTACT + tech.rule("Cnt.b") - SHARED_OVERLAP)
            if piece.x > end:
                piece.filler = (end, piece.x, min(previous.finger, piece.finger))
    return found


def junction(left, right):
    """Offset from the end of one piece to the start of the next: shared, abutted or broken."""
    if left.regions[-1] != right.regions[0]:
        return BREAK
    if left.finger == right.finger:
        return -SHARED_OVERLAP
    # A different finger width needs a step in the diffusion, so both end regions stay whole
    # and the step keeps every gate clear of the wider piece's diffusion.
    return 0.0


def _assign_tracks(row_pieces):
    """Gate tracks of every draw_row piece, so that tracks of two nets never meet."""
    taken = {}

    def free(slot, net, x0, x1):
        return all(other == net or x1 + TRACK_SPACE <= start or end + TRACK_SPACE <= x0
                   for start, end, other in taken.get(slot, []))

    # a matched cell's gate tracks are its Metal1 ports other than the source straps
    for piece in row_pieces:
        if piece.matched:
            cell = piece.items[0].placement.cell
            x0, y0, _, y1 = cell.anchors["activ"]
            for layer, (left, bottom, right, top), _, track in _matched_pins(piece.items[0].placement):
                if track:
                    side = SIDES[0] if bottom + top > y0 + y1 else SIDES[1]
                    taken.setdefault((side, 0), []).append((piece.x + left - x0, piece.x + right - x0, None))
    for piece in row_pieces:
        if piece.matched:
            continue
        geometry = piece.geometry
        drains = piece.drains
        piece.tracks = {}
        gate_x = [piece.x + x for x in geometry.gate_x]
        region_x = [piece.x + x for x in geometry.centres]
        real = [x for x, (net, dummy) in zip(gate_x, piece.gates) if not dummy]
        # nets tied to their own drains have one side to choose from, so they go first
        nets = sorted(dict.fromkeys(net for net, dummy in piece.gates if not dummy), key=lambda net: net not in drains)
        for net in nets:
            reached = real + [x for x, region in zip(region_x, piece.regions) if region == net]
            x0, x1 = min(reached) - TRACK_END, max(reached) + TRACK_END
            sides = [drains[net]] if net in drains else list(SIDES)
            index = 0
            while True:
                side = next((side for side in sides if free((side, index), net, x0, x1)), None)
                if side:
                    break
                index += 1
            piece.tracks[net] = (side, index)
            taken.setdefault((side, index), []).append((x0, x1, net))
    return row_pieces


def draw_plan_row(name, kind, items, separate=False, cache=None):
    """A row cell drawn from items, with its pins as anchors["pins"] (layer, box, net).

    Each run of plain devices is a device_row primitive drawn as the plan orients it, and
    each matched group its own primitive. cache, a dict by cell name, lets rows of one
    block share a device row that they draw alike.
    """
    breaks = orient(items)
    row_pieces = _assign_tracks(pieces(items, kind, separate))
    row = Cell(name)
    pins = []

    def shifted(box, x):
        x0, y0, x1, y1 = box
        return (x0 + x, y0, x1 + x, y1)

    for number, piece in enumerate(row_pieces):
        if piece.filler:
            start, stop, height = piece.filler
            row.rect("Activ", start, 0.0, stop, height)
            if kind == "pmos":
                implant = tech.rule("pSD.i")
                row.rect("pSD", start, -implant, stop, height + implant)
        if piece.matched:
            placement = piece.items[0].placement
            x0 = placement.cell.anchors["activ"][0]
            row.place(placement.cell, piece.x - x0, 0.0)
            pins += [(layer, shifted(box, piece.x - x0), net) for layer, box, net, _ in _matched_pins(placement)]
            continue
        cell = piece.device_row()
        if cache is not None:
            cell = cache.setdefault(cell.name, cell)
        row.place(cell, piece.x, 0.0)
        pins += [(layer, shifted(box, piece.x), net) for layer, box, net, _ in
                 _piece_pins(cell.anchors["boxes"], piece.source)]
    row.anchors["pins"] = pins
    row.anchors["breaks"] = breaks
    row.anchors["pieces"] = len(row_pieces)
    row.anchors["kind"] = kind
    return row


# nets of the drawn floorplan

def _polygons(cell, layer):
    number, datatype = tech.LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


def _centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round((x0 + x1) / 2, 4), round((y0 + y1) / 2, 4))


class _Groups:
    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def net_pieces(cell, pins):
    """Connected metal of cell, each piece with its net, metal and cuts.

    pins lists (layer, box, net) of drawn metal whose net is known. Metal1 and Metal2 are
    merged by layer and joined through Via1. Every piece must reach exactly one net.
    Returns {net: [piece, ...]}, each piece a dict of layer lengths, cut counts and rects.
    """
    shapes = []
    for layer in METALS:
        originals = _polygons(cell, layer)
        for polygon in gdstk.boolean(originals, [], "or"):
            shapes.append((layer, polygon))
    groups = _Groups(len(shapes))

    def owner(layer, point):
        found = [index for index, (shape_layer, polygon) in enumerate(shapes)
                 if shape_layer == layer and polygon.contain(point)]
        return found[0] if found else None

    vias = sorted({_centre(polygon) for polygon in _polygons(cell, "Via1")})
    for point in vias:
        lower, upper = owner("Metal1", point), owner("Metal2", point)
        if lower is None or upper is None:
            raise NetError(f"Via1 at {point} lacks Metal1 or Metal2")
        groups.join(lower, upper)

    nets = {}
    for layer, box, net in pins:
        point = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        index = owner(layer, point)
        if index is None:
            raise NetError(f"pin of {net} at {point} has no {layer} under it")
        root = groups.find(index)
        if nets.setdefault(root, net) != net:
            raise NetError(f"nets {nets[root]} and {net} meet in {layer} at {point}")
    for index, (layer, polygon) in enumerate(shapes):
        if groups.find(index) not in nets:
            raise NetError(f"{layer} at {_centre(polygon)} belongs to no net")

    pieces = {}
    for index, (layer, polygon) in enumerate(shapes):
        root = groups.find(index)
        piece = pieces.setdefault(root, {"net": nets[root], "metal": {name: 0.0 for name in METALS},
                                         "cuts": {cut: 0 for cut in CUTS}, "rects": [], "shapes": []})
        # a drawn shape counts as half its perimeter, its length plus its width for a wire
        piece["metal"][layer] += polygon.perimeter() / 2
        piece["shapes"].append((layer, polygon))
    for layer in METALS:
        for polygon in _polygons(cell, layer):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if len(polygon.points) == 4:
                index = owner(layer, _centre(polygon))
                pieces[groups.find(index)]["rects"].append((x0, y0, x1, y1, layer))
    for layer, box, net in pins:
        index = owner(layer, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
        pieces[groups.find(index)]["rects"].append((*box, layer))
    for point in vias:
        pieces[groups.find(owner("Metal1", point))]["cuts"]["Via1"] += 1
    for point in sorted({_centre(polygon) for polygon in _polygons(cell, "Cont")}):
        index = owner("Metal1", point)
        if index is None:
            raise NetError(f"contact at {point} has no Metal1 over it")
        pieces[groups.find(index)]["cuts"]["Cont"] += 1

    by_net = {}
    for piece in pieces.values():
        by_net.setdefault(piece["net"], []).append(piece)
    return by_net


def spacing_faults(by_net):
    """Pairs of nets whose metal on one layer comes closer than the layer's space, as
    (layer, net, net, (x, y)) with a point of the first net's shape."""
    shapes = [(layer, polygon, net) for net, found in by_net.items() for piece in found
              for layer, polygon in piece["shapes"]]
    faults = []
    for index, (layer, polygon, net) in enumerate(shapes):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        space = SPACES[layer]
        # a shape grown by just under the space overlaps a neighbour that is too close
        grown = None
        for other_layer, other, other_net in shapes[index + 1:]:
            if other_layer != layer or other_net == net:
                continue
            (a0, b0), (a1, b1) = other.bounding_box()
            if a0 >= x1 + space or a1 <= x0 - space or b0 >= y1 + space or b1 <= y0 - space:
                continue
            grown = grown or gdstk.offset(polygon, space - tech.GRID / 10)
            if gdstk.boolean(grown, other, "and"):
                faults.append((layer, net, other_net, _centre(polygon)))
    return faults


def plan_rows(block, table):
    """The drawn rows of block as the plan lays them out."""
    rows, cache = [], {}
    for number, (kind, placements) in enumerate(resolve(table, block), start=1):
        items = [_item(placement) for placement in placements]
        rows.append(draw_plan_row(f"{block.name}_row{number}", kind, items, cache=cache))
    return rows


@dataclasses.dataclass
class Floorplan:
    cell: Cell
    width: float
    height: float
    rows: list
    # every pin as (layer, box, net) in the floorplan's coordinates
    pins: list

    @property
    def area(self):
        return self.width * self.height


def shared_floorplan(block, table, width=None):
    """The rows of block packed in one ring with an n-well tap strip, and every pin placed."""
    rows = plan_rows(block, table)
    cell, (outer_width, outer_height) = pack(rows, f"{block.name}_shared_floorplan", width)
    origins = {placement.cell.name: placement.origin for placement in cell.placements}
    pins = []
    for row in rows:
        x, y = origins[row.name]
        pins += [(layer, (x0 + x, y0 + y, x1 + x, y1 + y), net) for layer, (x0, y0, x1, y1), net in row.anchors["pins"]]
    if "tap" in cell.anchors:
        pins.append(("Metal1", cell.anchors["tap"], "VDD"))
    (x0, y0, x1, y1), ring = cell.anchors["ring"]
    for box in ((x0 - ring, y0 - ring, x1 + ring, y0), (x0 - ring, y1, x1 + ring, y1 + ring),
                (x0 - ring, y0, x0, y1), (x1, y0, x1 + ring, y1)):
        pins.append(("Metal1", box, "VSS"))
    return Floorplan(cell, outer_width, outer_height, rows, pins)


def design_floorplan(sizes, width=None):
    block = sense_amp(sizes)
    return block, shared_floorplan(block, plan_for(sizes), width)


def input_finger_areas(sizes, counts=(4, 8, 12)):
    """Floorplan width, height and area at each input-pair finger count, w and l unchanged."""
    table = []
    for count in counts:
        _, plan = design_floorplan(dataclasses.replace(sizes, input_nf=count))
        table.append((count, plan.width, plan.height, plan.area))
    return table
