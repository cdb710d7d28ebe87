"""xschem symbol of a block."""

from keisense.blocks.sense_amp import PORTS

GRID = 20
HALF_WIDTH = 80
PIN_LENGTH = 20
PIN_BOX = 2.5


class SymbolError(ValueError):
    pass


def pin_places(ports):
    """(name, direction, x, y) of each pin, in the ports' order."""
    inputs = [name for name, kind in ports if kind == "input"]
    outputs = [name for name, kind in ports if kind == "output"]
    supplies = [name for name, kind in ports if kind == "inout"]
    if len(supplies) != 2:
        raise SymbolError(f"a symbol needs two supply ports (inout), not {supplies}")
    if not inputs or not outputs:
        raise SymbolError("a symbol needs inputs and outputs")
    side = max(len(inputs), len(outputs))
    height = GRID * (side + 1)
    places = {}
    for names, x in ((inputs, -HALF_WIDTH - PIN_LENGTH), (outputs, HALF_WIDTH + PIN_LENGTH)):
        for index, name in enumerate(names):
            places[name] = (x, -height // 2 + GRID * (index + 1))
    places[supplies[0]] = (0, -height // 2 - 2 * GRID)
    places[supplies[1]] = (0, height // 2 + 2 * GRID)
    kinds = dict(ports)
    return [(name, kinds[name], *places[name]) for name, _ in ports], height


def symbol(name="sense_amp", ports=PORTS):
    """The text of NAME.sym."""
    directions = {"input": "in", "output": "out", "inout": "inout"}
    if any(kind not in directions for _, kind in ports):
        raise SymbolError(f"unknown port directions in {ports}")
    places, height = pin_places(ports)
    top, bottom = -height // 2 - GRID, height // 2 + GRID
    lines = [
        "v {xschem version=3.4.4 file_version=1.2}",
        f"G {{{name}: written by keisense (python -m keisense sense_amp, keisense/views/symbol.py)}}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        "template=\"name=x1\"",
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-HALF_WIDTH} {top} {HALF_WIDTH} {top} {{}}",
        f"L 4 {HALF_WIDTH} {top} {HALF_WIDTH} {bottom} {{}}",
        f"L 4 {HALF_WIDTH} {bottom} {-HALF_WIDTH} {bottom} {{}}",
        f"L 4 {-HALF_WIDTH} {bottom} {-HALF_WIDTH} {top} {{}}",
    ]
    for pin, kind, x, y in places:
        if x < 0:
            lines.append(f"L 4 {x} {y} {-HALF_WIDTH} {y} {{}}")
        elif x > 0:
            lines.append(f"L 4 {HALF_WIDTH} {y} {x} {y} {{}}")
        else:
            lines.append(f"L 4 0 {y} 0 {top if y < 0 else bottom} {{}}")
    for pin, kind, x, y in places:
        lines.append(f"B 5 {x - PIN_BOX} {y - PIN_BOX} {x + PIN_BOX} {y + PIN_BOX} {{name={pin} dir={directions[kind]}}}")
    for pin, kind, x, y in places:
        if x < 0:
            lines.append(f"T {{{pin}}} {-HALF_WIDTH + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif x > 0:
            lines.append(f"T {{{pin}}} {HALF_WIDTH - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{pin}}} 5 {(top if y < 0 else bottom - 14)} 0 0 0.2 0.2 {{}}")
    lines += ["T {@symname} -40 -6 0 0 0.3 0.3 {}", f"T {{@name}} {HALF_WIDTH - 20} {top - 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"
