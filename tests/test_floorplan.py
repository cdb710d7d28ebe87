import dataclasses

import gdstk
import pytest

from keisense import tech
from keisense.blocks.sense_amp import DOUBLE_TAIL, sense_amp
from keisense.blocks.sense_amp_plan import (DOUBLE_TAIL_PLAN, NetError, PlanError, design_floorplan, draw_plan_row,
                                            net_pieces, resolve, shared_floorplan, spacing_faults)
from keisense.blocks.sense_amp_plan import _item as plan_item
from keisense.cell import Cell
from keisense.primitives import mos_array
from keisense.studies import wiring


@pytest.fixture(scope="module")
def block():
    return sense_amp(DOUBLE_TAIL)


@pytest.fixture(scope="module")
def plan(block):
    return shared_floorplan(block, DOUBLE_TAIL_PLAN)


def _without(kind, entry):
    return tuple((row_kind, tuple(name for name in entries if row_kind != kind or name != entry))
                 for row_kind, entries in DOUBLE_TAIL_PLAN)


# the plan against the block

def test_every_instance_is_planned_once(block):
    rows = resolve(DOUBLE_TAIL_PLAN, block)
    planned = [id(placement) for _, row in rows for placement in row]
    assert len(planned) == len(set(planned)) == len(block.placements)


def test_a_plan_naming_a_missing_device_is_refused(block):
    table = DOUBLE_TAIL_PLAN + (("nmos", ("mos_array D=NOWHERE",)),)
    with pytest.raises(PlanError, match="does not have"):
        resolve(table, block)


def test_a_plan_leaving_a_device_out_is_refused(block):
    with pytest.raises(PlanError, match="leaves out 1 instance.*D=QB"):
        resolve(_without("nmos", "mos_array D=QB"), block)


def test_a_device_the_sizes_add_is_reported_as_left_out():
    cell = sense_amp(DOUBLE_TAIL)
    cell.place(mos_array("nmos", 0.3, 0.13), nets={"D": "EXTRA", "G": "SAE", "S": "VSS", "B": "VSS"}, group="control")
    with pytest.raises(PlanError, match="D=EXTRA"):
        resolve(DOUBLE_TAIL_PLAN, cell)


@pytest.mark.parametrize("entry, message", [("mos_array G=SAE", "matches 3 instances"),
                                            ("mos_array D", "is not PORT=NET"),
                                            ("", "empty entry")])
def test_an_ambiguous_or_garbled_entry_is_refused(block, entry, message):
    table = (("pmos", (entry,)),) + DOUBLE_TAIL_PLAN
    with pytest.raises(PlanError, match=message):
        resolve(table, block)


# rows drawn with draw_row

OUTER = tech.rule("Cnt.c") + tech.rule("Cnt.a") + tech.rule("Cnt.f")
INNER = 2 * tech.rule("Cnt.f") + tech.rule("Cnt.a")


def _row(devices, kind="nmos"):
    """A row of mos_array devices given as (w, nf, drain, gate, source)."""
    block = Cell("trial_block")
    for w, nf, drain, gate, source in devices:
        block.place(mos_array(kind, w, 0.13, nf), nets={"D": drain, "G": gate, "S": source, "B": source})
    row = draw_plan_row("trial_row", kind, [plan_item(placement) for placement in block.placements])
    diffusions = gdstk.boolean(row.gds.get_polygons(layer=tech.LAYERS["Activ"][0], datatype=0), [], "or")
    return row, diffusions


def _span(diffusions):
    return max(d.bounding_box()[1][0] for d in diffusions) - min(d.bounding_box()[0][0] for d in diffusions)


def test_two_devices_on_a_common_source_share_one_diffusion():
    row, diffusions = _row([(1.0, 1, "A", "G1", "VSS"), (1.0, 1, "DB", "G2", "VSS")])
    assert len(diffusions) == 1 and row.anchors["breaks"] == 0
    # by hand: two end regions of 0.34 um, two gates of 0.13 um and one shared region of 0.38 um
    assert OUTER == pytest.approx(0.34) and INNER == pytest.approx(0.38)
    assert _span(diffusions) == pytest.approx(2 * 0.34 + 2 * 0.13 + 0.38)


def test_a_third_drain_splits_the_drawing_but_not_the_diffusion():
    row, diffusions = _row([(1.0, 2, "A", "G", "VSS"), (1.0, 2, "DB", "G", "VSS"), (1.0, 2, "C", "G", "VSS")])
    assert row.anchors["pieces"] == 2 and len(diffusions) == 1
    # six gates on one diffusion: VSS A VSS B VSS C VSS
    assert _span(diffusions) == pytest.approx(2 * 0.34 + 6 * 0.13 + 5 * 0.38)


def test_neighbours_without_a_common_net_are_broken():
    row, diffusions = _row([(1.0, 1, "A", "G1", "VSS"), (1.0, 1, "DB", "G2", "X")])
    assert row.anchors["breaks"] == 1 and len(diffusions) == 2
    first, second = sorted(diffusion.bounding_box() for diffusion in diffusions)
    assert second[0][0] - first[1][0] >= tech.rule("Act.b") - 1e-9


def test_unequal_fingers_on_a_common_net_abut():
    _, diffusions = _row([(1.0, 1, "A", "G1", "VSS"), (0.5, 1, "DB", "G2", "VSS")])
    assert len(diffusions) == 1
    assert _span(diffusions) == pytest.approx(2 * (2 * 0.34 + 0.13))


def test_the_default_floorplan_has_no_spacing_fault_at_every_input_finger_count():
    for count in (4, 8, 12):
        _, plan = design_floorplan(dataclasses.replace(DOUBLE_TAIL, input_nf=count))
        assert spacing_faults(net_pieces(plan.cell.gds, plan.pins)) == []


def test_the_input_pair_and_its_tail_share_t(plan):
    row = plan.rows[0]
    diffusions = gdstk.boolean(row.gds.get_polygons(layer=tech.LAYERS["Activ"][0], datatype=0), [], "or")
    assert len(diffusions) == 1


def test_area_is_read_from_the_limits(tmp_path):
    assert wiring.area_limit() == 60
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "area"\nunit = "um2"\n')
    with pytest.raises(wiring.WiringError):
        wiring.area_limit(str(garbled))
    with pytest.raises(wiring.WiringError):
        wiring.area_limit(str(tmp_path / "missing.toml"))


# nets of the drawn metal

def _cell(*rects):
    cell = gdstk.Cell("nets")
    for layer, box in rects:
        number, datatype = tech.LAYERS[layer]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return cell


def test_a_short_between_two_nets_is_refused():
    cell = _cell(("Metal1", (0, 0, 2, 0.2)), ("Metal1", (1.9, 0, 4, 0.2)))
    with pytest.raises(NetError, match="meet"):
        net_pieces(cell, [("Metal1", (0, 0, 1, 0.2), "A"), ("Metal1", (3, 0, 4, 0.2), "B")])


def test_metal_of_no_net_is_refused():
    cell = _cell(("Metal1", (0, 0, 2, 0.2)), ("Metal1", (3, 0, 4, 0.2)))
    with pytest.raises(NetError, match="belongs to no net"):
        net_pieces(cell, [("Metal1", (0, 0, 2, 0.2), "A")])


def test_a_via_without_metal2_is_refused():
    cell = _cell(("Metal1", (0, 0, 2, 0.3)), ("Via1", (0.05, 0.05, 0.24, 0.24)))
    with pytest.raises(NetError, match="Via1"):
        net_pieces(cell, [("Metal1", (0, 0, 2, 0.3), "A")])


@pytest.mark.parametrize("gap, faults", [(0.175, 1), (0.18, 0)])
def test_metal1_spacing_just_under_and_at_the_rule(gap, faults):
    cell = _cell(("Metal1", (0, 0, 1, 0.2)), ("Metal1", (1 + gap, 0, 2, 0.2)))
    found = spacing_faults(net_pieces(cell, [("Metal1", (0, 0, 1, 0.2), "A"), ("Metal1", (1 + gap, 0, 2, 0.2), "B")]))
    assert len(found) == faults


def test_one_net_by_hand():
    # two Metal1 straps of net A 2 um apart, joined through one via to a Metal2 strap of A
    cell = _cell(("Metal1", (0, 0, 1, 0.2)), ("Metal1", (3, 0, 4, 0.2)),
                 ("Metal2", (3.5, 0, 3.7, 2)), ("Via1", (3.505, 0.005, 3.695, 0.195)))
    pieces = net_pieces(cell, [("Metal1", (0, 0, 1, 0.2), "A"), ("Metal1", (3, 0, 4, 0.2), "A")])["A"]
    assert len(pieces) == 2
    routed, vias = wiring.spanning_tree(pieces)
    assert routed == {"Metal1": pytest.approx(2.0), "Metal2": 0.0} and vias == 0
    drawn_m1 = sum(piece["metal"]["Metal1"] for piece in pieces)
    drawn_m2 = sum(piece["metal"]["Metal2"] for piece in pieces)
    # by hand: half perimeters 1.2 + 1.2 um of Metal1 and 2.2 um of Metal2, one via
    assert drawn_m1 == pytest.approx(2.4) and drawn_m2 == pytest.approx(2.2)
    length = wiring.NetLength(drawn={"Metal1": drawn_m1, "Metal2": drawn_m2}, routed=routed,
                              cuts={"Cont": 0, "Via1": 1})
    # 4.4 um x (0.16 x 35.015 + 2 x 39.585) + 2.2 um x (0.2 x 18.18 + 2 x 34.798)
    # + 4.1 x 8.854 x 0.54 x 0.19 / 0.22 aF for the via
    by_hand = 4.4 * 84.7724 + 2.2 * 73.232 + 16.9297
    assert length.capacitance_ff() == pytest.approx(by_hand / 1000, abs=1e-5)


def test_the_capacitance_of_a_net_adds_metal_and_cuts_by_hand():
    length = wiring.NetLength(drawn={"Metal1": 10.0, "Metal2": 3.0}, routed={"Metal1": 2.0, "Metal2": 1.0},
                              cuts={"Cont": 4, "Via1": 5})
    # 12 um x 84.7724 + 4 um x 73.232 + 4 x 20.6515 + 5 x 16.9297 aF
    assert length.capacitance_ff() == pytest.approx(1.47745, abs=1e-4)


@pytest.mark.parametrize("table, key, name", [("WIRE_CAPACITANCE", "Metal2", "Metal2"),
                                              ("CUT_CAPACITANCE", "Via1", "Via1")])
def test_a_missing_capacitance_constant_is_refused(monkeypatch, table, key, name):
    values = dict(getattr(tech, table))
    del values[key]
    monkeypatch.setattr(tech, table, values)
    length = wiring.NetLength(drawn={"Metal1": 1.0, "Metal2": 1.0}, cuts={"Cont": 1, "Via1": 1})
    with pytest.raises(wiring.WiringError, match=name):
        length.capacitance_ff()


@pytest.mark.parametrize("order", [0, 1])
def test_closest_takes_the_nearest_pair_in_either_order(order):
    near, far = (0.0, 0.0, 1.0, 0.2, "Metal1"), (10.0, 5.0, 11.0, 5.2, "Metal2")
    first = [near, far] if order == 0 else [far, near]
    other = [(3.0, 1.0, 4.0, 1.2, "Metal2")]
    assert wiring.closest(first, other) == (2.0, pytest.approx(0.8), "Metal1", "Metal2")


@pytest.mark.parametrize("dx, dy, start, end, vias", [(1, 1, "Metal1", "Metal2", 1), (1, 1, "Metal2", "Metal2", 2),
                                                      (1, 0, "Metal1", "Metal1", 0), (1, 0, "Metal2", "Metal1", 1),
                                                      (0, 1, "Metal1", "Metal1", 2), (0, 0, "Metal1", "Metal2", 1)])
def test_route_vias_by_hand(dx, dy, start, end, vias):
    assert wiring.route_vias(dx, dy, start, end) == vias


def test_every_net_of_the_block_has_metal(block, plan):
    ports, internal = wiring.block_nets(block)
    lengths = wiring.net_lengths(plan, ports + internal)
    assert set(lengths) == set(ports + internal)
    assert all(length.length("Metal1") > 0 for length in lengths.values())
    assert set(wiring.allowance(lengths)) == set(ports + internal) - {"VDD", "VSS"}


# the study netlist

def test_the_wrapper_keeps_the_block_name_and_adds_one_capacitor_a_net(block):
    text = wiring.wrap(block.spice(), block, {"FN": 1.5, "SAE": 2.0})
    assert ".subckt sense_amp_core BL BLB SAE Q QB VDD VSS T FN" in text
    assert "\n.subckt sense_amp BL BLB SAE Q QB VDD VSS\nXcore BL BLB SAE Q QB VDD VSS T FN" in text
    assert "Cwire_FN FN VSS 1.5000f" in text and "Cwire_SAE SAE VSS 2.0000f" in text
    assert text.count(".subckt sense_amp ") == 1


def test_the_wrapper_refuses_an_unknown_net_or_a_missing_subcircuit(block):
    with pytest.raises(wiring.WiringError, match="NOWHERE"):
        wiring.wrap(block.spice(), block, {"NOWHERE": 1.0})
    with pytest.raises(wiring.WiringError, match="not one"):
        wiring.wrap("* empty\n", block, {})


# picks over corners and signs

def _figures(resolve, kickback, energy, errors=0.0):
    return {"resolve_ps": list(resolve), "kickback_mv": list(kickback), "energy_fj": list(energy), "errors": [errors]}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_larger_sign_in_either_order(order):
    pairs = [(300.0, 390.0), (4.0, 6.0), (70.0, 71.0)]
    figures = _figures(*[pair if order == 0 else pair[::-1] for pair in pairs])
    assert wiring.worst(figures) == {"resolve_ps": 390.0, "kickback_mv": 6.0, "energy_fj": 71.0, "errors": 0.0}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_takes_each_largest_figure_in_either_order(order):
    slow, fast = ("ss_hot", _figures((390, 380), (4, 4), (70, 70))), ("ff_hot", _figures((250, 240), (9, 3), (79, 60)))
    results = dict([slow, fast] if order == 0 else [fast, slow])
    table = wiring.worst_corner(results)
    assert table == {"resolve_ps": (390, "ss_hot"), "kickback_mv": (9, "ff_hot"), "energy_fj": (79, "ff_hot")}


@pytest.mark.parametrize("increase, holds", [(7.4, False), (7.6, True), (13.4, True), (13.6, False)])
def test_energy_check_just_past_each_bound(increase, holds):
    assert wiring.energy_check(increase, 10.0)[1] is holds


def test_swing_estimate_needs_every_swinging_net():
    capacitors = {net: 1.0 for net in wiring.FULL_SWING}
    assert wiring.swing_estimate_fj(capacitors, 1.2) == pytest.approx(len(wiring.FULL_SWING) * 1.44)
    del capacitors["OB"]
    with pytest.raises(wiring.WiringError, match="OB"):
        wiring.swing_estimate_fj(capacitors, 1.2)


def test_energy_increase_at_ff_hot_against_the_swing_estimate(block, plan, tmp_path):
    ports, internal = wiring.block_nets(block)
    capacitors = wiring.allowance(wiring.net_lengths(plan, ports + internal))
    _, without = wiring.wired_energy_split(block, {}, str(tmp_path / "bare"), "ff", 1.2, 125)
    parts, with_allowance = wiring.wired_energy_split(block, capacitors, str(tmp_path / "wired"), "ff", 1.2, 125)
    ratio, holds = wiring.energy_check(with_allowance - without, wiring.swing_estimate_fj(capacitors, 1.2))
    assert holds, f"energy increase over the estimate {ratio:.2f}"
    assert sum(parts.values()) == pytest.approx(with_allowance)
