import pytest

from keisense import tech
from keisense.grid import ACROSS, ringed
from keisense.primitives import mos_across
from keisense.verify.rules import inspect


def boxes(cell, layer):
    key = tech.LAYERS[layer]
    return [tuple(round(value, 4) for corner in polygon.bounding_box() for value in corner)
            for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == key]


def mirrored(box):
    x0, y0, x1, y1 = box
    return (x0, -y1, x1, -y0)


@pytest.mark.parametrize("kind, w, l", ACROSS)
def test_regions_are_mirror_images_about_the_gate(kind, w, l):
    cell = mos_across(kind, w, l)
    assert cell.port("S").box == mirrored(cell.port("D").box)
    assert cell.port("D").box[1] > 0
    gate = cell.port("G").box
    assert gate[1] == pytest.approx(-gate[3])
    assert gate[2] < min(cell.port("D").box[0], cell.port("S").box[0])
    drawn = {layer: sorted(boxes(cell, layer)) for layer in ("Activ", "GatPoly", "Cont", "Metal1")}
    for layer, found in drawn.items():
        assert sorted(mirrored(box) for box in found) == found, layer


@pytest.mark.parametrize("kind, w, l", ACROSS)
def test_gate_runs_along_the_line(kind, w, l):
    cell = mos_across(kind, w, l)
    line = max(boxes(cell, "GatPoly"), key=lambda box: box[2] - box[0])
    assert line[1] == pytest.approx(-l / 2) and line[3] == pytest.approx(l / 2)
    activ = [box for box in boxes(cell, "Activ") if box[1] < 0 < box[3]]
    assert min(box[2] - box[0] for box in activ) == pytest.approx(w)


def test_metal1_pads_keep_their_space():
    cell = mos_across("pmos", 0.15, 0.13)
    drain, source, gate = (cell.port(name).box for name in ("D", "S", "G"))
    assert drain[1] - source[3] >= tech.rule("M1.b") - 1e-9
    assert drain[0] - gate[2] >= tech.rule("M1.b") - 1e-9
    for box in (drain, source, gate):
        assert (box[2] - box[0]) * (box[3] - box[1]) >= tech.rule("M1.d") - 1e-9


def test_one_device_record():
    cell = mos_across("nmos", 0.3, 0.13)
    assert [(device.w, device.l, device.nf) for device in cell.devices] == [(0.3, 0.13, 1)]
    assert "D G S B" in cell.spice()


@pytest.mark.parametrize("kind, w, l", ACROSS)
def test_ringed_cell_passes_the_rule_check(tmp_path, kind, w, l):
    path = tmp_path / "across.gds"
    ringed(mos_across(kind, w, l), kind).write_gds(path)
    findings, rows = inspect(str(path))
    assert findings == [] and rows == 0


def test_refuses_a_length_under_the_kit_minimum():
    with pytest.raises(ValueError):
        mos_across("pmos", 0.15, 0.1)
