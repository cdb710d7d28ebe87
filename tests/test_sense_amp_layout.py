import collections

import gdstk
import klayout.db as kdb
import pytest

from keisense import tech
from keisense.blocks.sense_amp import DEFAULT, PORTS, sense_amp
from keisense.blocks.sense_amp_layout import Router, RouteError, arrange, device_rows, flat_devices, sense_amp_layout
from keisense.blocks.sense_amp_plan import plan_for
from keisense.verify.rules import check, inspect


@pytest.fixture(scope="module")
def layout():
    return sense_amp_layout(DEFAULT)


@pytest.fixture(scope="module")
def gds_path(layout, tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "sense_amp.gds"
    layout.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def flat(gds_path):
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    return layout, top


def _region(flat, name, datatype=None):
    layout, top = flat
    number, drawn = tech.LAYERS[name]
    index = layout.find_layer(number, drawn if datatype is None else datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _um2(region, flat):
    dbu = flat[0].dbu
    return region.area() * dbu * dbu


def _schematic_devices():
    found = []
    for placement in sense_amp(DEFAULT).placements:
        nets = placement.nets
        for device in placement.cell.devices:
            found.append((device.model, device.w, device.l, device.nf, device.m, nets[device.d], nets[device.g],
                          nets[device.s], nets[device.b]))
    return found


def test_top_cell_is_the_sense_amp(gds_path):
    library = gdstk.read_gds(str(gds_path))
    (top,) = library.top_level()
    assert top.name == "sense_amp"


def test_every_port_labelled_on_its_metal_in_the_top_cell(layout, gds_path, flat):
    library = gdstk.read_gds(str(gds_path))
    (top,) = library.top_level()
    labels = {label.text: label for label in top.labels}
    assert sorted(labels) == sorted(name for name, _ in PORTS)
    for cell in library.cells:
        if cell.name != top.name:
            assert not cell.labels, f"{cell.name} holds labels"
    for name, label in labels.items():
        metal = {number: name for name, (number, _) in tech.LAYERS.items()}[label.layer]
        assert metal in ("Metal1", "Metal2")
        assert label.texttype == tech.TEXT_DATATYPE
        point = kdb.Point(round(label.origin[0] / flat[0].dbu), round(label.origin[1] / flat[0].dbu))
        assert _region(flat, metal).interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, name
        pins = _region(flat, metal, tech.PIN_DATATYPE)
        assert pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, name


def test_one_closed_ring_holds_every_gate(flat):
    activ = _region(flat, "Activ")
    gates = _region(flat, "GatPoly") & activ
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    assert len(rings) == 1
    hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    assert gates.count() > 0
    assert (gates - hole).is_empty()


def test_every_schematic_device_drawn_once(layout):
    drawn = collections.Counter((device.model, device.w, device.l, device.nf, device.m, device.d, device.g,
                                 device.s, device.b) for device in layout.devices)
    assert drawn == collections.Counter(_schematic_devices())
    assert collections.Counter(map(repr, flat_devices(sense_amp(DEFAULT)))) == collections.Counter(
        map(repr, layout.devices))


def test_every_gate_is_drawn_by_a_library_primitive(gds_path):
    # the cells that hold GatPoly are the primitives' own, and the rows and the top cell hold none
    library = gdstk.read_gds(str(gds_path))
    number, datatype = tech.LAYERS["GatPoly"]
    holders = {cell.name for cell in library.cells
               if any((polygon.layer, polygon.datatype) == (number, datatype) for polygon in cell.polygons)}
    assert holders
    primitives = ("device_row_", "abba_pair_", "cross_pair_")
    assert sorted(name for name in holders if not name.startswith(primitives)) == []


def test_device_rows_draw_the_plans_regions(layout):
    rows = device_rows(sense_amp(DEFAULT), plan_for(DEFAULT))
    drawn = [reference.cell for row in rows for reference in row.gds.references
             if reference.cell.name.startswith("device_row_")]
    assert len(drawn) >= len(rows) - 1
    # names follow the drawing, so one name never stands for two drawings
    by_name = collections.defaultdict(set)
    for cell in drawn:
        by_name[cell.name].add(id(cell))
    assert all(len(found) == 1 for found in by_name.values())


def test_drawn_gate_area_is_the_sum_of_w_times_l(flat):
    gates = _region(flat, "GatPoly") & _region(flat, "Activ")
    expected = sum(w * l * m for _, w, l, _, m, *_ in _schematic_devices())
    assert _um2(gates, flat) == pytest.approx(expected, rel=1e-6)


def test_spice_has_the_schematic_ports(layout):
    head = [line for line in layout.spice().splitlines() if line.startswith(".subckt")]
    assert head == [".subckt sense_amp " + " ".join(name for name, _ in PORTS)]


def test_router_refuses_a_piece_it_cannot_reach():
    # a Metal1 strap under another net's Metal2 with no room around it
    strap = {"rects": [(1.0, 1.0, 1.35, 1.26, "Metal1")]}
    other = {"rects": [(0.0, 1.0, 2.0, 1.26, "Metal1")]}
    cover = [((0.0, 0.0, 2.5, 2.5), "B")]
    router = Router((0.0, 0.0, 2.5, 2.5), {"Metal1": [((0.0, 1.0, 2.0, 1.26), "A")], "Metal2": cover}, [])
    with pytest.raises(RouteError, match="no way onto"):
        router.route("A", [strap, other])


@pytest.mark.parametrize("shelves, message", [
    ((((4, 1), (3, 2)), ((5, 7, 6, 6),)), "each of the 7 rows once"),
    ((((4, 1), (3, 2)), ((5, 7),)), "each of the 7 rows once"),
    ((((4, 1), (3, 5)), ((2, 7, 6),)), "NMOS rows go on the lower shelves"),
])
def test_arrange_refuses_shelves_that_miss_or_mix_rows(shelves, message):
    block = sense_amp(DEFAULT)
    rows = device_rows(block, plan_for(DEFAULT))
    with pytest.raises(ValueError, match=message):
        arrange(rows, shelves, "trial")


@pytest.fixture(scope="module")
def layout_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("rules") / "sense_amp.gds"
    sense_amp_layout().write_gds(str(path))
    return str(path)


def test_the_rule_check_reads_the_block(layout_gds):
    # the cancelling devices have their drain on their source, which once stopped the check
    findings = check(layout_gds)
    assert isinstance(findings, list)


def test_the_block_passes_the_rule_check(layout_gds):
    # the input pair, the coupling pair and the two latch pairs are its matched rows
    assert inspect(layout_gds) == ([], 4)
