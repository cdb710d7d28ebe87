import subprocess
import sys

import gdstk
import pytest

from keisense import tech
from keisense.blocks.sense_amp import DEFAULT, DENSE, DENSE_ISOLATED, PORTS
from keisense.blocks.dense_stack import stack
from keisense.blocks.sense_amp_dense import (ITEM_SPACE, DenseError, dense_block, dense_layout, floorplan, fold,
                                             items, row_cell, widths)
from keisense.blocks.sense_amp_dense_mirrored import ISOLATED_PAIRS, ISOLATED_PLAN, mirrored_block, mirrored_layout, rows
from keisense.blocks.sense_amp_layout import MIRROR_PAIRS
from keisense.views.lef import lef_abstract
from keisense.verify.rules import inspect

PRIMITIVES = {"folded": ("dense_abba_", "dense_cross_", "dense_row_"),
              "mirrored": ("abba_pair_", "cross_pair_", "dense_row_", "mos_across_"),
              "isolated": ("abba_pair_", "cross_pair_", "dense_row_", "mos_across_")}
SIZES = {"folded": DEFAULT, "mirrored": DENSE, "isolated": DENSE_ISOLATED}
PLANS = {"folded": (dense_block, dense_layout), "mirrored": (mirrored_block, mirrored_layout),
         "isolated": (lambda: mirrored_block(DENSE_ISOLATED), lambda: mirrored_layout(DENSE_ISOLATED))}
# the input pair's gate nets on each plan
INPUT_GATE = {"folded": "BL", "mirrored": "BL", "isolated": "G"}


@pytest.fixture(scope="module", params=sorted(PLANS))
def plan(request):
    block, layout = PLANS[request.param]
    return request.param, block(), layout()


@pytest.fixture(scope="module")
def layout(plan):
    return plan[2]


@pytest.fixture(scope="module")
def layout_gds(plan, tmp_path_factory):
    path = tmp_path_factory.mktemp("dense") / "sense_amp.gds"
    plan[2].write_gds(path)
    return path


def test_every_gate_is_drawn_by_a_library_primitive(plan, layout_gds):
    library = gdstk.read_gds(str(layout_gds))
    poly = tech.LAYERS["GatPoly"]
    for cell in library.cells:
        drawn = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == poly]
        if drawn:
            assert cell.name.startswith(PRIMITIVES[plan[0]]), cell.name


def test_layout_and_schematic_hold_the_same_devices(plan):
    _, block, layout = plan
    def key(device, nets):
        return (device.model, device.w, device.l, device.nf, nets[device.d], nets[device.g], nets[device.s],
                nets[device.b])

    schematic = sorted(key(device, placement.nets) for placement in block.placements
                       for device in placement.cell.devices)
    same = {net: net for device in layout.devices for net in (device.d, device.g, device.s, device.b)}
    assert sorted(key(device, same) for device in layout.devices) == schematic


def test_the_sizes_stay_and_only_the_finger_splits_change(plan, layout):
    wl = {}
    for device in layout.devices:
        if device.g not in ("VSS", "VDD") or device.d not in ("VSS", "VDD"):
            key = (device.model, device.d, device.g, device.s)
            wl[key] = wl.get(key, 0.0) + device.w
    sizes = SIZES[plan[0]]
    assert wl[("sg13_lv_nmos", "FN", INPUT_GATE[plan[0]], "T")] == pytest.approx(sizes.input_w)
    assert wl[("sg13_lv_nmos", "T", "SAE", "VSS")] == pytest.approx(sizes.preamp_tail_w)
    assert wl[("sg13_lv_pmos", "TL", "SAEB", "VDD")] == pytest.approx(sizes.latch_tail_w)


def test_every_pin_lies_on_the_boundary(layout):
    x0, y0, x1, y1 = layout.bbox()
    for port in layout.ports:
        bx0, by0, bx1, by1 = port.box
        assert min(bx0 - x0, by0 - y0, x1 - bx1, y1 - by1) == pytest.approx(0.0, abs=1e-6), port.name
    assert [port.name for port in layout.ports] == [name for name, _ in PORTS]


def test_the_lef_gives_the_boundary_pins(layout):
    text = lef_abstract(layout)
    for port in layout.ports:
        x0, y0, x1, y1 = port.box
        assert f"PIN {port.name}" in text


def test_the_rule_check_reads_the_four_pairs_clean(layout_gds):
    assert inspect(str(layout_gds)) == ([], 4)


def test_rows_fold_to_the_width_asked():
    narrow = widths()[0]
    found = items()
    for width in (narrow, narrow + 3.0):
        for _, row in fold(found, width):
            assert sum(item.width for item in row) + ITEM_SPACE * (len(row) - 1) <= width + 1e-6


def test_a_narrower_width_gives_a_taller_core():
    found = items()
    widest = max(item.width for item in found)
    tall, _, _ = floorplan(width=widest)
    low, _, _ = floorplan(width=3 * widest)
    assert tall.bbox()[3] - tall.bbox()[1] > low.bbox()[3] - low.bbox()[1]
    assert tall.bbox()[2] - tall.bbox()[0] < low.bbox()[2] - low.bbox()[0]


def test_the_default_width_is_the_least_area_that_routes():
    layout = dense_layout()
    order = widths()
    chosen = order.index(layout.anchors["width"])
    areas = [floorplan(width=width)[0].area() for width in order]
    assert areas == sorted(areas)
    for width in order[:chosen]:
        with pytest.raises(ValueError):
            dense_layout(width=width)


def assert_mirror_images(layout, pairs):
    router, axis = layout.anchors["router"], layout.anchors["core"].anchors["axis"]
    for first, second in pairs:
        for name in router.drawn:
            mine = sorted(tuple(round(value, 4) for value in box) for box, net in router.drawn[name] if net == first)
            image = sorted(tuple(round(value, 4) for value in (box[0], 2 * axis - box[3], box[2], 2 * axis - box[1]))
                           for box, net in router.drawn[name] if net == second)
            assert mine == image, (first, second, name)
    return router


def test_mirrored_pairs_are_drawn_as_mirror_images():
    router = assert_mirror_images(mirrored_layout(), MIRROR_PAIRS)
    for first, second in MIRROR_PAIRS:
        assert first in router.paired and second in router.paired


def test_a_width_under_the_widest_item_is_refused():
    with pytest.raises(DenseError, match="wide, over the width"):
        floorplan(width=2.0)


def test_a_bad_width_writes_nothing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "keisense", "sense_amp", "--out", str(tmp_path), "--layout",
                             "dense_folded", "--width", "2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "over the width" in result.stderr
    assert not list(tmp_path.iterdir())


def test_a_width_for_another_plan_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "keisense", "sense_amp", "--out", str(tmp_path), "--layout",
                             "dense", "--width", "12"], capture_output=True, text=True)
    assert result.returncode != 0 and "folds to no width" in result.stderr
    assert not list(tmp_path.iterdir())


def test_the_stack_refuses_nmos_rows_above_pmos_rows():
    found = items()
    nmos = next(item for item in found if item.kind == "nmos")
    pmos = next(item for item in found if item.kind == "pmos")
    cache = {}
    rows = [row_cell("upper", "pmos", [pmos], cache), row_cell("lower", "nmos", [nmos], cache)]
    with pytest.raises(ValueError, match="NMOS rows go below"):
        stack(rows, "refused")


def test_rows_back_to_back_share_their_rail_region(monkeypatch):
    import keisense.blocks.sense_amp_dense as plan

    width = widths()[0]
    paired, _, _ = floorplan(width=width)
    monkeypatch.setattr(plan, "PAIRED", False)
    upright, _, _ = floorplan(width=width)
    assert paired.bbox()[3] - paired.bbox()[1] < upright.bbox()[3] - upright.bbox()[1]


def test_the_equaliser_lies_across_the_axis_between_fn_and_fp():
    block = mirrored_block()
    found = [placement for placement in block.placements if placement.group == "equaliser"]
    assert [(placement.cell.name.split("_w")[0], placement.nets) for placement in found] == [
        ("mos_across_pmos", {"D": "FN", "G": "SAE", "S": "FP", "B": "VDD"})]
    layout = mirrored_layout()
    core = layout.anchors["core"]
    pins = layout.anchors["pins"]
    drains = [box for layer, box, net in pins if net == "FN" and layer == "Metal1" and box[1] > 0 and box[1] < 0.2]
    sources = [box for layer, box, net in pins if net == "FP" and layer == "Metal1" and box[3] < 0 and box[3] > -0.2]
    assert core.anchors["axis"] == 0.0
    assert any((x0, -y1, x1, -y0) in sources for x0, y0, x1, y1 in drains)


@pytest.fixture(scope="module")
def isolated():
    return mirrored_layout(DENSE_ISOLATED)


def test_the_isolated_pairs_are_drawn_as_mirror_images(isolated):
    assert_mirror_images(isolated, ISOLATED_PAIRS)


def test_every_isolated_row_off_the_spine_has_its_mirror_image(isolated):
    assert ISOLATED_PLAN.below == ()
    assert sorted(ISOLATED_PLAN.partners) == sorted(row for row, _ in ISOLATED_PLAN.above)
    boxes = []
    for placement in isolated.anchors["core"].placements:
        if placement.cell.name.startswith("sense_amp_mirrored_row"):
            x0, y0, x1, y1 = placement.cell.bbox()
            x, y = placement.origin
            if placement.reflected:
                y0, y1 = -y1, -y0
            boxes.append(tuple(round(value, 4) for value in (x0 + x, y0 + y, x1 + x, y1 + y)))
    off_spine = [box for box in boxes if box[1] >= 0 or box[3] <= 0]
    assert len(off_spine) == 2 * len(ISOLATED_PLAN.partners)
    for x0, y0, x1, y1 in off_spine:
        assert (x0, -y1, x1, -y0) in off_spine


def test_the_isolated_block_holds_switches_and_no_cancelling_device():
    block = mirrored_block(DENSE_ISOLATED)
    devices = [(device.model, placement.nets[device.d], placement.nets[device.g], placement.nets[device.s])
               for placement in block.placements for device in placement.cell.devices]
    assert not any(gate in ("BL", "BLB") for model, _, gate, _ in devices if model == "sg13_lv_nmos")
    for line, middle, gate, control in (("BL", "MG", "G", "GC"), ("BLB", "MGB", "GB", "GCB")):
        assert ("sg13_lv_pmos", middle, "SAE", line) in devices
        assert ("sg13_lv_pmos", gate, control, middle) in devices
        assert ("sg13_lv_pmos", line, "SAEB", line) in devices
        assert ("sg13_lv_nmos", "VSS", gate, "VSS") in devices
    assert not any("X" in nets for nets in devices)


def test_the_isolated_input_pair_splits_its_ends():
    first = rows(DENSE_ISOLATED)[0][0]
    assert first.cell.name.endswith("_ends")
    assert first.nets["GA"] == "G" and first.nets["GB"] == "GB"
