"""Readers for the two views of a cell, used by the tests."""

import re

import gdstk

from keisense import tech

UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        raise ValueError(f"cannot read length {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def spice_devices(path, top):
    """Flat list of (model, w, l, ng, m) under subcircuit top."""
    subckts, current = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subckts.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif words[0][0] in "xX":
                if current is None:
                    raise ValueError(f"{path}: instance outside a subcircuit: {line.strip()}")
                current.append(words)
            else:
                raise ValueError(f"{path}: unread line: {line.strip()}")
    if top not in subckts:
        raise ValueError(f"{path}: no subcircuit {top}")
    devices = []

    def walk(name):
        for words in subckts[name]:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            model = plain[-1]
            if model in subckts:
                walk(model)
            elif model in tech.MODELS.values():
                devices.append((model, um(params["w"]), um(params["l"]), int(params["ng"]), int(params["m"])))
            else:
                raise ValueError(f"{path}: unknown model {model}")

    walk(top)
    return devices


def _layer(cell, name):
    number, datatype = tech.LAYERS[name]
    return [polygon for polygon in cell.polygons if polygon.layer == number and polygon.datatype == datatype]


def gds_gates(path, top):
    """Gates drawn in the GDS, each as (kind, length, width, island).

    The gate is GatPoly over Activ. The diffusion runs along x, so the length is the
    gate's x extent and the width its y extent. island numbers the merged Activ shape
    that holds the gate, which separates the m copies.
    """
    library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise ValueError(f"{path}: no cell {top}")
    flat = cells[top].copy(top + "_flat").flatten()
    activ = gdstk.boolean(_layer(flat, "Activ"), [], "or")
    poly = _layer(flat, "GatPoly")
    psd = _layer(flat, "pSD")
    nwell = _layer(flat, "NWell")
    gates = []
    for gate in gdstk.boolean(poly, activ, "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        if abs(gate.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise ValueError(f"{path}: gate at ({x0}, {y0}) is not a rectangle")
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        island = [index for index, shape in enumerate(activ) if shape.contain(centre)]
        in_psd = any(shape.contain(centre) for shape in psd)
        in_nwell = any(shape.contain(centre) for shape in nwell)
        kind = "pmos" if in_psd and in_nwell else "nmos" if not in_psd and not in_nwell else "broken"
        gates.append((kind, round(x1 - x0, 4), round(y1 - y0, 4), tuple(island)))
    return gates
