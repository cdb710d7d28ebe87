"""The double-tail in dense rows about one axis: the pairs on a spine as mirror images, the rest dense."""

from keisense import tech
from keisense.blocks.dense_pins import block_cell, draw_pin, edge_box
from keisense.blocks.sense_amp import DENSE, PORTS
from keisense.blocks.sense_amp_dense import INPUT_NF, Item, body, row_cell
from keisense.blocks.sense_amp_layout import MirrorPlan, arrange_mirrored, route_nets
from keisense.cell import Cell
from keisense.primitives import abba_pair, cross_pair, dense_row, mos_across

# Metal1 space from the input pair's source straps to its gate tracks, as on the mirrored plan
INPUT_TRACK_SPACE = 0.54
# Rows as the mirrored plan of keisense/blocks/sense_amp_layout.py stands them: the pairs on the
# spine, the A side's plain rows above it with their B partners mirrored below, and the SAE
# inverter, X driver and latch tail where the partners leave room.
PLAN = MirrorPlan((), (2, 3, 4), (14, 9), ((5, 3), (7, 4), (12, 9), (11, 9)), {5: 6, 7: 8, 12: 13}, ((1, 3), (10, 9)))
# the mirrored pairs' pins on the upper edge, their partners' below; SAE on the axis at the
# left, VDD on it at the right, VSS on the ring's lower side near the left corner
UPPER = ("BL", "Q")
LOWER = ("BLB", "QB")
GROUND_INSET = 1.0


def rows(sizes=DENSE):
    """The plan's rows, each a list of items from the left. The energy split moves the supply
    of a whole item, so the PMOS halves of the SAE inverter and the X driver are one part
    (drivers), and the FN and FP precharge devices count with the output inverters
    (precharge_outputs); items of their own cost 22.8 um2 more."""
    s, vss, vdd = sizes, "VSS", "VDD"

    def plain(kind, devices, group, rail):
        cell = dense_row(kind, s.gate_l, devices, rail)
        return Item(cell, {port.name: port.name for port in cell.ports if port.name != "B"}, group)

    return [
        [plain("nmos", [(s.sae_inverter_n_w, 1, "SAEB", "SAE", vss), (s.cancel_drive_n_w, 1, "X", "SAEB", vss)],
               "control", vss)],
        [Item(abba_pair("nmos", s.input_w, s.input_l, INPUT_NF, track_space=INPUT_TRACK_SPACE),
              {"DA": "FN", "DB": "FP", "GA": "BL", "GB": "BLB", "S": "T"}, "preamp"),
         plain("nmos", [(s.preamp_tail_w, 2, "T", "SAE", vss)], "preamp", vss)],
        [Item(abba_pair("nmos", s.coupling_w, s.coupling_l, s.coupling_nf),
              {"DA": "OA", "DB": "OB", "GA": "FN", "GB": "FP", "S": vss}, "latch")],
        [Item(cross_pair("nmos", s.latch_n_w, s.latch_n_l, s.latch_n_nf), {"DA": "OA", "DB": "OB", "S": vss}, "latch")],
        [plain("nmos", [(s.cancel_w, 1, "X", "BL", "X", s.cancel_l)], "cancel", "X")],
        [plain("nmos", [(s.cancel_w, 1, "X", "BLB", "X", s.cancel_l)], "cancel", "X")],
        [plain("nmos", [(s.logic_n_w, 1, "LN", "OA", vss), (s.output_n_w, 1, "Q", "LN", vss)], "outputs", vss)],
        [plain("nmos", [(s.logic_n_w, 1, "LP", "OB", vss), (s.output_n_w, 1, "QB", "LP", vss)], "outputs", vss)],
        [Item(cross_pair("pmos", s.latch_p_w, s.latch_p_l, s.latch_p_nf), {"DA": "OA", "DB": "OB", "S": "TL"},
              "latch")],
        [plain("pmos", [(s.latch_tail_w, 2, "TL", "SAEB", vdd)], "latch", vdd)],
        [plain("pmos", [(s.sae_inverter_p_w, 1, "SAEB", "SAE", vdd), (s.cancel_drive_p_w, 1, "X", "SAEB", vdd)],
               "drivers", vdd)],
        [plain("pmos", [(s.node_precharge_w, 1, "FN", "SAE", vdd), (s.logic_p_w, 1, "LN", "OA", vdd),
                        (s.output_p_w, 1, "Q", "LN", vdd)], "precharge_outputs", vdd)],
        [plain("pmos", [(s.node_precharge_w, 1, "FP", "SAE", vdd), (s.logic_p_w, 1, "LP", "OB", vdd),
                        (s.output_p_w, 1, "QB", "LP", vdd)], "precharge_outputs", vdd)],
        # the equaliser across the spine, FN above and FP below
        [Item(mos_across("pmos", s.equaliser_w, s.gate_l), {"D": "FN", "G": "SAE", "S": "FP"}, "equaliser")],
    ]


def mirrored_block(sizes=DENSE, name="sense_amp"):
    """The schematic of the mirrored dense layout, from the same primitives."""
    cell = Cell(name)
    for row in rows(sizes):
        for item in row:
            cell.place(item.cell, nets={**item.nets, "B": body(item)}, group=item.group)
    for port, direction in PORTS:
        cell.add_port(port, None, None, direction=direction)
    return cell


def floorplan(sizes=DENSE):
    """The core laid about its axis, its pins, and its edge pins with their sides."""
    cache = {}
    drawn = [row_cell(f"sense_amp_mirrored_row{number}", row[0].kind, row, cache)
             for number, row in enumerate(rows(sizes), start=1)]
    core = arrange_mirrored(drawn, PLAN, "sense_amp_mirrored_core")
    placed = {placement.cell.name: placement for placement in core.placements}
    pins = []
    for row in drawn:
        placement = placed[row.name]
        x, y = placement.origin
        for layer, (x0, y0, x1, y1), net in row.anchors["pins"]:
            if placement.reflected:
                y0, y1 = -y1, -y0
            pins.append((layer, (x0 + x, y0 + y, x1 + x, y1 + y), net))
    for tap in core.anchors["taps"]:
        pins.append(("Metal1", tap, "VDD"))
    (x0, y0, x1, y1), ring = core.anchors["ring"]
    for box in ((x0 - ring, y0 - ring, x1 + ring, y0), (x0 - ring, y1, x1 + ring, y1 + ring),
                (x0 - ring, y0, x0, y1), (x1, y0, x1 + ring, y1)):
        pins.append(("Metal1", box, "VSS"))

    edge, sides = {}, {}
    for upper, lower in zip(UPPER, LOWER):
        xs = [(box[0] + box[2]) / 2 for _, box, net in pins if net in (upper, lower)]
        middle = sum(xs) / len(xs)
        for net, side in ((upper, "upper"), (lower, "lower")):
            edge[net], sides[net] = draw_pin(core, pins, net, edge_box(core, side, middle)), side
    axis = core.anchors["axis"]
    edge["SAE"], sides["SAE"] = draw_pin(core, pins, "SAE", edge_box(core, "left", axis)), "left"
    edge["VDD"], sides["VDD"] = draw_pin(core, pins, "VDD", edge_box(core, "right", axis)), "right"
    left = core.bbox()[0]
    edge["VSS"] = draw_pin(core, pins, "VSS", edge_box(core, "lower", tech.snap(left + GROUND_INSET)), ring)
    sides["VSS"] = "lower"
    core.anchors["block_pins"] = (edge, sides)
    return core, pins


def mirrored_layout(sizes=DENSE, name="sense_amp"):
    """The mirrored dense layout, a cell named name with its pins on its edges."""
    block = mirrored_block(sizes, name)
    core, pins = floorplan(sizes)
    router, _ = route_nets(core, pins)
    cell = block_cell(name, block, core, router, *core.anchors["block_pins"])
    cell.anchors.update(core=core, pins=pins, ring=core.anchors["ring"], router=router)
    return cell
