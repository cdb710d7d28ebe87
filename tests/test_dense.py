import gdstk
import pytest

from keisense import tech
from keisense.cell import Cell, make_device
from keisense.grid import DENSE_MATCHED, DENSE_ROWS, ringed
from keisense.primitives import cross_quad, dense_abba, dense_cross, dense_row
from keisense.primitives.dense_fingers import Gate, Island, draw_dense
from keisense.primitives.dense_row import DenseDevice, best_order, islands
from keisense.verify.rules import check, inspect
from tests.layout_edits import drop_end_gate

LOGIC = [(0.15, 1, "Q", "LN", "VSS"), (0.15, 1, "LN", "OA", "VSS"), (0.15, 1, "QB", "LP", "VSS"),
         (0.15, 1, "LP", "OB", "VSS")]


def shapes(cell, layer):
    key = tech.LAYERS[layer]
    flat = cell.gds.copy(cell.name + "_flat", deep_copy=True).flatten()
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == key]


@pytest.fixture(scope="module")
def abba(tmp_path_factory):
    path = tmp_path_factory.mktemp("dense") / "abba.gds"
    ringed(dense_abba("nmos", 3.6, 0.13, 4), "nmos").write_gds(path)
    return path


@pytest.mark.parametrize("entry", DENSE_MATCHED, ids=[f"{entry[0].__name__}_{entry[1]}_{entry[2]}" for entry in DENSE_MATCHED])
def test_dense_pairs_are_read_as_matched_and_clean(tmp_path, entry):
    primitive, kind, w, l, size = entry
    path = tmp_path / "pair.gds"
    ringed(primitive(kind, w, l, size), kind).write_gds(path)
    findings, rows = inspect(str(path))
    assert findings == []
    assert rows == (2 if primitive.__name__ == "quad" else 1)


@pytest.mark.parametrize("entry", DENSE_ROWS, ids=range(len(DENSE_ROWS)))
def test_dense_rows_are_plain(tmp_path, entry):
    kind, l, devices, rail, dummies = entry
    path = tmp_path / "row.gds"
    ringed(dense_row(kind, l, devices, rail, dummies), kind).write_gds(path)
    assert inspect(str(path)) == ([], 0)


@pytest.mark.parametrize("end", ["left", "right"])
def test_dense_pair_missing_a_dummy(tmp_path, abba, end):
    findings = check(drop_end_gate(abba, tmp_path / "cut.gds", end))
    assert [finding for finding in findings if f"missing dummy at the {end} end" in finding]
    assert len(findings) == 1


@pytest.mark.parametrize("end", ["left", "right"])
def test_dense_cross_pair_missing_a_dummy(tmp_path, end):
    path = tmp_path / "cross.gds"
    ringed(dense_cross("nmos", 1.0, 0.13, 2), "nmos").write_gds(path)
    (finding,) = check(drop_end_gate(path, tmp_path / "cut.gds", end))
    assert f"missing dummy at the {end} end" in finding


def moved_drain(off_rail):
    """A A B B B B A A with A's first drain moved out to the left end of the row, beside the
    dummy, so A owns two end drains and an inner one against B's two inner drains."""
    rail = "R" if off_rail else "S"
    cell = Cell(f"moved_drain_{off_rail}")
    finger, length = 0.9, 0.13
    nets = ["GA", "GB", "GB", "GB", "GB", "GA", "GA", "GA"]
    regions = ["DA", "S", "DB", "S", "DB", "S", "DA", "S", "DA"]
    gates = [Gate(rail, finger, length, True)] + [Gate(net, finger, length) for net in nets] + \
        [Gate(rail, finger, length, True)]
    cell.devices += [make_device("nmos", 3.6, length, 4, 1, ("DA", "GA", "S", "B")),
                     make_device("nmos", 3.6, length, 4, 1, ("DB", "GB", "S", "B"))]
    boxes = draw_dense(cell, "nmos", [Island(tuple(gates), (rail,) + tuple(regions) + (rail,))], rail)
    cell.rect(tech.MATCH_MARKER, *boxes["activ"][0])
    cell.add_port("B", None, None)
    return ringed(cell, "nmos")


@pytest.mark.parametrize("off_rail", [True, False])
def test_dense_pair_with_a_moved_drain_is_reported(tmp_path, off_rail):
    path = tmp_path / "moved.gds"
    moved_drain(off_rail).write_gds(path)
    findings = check(str(path))
    assert findings and all("pair halves differ" in finding for finding in findings)


def test_two_fingers_a_side_in_one_row_are_refused():
    with pytest.raises(ValueError, match="cross_quad"):
        dense_abba("nmos", 1.0, 0.13, 2)


@pytest.mark.parametrize("nf", [0, 3, 6, 4.0, None])
def test_dense_abba_refuses_nf_off_a_multiple_of_four(nf):
    with pytest.raises(ValueError, match="multiple of 4"):
        dense_abba("nmos", 2.0, 0.13, nf)


def test_a_gate_on_the_rail_is_refused():
    with pytest.raises(ValueError, match="gate on the rail"):
        dense_row("nmos", 0.13, [(0.3, 1, "X", "VSS", "VSS")], "VSS")


def test_a_dummy_off_the_rail_is_refused():
    island = Island((Gate("X", 0.3, 0.13, True), Gate("G", 0.3, 0.13)), ("S", "S", "D"))
    with pytest.raises(ValueError, match="dummy gate sits on the rail"):
        draw_dense(Cell("bad"), "nmos", [island], "S")


@pytest.mark.parametrize("devices, message", [
    ([], "at least one device"),
    ([(0.3, 1, "X", "G")], "not \\(w, nf, d, g, s"),
    ([(0.3, 1, "X", "G", "B")], "names the body"),
    ([(0.3, 1, "X", "two words", "S")], "net name"),
    ([(0.07, 1, "X", "G", "S")], "finger width"),
])
def test_bad_devices_are_refused(devices, message):
    with pytest.raises(ValueError, match=message):
        dense_row("nmos", 0.13, devices, "S")


def test_an_unknown_internal_net_is_refused():
    with pytest.raises(ValueError, match="internal names"):
        dense_row("nmos", 0.13, [(0.3, 1, "X", "G", "S")], "S", internal=("Y",))


def test_an_internal_net_gets_no_strap():
    # two devices in series: their middle node holds one region and leaves the row only if told
    devices = [(0.3, 1, "M", "GA", "S"), (0.3, 1, "D", "GB", "M")]
    assert "M" in {port.name for port in dense_row("nmos", 0.13, devices, "S").ports}
    assert "M" not in {port.name for port in dense_row("nmos", 0.13, devices, "S", internal=("M",)).ports}


def test_each_device_keeps_its_own_finger_width():
    row = dense_row("nmos", 0.13, [(0.15, 1, "X", "GA", "S"), (1.8, 2, "Y", "GB", "S"), (0.775, 1, "Z", "GC", "Y", 0.6)],
                    "S")
    assert [(device.finger, device.l, device.nf) for device in row.devices] == [(0.15, 0.13, 1), (0.9, 0.13, 2),
                                                                                (0.775, 0.6, 1)]
    gates = sorted(shapes(row, "GatPoly"), key=lambda box: box[0][0])
    activ_tops = {round(box[1][1], 3) for box in shapes(row, "Activ")}
    assert {0.15, 0.9, 0.775} <= activ_tops
    assert gates


def test_gate_contacts_lie_above_the_diffusion_and_dummy_contacts_on_the_rail():
    row = dense_row("nmos", 0.13, LOGIC, "VSS", dummies=True, order=True)
    (_, _), (_, top) = gdstk.Cell("box").add(*[gdstk.rectangle(*box) for box in shapes(row, "Activ")]).bounding_box()
    rail = row.port("VSS").box
    poly = [gdstk.rectangle(*box) for box in shapes(row, "GatPoly")]
    for (x0, y0), (x1, y1) in shapes(row, "Cont"):
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        if not any(gdstk.inside([centre], polygon)[0] for polygon in poly):
            continue
        assert centre[1] > top or rail[1] < centre[1] < rail[3]


def test_best_order_shares_diffusion_where_the_given_order_does_not():
    given = [DenseDevice(0.15, 1, "X", "GA", "VSS", 0.13), DenseDevice(0.15, 1, "P", "GB", "M", 0.13),
             DenseDevice(0.15, 1, "Y", "GC", "VSS", 0.13)]
    assert len(islands(given)) == 3
    assert len(islands(best_order(given))) == 2


def test_the_dummies_sit_on_the_rail_not_on_the_source():
    pair = dense_abba("nmos", 3.6, 0.13, 4)
    dummies = [device for device in pair.devices if device.nf == 1]
    assert len(dummies) == 2 and all(device.g == device.s == "R" for device in dummies)
    assert {device.d for device in dummies} == {"S"}


def test_the_quad_gives_each_device_one_drain_beside_a_dummy_in_each_row():
    quad = cross_quad("nmos", 1.0, 0.13)
    inner = sorted(device.d for device in quad.devices if device.g == "R")
    assert inner == ["DA", "DA", "DB", "DB"]
