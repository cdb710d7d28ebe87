"""The double-tail drawn in the dense style: rows of dense primitives folded to a width, in one ring."""

import dataclasses

from keisense import tech
from keisense.blocks.dense_pins import PIN_LENGTH, PIN_SPACE, block_cell, draw_pin, edge_box
from keisense.blocks.dense_stack import stack
from keisense.blocks.sense_amp import DEFAULT, PORTS
from keisense.blocks.sense_amp_layout import RouteError, _polygon_boxes, route_nets
from keisense.cell import Cell
from keisense.primitives import dense_abba, dense_cross, dense_row

# the input pair's fingers a side in the dense style, 4 in one row (0.9 um at today's 3.6 um)
INPUT_NF = 4
COUPLING_NF = 4
# space between the bounding boxes of two primitives on one row
ITEM_SPACE = 0.3
# the block's pins on its lower and upper edges, from the left
LOWER_PINS = ("BL", "VSS", "SAE", "BLB")
UPPER_PINS = ("Q", "VDD", "QB")
# nets in the order the router takes them, the differential pairs first
NET_ORDER = ("OA", "OB", "FN", "FP", "SAEB", "SAE", "X", "T", "TL", "LN", "LP", "BL", "BLB", "Q", "QB", "VSS", "VDD")
# the nets whose wires the others keep away from
GUARDED = ("OA", "OB", "FN", "FP")
# rows of a kind stand in pairs back to back on their rails
PAIRED = True
# candidate widths for the least area, as fractions between the widest item and one row a kind
WIDTH_STEPS = 12


class DenseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Item:
    """One primitive of the dense block: its cell, nets by port and energy-split part."""

    cell: Cell
    nets: dict
    group: str

    @property
    def kind(self):
        return "pmos" if self.cell.devices[0].model.endswith("pmos") else "nmos"

    @property
    def width(self):
        x0, _, x1, _ = self.cell.bbox()
        return x1 - x0


def items(sizes=DEFAULT):
    """The dense block's primitives in their order along the rows, NMOS first."""
    s, vss, vdd = sizes, "VSS", "VDD"
    # NMOS: the bitline side first, then the latch side under the PMOS cross pair, and the
    # same order in the PMOS rows, so that OA, OB and the output nets cross one channel
    found = [
        # the cancelling devices share X with the X driver, and the tail as two fingers
        # shares its ground
        Item(dense_row("nmos", s.gate_l, [(s.cancel_w, 1, "X", "BL", "X", s.cancel_l),
                                          (s.cancel_w, 1, "X", "BLB", "X", s.cancel_l),
                                          (s.cancel_drive_n_w, 1, "X", "SAEB", vss),
                                          (s.preamp_tail_w, 2, "T", "SAE", vss)], vss),
             None, "cancel"),
        Item(dense_abba("nmos", s.input_w, s.input_l, INPUT_NF),
             {"DA": "FN", "DB": "FP", "GA": "BL", "GB": "BLB", "S": "T", "R": vss}, "preamp"),
        Item(dense_abba("nmos", s.coupling_w, s.coupling_l, COUPLING_NF, source_on_rail=True),
             {"DA": "OA", "DB": "OB", "GA": "FN", "GB": "FP", "S": vss}, "latch"),
        Item(dense_cross("nmos", s.latch_n_w, s.latch_n_l, s.latch_n_nf), {"DA": "OA", "DB": "OB", "S": vss}, "latch"),
        Item(dense_row("nmos", s.gate_l, [(s.logic_n_w, 1, "LN", "OA", vss), (s.output_n_w, 1, "Q", "LN", vss),
                                          (s.output_n_w, 1, "QB", "LP", vss), (s.logic_n_w, 1, "LP", "OB", vss)],
                       vss), None, "outputs"),
        Item(dense_row("nmos", s.gate_l, [(s.logic_n_w, 1, "SAEB", "SAE", vss)], vss), None, "control"),
        Item(dense_cross("pmos", s.latch_p_w, s.latch_p_l, s.latch_p_nf, source_on_rail=False),
             {"DA": "OA", "DB": "OB", "S": "TL", "R": vdd}, "latch"),
        Item(dense_row("pmos", s.gate_l, [(s.node_precharge_w, 1, "FN", "SAE", vdd),
                                          (s.node_precharge_w, 1, "FP", "SAE", vdd)], vdd), None, "preamp"),
        Item(dense_row("pmos", s.gate_l, [(s.logic_p_w, 1, "LN", "OA", vdd), (s.output_p_w, 1, "Q", "LN", vdd),
                                          (s.output_p_w, 1, "QB", "LP", vdd), (s.logic_p_w, 1, "LP", "OB", vdd)],
                       vdd), None, "outputs"),
        Item(dense_row("pmos", s.gate_l, [(s.logic_p_w, 1, "SAEB", "SAE", vdd)], vdd), None, "control"),
        # the X driver and the latch tail share one SAEB track; apart, their tracks stood 0.225 um
        # from each other and the router's lengthened ends left a notch
        Item(dense_row("pmos", s.gate_l, [(s.cancel_drive_p_w, 1, "X", "SAEB", vdd),
                                          (s.latch_tail_w, 2, "TL", "SAEB", vdd)], vdd), None, "latch"),
    ]
    # a plain row's ports are already the block's nets
    return [item if item.nets is not None else
            dataclasses.replace(item, nets={port.name: port.name for port in item.cell.ports if port.name != "B"})
            for item in found]


def body(item):
    return "VDD" if item.kind == "pmos" else "VSS"


def dense_block(sizes=DEFAULT, name="sense_amp"):
    """The schematic of the dense layout: the same primitives, so LVS compares like with like."""
    cell = Cell(name)
    for item in items(sizes):
        cell.place(item.cell, nets={**item.nets, "B": body(item)}, group=item.group)
    for port, direction in PORTS:
        cell.add_port(port, None, None, direction=direction)
    return cell


def fold(found, width):
    """Rows of items, each kind in its own rows and in order, no row wider than width."""
    rows = []
    for kind in ("nmos", "pmos"):
        current, used = [], 0.0
        for item in (item for item in found if item.kind == kind):
            extra = item.width + (ITEM_SPACE if current else 0.0)
            if current and used + extra > width + 1e-9:
                rows.append((kind, current))
                current, used = [], 0.0
                extra = item.width
            if item.width > width + 1e-9:
                raise DenseError(f"{item.cell.name} is {item.width:.2f} um wide, over the width {width} um")
            current.append(item)
            used += extra
        rows.append((kind, current))
    return rows


def row_cell(name, kind, row_items, cache):
    """One row cell: its items side by side with one rail under all, and its pins."""
    row = Cell(name)
    pins, x = [], 0.0
    rail = "VDD" if kind == "pmos" else "VSS"
    rails = []
    for item in row_items:
        cell = cache.setdefault(item.cell.name, item.cell)
        x0 = cell.bbox()[0]
        origin = row.place(cell, x - x0, 0.0)
        for port in cell.ports:
            if port.layer is None:
                continue
            bx0, by0, bx1, by1 = port.box
            box = (bx0 + origin[0], by0, bx1 + origin[0], by1)
            pins.append((port.layer, box, item.nets[port.name]))
            if item.nets[port.name] == rail and port.layer == "Metal1" and by1 < 0:
                rails.append(box)
        x += item.width + ITEM_SPACE
    # one implant over the whole PMOS row, as the items' own would leave notches under pSD.b
    if kind == "pmos":
        implants = _polygon_boxes(row.gds, "pSD")
        row.rect("pSD", min(box[0] for box in implants), min(box[1] for box in implants),
                 max(box[2] for box in implants), max(box[3] for box in implants))
    if rails:
        low, high = rails[0][1], rails[0][3]
        if any(abs(box[1] - low) > 1e-6 or abs(box[3] - high) > 1e-6 for box in rails):
            raise DenseError(f"{name}: the primitives' rails do not line up")
        rail_box = row.rect("Metal1", min(box[0] for box in rails), low, max(box[2] for box in rails), high)
        pins.append(("Metal1", rail_box, rail))
        row.anchors.update(rail_box=rail_box, rail_y=(low + high) / 2, rail_height=high - low)
    row.anchors.update(pins=pins, kind=kind, rail=rail)
    return row


def floorplan(sizes=DEFAULT, width=None):
    """The dense core folded to width (the least-area width if None), and its pins."""
    found = items(sizes)
    if width is None:
        width = widths(sizes)[0]
    cache = {}
    rows = [row_cell(f"sense_amp_dense_row{number}", kind, row_items, cache)
            for number, (kind, row_items) in enumerate(fold(found, width), start=1)]
    core = stack(rows, "sense_amp_dense_core", paired=PAIRED)
    pins = list(core.anchors["pins"])
    core.anchors["block_pins"] = _edge_pins(core, pins)
    return core, pins, width


def _edge_pins(core, pins):
    """Pins on the block's lower and upper edges, each as near as it can be to the middle of
    its net's pins. Returns the pins' boxes and sides by net."""
    x0, _, x1, _ = core.bbox()
    found, sides = {}, {}
    for names, side in ((LOWER_PINS, "lower"), (UPPER_PINS, "upper")):
        wanted = []
        for net in names:
            xs = [(box[0] + box[2]) / 2 for layer, box, owner in pins if owner == net]
            wanted.append((sum(xs) / len(xs) if xs else (x0 + x1) / 2, net))
        pitch = PIN_LENGTH + PIN_SPACE
        # from the left, each pin at its wish or a pitch after the one before, then pulled
        # back from the right edge
        placed, left = [], x0 + PIN_LENGTH / 2
        for middle, net in sorted(wanted):
            left = max(middle, left)
            placed.append([left, net])
            left += pitch
        right = x1 - PIN_LENGTH / 2
        for entry in reversed(placed):
            entry[0] = min(entry[0], right)
            right = entry[0] - pitch
        for middle, net in placed:
            ring = core.anchors["ring"][1] if net == "VSS" else None
            found[net] = draw_pin(core, pins, net, edge_box(core, side, middle), ring)
            sides[net] = side
    return found, sides


def widths(sizes=DEFAULT):
    """WIDTH_STEPS + 1 widths from the widest item to one row a kind, in order of the core
    area that each folds to, the narrowest of equal areas first."""
    found = items(sizes)
    widest = max(item.width for item in found)
    longest = max(sum(item.width + ITEM_SPACE for item in found if item.kind == kind) for kind in ("nmos", "pmos"))
    scored = []
    for step in range(WIDTH_STEPS + 1):
        width = tech.snap_up(widest + (longest - widest) * step / WIDTH_STEPS)
        core, _, _ = floorplan(sizes, width)
        scored.append((round(core.area(), 3), width))
    return [width for _, width in sorted(set(scored))]


def _route(sizes, width):
    core, pins, width = floorplan(sizes, width)
    router, _ = route_nets(core, pins, order=NET_ORDER, pairs=(), symmetric=(), guarded=GUARDED)
    return core, pins, width, router


def dense_layout(sizes=DEFAULT, width=None, name="sense_amp"):
    """The sense amplifier in the dense style, a cell named name with its pins on its edges.

    Without a width the rows fold to the width of least area that the router can wire.
    """
    block = dense_block(sizes, name)
    if width is not None:
        core, pins, width, router = _route(sizes, width)
    else:
        failures = []
        for trial in widths(sizes):
            try:
                core, pins, width, router = _route(sizes, trial)
                break
            except RouteError as error:
                failures.append(f"{trial} um: {error}")
        else:
            raise DenseError("no width routes: " + "; ".join(failures))
    cell = block_cell(name, block, core, router, *core.anchors["block_pins"])
    cell.anchors.update(core=core, pins=pins, ring=core.anchors["ring"], router=router, width=width)
    return cell
