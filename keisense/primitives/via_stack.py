"""Via stack from one metal up to another, with a plate on every level between."""

from keisense import tech
from keisense.cell import Cell, cut_row, name_um

VIA_SIZE = {"Via1": tech.rule("V1.a"), "Via2": tech.rule("Vn.a"), "Via3": tech.rule("Vn.a"), "Via4": tech.rule("Vn.a")}
VIA_SPACE = {"Via1": tech.rule("V1.b"), "Via2": tech.rule("Vn.b"), "Via3": tech.rule("Vn.b"), "Via4": tech.rule("Vn.b")}
VIA_SPACE_ARRAY = {"Via1": tech.rule("V1.b1"), "Via2": tech.rule("Vn.b1"), "Via3": tech.rule("Vn.b1"),
                   "Via4": tech.rule("Vn.b1")}
# Every metal covers its vias by the end-cap value on all four sides
VIA_MARGIN = max(tech.rule("V1.c1"), tech.rule("Vn.c1"))


def _cuts(via, width, height):
    size, space = VIA_SIZE[via], VIA_SPACE[via]
    xs = cut_row(0.0, width, size, space, VIA_MARGIN)
    ys = cut_row(0.0, height, size, space, VIA_MARGIN)
    if len(xs) > 3 and len(ys) > 3:
        space = VIA_SPACE_ARRAY[via]
        xs = cut_row(0.0, width, size, space, VIA_MARGIN)
        ys = cut_row(0.0, height, size, space, VIA_MARGIN)
    return size, xs, ys


def via_stack(bottom, top, width, height):
    """Plates of width x height from bottom to top metal, lower left corner at the origin."""
    if bottom not in tech.METALS or top not in tech.METALS:
        raise ValueError(f"via stacks run between {tech.METALS[0]} and {tech.METALS[-1]}, not {bottom} to {top}")
    low, high = tech.METALS.index(bottom), tech.METALS.index(top)
    if high <= low:
        raise ValueError(f"{top} is not above {bottom}")
    width, height = tech.snap(width), tech.snap(height)
    if min(width, height) < VIA_SIZE["Via1"] + 2 * VIA_MARGIN - 1e-9:
        raise ValueError(f"a {width} x {height} um plate holds no via")
    if width * height < tech.rule("Mn.d"):
        raise ValueError(f"a {width} x {height} um plate is under the Mn.d area")
    name = f"via_stack_{bottom.lower()}_{top.lower()}_{name_um(width)}_{name_um(height)}"
    cell = Cell(name)
    for metal in tech.METALS[low:high + 1]:
        cell.rect(metal, 0.0, 0.0, width, height)
    for metal in tech.METALS[low:high]:
        via = tech.VIAS[metal]
        size, xs, ys = _cuts(via, width, height)
        for x in xs:
            for y in ys:
                cell.rect(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add_port("A", bottom, (0.0, 0.0, width, height))
    cell.add_port("B", top, (0.0, 0.0, width, height))
    return cell
