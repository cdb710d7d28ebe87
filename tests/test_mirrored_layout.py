"""The mirrored layout plan: rows about a spine, and pairs of nets routed as mirror images."""

import dataclasses

import gdstk
import pytest

from keisense import tech
from keisense.blocks.sense_amp import DEFAULT, sense_amp
from keisense.blocks.sense_amp_layout import (KEEP_AWAY, LAYOUTS, MIRROR_PAIRS, PITCH, SYMMETRIC_NETS, Router,
                                              RouteError, _floorplan, _pack, _trim_lone_ends, arrange_mirrored,
                                              device_rows, layout_sizes, route_nets, sense_amp_layout)
from keisense.cell import Cell


@pytest.fixture(scope="module")
def mirrored():
    return sense_amp_layout(DEFAULT, "mirrored")


def _drawn(router, net):
    return {(layer, *(round(value, 4) for value in box)) for layer, found in router.drawn.items()
            for box, other in found if other == net}


def _mirrored(shapes, axis=0.0):
    return {(layer, x0, round(2 * axis - y1, 4), x1, round(2 * axis - y0, 4)) for layer, x0, y0, x1, y1 in shapes}


@pytest.mark.parametrize("first, second", MIRROR_PAIRS)
def test_each_pair_is_routed_as_mirror_images(mirrored, first, second):
    router = mirrored.anchors["router"]
    shapes = _drawn(router, first)
    assert shapes, f"{first} has no routed metal"
    assert _mirrored(shapes) == _drawn(router, second)


@pytest.mark.parametrize("first, second", MIRROR_PAIRS)
def test_each_pair_keeps_to_its_side_of_the_axis(mirrored, first, second):
    router = mirrored.anchors["router"]
    assert all(y0 > 0.0 for _, _, y0, _, _ in _drawn(router, first))
    assert all(y1 < 0.0 for _, _, _, _, y1 in _drawn(router, second))


def test_the_pins_of_each_pair_are_mirror_images(mirrored):
    pins = mirrored.anchors["pins"]
    for first, second in MIRROR_PAIRS:
        above = {(layer, *(round(value, 4) for value in box)) for layer, box, net in pins if net == first}
        below = {(layer, *(round(value, 4) for value in box)) for layer, box, net in pins if net == second}
        assert above and _mirrored(above) == below


def test_the_router_grid_is_symmetric_about_the_axis(mirrored):
    ys = mirrored.anchors["router"].ys
    assert 0.0 in ys
    assert [round(-y, 4) for y in reversed(ys)] == [round(y, 4) for y in ys]


def test_the_ring_and_the_well_are_symmetric_about_the_axis(mirrored):
    (x0, y0, x1, y1), _ = mirrored.anchors["ring"]
    assert y0 == pytest.approx(-y1)
    number, datatype = tech.LAYERS["NWell"]
    (well,) = mirrored.anchors["core"].gds.get_polygons(layer=number, datatype=datatype, depth=0)
    (_, bottom), (_, top) = well.bounding_box()
    assert bottom == pytest.approx(-top)


def test_the_mirrored_layout_draws_every_device_once(mirrored):
    found = sorted((device.model, device.w, device.l, device.nf, device.d, device.g, device.s)
                   for device in mirrored.devices)
    block = sense_amp(layout_sizes(DEFAULT, "mirrored"))
    wanted = []
    for placement in block.placements:
        nets = placement.nets
        wanted += [(device.model, device.w, device.l, device.nf, nets[device.d], nets[device.g], nets[device.s])
                   for device in placement.cell.devices]
    assert found == sorted(wanted)


# the router's mirrored pairs on a small grid

def _strap(x0, y0, x1, y1, layer="Metal2"):
    return {"rects": [(x0, y0, x1, y1, layer)]}


def test_route_pair_draws_the_mirror_image_of_its_route():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [], axis=0.0)
    above = [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, 2.2, 5.5, 2.49)]
    below = [_strap(0.5, -1.59, 2.0, -1.3), _strap(4.0, -2.49, 5.5, -2.2)]
    router.route_pair("P", "N", above, below)
    shapes = _drawn(router, "P")
    assert shapes and _mirrored(shapes) == _drawn(router, "N")


def test_route_pair_takes_the_net_below_as_the_partner():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [], axis=0.0)
    above = [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, 2.2, 5.5, 2.49)]
    below = [_strap(0.5, -1.59, 2.0, -1.3), _strap(4.0, -2.49, 5.5, -2.2)]
    router.route_pair("N", "P", below, above)
    assert _mirrored(_drawn(router, "P")) == _drawn(router, "N")


def test_route_pair_refuses_pins_that_are_not_mirror_images():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [], axis=0.0)
    above = [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, 2.2, 5.5, 2.49)]
    # the second strap of the partner lies one grid step lower than the mirror image
    below = [_strap(0.5, -1.59, 2.0, -1.3), _strap(4.0, -2.49 - PITCH, 5.5, -2.2 - PITCH)]
    with pytest.raises(RouteError, match="not mirror images"):
        router.route_pair("P", "N", above, below)


def test_route_pair_refuses_a_net_on_both_sides_of_the_axis():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [], axis=0.0)
    above = [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, -2.49, 5.5, -2.2)]
    below = [_strap(0.5, -1.59, 2.0, -1.3), _strap(4.0, 2.2, 5.5, 2.49)]
    with pytest.raises(RouteError, match="both sides of the axis"):
        router.route_pair("P", "N", above, below)


def test_route_pair_needs_an_axis():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [])
    with pytest.raises(RouteError, match="needs a router with an axis"):
        router.route_pair("P", "N", [_strap(0.5, 1.3, 2.0, 1.59)], [_strap(0.5, -1.59, 2.0, -1.3)])


def test_route_pair_keeps_clear_of_the_partners_obstacles():
    # another net's Metal2 blocks the partner's straight way, so neither route may take it
    wall = ((2.5, -2.9, 2.9, -0.3), "W")
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": [wall]}, [], axis=0.0)
    above = [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, 1.3, 5.5, 1.59)]
    below = [_strap(0.5, -1.59, 2.0, -1.3), _strap(4.0, -1.59, 5.5, -1.3)]
    router.route_pair("P", "N", above, below)
    shapes = _drawn(router, "N")
    assert _mirrored(_drawn(router, "P")) == shapes
    assert not any(layer == "Metal2" and x0 < 2.9 + 0.21 and x1 > 2.5 - 0.21 and y0 < -0.3 + 0.21
                   for layer, x0, y0, x1, y1 in shapes)


def test_route_nets_refuses_pairs_without_an_axis():
    core = Cell("flat")
    core.rect("Metal2", 0.0, 0.0, 1.0, 0.29)
    with pytest.raises(ValueError, match="need a core drawn about an axis"):
        route_nets(core, [("Metal2", (0.0, 0.0, 1.0, 0.29), "A")], pairs=(("A", "B"),))


# packing the rows beside the spine

def test_pack_keeps_wanted_places_that_fit():
    assert _pack([(0.0, 1.0, False), (2.0, 1.0, False)], 0.0, 5.0) == [0.0, 2.0]


@pytest.mark.parametrize("items, wanted", [
    ([(0.0, 1.0, False), (0.5, 1.0, False)], [0.0, 1.5]),
    ([(0.5, 1.0, False), (0.0, 1.0, False)], [1.5, 0.0]),
])
def test_pack_moves_the_later_of_two_that_meet_to_the_right(items, wanted):
    assert _pack(items, 0.0, 5.0) == pytest.approx(wanted)


def test_pack_moves_back_left_from_the_right_edge():
    assert _pack([(3.0, 1.0, False), (3.5, 1.0, False)], 0.0, 5.0) == pytest.approx([2.5, 4.0])


def test_pack_keeps_a_fixed_item_and_passes_it():
    assert _pack([(1.0, 1.0, True), (1.2, 1.0, False)], 0.0, 5.0) == pytest.approx([1.0, 2.5])


@pytest.mark.parametrize("right", [3.99, 2.0])
def test_pack_refuses_rows_that_do_not_fit(right):
    # 1.0 + 0.5 + 2.5 = 4.0 um wanted between 0 and right
    with pytest.raises(ValueError, match="do not fit"):
        _pack([(0.0, 1.0, False), (0.0, 2.5, False)], 0.0, right)


def test_pack_without_a_right_edge_lets_rows_run_on():
    assert _pack([(0.0, 3.0, False), (1.0, 3.0, False)], 0.0, None) == pytest.approx([0.0, 3.5])


# the plan's own checks

@pytest.fixture(scope="module")
def rows():
    return device_rows(sense_amp(layout_sizes(DEFAULT, "mirrored")), LAYOUTS["mirrored"].table)


@pytest.mark.parametrize("change, message", [
    ({"below": ((10, 9), (10, 9))}, "each of the 13 rows once"),
    ({"below": ()}, "each of the 13 rows once"),
    ({"partners": {5: 6, 7: 8, 10: 13}}, "partner belongs to a row placed above"),
    ({"nmos": (2, 3, 9), "pmos": (4,)}, "spine's nmos rows must be nmos"),
    ({"above": ((5, 3), (7, 9), (12, 9), (11, 9))}, "row 7 stands over spine row 9 of the other kind"),
])
def test_arrange_mirrored_refuses_a_plan_that_misnames_rows(rows, change, message):
    plan = dataclasses.replace(LAYOUTS["mirrored"], **change)
    with pytest.raises(ValueError, match=message):
        arrange_mirrored(rows, plan, "trial")


def test_sense_amp_layout_refuses_shelves_for_the_mirrored_plan():
    with pytest.raises(ValueError, match="without shelves"):
        sense_amp_layout(DEFAULT, "mirrored", shelves=(((1,),), ((2,),)))


# a placement drawn mirrored

def test_a_reflected_placement_is_mirrored_about_its_own_x_axis():
    part = Cell("part")
    part.rect("Metal1", 0.0, 0.2, 1.0, 0.5)
    parent = Cell("parent")
    parent.place(part, 2.0, 1.0, reflect=True)
    (polygon,) = parent.gds.get_polygons()
    (x0, y0), (x1, y1) = polygon.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((2.0, 0.5, 3.0, 0.8))
    assert parent.placements[0].reflected
    assert isinstance(parent.gds.references[0], gdstk.Reference) and parent.gds.references[0].x_reflection


def test_pack_takes_a_gap_before_fixed_items_when_the_right_edge_leaves_no_room():
    # two fixed rows fill the right part, so the third goes to the gap at the left
    items = [(2.0, 1.0, True), (3.5, 1.0, True), (2.5, 1.0, False)]
    assert _pack(items, 0.0, 4.5) == pytest.approx([2.0, 3.5, 0.5])


def test_pack_refuses_a_row_that_no_gap_holds():
    with pytest.raises(ValueError, match="do not fit"):
        _pack([(1.0, 2.0, True), (0.0, 1.0, False)], 0.0, 3.2)


# nets drawn symmetric about the axis

def _layer_shapes(router, net, layers):
    return {shape for shape in _drawn(router, net) if shape[0] in layers}


def test_route_symmetric_draws_its_wires_mirror_symmetric():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [], axis=0.0)
    pins = [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, -2.49, 5.5, -2.2)]
    router.route_symmetric("S", pins)
    wires = _layer_shapes(router, "S", ("Metal3", "Metal4", "Via2", "Via3"))
    assert wires and _mirrored(wires) == wires
    assert "S" in router.symmetric


def test_route_symmetric_draws_no_image_that_would_float():
    # both pins above the axis: the route never crosses it, so its image would meet nothing
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [], axis=0.0)
    router.route_symmetric("S", [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, 2.2, 5.5, 2.49)])
    shapes = _drawn(router, "S")
    assert shapes and all(y0 > 0.0 for _, _, y0, _, _ in shapes)


def test_route_symmetric_keeps_its_image_clear_of_other_nets():
    # another net's Metal2 stands at the mirror image of the way onto the upper pin
    wall = ((0.4, -1.7, 2.1, -1.2), "W")
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": [wall]}, [], axis=0.0)
    router.route_symmetric("S", [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, -2.49, 5.5, -2.2)])
    assert not any(layer == "Metal2" and x0 < 2.1 + 0.21 and x1 > 0.4 - 0.21 and y0 < -1.2 + 0.21 and y1 > -1.7 - 0.21
                   for layer, x0, y0, x1, y1 in _drawn(router, "S") if y1 < 0.0)


def test_route_symmetric_needs_an_axis():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [])
    with pytest.raises(RouteError, match="needs a router with an axis"):
        router.route_symmetric("S", [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, -2.49, 5.5, -2.2)])


def test_restore_takes_back_what_was_drawn_since_mark():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [], axis=0.0)
    mark = router.mark()
    router.route("S", [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, 2.2, 5.5, 2.49)])
    assert _drawn(router, "S")
    router.restore(mark)
    assert not _drawn(router, "S") and "S" not in router.routed
    assert router.obstacles["Metal2"] == []


@pytest.mark.parametrize("path, wanted", [
    ([(1, 0, 0), (0, 0, 0), (0, 0, 1)], [(0, 0, 0), (0, 0, 1)]),
    ([(0, 0, 0), (0, 0, 1), (1, 0, 1)], [(0, 0, 0), (0, 0, 1)]),
    ([(0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 0)], [(1, 0, 0), (1, 1, 0)]),
    ([(0, 0, 0), (1, 0, 0)], [(1, 0, 0)]),
])
def test_trim_lone_ends_drops_single_nodes_that_only_a_via_joins(path, wanted):
    assert _trim_lone_ends(path) == wanted


def test_other_nets_pay_to_pass_beside_a_mirrored_pair():
    router = Router((0.0, -3.0, 6.0, 3.0), {"Metal2": []}, [], axis=0.0)
    router.route_pair("P", "N", [_strap(0.5, 1.3, 2.0, 1.59), _strap(4.0, 2.2, 5.5, 2.49)],
                      [_strap(0.5, -1.59, 2.0, -1.3), _strap(4.0, -2.49, 5.5, -2.2)])
    priced = [node for node, value in router.beside.items() if value > 0.0]
    assert priced
    node = priced[0]
    assert router.price(node, "S") >= KEEP_AWAY and router.price(node, "P") == 0.0


def test_route_nets_refuses_a_net_both_paired_and_symmetric():
    plan = LAYOUTS["mirrored"]
    block = sense_amp(layout_sizes(DEFAULT, "mirrored"))
    core, pins = _floorplan(block, plan.table, mirror=plan)
    with pytest.raises(ValueError, match="can't also be drawn symmetric"):
        route_nets(core, pins, symmetric=("FN",))


def test_a_strict_route_moves_a_net_without_a_symmetric_way_to_the_front(monkeypatch):
    plan = LAYOUTS["mirrored"]
    block = sense_amp(layout_sizes(DEFAULT, "mirrored"))
    core, pins = _floorplan(block, plan.table, mirror=plan)

    def refuse(self, net, pieces):
        raise RouteError(net, f"{net}: no symmetric path")

    monkeypatch.setattr(Router, "route_symmetric", refuse)
    router, _ = route_nets(core, pins, symmetric=("SAE",))
    assert any(net == "SAE" for found in router.drawn.values() for _, net in found)
    with pytest.raises(RouteError, match="no routing in 2 orders.*SAE: no symmetric path"):
        route_nets(core, pins, symmetric=("SAE",), attempts=2, strict=True)


def test_the_clock_nets_of_the_mirrored_layout_are_drawn_symmetric(mirrored):
    assert set(SYMMETRIC_NETS) == {"SAE", "SAEB"}
    assert mirrored.anchors["router"].symmetric == set(SYMMETRIC_NETS)
