"""LEF abstract of a drawn block."""

import gdstk

from keisense import tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _shape(polygon):
    points = [(px, py) for px, py in polygon.points]
    xs = sorted({round(px, 4) for px, _ in points})
    ys = sorted({round(py, 4) for _, py in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {_number(xs[0])} {_number(ys[0])} {_number(xs[1])} {_number(ys[1])} ;"
    return "POLYGON " + " ".join(f"{_number(px)} {_number(py)}" for px, py in points) + " ;"


def lef_abstract(cell):
    """The LEF text of cell, a drawn block with labelled ports."""
    x0, y0, x1, y1 = cell.bbox()
    ports = [port for port in cell.ports if port.layer is not None]
    if not ports:
        raise LefError(f"{cell.name} has no port drawn on metal")
    unknown = [port.name for port in ports if port.layer not in METALS]
    if unknown:
        raise LefError(f"{cell.name}: ports {unknown} are not on {', '.join(METALS)}")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"# {cell.name}: written by keisense (python -m keisense sense_amp, keisense/views/lef.py)",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  ORIGIN {_number(-x0)} {_number(-y0)} ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_number(x1 - x0)} BY {_number(y1 - y0)} ;", "  SYMMETRY X Y ;"]
    pins = {}
    for port in ports:
        bx0, by0, bx1, by1 = port.box
        pins.setdefault(port.layer, []).append(gdstk.rectangle((bx0, by0), (bx1, by1)))
        lines += [f"  PIN {port.name}", f"    DIRECTION {DIRECTIONS[port.direction]} ;",
                  f"    USE {USES.get(port.name, 'SIGNAL')} ;", "    PORT", f"      LAYER {port.layer} ;",
                  f"        RECT {_number(bx0)} {_number(by0)} {_number(bx1)} {_number(by1)} ;",
                  "    END", f"  END {port.name}"]
    lines.append("  OBS")
    for layer in METALS:
        number, datatype = tech.LAYERS[layer]
        drawn = cell.gds.get_polygons(layer=number, datatype=datatype)
        if not drawn:
            continue
        rest = gdstk.boolean(gdstk.boolean(drawn, [], "or"), pins.get(layer, []), "not")
        if not rest:
            continue
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {_shape(polygon)}" for polygon in rest]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
