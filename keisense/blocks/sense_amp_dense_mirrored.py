"""The double-tail in dense rows about one axis: the pairs on a spine as mirror images, the rest dense."""

from keisense import tech
from keisense.blocks.dense_pins import block_cell, draw_pin, edge_box
from keisense.blocks.sense_amp import DENSE, PORTS, IsolatedDoubleTailSizes
from keisense.blocks.sense_amp_dense import INPUT_NF, Item, body, row_cell
from keisense.blocks.sense_amp_layout import MIRROR_PAIRS, SYMMETRIC_NETS, MirrorPlan, arrange_mirrored, route_nets
from keisense.cell import Cell
from keisense.primitives import abba_pair, cross_pair, dense_row, mos_across

# Metal1 space from the input pair's source straps to its gate tracks, as on the mirrored plan
INPUT_TRACK_SPACE = 0.54
# fingers a side of the isolated design's input pair, whose letters split the row's ends
ISOLATED_INPUT_NF = 8
# Rows as the mirrored plan of keisense/blocks/sense_amp_layout.py stands them: the pairs on the
# spine, the A side's plain rows above it with their B partners mirrored below, and the SAE
# inverter, X driver and latch tail where the partners leave room.
PLAN = MirrorPlan((), (2, 3, 4), (14, 9), ((5, 3), (7, 4), (12, 9), (11, 9)), {5: 6, 7: 8, 12: 13}, ((1, 3), (10, 9)))
# With isolated inputs every row off the spine stands above it with its partner mirrored below:
# the gate capacitors over the input pair, the output inverters over the NMOS latch pair, the
# precharge rows over the PMOS latch pair and the switches over the equaliser.
ISOLATED_PLAN = MirrorPlan((), (1, 2, 3), (9, 8), ((4, 1), (6, 3), (12, 9), (10, 8)), {4: 5, 6: 7, 10: 11, 12: 13})
# The input gates, the nodes between the switches and the gate switches' controls are mirrored
# pairs as well: each side's gate switch has its own inverter from SAEB, so that no clock net
# runs beside one net of a pair and not the other. T is drawn symmetric with SAE and SAEB.
ISOLATED_PAIRS = MIRROR_PAIRS + (("G", "GB"), ("MG", "MGB"), ("GC", "GCB"))
ISOLATED_SYMMETRIC = SYMMETRIC_NETS + ("T", "VSS", "VDD")
ISOLATED_ORDER = ("FN", "FP", "SAE", "SAEB", "T", "OA", "OB", "TL", "LN", "LP", "BL", "BLB", "Q", "QB", "VSS", "VDD")
# the mirrored pairs' pins on the upper edge, their partners' below; SAE on the axis at the
# left, VDD on it at the right, VSS on the ring's lower side near the left corner
UPPER = ("BL", "Q")
LOWER = ("BLB", "QB")
GROUND_INSET = 1.0


def _plain(sizes, kind, devices, group, rail):
    cell = dense_row(kind, sizes.gate_l, devices, rail)
    return Item(cell, {port.name: port.name for port in cell.ports if port.name != "B"}, group)


def _coupling(s):
    return Item(abba_pair("nmos", s.coupling_w, s.coupling_l, s.coupling_nf),
                {"DA": "OA", "DB": "OB", "GA": "FN", "GB": "FP", "S": "VSS"}, "latch")


def _latch_n(s):
    return Item(cross_pair("nmos", s.latch_n_w, s.latch_n_l, s.latch_n_nf), {"DA": "OA", "DB": "OB", "S": "VSS"},
                "latch")


def _latch_p(s):
    return Item(cross_pair("pmos", s.latch_p_w, s.latch_p_l, s.latch_p_nf), {"DA": "OA", "DB": "OB", "S": "TL"},
                "latch")


def _outputs_n(s, node, latch, output):
    return _plain(s, "nmos", [(s.logic_n_w, 1, latch, node, "VSS"), (s.output_n_w, 1, output, latch, "VSS")],
                  "outputs", "VSS")


def _precharge_outputs_p(s, side, node, latch, output, first=()):
    return _plain(s, "pmos", list(first) + [(s.node_precharge_w, 1, side, "SAE", "VDD"), (s.logic_p_w, 1, latch, node, "VDD"),
                                            (s.output_p_w, 1, output, latch, "VDD")], "precharge_outputs", "VDD")


def _equaliser(s):
    # across the spine, FN above and FP below
    return Item(mos_across("pmos", s.equaliser_w, s.gate_l), {"D": "FN", "G": "SAE", "S": "FP"}, "equaliser")


def _cancelling_rows(s):
    vss, vdd = "VSS", "VDD"
    return [
        [_plain(s, "nmos", [(s.sae_inverter_n_w, 1, "SAEB", "SAE", vss), (s.cancel_drive_n_w, 1, "X", "SAEB", vss)],
                "control", vss)],
        [Item(abba_pair("nmos", s.input_w, s.input_l, INPUT_NF, track_space=INPUT_TRACK_SPACE),
              {"DA": "FN", "DB": "FP", "GA": "BL", "GB": "BLB", "S": "T"}, "preamp"),
         _plain(s, "nmos", [(s.preamp_tail_w, 2, "T", "SAE", vss)], "preamp", vss)],
        [_coupling(s)],
        [_latch_n(s)],
        [_plain(s, "nmos", [(s.cancel_w, 1, "X", "BL", "X", s.cancel_l)], "cancel", "X")],
        [_plain(s, "nmos", [(s.cancel_w, 1, "X", "BLB", "X", s.cancel_l)], "cancel", "X")],
        [_outputs_n(s, "OA", "LN", "Q")],
        [_outputs_n(s, "OB", "LP", "QB")],
        [_latch_p(s)],
        [_plain(s, "pmos", [(s.latch_tail_w, 2, "TL", "SAEB", vdd)], "latch", vdd)],
        [_plain(s, "pmos", [(s.sae_inverter_p_w, 1, "SAEB", "SAE", vdd), (s.cancel_drive_p_w, 1, "X", "SAEB", vdd)],
                "drivers", vdd)],
        [_precharge_outputs_p(s, "FN", "OA", "LN", "Q")],
        [_precharge_outputs_p(s, "FP", "OB", "LP", "QB")],
        [_equaliser(s)],
    ]


def _isolated_rows(s):
    """Every row off the spine has its mirror image below it, the SAE inverter and the latch
    tail drawn in halves, one a side, so that SAE, SAEB and TL have their pins as mirror
    images and couple to both nets of each pair alike. A switch dummy or gate capacitor of
    width 0 is left out."""
    vss, vdd = "VSS", "VDD"

    def gate_side(gate, control):
        cap = [(s.gate_cap_w, 1, vss, gate, vss, s.gate_cap_l)] if s.gate_cap_w else []
        return _plain(s, "nmos", cap + [(s.gate_control_n_w, 1, control, "SAEB", vss),
                                        (s.sae_inverter_n_w / 2, 1, "SAEB", "SAE", vss)], "isolation", vss)

    def switches(line, middle, gate, control):
        # the dummy shares the bitline's region with the bitline switch
        dummy = [(s.switch_dummy_w, 1, line, "SAEB", line)] if s.switch_dummy_w else []
        return _plain(s, "pmos", dummy + [(s.switch_w, 1, middle, "SAE", line), (s.gate_switch_w, 1, gate, control, middle),
                                          (s.gate_control_p_w, 1, control, "SAEB", vdd),
                                          (s.sae_inverter_p_w / 2, 1, "SAEB", "SAE", vdd)], "isolation", vdd)

    tail_half = [(s.latch_tail_w / 2, 1, "TL", "SAEB", vdd)]
    return [
        [Item(abba_pair("nmos", s.input_w, s.input_l, ISOLATED_INPUT_NF, track_space=INPUT_TRACK_SPACE,
                        split_ends=True), {"DA": "FN", "DB": "FP", "GA": "G", "GB": "GB", "S": "T"}, "preamp"),
         _plain(s, "nmos", [(s.preamp_tail_w, 2, "T", "SAE", vss)], "preamp", vss)],
        [_coupling(s)],
        [_latch_n(s)],
        [gate_side("G", "GC")],
        [gate_side("GB", "GCB")],
        [_outputs_n(s, "OA", "LN", "Q")],
        [_outputs_n(s, "OB", "LP", "QB")],
        [_latch_p(s)],
        [_equaliser(s)],
        [_precharge_outputs_p(s, "FN", "OA", "LN", "Q", tail_half)],
        [_precharge_outputs_p(s, "FP", "OB", "LP", "QB", tail_half)],
        [switches("BL", "MG", "G", "GC")],
        [switches("BLB", "MGB", "GB", "GCB")],
    ]


def rows(sizes=DENSE):
    """The plan's rows in order, each a list of items from the left, of the design that sizes
    belongs to. The energy split moves the supply of a whole item, so the PMOS halves of the
    SAE inverter and the X driver are one part (drivers), and the FN and FP precharge devices
    count with the output inverters (precharge_outputs); items of their own cost 22.8 um2
    more. The isolated design's switches, gate capacitors and gate-switch inverters are one
    part (isolation)."""
    if isinstance(sizes, IsolatedDoubleTailSizes):
        return _isolated_rows(sizes)
    return _cancelling_rows(sizes)


def plan(sizes=DENSE):
    return ISOLATED_PLAN if isinstance(sizes, IsolatedDoubleTailSizes) else PLAN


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
    core = arrange_mirrored(drawn, plan(sizes), "sense_amp_mirrored_core")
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
    if isinstance(sizes, IsolatedDoubleTailSizes):
        router, _ = route_nets(core, pins, ISOLATED_ORDER, pairs=ISOLATED_PAIRS, symmetric=ISOLATED_SYMMETRIC,
                               strict=True)
    else:
        router, _ = route_nets(core, pins)
    cell = block_cell(name, block, core, router, *core.anchors["block_pins"])
    cell.anchors.update(core=core, pins=pins, ring=core.anchors["ring"], router=router)
    return cell
