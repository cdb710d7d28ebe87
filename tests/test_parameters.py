import os

import pytest

import keisense.__main__ as cli
import keisense.grid
from keisense.primitives import mos_array, nwell_ring, tap_ring, via_stack

BAD = [
    (dict(kind="nmos", w=1.0, l=0.13, nf=0), "nf must be"),
    (dict(kind="nmos", w=0.145, l=0.13, nf=1), "finger width 0.145"),
    (dict(kind="nmos", w=10.005, l=1.0, nf=1), "finger width 10.005"),
    (dict(kind="pmos", w=0.28, l=0.13, nf=2), "finger width 0.14"),
    (dict(kind="nmos", w=1.0, l=0.125, nf=1), "l = 0.125"),
    (dict(kind="pmos", w=1.0, l=10.005, nf=1), "l = 10.005"),
    (dict(kind="npn", w=1.0, l=0.13, nf=1), "unknown device kind"),
    (dict(kind="nmos", w=1.0, l=0.13, nf=1, kit="nokit"), "unknown kit 'nokit'"),
    (dict(kind="nmos", w=0.33, l=0.13, nf=2), "not a multiple of 10 nm"),
    (dict(kind="nmos", w=0.652, l=0.13, nf=4), "not a multiple of 10 nm"),
    (dict(kind="nmos", w=1.0, l=0.13, nf=1, m=0), "m must be"),
    (dict(kind="nmos", w=1.0, l=0.13, nf=1.5), "nf must be"),
]


@pytest.mark.parametrize("params, message", BAD, ids=[message for _, message in BAD])
def test_bad_parameters_are_refused(params, message):
    with pytest.raises(ValueError, match=message):
        mos_array(**params)


@pytest.mark.parametrize("params, message", BAD[:3], ids=[message for _, message in BAD[:3]])
def test_bad_parameters_write_no_file(tmp_path, monkeypatch, params, message):
    row = (params["kind"], params["w"], params["l"], params["nf"], params.get("m", 1), None)
    monkeypatch.setattr(keisense.grid, "GRID", keisense.grid.GRID[:2] + [row])
    with pytest.raises(ValueError, match=message):
        cli.main(["grid", "--out", str(tmp_path / "out")])
    assert not os.path.exists(tmp_path / "out")


def test_limits_are_inclusive():
    assert mos_array("nmos", 0.15, 0.13, 1).devices[0].finger == pytest.approx(0.15)
    assert mos_array("nmos", 10.0, 10.0, 1).devices[0].l == pytest.approx(10.0)
    assert mos_array("nmos", 0.29, 0.13, 1).devices[0].finger == pytest.approx(0.29)
    assert mos_array("nmos", 0.305, 0.13, 1).devices[0].finger == pytest.approx(0.305)


def test_via_stack_refuses_bad_layers_and_sizes():
    with pytest.raises(ValueError, match="not above"):
        via_stack("Metal3", "Metal2", 0.8, 0.8)
    with pytest.raises(ValueError, match="via stacks run between"):
        via_stack("Cont", "Metal2", 0.8, 0.8)
    with pytest.raises(ValueError, match="holds no via"):
        via_stack("Metal1", "Metal2", 0.28, 0.8)


def test_via_stack_has_a_via_array_on_every_level():
    cell = via_stack("Metal1", "Metal5", 0.8, 0.8)
    counts = {}
    for polygon in cell.gds.polygons:
        counts[(polygon.layer, polygon.datatype)] = counts.get((polygon.layer, polygon.datatype), 0) + 1
    # 0.8 um holds two 0.19 um vias at 0.22 um space inside 0.05 um margins
    assert [counts[(layer, 0)] for layer in (19, 29, 49, 66)] == [4, 4, 4, 4]
    assert [counts[(layer, 0)] for layer in (8, 10, 30, 50, 67)] == [1] * 5


def test_rings_refuse_a_width_without_room_for_contacts():
    with pytest.raises(ValueError, match="holds no contact"):
        tap_ring(2.0, 2.0, width=0.25)
    with pytest.raises(ValueError, match="too small"):
        nwell_ring(0.2, 2.0)


def test_two_cells_under_one_name_are_refused(tmp_path):
    from keisense.cell import Cell

    top = Cell("top")
    top.place(mos_array("nmos", 1.0, 0.13, 1), nets={"D": "D", "G": "G", "S": "S", "B": "VSS"})
    top.place(mos_array("nmos", 1.0, 0.13, 1), 5.0, 0.0, nets={"D": "D", "G": "G", "S": "S", "B": "VSS"})
    with pytest.raises(ValueError, match="share the names"):
        top.write_gds(tmp_path / "top.gds")
    assert not (tmp_path / "top.gds").exists()
