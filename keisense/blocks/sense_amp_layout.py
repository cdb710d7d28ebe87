"""Layout of the sense amplifier: the plan's device rows in one ring, routed on Metal2 to Metal4."""

import bisect
import dataclasses
import heapq

import gdstk

from keisense import tech
from keisense.blocks.floorplan import CELL_SPACE, TAP_WIDTH, _well_margins, ring_around, tap_strip
from keisense.blocks.sense_amp import DEFAULT, sense_amp
from keisense.blocks.sense_amp_plan import (DOUBLE_TAIL_MERGED_PLAN, DOUBLE_TAIL_PLAN, _item, draw_plan_row, net_pieces,
                                            resolve)
from keisense.cell import Cell
from keisense.primitives import ring_clearance, tap_ring
from keisense.primitives.rings import RING_WIDTH


def device_rows(block, table):
    """The drawn rows of block, each with its pins as anchors["pins"] (layer, box, net)."""
    rows, cache = [], {}
    for number, (kind, placements) in enumerate(resolve(table, block), start=1):
        rows.append(draw_plan_row(f"{block.name}_row{number}", kind, [_item(placement) for placement in placements],
                                  separate=True, cache=cache))
    return rows


def flat_devices(block):
    """Every device of block with its nets named as in block, one record per instance."""
    found = []
    for placement in block.placements:
        nets = placement.nets
        for device in placement.cell.devices:
            found.append(dataclasses.replace(device, d=nets[device.d], g=nets[device.g], s=nets[device.s],
                                             b=nets[device.b]))
    return found


# Shelves of plan rows by number, bottom to top. The tail, SAE inverter, X driver and the
# FN and FP precharge sit at the left above one another, so SAE and X stay short, and the
# input pair's drain straps run under the coupling pair.
DOUBLE_TAIL_SHELVES = (((4, 1), (3, 2)), ((5, 7, 6),))


@dataclasses.dataclass(frozen=True)
class LayoutPlan:
    """One way to lay the double-tail out: its rows, their shelves, whether the shelves are
    centred, and the Metal1 space from the input pair's source straps to its gate tracks
    (None for M1.b). doc/studies/layout.md records each with its figures."""

    table: tuple
    shelves: tuple
    centre: bool
    input_track_space: float = None


LAYOUTS = {
    # the first layout: rows packed from the left
    "first": LayoutPlan(DOUBLE_TAIL_PLAN, DOUBLE_TAIL_SHELVES, False),
    # the first layout with the input pair's gate tracks 0.54 um from its source straps
    "first_spaced": LayoutPlan(DOUBLE_TAIL_PLAN, DOUBLE_TAIL_SHELVES, False, 0.54),
    # the spaced input pair, and of 640 shelf orders ranked by routed length on OA, OB, FN
    # and FP, the one whose extraction held the least wiring of the five extracted
    "spaced": LayoutPlan(DOUBLE_TAIL_PLAN, (((1,), (4, 3, 2)), ((7, 5, 6),)), True, 0.54),
    # the output inverters beside the latch pairs, with the spaced input pair
    "merged": LayoutPlan(DOUBLE_TAIL_MERGED_PLAN, (((1,), (4, 3, 2)), ((6, 5),)), True, 0.54),
}

# Rows of the mirrored layout. The matched pairs stand on one line, the spine, each with its
# A side above that line and its B side below, and every plain device of one side of the
# latch has its partner of the other side drawn alike and placed as its mirror image below
# the spine. So FN and FP, OA and OB, LN and LP, Q and QB and BL and BLB reach pins that are
# mirror images of each other, and the router draws each pair's wires as mirror images.
DOUBLE_TAIL_MIRRORED_PLAN = (
    ("nmos", ("mos_array D=SAEB", "mos_array D=X G=SAEB")),
    ("nmos", ("abba_pair GA=BL", "mos_array D=T")),
    ("nmos", ("abba_pair GA=FN",)),
    ("nmos", ("cross_pair S=VSS",)),
    ("nmos", ("mos_array G=BL",)),
    ("nmos", ("mos_array G=BLB",)),
    ("nmos", ("mos_array D=LN", "mos_array D=Q")),
    ("nmos", ("mos_array D=LP", "mos_array D=QB")),
    ("pmos", ("cross_pair S=TL",)),
    ("pmos", ("mos_array D=TL",)),
    ("pmos", ("mos_array D=SAEB", "mos_array D=X")),
    ("pmos", ("mos_array D=FN", "mos_array D=LN", "mos_array D=Q")),
    ("pmos", ("mos_array D=FP", "mos_array D=LP", "mos_array D=QB")),
)

# the differential nets in pairs, the net whose pins lie above the spine first
MIRROR_PAIRS = (("FN", "FP"), ("OA", "OB"), ("BL", "BLB"), ("LN", "LP"), ("Q", "QB"))
# The clock nets, drawn mirror-symmetric about the spine, so that they couple to both nets of
# each pair alike. X, the cancelling devices' node, is routed as any other net: drawn
# symmetric as well, its wiring grew from 7.0 to 9.5 fF and energy from 183 to 209 fJ
# (doc/studies/layout.md).
SYMMETRIC_NETS = ("SAE", "SAEB")


@dataclasses.dataclass(frozen=True)
class MirrorPlan:
    """A layout mirror-symmetric about its spine, the line through the middle of the matched
    pairs' diffusions. nmos and pmos name the spine's rows of each kind from the left.
    above lists (row, spine row) for each row placed above the spine, over that spine row as
    far as its neighbours allow, and partners maps each of them to the row placed as its
    mirror image below the spine; below lists (row, spine row) for rows of nets that have no
    partner, placed below the spine where the partners leave room. The n-well holds the
    PMOS rows at the right, with an n+ tap strip along its top and another along its bottom."""

    table: tuple
    nmos: tuple
    pmos: tuple
    above: tuple
    partners: dict
    below: tuple = ()
    input_track_space: float = None


# The spine holds the input pair with the preamplifier's tail, the coupling pair and both
# latch pairs; above it stand the BL cancelling device, the output inverters' halves on the
# OA side and the FN precharge, and their partners mirrored below; the SAE inverter's and X
# driver's NMOS halves and the latch's PMOS tail stand below, their PMOS halves above.
LAYOUTS["mirrored"] = MirrorPlan(DOUBLE_TAIL_MIRRORED_PLAN, (2, 3, 4), (9,),
                                 ((5, 3), (7, 4), (12, 9), (11, 9)), {5: 6, 7: 8, 12: 13},
                                 ((1, 3), (10, 9)), 0.54)
DEFAULT_LAYOUT = "mirrored"


def arrange(rows, shelves, name, centre=False):
    """Rows placed on shelves, NMOS below, PMOS in one n-well with an n+ tap strip along its
    top, and one p+ ring around all. The tap strip and ring are anchors as in pack().

    With centre, every shelf is centred on the widest one, so that rows of a mirror pair
    stack on one axis; otherwise each shelf starts at the left.
    """
    numbers = sorted(number for kind in shelves for shelf in kind for number in shelf)
    if numbers != list(range(1, len(rows) + 1)):
        raise ValueError(f"shelves {shelves} must name each of the {len(rows)} rows once")
    nmos, pmos = ([[rows[number - 1] for number in shelf] for shelf in kind] for kind in shelves)
    if any(row.anchors["kind"] != "nmos" for shelf in nmos for row in shelf) or any(
            row.anchors["kind"] != "pmos" for shelf in pmos for row in shelf):
        raise ValueError("NMOS rows go on the lower shelves and PMOS rows on the upper ones")
    cell = Cell(name)

    def width(shelf):
        return sum(row.bbox()[2] - row.bbox()[0] for row in shelf) + CELL_SPACE * (len(shelf) - 1)

    widest = max(width(shelf) for kind in (nmos, pmos) for shelf in kind)

    def start(shelf):
        return tech.snap((widest - width(shelf)) / 2) if centre else 0.0

    def place(shelf_rows, y):
        for shelf in shelf_rows:
            x = start(shelf)
            for row in shelf:
                x0, y0, x1, _ = row.bbox()
                cell.place(row, x - x0, y - y0)
                x += x1 - x0 + CELL_SPACE
            y += max(row.bbox()[3] - row.bbox()[1] for row in shelf) + CELL_SPACE
        return y - CELL_SPACE

    top_of_nmos = place(nmos, 0.0)
    enclosure, gap = _well_margins()
    well_bottom = top_of_nmos + gap
    top_of_pmos = place(pmos, well_bottom + enclosure)
    p_left = min(start(shelf) for shelf in pmos)
    p_right = max(start(shelf) + width(shelf) for shelf in pmos)
    tap_bottom = top_of_pmos + enclosure
    tap_top = tap_bottom + TAP_WIDTH
    cell.rect("NWell", p_left - enclosure, well_bottom, p_right + enclosure, tap_top + tech.rule("NW.e"))
    cell.anchors["tap"] = tap_strip(cell, p_left, p_right, tap_bottom)
    cell.anchors["ring"] = ring_around(cell)
    return cell


def _activ_middle(row):
    """Middle height of a row's diffusion, in the row's own coordinates."""
    boxes = _polygon_boxes(row.gds, "Activ")
    if not boxes:
        raise ValueError(f"{row.name} holds no diffusion")
    return (min(box[1] for box in boxes) + max(box[3] for box in boxes)) / 2


def _reflected_box(box):
    x0, y0, x1, y1 = box
    return (x0, -y1, x1, -y0)


def _pack(items, left, right=None):
    """x of each (wanted x, width, fixed) item, none closer than CELL_SPACE to another and all
    between left and right (None for no right edge). A fixed item keeps its x.

    The others, from the left in order of their wanted x, start there and move right past
    what they meet; if they then pass the right edge, those after the last fixed item move
    back left together as far as the right edge needs. Where that leaves no room, each in
    turn takes the place nearest its wanted x in a gap that holds it.
    """
    try:
        return _pack_in_order(items, left, right)
    except ValueError as error:
        if right is None:
            raise
        first = error
    try:
        return _pack_in_gaps(items, left, right)
    except ValueError:
        raise first from None


def _pack_in_order(items, left, right):
    taken = sorted((x, x + width) for x, width, pinned in items if pinned)
    order = sorted((index for index, item in enumerate(items) if not item[2]), key=lambda index: items[index][0])
    placed = {index: items[index][0] for index, item in enumerate(items) if item[2]}
    for index in order:
        wanted, width, _ = items[index]
        x = max(wanted, left)
        moved = True
        while moved:
            moved = False
            for start, stop in taken:
                if x < stop + CELL_SPACE - EPS and start < x + width + CELL_SPACE - EPS:
                    x, moved = stop + CELL_SPACE, True
        placed[index] = x
        taken.append((x, x + width))
    if right is not None:
        end = max((placed[index] + items[index][1] for index in placed), default=left)
        if end > right + EPS:
            barrier = max((x + width for x, width, pinned in items if pinned), default=left - CELL_SPACE)
            free = [index for index in order if placed[index] >= barrier]
            room = min((placed[index] for index in free), default=barrier) - max(barrier + CELL_SPACE, left)
            if end - right > room + EPS:
                raise ValueError(f"rows of {sum(items[index][1] for index in free):.3f} um do not fit "
                                 f"between {left:.3f} and {right:.3f} um")
            for index in free:
                placed[index] = tech.snap(placed[index] - (end - right))
    return [placed[index] for index in range(len(items))]


def _pack_in_gaps(items, left, right):
    taken = sorted((x, x + width) for x, width, pinned in items if pinned)
    placed = {index: items[index][0] for index, item in enumerate(items) if item[2]}
    for index in sorted((index for index, item in enumerate(items) if not item[2]), key=lambda index: items[index][0]):
        wanted, width, _ = items[index]
        edges = sorted(taken)
        starts = [left] + [stop + CELL_SPACE for _, stop in edges]
        ends = [start - CELL_SPACE for start, _ in edges] + [right]
        options = [min(max(wanted, start), end - width) for start, end in zip(starts, ends) if end - start >= width - EPS]
        if not options:
            raise ValueError(f"a row of {width:.3f} um finds no gap between {left:.3f} and {right:.3f} um")
        x = tech.snap(min(options, key=lambda option: abs(option - wanted)))
        placed[index] = x
        taken.append((x, x + width))
    return [placed[index] for index in range(len(items))]


def arrange_mirrored(rows, plan, name):
    """Rows placed as plan (a MirrorPlan) lays them, mirror-symmetric about the line y = 0,
    NMOS at the left, PMOS at the right in one n-well with an n+ tap strip along its top and
    its mirror image along its bottom, and one p+ ring around all. Anchors as in arrange(),
    taps (both strips) and axis (0.0)."""
    numbers = sorted(list(plan.nmos) + list(plan.pmos) + [row for row, _ in plan.above] +
                     list(plan.partners.values()) + [row for row, _ in plan.below])
    if numbers != list(range(1, len(rows) + 1)):
        raise ValueError(f"the mirrored plan must name each of the {len(rows)} rows once, not {numbers}")
    above = [row for row, _ in plan.above]
    if any(row not in above for row in plan.partners):
        raise ValueError("a partner belongs to a row placed above the spine")
    spine_rows = list(plan.nmos) + list(plan.pmos)
    if any(over not in spine_rows for _, over in plan.above + plan.below):
        raise ValueError("a row above or below the spine must name a spine row")
    for spine, kind in ((plan.nmos, "nmos"), (plan.pmos, "pmos")):
        if any(rows[number - 1].anchors["kind"] != kind for number in spine):
            raise ValueError(f"the spine's {kind} rows must be {kind}")
    for row, over in plan.above + plan.below:
        if rows[row - 1].anchors["kind"] != rows[over - 1].anchors["kind"]:
            raise ValueError(f"row {row} stands over spine row {over} of the other kind")
    for first, second in plan.partners.items():
        if rows[first - 1].anchors["kind"] != rows[second - 1].anchors["kind"]:
            raise ValueError(f"rows {first} and {second} are of different kinds")
    cell = Cell(name)
    boxes = {}

    def width(number):
        x0, _, x1, _ = rows[number - 1].bbox()
        return x1 - x0

    def put(number, x, bottom=None, middle=False, reflect=False, hang=False):
        """Place a row with its left edge at x: on the axis, above it from bottom, or below it
        down from -bottom, mirrored with reflect and as drawn with hang."""
        row = rows[number - 1]
        x0, y0, x1, y1 = row.bbox()
        if middle:
            y = -_activ_middle(row)
        elif reflect:
            y = -bottom + y0
        elif hang:
            y = -bottom - y1
        else:
            y = bottom - y0
        origin = cell.place(row, x - x0, y, reflect=reflect)
        boxes[number] = (x0 + origin[0], (-y1 if reflect else y0) + origin[1], x1 + origin[0],
                         (-y0 if reflect else y1) + origin[1])

    def spine(numbers, x):
        for number in numbers:
            put(number, x, middle=True)
            x = boxes[number][2] + CELL_SPACE
        return x - CELL_SPACE

    def sides(numbers, left, right):
        reach = max(max(boxes[number][3], -boxes[number][1]) for number in numbers)
        bottom = tech.snap_up(reach + CELL_SPACE)

        def wanted(number, over):
            return tech.snap((boxes[over][0] + boxes[over][2] - width(number)) / 2)

        upper = [(row, over) for row, over in plan.above if over in numbers]
        if right is None:
            right = max(boxes[number][2] for number in numbers)
            if sum(width(row) for row, _ in upper) + CELL_SPACE * (len(upper) - 1) > right - left:
                right = None
        xs = _pack([(wanted(row, over), width(row), False) for row, over in upper], left, right)
        for (row, _), x in zip(upper, xs):
            put(row, x, bottom=bottom)
            if row in plan.partners:
                put(plan.partners[row], x, bottom=bottom, reflect=True)
        lower = [(row, over) for row, over in plan.below if over in numbers]
        fixed = [(boxes[partner][0], width(partner), True) for row, partner in plan.partners.items()
                 if partner in boxes and any(row == item for item, _ in upper)]
        xs = _pack(fixed + [(wanted(row, over), width(row), False) for row, over in lower], left, right)
        for (row, _), x in zip(lower, xs[len(fixed):]):
            put(row, x, bottom=bottom, hang=True)

    n_right = spine(plan.nmos, 0.0)
    sides(plan.nmos, 0.0, n_right)
    n_right = max(box[2] for box in boxes.values())
    enclosure, gap = _well_margins()
    well_left = n_right + gap
    spine(plan.pmos, well_left + enclosure)
    # the PMOS rows may reach past the spine to the right, where the well grows with them
    sides(plan.pmos, well_left + enclosure, None)
    pmos = [number for number in boxes if rows[number - 1].anchors["kind"] == "pmos"]
    p_left = min(boxes[number][0] for number in pmos)
    p_right = max(boxes[number][2] for number in pmos)
    p_top = max(max(boxes[number][3], -boxes[number][1]) for number in pmos)
    tap_bottom = p_top + enclosure
    tap_top = tap_bottom + TAP_WIDTH
    cell.rect("NWell", p_left - enclosure, -tap_top - tech.rule("NW.e"), p_right + enclosure, tap_top + tech.rule("NW.e"))
    taps = [tap_strip(cell, p_left, p_right, bottom) for bottom in (tap_bottom, -tap_top)]
    cell.anchors["tap"] = taps[0]
    cell.anchors["taps"] = taps

    x0, y0, x1, y1 = cell.bbox()
    reach = tech.snap_up(max(y1, -y0) + ring_clearance())
    margin = ring_clearance()
    ring = tap_ring(tech.snap_up(x1 - x0 + 2 * margin), 2 * reach)
    origin = cell.place(ring, x0 - margin, -reach)
    opening = ring.anchors["opening"]
    cell.anchors["ring"] = (tuple(value + origin[index % 2] for index, value in enumerate(opening)), RING_WIDTH)
    cell.anchors["axis"] = 0.0
    return cell


def _floorplan(block, table, shelves=DOUBLE_TAIL_SHELVES, centre=False, mirror=None):
    rows = device_rows(block, table)
    if mirror is None:
        core = arrange(rows, shelves, f"{block.name}_core", centre)
    else:
        core = arrange_mirrored(rows, mirror, f"{block.name}_core")
    placed = {placement.cell.name: placement for placement in core.placements}
    pins = []
    for row in rows:
        x, y = placed[row.name].origin
        for layer, box, net in row.anchors["pins"]:
            if placed[row.name].reflected:
                box = _reflected_box(box)
            x0, y0, x1, y1 = box
            pins.append((layer, (x0 + x, y0 + y, x1 + x, y1 + y), net))
    for tap in core.anchors.get("taps", [core.anchors["tap"]]):
        pins.append(("Metal1", tap, "VDD"))
    (x0, y0, x1, y1), ring = core.anchors["ring"]
    for box in ((x0 - ring, y0 - ring, x1 + ring, y0), (x0 - ring, y1, x1 + ring, y1 + ring),
                (x0 - ring, y0, x0, y1), (x1, y0, x1 + ring, y1)):
        pins.append(("Metal1", box, "VSS"))
    return core, pins


# routing grid: Metal2 and Metal4 run vertically, Metal3 horizontally, vias join them at a node

PITCH = 0.46
WIRE = tech.rule("Mn.a")
CUT = tech.rule("Vn.a")
VIA_PAD = CUT + 2 * tech.rule("Vn.c1")
SPACE = tech.rule("Mn.b")
METAL1_SPACE = tech.rule("M1.b")
WIDTHS = {"Metal1": tech.rule("M1.a"), "Metal2": WIRE, "Metal3": WIRE, "Metal4": WIRE}
VIA1_SPACE = tech.rule("V1.b")
VIA_COST = 0.6
# a Metal2 piece that holds only a Via1 and a Via2 is lengthened to the area rule
STUB_LENGTH = tech.snap_up(tech.rule("Mn.d") / WIRE)
ROUTE_LAYERS = ("Metal2", "Metal3", "Metal4")
ROUTE_VIAS = ("Via2", "Via3")
# Metal4 only relieves Metal2 where the rows leave no way through
STEP_COST = (PITCH, PITCH, 1.5 * PITCH)
# short nets on the swinging nodes first, the supplies last
NET_ORDER = ("FN", "FP", "X", "SAE", "SAEB", "OA", "OB", "T", "TL", "LN", "LP", "BL", "BLB", "Q", "QB", "VSS", "VDD")
EPS = 1e-6
REACH = 3 * PITCH
# price of a node beside a mirrored pair's wire for the nets routed after it
KEEP_AWAY = 2 * PITCH
# a step along the axis on Metal3, for the nets that are not mirrored pairs
AXIS_STEP = 0.4 * PITCH


class RouteError(ValueError):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


def _overlaps(a, b, gap=0.0):
    return (a[0] < b[2] + gap - EPS and b[0] < a[2] + gap - EPS and
            a[1] < b[3] + gap - EPS and b[1] < a[3] + gap - EPS)


def _distance(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _gap(a, b):
    xs = sorted((max(a[0], b[0]), min(a[2], b[2])))
    ys = sorted((max(a[1], b[1]), min(a[3], b[3])))
    return (xs[0], ys[0], xs[1], ys[1])


def _neck(a, b):
    """Narrowest part of the union of two meeting rectangles, as far as their overlap decides it."""
    nested_x = (a[0] >= b[0] - EPS and a[2] <= b[2] + EPS) or (b[0] >= a[0] - EPS and b[2] <= a[2] + EPS)
    nested_y = (a[1] >= b[1] - EPS and a[3] <= b[3] + EPS) or (b[1] >= a[1] - EPS and b[3] <= a[3] + EPS)
    if nested_x or nested_y:
        return float("inf")
    return min(min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1]))


def _contains(outer, inner):
    return (outer[0] <= inner[0] + EPS and outer[1] <= inner[1] + EPS and
            outer[2] >= inner[2] - EPS and outer[3] >= inner[3] - EPS)


@dataclasses.dataclass
class Access:
    """One way onto a terminal: the grid node it reaches and the metal drawn to get there."""

    node: tuple
    metal2: tuple
    via1: tuple = None
    metal1: tuple = None


class Router:
    """A maze router on a grid of nodes PITCH apart, one net after another.

    Every net keeps the space to every other net's metal, drawn or routed, so a node is
    free for a net when a wire through it would keep that space.
    """

    def __init__(self, box, obstacles, vias, axis=None):
        x0, y0, x1, y1 = box
        half = VIA_PAD / 2
        self.xs = [tech.snap(x0 + half + index * PITCH) for index in range(int((x1 - x0 - 2 * half) / PITCH + EPS) + 1)]
        # with an axis the rows of nodes lie mirror-symmetric about it, one on it
        self.axis = axis
        if axis is None:
            self.ys = [tech.snap(y0 + half + index * PITCH) for index in range(int((y1 - y0 - 2 * half) / PITCH + EPS) + 1)]
            self.axis_row = None
        else:
            count = int(min(y1 - half - axis, axis - y0 - half) / PITCH + EPS)
            self.ys = [tech.snap(axis + index * PITCH) for index in range(-count, count + 1)]
            self.axis_row = count
        # layer -> [(box, net)] of drawn metal, and Via1 boxes
        self.obstacles = {layer: list(found) for layer, found in obstacles.items()}
        self.fixed = list(obstacles.get("Metal2", []))
        self.vias = list(vias)
        self.reserved = {}
        # nodes beside a mirrored pair's wires, priced for every other net (keep_away)
        self.beside = {}
        self.paired = set()
        # nets drawn mirror-symmetric about the axis by route_symmetric
        self.symmetric = set()
        self.routed = set()
        self.drawn = {layer: [] for layer in ("Metal1",) + ROUTE_LAYERS + ("Via1",) + ROUTE_VIAS}

    def footprint(self, layer, i, j):
        x, y = self.xs[i], self.ys[j]
        if layer % 2 == 0:
            return (x - WIRE / 2, y - PITCH / 2, x + WIRE / 2, y + PITCH / 2)
        return (x - PITCH / 2, y - WIRE / 2, x + PITCH / 2, y + WIRE / 2)

    def clear(self, layer_name, box, net, space=SPACE):
        """Whether box keeps the space to other nets' metal, and to its own net's metal unless
        a shape that box meets fills the gap between them."""
        meeting, near = [], []
        for found, other in self.obstacles.get(layer_name, []):
            if not _overlaps(box, found, space):
                continue
            if other != net:
                return False
            if _distance(box, found) <= EPS:
                if _neck(box, found) < WIDTHS[layer_name] - EPS:
                    return False
                meeting.append(found)
            else:
                near.append(found)
        return all(any(_contains(shape, _gap(box, found)) for shape in meeting) for found in near)

    def close_gaps(self, layer_name, box, net, space):
        """box lengthened to meet its own net's metal that it would leave a gap to on its level."""
        x0, y0, x1, y1 = box
        for found, other in self.obstacles.get(layer_name, []):
            if other != net or found[1] > y0 + EPS or found[3] < y1 - EPS:
                continue
            if x1 < found[0] < x1 + space:
                x1 = found[0]
            elif x0 - space < found[2] < x0:
                x0 = found[2]
        return (x0, y0, x1, y1)

    def blocked(self, net):
        """Nodes that net may not use, as a set of (layer, i, j)."""
        found = set()
        for layer, name in enumerate(ROUTE_LAYERS):
            half_x, half_y = (WIRE / 2, PITCH / 2) if layer % 2 == 0 else (PITCH / 2, WIRE / 2)
            for box, other in self.obstacles.get(name, []):
                if other == net:
                    continue
                first_i = bisect.bisect_right(self.xs, box[0] - half_x - SPACE + EPS)
                last_i = bisect.bisect_left(self.xs, box[2] + half_x + SPACE - EPS)
                first_j = bisect.bisect_right(self.ys, box[1] - half_y - SPACE + EPS)
                last_j = bisect.bisect_left(self.ys, box[3] + half_y + SPACE - EPS)
                for i in range(first_i, last_i):
                    for j in range(first_j, last_j):
                        found.add((layer, i, j))
        return found

    def near_own(self, net):
        """Metal2 nodes whose wire would come within the space of, but not meet, the net's own drawn Metal2."""
        found = set()
        for box, other in self.fixed:
            if other != net:
                continue
            for i, x in enumerate(self.xs):
                for j, y in enumerate(self.ys):
                    footprint = self.footprint(0, i, j)
                    if _overlaps(footprint, box, SPACE) and _distance(footprint, box) > EPS:
                        found.add((0, i, j))
        return found

    def accesses(self, piece, net, blocked):
        """Every way from the grid onto one connected piece of a net's metal."""
        options = []
        for x0, y0, x1, y1, layer in piece["rects"]:
            if layer == "Metal2":
                if x1 - x0 < y1 - y0:
                    continue
                middle = (y0 + y1) / 2
                for i, x in enumerate(self.xs):
                    if x < x0 - PITCH or x > x1 + PITCH:
                        continue
                    # a short strap is lengthened on Metal2 to the nearest column
                    extension = (min(x0, x - WIRE / 2), y0, max(x1, x + WIRE / 2), y1)
                    if extension != (x0, y0, x1, y1) and not self.clear("Metal2", extension, net):
                        continue
                    for j, y in enumerate(self.ys):
                        if abs(y - middle) > 2 * PITCH or (0, i, j) in blocked:
                            continue
                        stub = (x - WIRE / 2, min(y - VIA_PAD / 2, middle), x + WIRE / 2, max(y + VIA_PAD / 2, middle))
                        if self.clear("Metal2", stub, net):
                            options.append(Access((0, i, j), (stub, extension)))
            elif layer == "Metal1":
                if y1 - y0 < CUT + 2 * tech.rule("V1.c") - EPS or x1 - x0 < y1 - y0:
                    continue
                middle = tech.snap((y0 + y1) / 2)
                margin = CUT / 2 + tech.rule("V1.c1")
                for i, x in enumerate(self.xs):
                    if x < x0 - REACH or x > x1 + REACH:
                        continue
                    # a short or covered strap is lengthened on Metal1 to a free column
                    extension = self.close_gaps("Metal1", (min(x0, x - margin), y0, max(x1, x + margin), y1), net,
                                                METAL1_SPACE)
                    if extension != (x0, y0, x1, y1) and not self.clear("Metal1", extension, net, METAL1_SPACE):
                        continue
                    via = (x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2)
                    if any(_overlaps(via, other, VIA1_SPACE) for other in self.vias):
                        continue
                    # The Via1 lands on a pad with its end caps along the track, so the
                    # Metal2 keeps only 0.005 um over the cut towards a drain strap nearby.
                    pad = (x - VIA_PAD / 2, middle - WIRE / 2, x + VIA_PAD / 2, middle + WIRE / 2)
                    if not self.clear("Metal2", pad, net):
                        continue
                    for j, y in enumerate(self.ys):
                        if abs(y - middle) > 2 * PITCH or (0, i, j) in blocked:
                            continue
                        if y >= middle:
                            low, high = middle - WIRE / 2, max(y + VIA_PAD / 2, middle - WIRE / 2 + STUB_LENGTH)
                        else:
                            low, high = min(y - VIA_PAD / 2, middle + WIRE / 2 - STUB_LENGTH), middle + WIRE / 2
                        stub = (x - WIRE / 2, low, x + WIRE / 2, high)
                        if self.clear("Metal2", stub, net):
                            options.append(Access((0, i, j), (stub, pad), via, extension))
        return options

    def neighbours(self, node, previous=None):
        layer, i, j = node
        if layer % 2 == 0:
            steps = [(layer, i, j - 1), (layer, i, j + 1)]
        else:
            steps = [(layer, i - 1, j), (layer, i + 1, j)]
        # no two vias at one node, which would leave a plate under the area rule
        if previous is None or previous[1:] != node[1:]:
            steps += [(other, i, j) for other in (layer - 1, layer + 1) if 0 <= other < len(ROUTE_LAYERS)]
        for step in steps:
            _, a, b = step
            if 0 <= a < len(self.xs) and 0 <= b < len(self.ys):
                yield step, (VIA_COST if step[0] != layer else STEP_COST[layer])

    def reserve(self, by_net):
        """Price the nodes by which other nets reach their pieces, those with few ways most."""
        self.reserved = {}
        for net, pieces in by_net.items():
            blocked = self.blocked(net)
            for piece in pieces:
                nodes = {option.node for option in self.accesses(piece, net, blocked)}
                price = PITCH * (6.0 if len(nodes) <= 4 else 2.0)
                for layer, i, j in nodes:
                    for near in ((layer, i, j), (layer, i, j - 1), (layer, i, j + 1)):
                        prices = self.reserved.setdefault(near, {})
                        prices[net] = max(prices.get(net, 0.0), price)

    def price(self, node, net):
        reserved = max((value for other, value in self.reserved.get(node, {}).items()
                        if other != net and other not in self.routed), default=0.0)
        return reserved + (0.0 if net in self.paired else self.beside.get(node, 0.0))

    def keep_away(self, boxes, price=KEEP_AWAY):
        """Price the nodes whose wire would run within one pitch of boxes (layer, box), so that
        the nets routed later pass a mirrored pair at a distance where they can, and couple
        to both of its nets alike or little."""
        for layer, box in boxes:
            if layer not in ROUTE_LAYERS:
                continue
            index = ROUTE_LAYERS.index(layer)
            half_x, half_y = (WIRE / 2, PITCH / 2) if index % 2 == 0 else (PITCH / 2, WIRE / 2)
            reach = PITCH + SPACE
            first_i = bisect.bisect_right(self.xs, box[0] - half_x - reach + EPS)
            last_i = bisect.bisect_left(self.xs, box[2] + half_x + reach - EPS)
            first_j = bisect.bisect_right(self.ys, box[1] - half_y - reach + EPS)
            last_j = bisect.bisect_left(self.ys, box[3] + half_y + reach - EPS)
            for i in range(first_i, last_i):
                for j in range(first_j, last_j):
                    self.beside[(index, i, j)] = price

    # mirror images about the axis

    def mirror_box(self, box):
        x0, y0, x1, y1 = box
        return (x0, tech.snap(2 * self.axis - y1), x1, tech.snap(2 * self.axis - y0))

    def mirror_node(self, node):
        layer, i, j = node
        return (layer, i, len(self.ys) - 1 - j)

    def mirror_access(self, option):
        return Access(self.mirror_node(option.node), tuple(self.mirror_box(box) for box in option.metal2),
                      None if option.via1 is None else self.mirror_box(option.via1),
                      None if option.metal1 is None else self.mirror_box(option.metal1))

    @staticmethod
    def _lengthwise(piece):
        """The rectangles of a piece that the router reaches it by: those at least as wide as tall."""
        return [(*rect, layer) for *rect, layer in piece["rects"] if rect[2] - rect[0] >= rect[3] - rect[1]]

    def _mirror_key(self, piece, mirrored):
        return sorted({(layer, *(round(value, 4) for value in (self.mirror_box(rect) if mirrored else rect)))
                       for *rect, layer in self._lengthwise(piece)})

    def route_pair(self, net, partner, pieces, partner_pieces):
        """Route net and draw partner's wires as their mirror image about the axis.

        Every piece of partner must be the mirror image of a piece of net. net's wires keep to
        its own side of the axis, and a node is free for net only where its mirror image is
        free for partner, so both routes keep every space.
        """
        if self.axis is None:
            raise RouteError(net, f"{net} and {partner}: a mirrored pair needs a router with an axis")
        middles = [(rect[1] + rect[3]) / 2 for piece in pieces for rect in self._lengthwise(piece)]
        if all(middle < self.axis for middle in middles):
            net, partner, pieces, partner_pieces = partner, net, partner_pieces, pieces
            middles = [(rect[1] + rect[3]) / 2 for piece in pieces for rect in self._lengthwise(piece)]
        if not all(middle > self.axis for middle in middles):
            raise RouteError(net, f"{net}: its pins lie on both sides of the axis, so it has no mirror route")
        wanted = sorted(self._mirror_key(piece, True) for piece in pieces)
        if wanted != sorted(self._mirror_key(piece, False) for piece in partner_pieces):
            raise RouteError(net, f"{net} and {partner}: the pins are not mirror images about the axis")
        own_side = {(layer, i, j) for layer in range(len(ROUTE_LAYERS)) for i in range(len(self.xs))
                    for j, y in enumerate(self.ys) if y <= self.axis + EPS}
        blocked = self.blocked(net) | {self.mirror_node(node) for node in self.blocked(partner)} | own_side
        terminals = [[option for option in self.accesses(piece, net, blocked)
                      if self.usable(self.mirror_access(option), partner)] for piece in pieces]
        _check_terminals(net, pieces, terminals, " with its mirror image")
        ends = {option.node for options in terminals for option in options}
        near = self.near_own(net) | {self.mirror_node(node) for node in self.near_own(partner)}
        blocked = blocked | (near - ends)
        self.routed.update((net, partner))
        self.paired.update((net, partner))
        drawn = {layer: len(found) for layer, found in self.drawn.items()}

        def usable(option):
            return self.usable(option, net) and self.usable(self.mirror_access(option), partner)

        def apply(option):
            self._apply(net, option)
            self._apply(partner, self.mirror_access(option))

        def draw(path):
            self._draw_path(net, path)
            self._draw_path(partner, [self.mirror_node(node) for node in path])

        self._connect(net, pieces, terminals, blocked, usable, apply, draw, partner, "mirrored ")
        self.keep_away([(layer, box) for layer, found in self.drawn.items() for box, _ in found[drawn[layer]:]])

    def pad(self, node):
        """The metal drawn at a node: a via's landing along the layer's direction."""
        layer, i, j = node
        x, y = self.xs[i], self.ys[j]
        if layer % 2 == 0:
            return (x - WIRE / 2, y - VIA_PAD / 2, x + WIRE / 2, y + VIA_PAD / 2)
        return (x - VIA_PAD / 2, y - WIRE / 2, x + VIA_PAD / 2, y + WIRE / 2)

    def meets_own(self, net, nodes):
        """Whether the pad of any of nodes touches metal of net already drawn on its layer."""
        return any(other == net and _distance(self.pad(node), box) <= EPS
                   for node in nodes for box, other in self.obstacles.get(ROUTE_LAYERS[node[0]], []))

    def mark(self):
        """What has been drawn so far, for restore()."""
        return ({layer: len(found) for layer, found in self.drawn.items()},
                {layer: len(found) for layer, found in self.obstacles.items()}, len(self.vias), set(self.routed))

    def restore(self, mark):
        """Take back everything drawn since mark()."""
        drawn, obstacles, vias, routed = mark
        for layer, count in drawn.items():
            del self.drawn[layer][count:]
        for layer in list(self.obstacles):
            del self.obstacles[layer][obstacles.get(layer, 0):]
        del self.vias[vias:]
        self.routed = routed

    def route_symmetric(self, net, pieces):
        """Route net so that its wires on Metal2 to Metal4 are mirror-symmetric about the axis.

        A node is free only where its mirror image is free too, and every path that meets its
        own image (one that crosses the axis, or meets the image of an earlier path) is drawn
        with it; where the image reaches no pin of the net it is a stub of the net. The
        accesses onto the pins are drawn once. A net whose pins lie on one side, or on the
        spine, then couples to both nets of each mirrored pair alike along its wires.
        """
        if self.axis is None:
            raise RouteError(net, f"{net}: a symmetric route needs a router with an axis")
        own = self.blocked(net)
        blocked = own | {self.mirror_node(node) for node in own}
        terminals = [self.accesses(piece, net, blocked) for piece in pieces]
        _check_terminals(net, pieces, terminals, " with a mirror image")
        ends = {option.node for options in terminals for option in options}
        ends |= {self.mirror_node(node) for node in ends}
        near = self.near_own(net)
        blocked = blocked | ((near | {self.mirror_node(node) for node in near}) - ends)
        self.routed.add(net)
        joined, images = set(), []

        def draw(path):
            # only the route itself joins the pieces; its mirror image may reach none of them
            self._draw_path(net, path)
            joined.update(path)
            images.append(_trim_lone_ends([self.mirror_node(node) for node in path]))

        self._connect(net, pieces, terminals, blocked, lambda option: self.usable(option, net),
                      lambda option: self._apply(net, option), draw, kind="symmetric ")
        # each image is drawn once it meets the net's own metal, so that none of it floats
        images = [image for image in images if len(image) > 1]
        drawn = True
        while drawn:
            drawn = False
            for image in list(images):
                if joined.intersection(image) or self.meets_own(net, image):
                    self._draw_path(net, image)
                    joined.update(image)
                    images.remove(image)
                    drawn = True
        self.symmetric.add(net)

    def search(self, sources, targets, blocked, net=None, partner=None):
        """Cheapest path from any source node to any target node, as a list of nodes.

        A state is a node and whether it was entered through a via, since a second via
        may not follow at the same node. With partner, each step also pays the price of its
        mirror image for partner.
        """
        best = {(node, False): 0.0 for node in sources}
        before = {}
        queue = [(0.0, node, False) for node in sources]
        heapq.heapify(queue)
        while queue:
            cost, node, through = heapq.heappop(queue)
            if cost > best.get((node, through), float("inf")) + EPS:
                continue
            if node in targets:
                state, path = (node, through), [node]
                while state in before:
                    state = before[state]
                    path.append(state[0])
                return path[::-1]
            for step, price in self.neighbours(node, node if through else None):
                if step in blocked:
                    continue
                if step[0] == node[0] == 1 and step[2] == node[2] == self.axis_row and net not in self.paired:
                    # along the axis a wire couples to both nets of each pair alike
                    price = AXIS_STEP
                total = cost + price + self.price(step, net)
                if partner is not None:
                    total += self.price(self.mirror_node(step), partner)
                state = (step, step[0] != node[0])
                if total < best.get(state, float("inf")) - EPS:
                    best[state] = total
                    before[state] = (node, through)
                    heapq.heappush(queue, (total, step, state[1]))
        return None

    def route(self, net, pieces):
        blocked = self.blocked(net)
        terminals = [self.accesses(piece, net, blocked) for piece in pieces]
        _check_terminals(net, pieces, terminals)
        # A wire that passes its own net's Metal2 closer than the space leaves a notch, so
        # only the nodes that reach a piece may come that close.
        ends = {option.node for options in terminals for option in options}
        blocked = blocked | (self.near_own(net) - ends)
        self.routed.add(net)
        self._connect(net, pieces, terminals, blocked, lambda option: self.usable(option, net),
                      lambda option: self._apply(net, option), lambda path: self._draw_path(net, path))

    def _connect(self, net, pieces, terminals, blocked, usable, apply, draw, partner=None, kind=""):
        """Join the pieces of net, one path from the tree grown so far to the next piece.

        usable(option) says whether an access may still be taken, apply(option) draws it and
        draw(path) draws each path; partner, if given, pays its share of each step's price.
        """
        tree = set()
        left = set(range(1, len(terminals)))
        start = {option.node: option for option in terminals[0]}
        while left:
            targets = {}
            for index in left:
                for option in terminals[index]:
                    if usable(option):
                        targets.setdefault(option.node, (index, option))
            sources = tree or {node for node, option in start.items() if usable(option)}
            while True:
                path = self.search(sources, targets, blocked, net, partner)
                if path is None:
                    raise RouteError(net, f"{net}: no {kind}path to {len(left)} of its {len(terminals)} pieces")
                # The first path's two accesses are drawn together, so their cuts must keep
                # the via space from each other as well.
                if tree or not _cuts_too_close(start[path[0]], targets[path[-1]][1]):
                    break
                del targets[path[-1]]
            if not tree:
                apply(start[path[0]])
            index, option = targets[path[-1]]
            apply(option)
            left.discard(index)
            if option.metal1:
                # a lengthened strap can reach another piece of the net on its own
                left -= {other for other in left if any(
                    layer == "Metal1" and _distance(option.metal1, rect) <= EPS
                    for *rect, layer in pieces[other]["rects"])}
            tree.update(path)
            draw(path)

    def usable(self, option, net):
        """Whether an access still fits beside what has been drawn since it was found."""
        if option.via1 and any(_cuts_clash(option.via1, other) for other in self.vias):
            return False
        if option.metal1 and not self.clear("Metal1", option.metal1, net, METAL1_SPACE):
            return False
        return all(self.clear("Metal2", box, net) for box in option.metal2)

    def _apply(self, net, option):
        for box in option.metal2:
            self._add(net, "Metal2", box)
        if option.metal1:
            self._add(net, "Metal1", option.metal1)
        if option.via1:
            self._add(net, "Via1", option.via1)
            self.vias.append(option.via1)

    def _add(self, net, layer, box):
        self.drawn[layer].append((box, net))
        if layer in ("Metal1",) + ROUTE_LAYERS:
            self.obstacles.setdefault(layer, []).append((box, net))

    def _draw_path(self, net, path):
        for node in path:
            self._add(net, ROUTE_LAYERS[node[0]], self.pad(node))
        for first, second in zip(path, path[1:]):
            (layer, i, j), (other, k, m) = first, second
            if layer != other:
                x, y = self.xs[i], self.ys[j]
                self._add(net, ROUTE_VIAS[min(layer, other)], (x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))
                continue
            x0, x1 = sorted((self.xs[i], self.xs[k]))
            y0, y1 = sorted((self.ys[j], self.ys[m]))
            if layer % 2 == 0:
                box = (x0 - WIRE / 2, y0, x1 + WIRE / 2, y1)
            else:
                box = (x0, y0 - WIRE / 2, x1, y1 + WIRE / 2)
            self._add(net, ROUTE_LAYERS[layer], box)


def _cuts_clash(first, second):
    """Whether two Via1 cuts break the via space; an equal cut on the same spot is the same via."""
    return _overlaps(first, second, VIA1_SPACE) and any(abs(a - b) > EPS for a, b in zip(first, second))


def _cuts_too_close(first, second):
    """Whether two accesses' Via1 cuts, if both have one, break the via space."""
    return first.via1 is not None and second.via1 is not None and _cuts_clash(first.via1, second.via1)


def _check_terminals(net, pieces, terminals, how=""):
    for piece, options in zip(pieces, terminals):
        if not options:
            x0, y0, x1, y1, layer = piece["rects"][0]
            raise RouteError(net, f"{net}: no way onto its {layer} at ({x0:.3f}, {y0:.3f}){how}")


def _trim_lone_ends(path):
    """path without the single nodes at its ends that a via alone joins to the rest: drawn
    without the access they led to, they would be pads under the area rule."""
    path = list(path)
    for _ in range(2):
        while len(path) > 1 and path[0][0] != path[1][0]:
            path.pop(0)
        path.reverse()
    return path


def _polygon_boxes(cell, layer):
    number, datatype = tech.LAYERS[layer]
    boxes = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((x0, y0, x1, y1))
    return boxes


def route_nets(core, pins, order=NET_ORDER, attempts=40, pairs=None, symmetric=None, guarded=(), strict=False):
    """Route every net of the core's pins and return the router with its drawn shapes.

    A net that finds no way moves to the front of the order and routing starts again. On a
    core with an axis (arrange_mirrored), each of pairs (MIRROR_PAIRS unless given) is
    routed as one: the second net's wires are the mirror image of the first's; and each net
    of symmetric (SYMMETRIC_NETS unless given) is drawn mirror-symmetric about the axis,
    or, where it finds no symmetric route, as any other net. With strict a symmetric net
    that finds no symmetric route moves to the front of the order instead.
    The nets routed later keep away from the wires of guarded nets where they can, as they
    do from a mirrored pair's.
    """
    if attempts < 1:
        raise ValueError(f"routing needs at least one attempt, not {attempts}")
    axis = core.anchors.get("axis")
    if pairs is None:
        pairs = MIRROR_PAIRS if axis is not None else ()
    if symmetric is None:
        symmetric = SYMMETRIC_NETS if axis is not None else ()
    if (pairs or symmetric) and axis is None:
        raise ValueError("mirrored pairs and symmetric nets need a core drawn about an axis")
    if set(symmetric) & {net for pair in pairs for net in pair}:
        raise ValueError("a net of a mirrored pair can't also be drawn symmetric about the axis")
    by_net = net_pieces(core.gds, pins)
    obstacles = {"Metal1": [], "Metal2": []}
    for net, found in by_net.items():
        for piece in found:
            for x0, y0, x1, y1, layer in piece["rects"]:
                obstacles[layer].append(((x0, y0, x1, y1), net))
    vias = _polygon_boxes(core.gds, "Via1")
    nets = [net for net in order if net in by_net] + sorted(set(by_net) - set(order))
    nets = [net for net in nets if len(by_net[net]) > 1]
    partner = {}
    for first, second in pairs:
        if first in nets or second in nets:
            if first not in nets or second not in nets:
                raise RouteError(first, f"{first} and {second}: one of the pair has nothing to route")
            partner[first], partner[second] = second, first
    # the mirrored pairs go first, so that the other nets can keep away from their wires
    units = []
    for net in nets:
        if net in partner and not any(net in unit for unit in units):
            units.append((net, partner[net]))
    units += [(net,) for net in nets if net not in partner]
    failure = None
    for _ in range(attempts):
        router = Router(core.bbox(), obstacles, vias, axis if partner else None)
        router.reserve({net: by_net[net] for net in nets})
        try:
            for unit in units:
                if len(unit) == 2:
                    router.route_pair(unit[0], unit[1], by_net[unit[0]], by_net[unit[1]])
                elif unit[0] in symmetric:
                    # where no symmetric route is found, the net is routed as any other
                    mark = router.mark()
                    try:
                        router.route_symmetric(unit[0], by_net[unit[0]])
                    except RouteError:
                        if strict:
                            raise
                        router.restore(mark)
                        router.route(unit[0], by_net[unit[0]])
                elif unit[0] in guarded:
                    mark = router.mark()
                    router.paired.add(unit[0])
                    router.route(unit[0], by_net[unit[0]])
                    router.keep_away([(layer, box) for layer, found in router.drawn.items()
                                      for box, _ in found[mark[0][layer]:]])
                else:
                    router.route(unit[0], by_net[unit[0]])
            return router, by_net
        except RouteError as error:
            failure = error
            unit = next(unit for unit in units if error.net in unit)
            units.remove(unit)
            units.insert(0, unit)
    raise RouteError(failure.net, f"no routing in {attempts} orders, the last failing at {failure}")


def _port_box(pieces):
    """The longest Metal1 or Metal2 rectangle of a net, for its label."""
    rects = [rect for piece in pieces for rect in piece["rects"]]
    return max(rects, key=lambda rect: (rect[2] - rect[0], rect[3] - rect[1]))


def layout_sizes(sizes=DEFAULT, layout=DEFAULT_LAYOUT):
    """The sizes that a layout plan draws: the design's, with the plan's input track space."""
    if layout not in LAYOUTS:
        raise ValueError(f"no layout plan {layout!r}: use one of {sorted(LAYOUTS)}")
    return dataclasses.replace(sizes, input_track_space=LAYOUTS[layout].input_track_space)


def sense_amp_layout(sizes=DEFAULT, layout=DEFAULT_LAYOUT, shelves=None, centre=None, table=None):
    """The sense amplifier drawn whole, a cell named sense_amp with labelled ports.

    layout names a plan of LAYOUTS; shelves, centre and table, if given, replace its own.
    """
    block = sense_amp(layout_sizes(sizes, layout))
    plan = LAYOUTS[layout]
    table = plan.table if table is None else table
    if isinstance(plan, MirrorPlan):
        if shelves is not None or centre is not None:
            raise ValueError(f"the layout plan {layout!r} lays its rows about its spine, without shelves")
        core, pins = _floorplan(block, table, mirror=plan)
    else:
        shelves = plan.shelves if shelves is None else shelves
        centre = plan.centre if centre is None else centre
        core, pins = _floorplan(block, table, shelves, centre)
    router, by_net = route_nets(core, pins)

    cell = Cell(block.name)
    cell.gds.add(gdstk.Reference(core.gds))
    for layer, found in router.drawn.items():
        for box, _ in found:
            cell.rect(layer, *box)
    cell.devices = flat_devices(block)
    cell.anchors.update(core=core, pins=pins, ring=core.anchors["ring"], router=router)
    for port in block.ports:
        x0, y0, x1, y1, layer = _port_box(by_net[port.name])
        cell.add_port(port.name, layer, (x0, y0, x1, y1), direction=port.direction)
    return cell
