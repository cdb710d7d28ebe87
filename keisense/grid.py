"""The primitive grid: device cells inside their rings, as signoff checks them."""

from keisense import tech
from keisense.cell import Cell
from keisense.primitives import mos_array, nwell_ring, ring_clearance, tap_ring, via_stack

STACK_PLATE = 0.8


def ringed_mos(kind, w, l, nf=1, m=1, stack=None, kit=tech.KIT):
    """A mos_array inside its guard ring, with an optional via stack on one terminal.

    stack is None, ("D", "Metal3") or ("G", "Metal5"), for example. The drain stack
    starts on the Metal2 drain strap, the gate stack on the Metal1 gate strap.
    """
    array = mos_array(kind, w, l, nf, m, kit=kit)
    bulk = "VSS" if kind == "nmos" else "VDD"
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

    x0, y0, x1, y1 = cell.bbox()
    gap = ring_clearance()
    ring = (tap_ring if kind == "nmos" else nwell_ring)(
        tech.snap_up(x1 - x0 + 2 * gap), tech.snap_up(y1 - y0 + 2 * gap))
    cell.place(ring, x0 - gap, y0 - gap)

    for port in ("D", "G", "S"):
        layer, box = ports[port]
        cell.add_port(port, layer, box, direction="input" if port == "G" else "inout")
    ring_port = ring.port(bulk)
    rx0, ry0, rx1, ry1 = ring_port.box
    cell.add_port(bulk, "Metal1", (rx0 + x0 - gap, ry0 + y0 - gap, rx1 + x0 - gap, ry1 + y0 - gap))
    return cell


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


def grid_cells():
    return [ringed_mos(kind, w, l, nf, m, stack) for kind, w, l, nf, m, stack in GRID]
