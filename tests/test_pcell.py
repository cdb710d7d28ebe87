import dataclasses
import json
import os

import gdstk

import pytest

from keisense.cell import Device
from keisense.primitives import mos_array
from keisense.verify import pcell
from keisense.verify.pcell import Finger, Group, PcellError, device_key
from tests.views import gds_gates

CASES = "tests/cases"
BAD_CASES = ["pcell_garbled.cir", "pcell_stray_line.cir", "pcell_unknown_parameter.cir", "pcell_no_position.cir",
             "pcell_other_model.cir", "pcell_unended.cir", "pcell_width_in_nm.cir"]
# our extracted nets are anonymous, the kit's keys carry the record nets
FOUND = (r"\$7", frozenset((r"\$3", r"\$9")))
EXPECTED = ("G", frozenset(("D", "S")))
SIZES = Group(2.0, (0.13,), ("sg13_lv_nmos",), 2)


GRID_POINTS = pcell.grid_points()


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    """Every point of the grid and one cell whose record claims two fingers of 0.6 um where
    one of 1 um is drawn, through drawing, both extractions and the comparison."""
    out = tmp_path_factory.mktemp("pcell")
    wrong = mos_array("pmos", 1.0, 0.5, 1, 1)
    wrong = dataclasses.replace(wrong, name="wrong_record")
    wrong.gds.name = "wrong_record"
    wrong.devices[0] = dataclasses.replace(wrong.devices[0], finger=0.6, nf=2)
    cells = GRID_POINTS + [wrong]
    return out, cells, pcell.run(cells, str(out))


def first_kit_region(out):
    """The kit's drawing of the first record alone, cut out of the kit's layout."""
    with open(out / "kit_regions.json") as handle:
        x0, y0, x1, y1 = json.load(handle)[0]
    (top,) = [cell for cell in gdstk.read_gds(str(out / "kit.gds")).cells if cell.name == pcell.KIT_TOP]
    region = gdstk.Cell("first_region")
    for polygon in top.copy("flat").flatten().polygons:
        (px0, py0), (px1, py1) = polygon.bounding_box()
        if px0 >= x0 - 1 and px1 <= x1 + 1 and py0 >= y0 - 1 and py1 <= y1 + 1:
            region.add(polygon)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(region)
    library.write_gds(str(out / "first_region.gds"))
    return str(out / "first_region.gds")


def finger(name, g, d, s, w, x, l=0.13, model="sg13_lv_nmos"):
    return Finger(name, model, d, g, s, "B", l, w, x, 0.5)


@pytest.mark.parametrize("cell", GRID_POINTS, ids=[cell.name for cell in GRID_POINTS])
def test_grid_point_equals_the_kit(flow, cell):
    _, _, rows = flow
    mine = [row for row in rows if row.cell == cell.name]
    assert mine and all(row.equal for row in mine), pcell.table(mine)


def test_a_record_that_disagrees_with_the_drawing_is_unequal(flow):
    _, _, rows = flow
    row = rows[-1]
    assert (row.ours.w, row.ours.nf, row.kit.w, row.kit.nf) == (1.0, 1, 1.2, 2)
    assert row.result() == "differs: W, nf"


def test_extraction_agrees_with_the_drawn_gates(flow):
    out, cells, rows = flow
    ours = gds_gates(str(out / "ours.gds"), cells[0].name)
    kit = gds_gates(first_kit_region(out), "first_region")
    # 2 um over 2 fingers of 130 nm, read off the GDS by hand: two 1 um gates
    assert sorted(gate[:3] for gate in ours) == sorted(gate[:3] for gate in kit) == [("nmos", 0.13, 1.0)] * 2
    (row,) = [row for row in rows if row.cell == cells[0].name]
    for side in (row.ours, row.kit):
        assert side.w == pytest.approx(sum(gate[2] for gate in ours))
        assert side.lengths == tuple(sorted({gate[1] for gate in ours}))
        assert side.nf == len(ours)


@pytest.mark.parametrize("field, smaller, larger", [("w", 2.0, 2.005), ("lengths", (0.13,), (0.135,)), ("nf", 2, 3)])
@pytest.mark.parametrize("ours_larger", [True, False])
def test_each_size_differing_either_way_is_unequal(field, smaller, larger, ours_larger):
    ours = dataclasses.replace(SIZES, **{field: larger if ours_larger else smaller})
    kit = dataclasses.replace(SIZES, **{field: smaller if ours_larger else larger})
    (row,) = pcell.compare("cell", {FOUND: ours}, {EXPECTED: kit})
    assert not row.equal
    assert row.result() == "differs: " + {"w": "W", "lengths": "L", "nf": "nf"}[field]


def test_equal_sizes_are_equal():
    (row,) = pcell.compare("cell", {FOUND: SIZES}, {EXPECTED: SIZES})
    assert row.equal and row.key == "G: D S"


def test_a_device_of_the_other_kind_is_unequal():
    pmos = Group(2.0, (0.13,), ("sg13_lv_pmos",), 2)
    (row,) = pcell.compare("cell", {FOUND: SIZES}, {EXPECTED: pmos})
    assert row.result() == "differs: model"


def test_a_point_missing_on_our_side_fails():
    rows = pcell.compare("cell", {}, {EXPECTED: SIZES})
    assert rows and not any(row.equal for row in rows)


def test_a_point_missing_on_the_kit_side_fails():
    (row,) = pcell.compare("cell", {FOUND: SIZES}, {EXPECTED: None})
    assert row.result() == "missing on the kit's side"


def test_a_kit_record_that_extracted_nothing_is_missing():
    device = mos_array("nmos", 2.0, 0.13, 2, 1).devices[0]
    groups = pcell.kit_groups(0, [(0, device)], [[]])
    assert groups == {device_key("G", "D", "S"): None}


def test_dummies_of_one_key_merge_on_both_sides():
    dummy = Device("sg13_lv_nmos", 0.5, 0.13, 1, 1, "S", "S", "S", "B")
    groups = pcell.kit_groups(0, [(0, dummy), (0, dummy)], [[finger("M$1", "a", "b", "c", 0.5, 0)],
                                                            [finger("M$2", "d", "e", "f", 0.5, 20)]])
    assert groups == {("S", frozenset(["S"])): Group(1.0, (0.13,), ("sg13_lv_nmos",), 2)}
    ours = pcell.groups_by_connection([finger("M$1", "s", "s", "s", 0.5, 0), finger("M$2", "s", "s", "s", 0.5, 9)])
    assert ours == {("s", frozenset(["s"])): Group(1.0, (0.13,), ("sg13_lv_nmos",), 2)}


def test_different_connectivity_fails():
    # the pair's dummy left floating on one side instead of tied to the source
    expected = {("GA", frozenset("AS")): SIZES, ("GB", frozenset("BS")): SIZES, ("S", frozenset("S")): SIZES}
    found = {("1", frozenset("24")): SIZES, ("3", frozenset("54")): SIZES, ("4", frozenset("64")): SIZES}
    rows = pcell.compare("cell", found, expected)
    assert rows and not any(row.equal for row in rows)


def test_a_symmetric_cell_that_reads_two_ways_fails():
    wide = Group(4.0, (0.13,), ("sg13_lv_nmos",), 4)
    expected = {("GA", frozenset("AS")): SIZES, ("GB", frozenset("BS")): wide}
    found = {("1", frozenset("24")): SIZES, ("3", frozenset("54")): wide}
    rows = pcell.compare("cell", found, expected)
    assert not any(row.equal for row in rows)


def test_good_case_reads():
    fingers = pcell.read_netlist(f"{CASES}/pcell_good.cir", "TOP")
    assert fingers == [Finger("M$1", "sg13_lv_nmos", r"\$2", r"\$5", r"\$3", r"\$1", 0.13, 1.0, 0.405, 0.5),
                       Finger("M$2", "sg13_lv_pmos", r"\$3", r"\$6", r"\$4", r"\$7", 0.5, 0.5, 20.915, 0.25)]


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_netlist_fails(case):
    with pytest.raises(PcellError):
        pcell.read_netlist(f"{CASES}/{case}", "TOP")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PcellError, match="cannot read"):
        pcell.read_netlist(str(tmp_path / "absent.cir"), "TOP")


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / "binary.cir"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(PcellError, match="not text"):
        pcell.read_netlist(str(path), "TOP")


def test_netlist_of_another_top_fails():
    with pytest.raises(PcellError):
        pcell.read_netlist(f"{CASES}/pcell_good.cir", "OTHER")


def test_a_device_outside_every_region_fails():
    fingers = [finger("M$1", "g", "d", "s", 1.0, 5.0)]
    with pytest.raises(PcellError, match="0 regions"):
        pcell.by_region(fingers, [(0.0, 0.0, 2.0, 2.0), (12.0, 0.0, 14.0, 2.0)], "x.cir")


def test_missing_klayout_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert pcell.main(["--out", str(tmp_path / "out")]) == 1
    assert "klayout is not on PATH" in capsys.readouterr().out


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert pcell.main(["--out", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


def test_a_klayout_run_past_its_time_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pcell, "TIMEOUT", 0.05)
    assert pcell.main(["--out", str(tmp_path)]) == 1
    assert "ran past" in capsys.readouterr().out
    assert not os.path.exists(tmp_path / "kit.gds")
