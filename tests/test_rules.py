import re
import tomllib
from pathlib import Path

import pytest

from keisense import tech
from keisense.cell import Cell, make_device
from keisense.grid import DENSE_MATCHED, MATCHED, grid_cells, ringed
from keisense.primitives import abba_pair, device_row, ratioed_mirror
from keisense.primitives.finger_row import draw_row
from keisense.verify.rules import Drain, RuleError, check, compare_halves, inspect, main
from tests.layout_edits import cut_ring, drop_end_gate

CELLS = grid_cells()
DUMMY = ("S", True)
PLAIN_ROWS = tomllib.loads((Path(__file__).parent / "cases" / "rule_check" / "plain_rows.toml").read_text())["row"]


def marked(cell, boxes):
    """Mark the row drawn into cell as a matched group, as the matched primitives do."""
    cell.rect(tech.MATCH_MARKER, *boxes["activ"])


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    path = tmp_path_factory.mktemp("pair") / "pair.gds"
    ringed(abba_pair("nmos", 2.0, 0.5, 4), "nmos").write_gds(path)
    return path


def one_finger_letters(outer):
    """A B B A with one finger a letter, the layout the plan's review refused: the device
    named outer owns both drains next to the dummies."""
    inner = "B" if outer == "A" else "A"
    cell = Cell(f"one_finger_abba_{outer}")
    finger, length = 0.5, 0.5
    gates = [DUMMY, (f"G{outer}", False), (f"G{inner}", False), (f"G{inner}", False), (f"G{outer}", False), DUMMY]
    regions = ["S", f"D{outer}", "S", f"D{inner}", "S", f"D{outer}", "S"]
    for name in ("A", "B"):
        cell.devices.append(make_device("nmos", 1.0, length, 2, 1, (f"D{name}", f"G{name}", "S", "B")))
    marked(cell, draw_row(cell, "nmos", finger, length, gates, regions, "S",
                          tracks={"GA": ("above", 0), "GB": ("below", 0)}, drains={"DA": "above", "DB": "below"}))
    cell.add_port("B", None, None)
    return ringed(cell, "nmos")


@pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])
def test_every_grid_cell_is_clean(tmp_path, cell):
    cell.write_gds(tmp_path / "a.gds")
    assert check(str(tmp_path / "a.gds")) == []


def test_every_matched_grid_cell_is_read_as_matched(tmp_path):
    # a split cross pair is one group on two diffusions
    for cell in CELLS:
        cell.write_gds(tmp_path / "a.gds")
        _, rows = inspect(str(tmp_path / "a.gds"))
        matched = any(cell.name == f"ringed_{primitive(kind, w, l, size).name}"
                      for primitive, kind, w, l, size in MATCHED + DENSE_MATCHED)
        two = cell.name.endswith("_split") or "cross_quad" in cell.name
        assert rows == ((2 if two else 1) if matched else 0), cell.name


@pytest.mark.parametrize("row", PLAIN_ROWS, ids=[f"row{index}" for index in range(1, len(PLAIN_ROWS) + 1)])
def test_plain_rows_need_no_dummies(tmp_path, row):
    # Six of these hold a device whose source is its drain. The third holds a diode-connected
    # device in series with the device its gate drives, and passes as well: a row is matched
    # only where a matched primitive draws the marker, and a plain row promises no matching.
    cell = ringed(device_row(row["kind"], row["l"], [tuple(device) for device in row["devices"]]), row["kind"])
    path = tmp_path / "row.gds"
    cell.write_gds(path)
    assert inspect(str(path)) == ([], 0)


def test_the_plain_rows_case_file_holds_seven_rows():
    assert len(PLAIN_ROWS) == 7
    assert all(row["kind"] in ("nmos", "pmos") and row["devices"] for row in PLAIN_ROWS)


def test_abutted_groups_stay_two(tmp_path):
    # two ABBA pairs side by side on one diffusion, each with its own marker and dummies
    pair = abba_pair("nmos", 1.2, 0.13, 4)
    cell = Cell("abutted_pairs")
    cell.place(pair, nets={"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "B"})
    x0, _, x1, _ = pair.anchors["activ"]
    cell.place(pair, x1 - x0, 0.0, nets={"DA": "DC", "DB": "DD", "GA": "GC", "GB": "GD", "S": "S", "B": "B"})
    cell.add_port("B", None, None)
    path = tmp_path / "abutted.gds"
    ringed(cell, "nmos").write_gds(path)
    assert inspect(str(path)) == ([], 2)


def test_a_marker_over_no_gate_is_reported(tmp_path, pair):
    cell = ringed(abba_pair("nmos", 2.0, 0.5, 4), "nmos")
    cell.rect(tech.MATCH_MARKER, -3.0, -3.0, -2.5, -2.5)
    path = tmp_path / "stray.gds"
    cell.write_gds(path)
    (finding,) = check(str(path))
    assert "marker over no gate" in finding


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_one_grid_step_gap_in_each_side(tmp_path, pair, side):
    findings = check(cut_ring(pair, tmp_path / "cut.gds", side))
    assert len(findings) == 1 and "ring gap" in findings[0]


def test_wide_gap_is_placed_where_it_is(tmp_path, pair):
    (finding,) = check(cut_ring(pair, tmp_path / "cut.gds", "left", width=0.5))
    assert "ring gap" in finding and "(-0.64, 0.25) to (-0.34, 0.75) um" in finding


@pytest.mark.parametrize("end", ["left", "right"])
def test_pair_missing_a_dummy(tmp_path, pair, end):
    (finding,) = check(drop_end_gate(pair, tmp_path / "cut.gds", end))
    assert f"missing dummy at the {end} end" in finding


@pytest.mark.parametrize("end", ["left", "right"])
def test_mirror_missing_a_dummy(tmp_path, end):
    path = tmp_path / "mirror.gds"
    ringed(ratioed_mirror("nmos", 1.0, 1.0, 4), "nmos").write_gds(path)
    (finding,) = check(drop_end_gate(path, tmp_path / "cut.gds", end))
    assert f"missing dummy at the {end} end" in finding


def test_a_diode_connected_reference_is_no_dummy(tmp_path):
    path = tmp_path / "mirror.gds"
    ringed(ratioed_mirror("nmos", 1.0, 1.0, 1), "nmos").write_gds(path)
    assert check(str(path)) == []


@pytest.mark.parametrize("outer", ["A", "B"])
def test_one_finger_letters_fail_on_drain_area(tmp_path, outer):
    path = tmp_path / "pair.gds"
    one_finger_letters(outer).write_gds(path)
    findings = check(str(path))
    (area,) = [finding for finding in findings if "drain area" in finding]
    first, second = (float(value) for value in re.search(r"drain area, ([\d.]+) against ([\d.]+) um2", area).groups())
    # the device at the row's left end owns both outer drains
    assert first == pytest.approx(2 * second)
    assert any("gate edges on the drain, 4 against 2" in finding for finding in findings)


@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("field", ["area", "perimeter", "gate_edges"])
def test_unequal_halves_in_both_orders(field, larger):
    halves = [Drain(0.19, 1.76, 2), Drain(0.19, 1.76, 2)]
    setattr(halves[larger], field, getattr(halves[larger], field) + (1 if field == "gate_edges" else 0.0001))
    (finding,) = compare_halves(*halves)
    assert field.replace("_", " ").split()[0] in finding


def test_equal_halves_pass():
    assert compare_halves(Drain(0.19, 1.76, 2), Drain(0.19, 1.76, 2)) == []


def stacked_row(right_dummy=True):
    """Two devices in series on one diffusion, as an input device under its latch device,
    with a dummy on the tail at the left and one on the output at the right."""
    cell = Cell(f"stacked_row_{right_dummy}")
    gates = [DUMMY, ("GA", False), ("GB", False)] + ([DUMMY] if right_dummy else [])
    regions = ["S", "S", "X", "D"] + (["S"] if right_dummy else [])
    cell.devices += [make_device("nmos", 0.5, 0.13, 1, 1, ("X", "GA", "S", "B")),
                     make_device("nmos", 0.5, 0.13, 1, 1, ("D", "GB", "X", "B"))]
    marked(cell, draw_row(cell, "nmos", 0.5, 0.13, gates, regions, "S",
                          tracks={"GA": ("above", 0), "GB": ("below", 0)}, drains={"X": "above", "D": "below"}))
    cell.add_port("B", None, None)
    return ringed(cell, "nmos")


def test_stacked_row_with_both_dummies_is_clean(tmp_path):
    path = tmp_path / "stack.gds"
    stacked_row().write_gds(path)
    assert check(str(path)) == []


def test_stacked_row_without_the_right_dummy(tmp_path):
    path = tmp_path / "stack.gds"
    stacked_row(right_dummy=False).write_gds(path)
    (finding,) = check(str(path))
    assert "missing dummy at the right end" in finding


def diode_pair(marker):
    cell = Cell(f"diode_pair_{marker}")
    gates = [("DA", False), ("DB", False)]
    regions = ["DA", "S", "DB"]
    cell.devices += [make_device("nmos", 0.5, 0.13, 1, 1, ("DA", "DA", "S", "B")),
                     make_device("nmos", 0.5, 0.13, 1, 1, ("DB", "DB", "S", "B"))]
    boxes = draw_row(cell, "nmos", 0.5, 0.13, gates, regions, "S",
                     tracks={"DA": ("above", 0), "DB": ("below", 0)}, drains={"DA": "above", "DB": "below"})
    if marker:
        marked(cell, boxes)
    cell.add_port("B", None, None)
    return ringed(cell, "nmos")


def test_diode_connected_pair_without_dummies(tmp_path):
    # each end finger's gate is on its own outer drain, not on a source shared by both ends
    path = tmp_path / "diodes.gds"
    diode_pair(marker=True).write_gds(path)
    findings = check(str(path))
    assert [finding.split(": ")[1].split(", gate")[0] for finding in findings] == [
        "missing dummy at the left end of the row", "missing dummy at the right end of the row"]


def test_unmarked_diode_pair_is_a_plain_row(tmp_path):
    path = tmp_path / "diodes.gds"
    diode_pair(marker=False).write_gds(path)
    assert check(str(path)) == []


@pytest.mark.parametrize("end", ["left", "right"])
def test_an_end_device_whose_source_is_its_drain_is_no_dummy(tmp_path, end):
    # a MOS capacitor on the source at one end of a matched row, its gate on its own net
    cell = Cell(f"capacitor_end_{end}")
    capacitor = [("C", False)]
    pair = [("GA", False), ("GB", False)]
    gates = capacitor + pair + [DUMMY] if end == "left" else [DUMMY] + pair + capacitor
    regions = ["S", "S", "DA", "DB", "S"] if end == "left" else ["S", "DA", "DB", "S", "S"]
    cell.devices += [make_device("nmos", 0.5, 0.13, 1, 1, ("S", "C", "S", "B")),
                     make_device("nmos", 0.5, 0.13, 1, 1, ("DA", "GA", "S", "B")),
                     make_device("nmos", 0.5, 0.13, 1, 1, ("DB", "GB", "DA", "B")),
                     make_device("nmos", 0.5, 0.13, 1, 1, ("S", "S", "S", "B"))]
    marked(cell, draw_row(cell, "nmos", 0.5, 0.13, gates, regions, "S",
                          tracks={"C": ("above", 1), "GA": ("above", 0), "GB": ("below", 0)},
                          drains={"DA": "above", "DB": "below"}))
    cell.add_port("B", None, None)
    path = tmp_path / "capacitor.gds"
    ringed(cell, "nmos").write_gds(path)
    (finding,) = check(str(path))
    assert f"missing dummy at the {end} end" in finding


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuleError):
        check(str(tmp_path / "absent.gds"))
    assert main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path, pair):
    path = tmp_path / "garbled.gds"
    path.write_bytes(pair.read_bytes()[:300] + b"\x00\x07garbage" * 20)
    with pytest.raises(RuleError):
        check(str(path))
    assert main([str(path)]) == 1


def test_a_layout_without_transistors_fails(tmp_path):
    from keisense.primitives import tap_ring
    path = tmp_path / "ring.gds"
    tap_ring(2.0, 2.0).write_gds(path)
    with pytest.raises(RuleError):
        check(str(path))


def test_main_is_zero_only_when_clean(tmp_path, pair):
    assert main([str(pair)]) == 0
    assert main([str(pair), str(cut_ring(pair, tmp_path / "cut.gds", "top"))]) == 1
