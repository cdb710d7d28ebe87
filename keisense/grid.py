"""The primitive grid: device cells inside their rings, as signoff checks them."""

from keisense import tech
from keisense.cell import Cell
from keisense.primitives import (abba_pair, cross_pair, cross_quad, dense_abba, dense_cross, dense_row, device_row, mos_across, mos_array, nwell_ring, ratioed_mirror,
                                 ring_clearance, tap_ring, via_stack)

STACK_PLATE = 0.8


def ringed_mos(kind, w, l, nf=1, m=1, stack=None, kit=tech.KIT):
    """A mos_array inside its guard ring, with an optional via stack on one terminal.

    stack is None, ("D", "Metal3") or ("G", "Metal5"), for example. The drain stack
    starts on the Metal2 drain strap, the gate stack on the Metal1 gate strap.
    """
    array = mos_array(kind, w, l, nf, m, kit=kit)
    bulk = _bulk(kind)
    name = "ringed_" + array.name.removeprefix("mos_array_")
    if stack is not None:
        terminal, top_metal = stack
        name += f"_{terminal.lower()}_{top_metal.lower()}"
    cell = Cell(name)
    cell.place(array, nets={"D": "D", "G": "G", "S": "S", "B": bulk})
    anchors = array.anchors
    ports = {"D": ("Metal2", anchors["drain_strap"]), "G": ("Metal1", anchors["gate_strap"]),
             "S": ("Metal1", anchors["source_strap"])}

    if stack is not None:
        bottom, strap = ports[terminal]
        plate = via_stack(bottom, top_metal, STACK_PLATE, STACK_PLATE)
        x0, y0, x1, y1 = strap
        if terminal == "G":
            origin = (x1, y0)
        else:
            origin = (x1, (y0 + y1) / 2 - STACK_PLATE / 2)
        cell.place(plate, *origin)
        ports[terminal] = (top_metal, (origin[0], origin[1], origin[0] + STACK_PLATE, origin[1] + STACK_PLATE))

    for port in ("D", "G", "S"):
        layer, box = ports[port]
        cell.add_port(port, layer, box, direction="input" if port == "G" else "inout")
    _enclose(cell, kind)
    return cell


def ringed(primitive, kind):
    """A matched primitive inside its guard ring, with every port of its own."""
    bulk = _bulk(kind)
    cell = Cell(f"ringed_{primitive.name}")
    nets = {port.name: port.name for port in primitive.ports}
    nets["B"] = bulk
    cell.place(primitive, nets=nets)
    for port in primitive.ports:
        if port.layer is not None:
            cell.add_port(port.name, port.layer, port.box, direction=port.direction)
    _enclose(cell, kind)
    return cell


def _bulk(kind):
    return "VSS" if kind == "nmos" else "VDD"


def _enclose(cell, kind):
    """Draw the ring of kind around everything in cell and label its tie as the last port."""
    x0, y0, x1, y1 = cell.bbox()
    gap = ring_clearance()
    ring = (tap_ring if kind == "nmos" else nwell_ring)(
        tech.snap_up(x1 - x0 + 2 * gap), tech.snap_up(y1 - y0 + 2 * gap))
    cell.place(ring, x0 - gap, y0 - gap)
    rx0, ry0, rx1, ry1 = ring.port(_bulk(kind)).box
    cell.add_port(_bulk(kind), "Metal1", (rx0 + x0 - gap, ry0 + y0 - gap, rx1 + x0 - gap, ry1 + y0 - gap))


# kind, w, l, nf, m, stack
GRID = [
    ("nmos", 2.0, 0.13, 2, 1, None),
    ("nmos", 0.15, 0.13, 1, 1, None),
    ("nmos", 6.0, 1.0, 3, 2, None),
    ("nmos", 0.6, 0.13, 4, 1, None),
    ("nmos", 4.0, 0.13, 2, 2, ("D", "Metal3")),
    ("pmos", 2.0, 0.13, 4, 1, None),
    ("pmos", 0.15, 0.13, 1, 2, None),
    ("pmos", 6.0, 1.0, 3, 1, None),
    ("pmos", 1.0, 0.5, 1, 1, ("G", "Metal5")),
]


# kind, l, devices as (w, nf, d, g, s) from left to right, dummies
ROWS = [
    ("nmos", 0.13, [(1.0, 1, "X", "GA", "S"), (1.0, 1, "Y", "GB", "S"), (1.0, 1, "Y", "GC", "S")], False),
    ("pmos", 0.13, [(2.0, 1, "X", "GA", "S"), (2.0, 1, "X", "GB", "S"), (2.0, 1, "Y", "GC", "S")], False),
    ("nmos", 0.13, [(1.2, 2, "X", "GA", "S"), (1.2, 2, "X", "GB", "S"), (1.8, 3, "Y", "GC", "S")], False),
    ("pmos", 0.5, [(1.0, 2, "X", "GA", "S"), (1.0, 2, "Y", "GB", "S")], True),
]


def split_cross_pair(kind, w, l, nf):
    return cross_pair(kind, w, l, nf, shared_source=False)


def split_ends_abba_pair(kind, w, l, nf):
    return abba_pair(kind, w, l, nf, split_ends=True)


# primitive, kind, w, l, and nf or ratio
MATCHED = [
    (abba_pair, "nmos", 2.0, 0.5, 4),
    (abba_pair, "nmos", 1.2, 0.13, 8),
    (abba_pair, "nmos", 0.6, 0.13, 4),
    (abba_pair, "pmos", 4.0, 0.25, 4),
    (split_ends_abba_pair, "nmos", 2.4, 0.13, 8),
    (cross_pair, "nmos", 1.0, 0.13, 2),
    (cross_pair, "nmos", 0.3, 0.13, 2),
    (cross_pair, "pmos", 0.6, 0.13, 1),
    (split_cross_pair, "nmos", 1.0, 0.3, 2),
    (split_cross_pair, "pmos", 0.6, 0.13, 1),
    (ratioed_mirror, "nmos", 1.0, 1.0, 4),
    (ratioed_mirror, "nmos", 0.6, 0.5, 3),
    (ratioed_mirror, "pmos", 2.0, 0.5, 1),
    (ratioed_mirror, "pmos", 0.6, 0.13, 5),
]


# kind, l, devices as (w, nf, d, g, s[, l]) from left to right, rail, dummies
DENSE_ROWS = [
    ("nmos", 0.13, [(0.15, 1, "X", "GA", "S"), (0.9, 1, "Y", "GB", "S"), (0.3, 1, "GA", "GC", "Y")], "S", False),
    ("nmos", 0.13, [(0.3, 1, "T", "GA", "S"), (0.775, 1, "X", "GB", "X", 0.6), (0.15, 1, "X", "GC", "S")], "S", True),
    ("pmos", 0.13, [(0.15, 1, "X", "GA", "S"), (0.3, 2, "Y", "GB", "S"), (0.45, 1, "GA", "GC", "Y")], "S", False),
    ("pmos", 0.15, [(0.6, 4, "X", "GA", "T"), (1.5, 1, "T", "GB", "S")], "S", True),
]


def quad(kind, w, l, size):
    return cross_quad(kind, w, l)


def abba_on_rail(kind, w, l, nf):
    return dense_abba(kind, w, l, nf, source_on_rail=True)


def cross_off_rail(kind, w, l, nf):
    return dense_cross(kind, w, l, nf, source_on_rail=False)


# dense matched primitives: primitive, kind, w, l, and nf
DENSE_MATCHED = [
    (dense_abba, "nmos", 3.6, 0.13, 4),
    (abba_on_rail, "nmos", 1.2, 0.13, 4),
    (dense_abba, "pmos", 2.4, 0.25, 8),
    (quad, "nmos", 1.0, 0.13, 2),
    (quad, "pmos", 0.6, 0.13, 2),
    (dense_cross, "nmos", 0.15, 0.13, 1),
    (dense_cross, "nmos", 1.0, 0.13, 2),
    (cross_off_rail, "pmos", 0.6, 0.15, 4),
]


# one finger across the line y = 0, a switch between mirrored nets: kind, w, l
ACROSS = [
    ("pmos", 0.15, 0.13),
    ("nmos", 0.3, 0.13),
]


def grid_cells():
    cells = [ringed_mos(kind, w, l, nf, m, stack) for kind, w, l, nf, m, stack in GRID]
    cells += [ringed(device_row(kind, l, devices, dummies), kind) for kind, l, devices, dummies in ROWS]
    cells += [ringed(primitive(kind, w, l, size), kind) for primitive, kind, w, l, size in MATCHED]
    cells += [ringed(dense_row(kind, l, devices, rail, dummies), kind) for kind, l, devices, rail, dummies in DENSE_ROWS]
    cells += [ringed(primitive(kind, w, l, size), kind) for primitive, kind, w, l, size in DENSE_MATCHED]
    cells += [ringed(mos_across(kind, w, l), kind) for kind, w, l in ACROSS]
    return cells
