"""Floorplan of a block: its primitives packed in an NMOS and a PMOS region, one ring around all.

The floorplan places the block's primitive cells without routing, to size the block before its
layout. NMOS cells sit in rows at the bottom, PMOS cells in rows above them in one n-well with
an n+ tap strip along its top, and a p+ tap ring closes around everything.
"""

from keisense import tech
from keisense.cell import Cell
from keisense.primitives import ring_clearance, tap_ring
from keisense.primitives.rings import RING_WIDTH

# room between two placed cells for routing and every same-layer space
CELL_SPACE = 0.5
TAP_WIDTH = RING_WIDTH


def _kind(cell):
    models = {device.model for device in _devices(cell)}
    if models == {tech.MODELS["nmos"]}:
        return "nmos"
    if models == {tech.MODELS["pmos"]}:
        return "pmos"
    raise ValueError(f"{cell.name} mixes or lacks device kinds: {sorted(models)}")


def _devices(cell):
    found = list(cell.devices)
    for placement in cell.placements:
        found += _devices(placement.cell)
    return found


def _size(cell):
    x0, y0, x1, y1 = cell.bbox()
    return x1 - x0, y1 - y0


def shelves(cells, width):
    """Rows of cells, tallest first, each row no wider than width unless one cell is."""
    rows, row, used = [], [], 0.0
    for cell in sorted(cells, key=lambda cell: (-_size(cell)[1], cell.name)):
        cell_width = _size(cell)[0]
        if row and used + CELL_SPACE + cell_width > width:
            rows.append(row)
            row, used = [], 0.0
        used += (CELL_SPACE if row else 0.0) + cell_width
        row.append(cell)
    if row:
        rows.append(row)
    return rows


def _extent(rows):
    widths = [sum(_size(cell)[0] for cell in row) + CELL_SPACE * (len(row) - 1) for row in rows]
    heights = [max(_size(cell)[1] for cell in row) for row in rows]
    return max(widths, default=0.0), sum(heights) + CELL_SPACE * max(len(rows) - 1, 0)


def _well_margins():
    """Growth of the PMOS region to its n-well, and the gap from the well to NMOS diffusion."""
    return tech.rule("NW.c"), tech.rule("NW.c") + 0.01


def tap_strip(cell, left, right, bottom):
    """An n+ tap strip from left to right with its lower edge at bottom, contacted along its
    middle. Returns the box of its Metal1."""
    top = bottom + TAP_WIDTH
    cell.rect("Activ", left, bottom, right, top)
    strap = cell.rect("Metal1", left, bottom, right, top)
    contact, pitch = tech.rule("Cnt.a"), tech.rule("Cnt.a") + tech.rule("Cnt.b")
    middle = (bottom + top) / 2
    for index in range(int((right - left - 2 * tech.rule("Cnt.c") + tech.rule("Cnt.b")) // pitch)):
        x = left + tech.rule("Cnt.c") + index * pitch
        cell.rect("Cont", x, middle - contact / 2, x + contact, middle + contact / 2)
    return strap


def ring_around(cell):
    """One p+ ring around everything in cell, its clearance away. Returns its opening box and
    its width, as the anchor ring holds them."""
    x0, y0, x1, y1 = cell.bbox()
    gap = ring_clearance()
    ring = tap_ring(tech.snap_up(x1 - x0 + 2 * gap), tech.snap_up(y1 - y0 + 2 * gap))
    origin = cell.place(ring, x0 - gap, y0 - gap)
    opening = ring.anchors["opening"]
    return tuple(value + origin[index % 2] for index, value in enumerate(opening)), RING_WIDTH


def plan(cells, width):
    """Outer width and height of the ringed block for a row width, and the rows."""
    nmos = [cell for cell in cells if _kind(cell) == "nmos"]
    pmos = [cell for cell in cells if _kind(cell) == "pmos"]
    n_rows, p_rows = shelves(nmos, width), shelves(pmos, width)
    n_width, n_height = _extent(n_rows)
    p_width, p_height = _extent(p_rows)
    enclosure, gap = _well_margins()
    well_height = p_height + 2 * enclosure + TAP_WIDTH + tech.rule("NW.e") if p_rows else 0.0
    # the well starts left of the cells, which start at zero in both regions
    inner_width = max(n_width, p_width + enclosure) + enclosure if p_rows else n_width
    inner_height = n_height + (gap + well_height if p_rows else 0.0)
    # the ring's implant reaches past its diffusion
    margin = ring_clearance() + TAP_WIDTH + tech.rule("pSD.c1")
    return inner_width + 2 * margin, inner_height + 2 * margin, n_rows, p_rows


def best_width(cells, steps=40):
    """The row width, from the widest cell up to all cells in one row, that gives the least area."""
    widest = max(_size(cell)[0] for cell in cells)
    total = sum(_size(cell)[0] + CELL_SPACE for cell in cells)
    candidates = [widest + (total - widest) * index / steps for index in range(steps + 1)]

    def area(width):
        outer_width, outer_height, _, _ = plan(cells, width)
        return outer_width * outer_height, width

    return min(candidates, key=area)


def placed_cells(block):
    """The block's placements as a list of cells, one entry for each instance."""
    return [placement.cell for placement in block.placements]


def floorplan(block, width=None):
    """A drawn floorplan of block and its outer width and height in um."""
    return pack(placed_cells(block), f"{block.name}_floorplan", width)


def pack(cells, name, width=None):
    """A drawn floorplan of cells, one placement each, and its outer width and height in um.

    The n-well tap strip and the ring are recorded as anchors tap (a box) and ring (opening
    box and width) of the returned cell.
    """
    width = best_width(cells) if width is None else width
    _, _, n_rows, p_rows = plan(cells, width)
    plan_cell = Cell(name)
    names = {}

    def place_rows(rows, y):
        for row in rows:
            x = 0.0
            height = max(_size(cell)[1] for cell in row)
            for cell in row:
                x0, y0, _, _ = cell.bbox()
                # one placement of a cell per instance; repeated cells are the same object
                names.setdefault(cell.name, cell)
                plan_cell.place(names[cell.name], x - x0, y - y0)
                x += _size(cell)[0] + CELL_SPACE
            y += height + CELL_SPACE
        return y - CELL_SPACE

    top_of_nmos = place_rows(n_rows, 0.0)
    if p_rows:
        enclosure, gap = _well_margins()
        well_bottom = top_of_nmos + gap
        top_of_pmos = place_rows(p_rows, well_bottom + enclosure)
        p_width, _ = _extent(p_rows)
        tap_bottom = top_of_pmos + enclosure
        well_top = tap_bottom + TAP_WIDTH + tech.rule("NW.e")
        plan_cell.rect("NWell", -enclosure, well_bottom, p_width + enclosure, well_top)
        plan_cell.anchors["tap"] = tap_strip(plan_cell, 0.0, p_width, tap_bottom)

    plan_cell.anchors["ring"] = ring_around(plan_cell)
    x0, y0, x1, y1 = plan_cell.bbox()
    return plan_cell, (round(x1 - x0, 3), round(y1 - y0, 3))


def area_table(block):
    """Lines of a table of the block's floorplan at its best row width."""
    cell, (width, height) = floorplan(block)
    device_area = sum(device.w * device.l * device.m for device in _devices(block))
    cells_area = sum(_size(cell)[0] * _size(cell)[1] for cell in placed_cells(block))
    return cell, [f"| gate area (sum of W x L) | {device_area:.2f} um2 |",
                  f"| primitive cells' bounding boxes | {cells_area:.2f} um2 |",
                  f"| floorplan with ring, {width:.2f} x {height:.2f} um | {width * height:.2f} um2 |"]

