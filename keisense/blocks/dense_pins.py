"""Pins of a dense block on its edges, and the block drawn from its routed core."""

import dataclasses

import gdstk

from keisense import tech
from keisense.blocks.sense_amp import PORTS
from keisense.cell import Cell

PIN_LENGTH = 0.8
PIN_WIDTH = tech.rule("Mn.a")
PIN_SPACE = 0.5
VIA1 = tech.rule("V1.a")
VIA_STEP = tech.rule("V1.a") + tech.rule("V1.b")
SIDES = ("lower", "upper", "left", "right")


class PinError(ValueError):
    pass


def edge_box(core, side, middle):
    """A pin's Metal2 box on one edge of the core, centred at middle along that edge."""
    x0, y0, x1, y1 = core.bbox()
    middle = tech.snap(middle)
    if side == "lower":
        return (middle - PIN_LENGTH / 2, y0, middle + PIN_LENGTH / 2, y0 + PIN_WIDTH)
    if side == "upper":
        return (middle - PIN_LENGTH / 2, y1 - PIN_WIDTH, middle + PIN_LENGTH / 2, y1)
    if side == "left":
        return (x0, middle - PIN_WIDTH / 2, x0 + PIN_LENGTH, middle + PIN_WIDTH / 2)
    if side == "right":
        return (x1 - PIN_LENGTH, middle - PIN_WIDTH / 2, x1, middle + PIN_WIDTH / 2)
    raise PinError(f"a pin's side is one of {SIDES}, not {side!r}")


def draw_pin(core, pins, net, box, ring=None):
    """Draw a pin into core and add it to pins. With ring (the ring's width), the pin lies on
    the ring's lower side and drops onto it through Via1, as the ground pin does."""
    drawn = core.rect("Metal2", *box)
    pins.append(("Metal2", drawn, net))
    if ring is not None:
        x0, y0, x1, _ = drawn
        core.rect("Metal2", x0, y0, x1, y0 + ring)
        middle = (x0 + x1) / 2
        for offset in (-VIA_STEP / 2, VIA_STEP / 2):
            x, y = middle + offset, y0 + ring / 2
            core.rect("Via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    return drawn


def stretch(cell, edge, sides, router):
    """Each edge pin drawn on to the block's final edge on its side, since the router's stubs
    onto the ring may reach past the core. Returns the stretched boxes by net."""
    x0, y0, x1, y1 = cell.bbox()
    space = tech.rule("Mn.b")
    others = list(router.drawn["Metal2"])
    stretched = {}
    for net, (px0, py0, px1, py1) in edge.items():
        box = {"lower": (px0, y0, px1, py1), "upper": (px0, py0, px1, y1),
               "left": (x0, py0, px1, py1), "right": (px0, py0, x1, py1)}[sides[net]]
        for other, owner in others:
            near = (other[0] < box[2] + space and box[0] < other[2] + space
                    and other[1] < box[3] + space and box[1] < other[3] + space)
            if near and owner != net:
                raise PinError(f"the pin of {net} can't reach the block's edge past {owner}'s Metal2")
        stretched[net] = cell.rect("Metal2", *box)
    return stretched


def block_cell(name, block, core, router, edge, sides):
    """The drawn block: core, routed wires, the schematic's devices flat, and the edge pins."""
    cell = Cell(name)
    cell.gds.add(gdstk.Reference(core.gds))
    for layer, found in router.drawn.items():
        for box, _ in found:
            cell.rect(layer, *box)
    cell.devices = [dataclasses.replace(device, d=placement.nets[device.d], g=placement.nets[device.g],
                                        s=placement.nets[device.s], b=placement.nets[device.b])
                    for placement in block.placements for device in placement.cell.devices]
    missing = [port for port, _ in PORTS if port not in edge]
    if missing:
        raise PinError(f"{name}: no edge pin for {missing}")
    boxes = stretch(cell, edge, sides, router)
    for port, direction in PORTS:
        cell.add_port(port, "Metal2", boxes[port], direction=direction)
    return cell
