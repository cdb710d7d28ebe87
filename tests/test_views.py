from collections import Counter

import pytest

from keisense import tech
from keisense.grid import GRID, grid_cells, ringed_mos
from tests.views import gds_gates, spice_devices

CELLS = grid_cells()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    for cell in CELLS:
        cell.write_gds(out / f"{cell.name}.gds")
        cell.write_spice(out / f"{cell.name}.spice")
    return out


def drawn_devices(gates):
    """Group gates by island into (kind, w, l, nf) per island."""
    islands = {}
    for kind, length, width, island in gates:
        assert len(island) == 1, "a gate must sit on exactly one diffusion"
        islands.setdefault(island, []).append((kind, length, width))
    drawn = []
    for fingers in islands.values():
        kinds = {kind for kind, _, _ in fingers}
        lengths = {length for _, length, _ in fingers}
        widths = {width for _, _, width in fingers}
        assert len(kinds) == len(lengths) == len(widths) == 1, fingers
        drawn.append((kinds.pop(), round(widths.pop() * len(fingers), 4), lengths.pop(), len(fingers)))
    return Counter(drawn)


@pytest.mark.parametrize("index", range(len(GRID)), ids=[cell.name for cell in CELLS[:len(GRID)]])
def test_spice_and_gds_agree(built, index):
    cell = CELLS[index]
    kind, w, l, nf, m, _ = GRID[index]
    (device,) = spice_devices(built / f"{cell.name}.spice", cell.name)
    model, spice_w, spice_l, spice_nf, spice_m = device
    assert model == tech.MODELS[kind]
    assert (spice_nf, spice_m) == (nf, m)
    assert spice_l == pytest.approx(l)
    drawn = drawn_devices(gds_gates(built / f"{cell.name}.gds", cell.name))
    assert drawn == Counter({(kind, round(spice_w, 4), round(spice_l, 4), spice_nf): spice_m})


def test_grid_spans_the_required_sizes():
    kinds = {row[0] for row in GRID}
    lengths = [row[2] for row in GRID]
    fingers = [row[1] / row[3] for row in GRID]
    assert kinds == {"nmos", "pmos"}
    assert min(lengths) == 0.13 and max(lengths) >= 1.0
    assert {1} <= {row[3] for row in GRID} and max(row[3] for row in GRID) >= 3
    assert {1} <= {row[4] for row in GRID} and max(row[4] for row in GRID) >= 2
    assert min(fingers) == pytest.approx(0.15) and max(fingers) >= 2.0
    assert {row[5][1] for row in GRID if row[5]} == {"Metal3", "Metal5"}


def test_signoff_lists_every_grid_cell():
    import tomllib
    with open("signoff/primitives.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert config["library"]["cells"] == [cell.name for cell in CELLS]


def test_off_grid_width_is_snapped_alike_in_both_views(tmp_path):
    cell = ringed_mos("nmos", 1.303, 0.13, 1, 1)
    cell.write_gds(tmp_path / "a.gds")
    cell.write_spice(tmp_path / "a.spice")
    ((_, w, _, _, _),) = spice_devices(tmp_path / "a.spice", cell.name)
    ((_, _, width, _),) = gds_gates(tmp_path / "a.gds", cell.name)
    assert w == pytest.approx(1.305)
    assert width == pytest.approx(1.305)


def test_total_width_is_fingers_times_snapped_finger(tmp_path):
    cell = ringed_mos("pmos", 2.002, 0.13, 2, 1)
    cell.write_gds(tmp_path / "b.gds")
    cell.write_spice(tmp_path / "b.spice")
    ((_, w, _, _, _),) = spice_devices(tmp_path / "b.spice", cell.name)
    widths = [width for _, _, width, _ in gds_gates(tmp_path / "b.gds", cell.name)]
    assert w == pytest.approx(2.0)
    assert widths == pytest.approx([1.0, 1.0])


def test_review_case_of_four_fingers_agrees_in_both_views(tmp_path):
    # w 0.65 um in four fingers put 1.5 % between the views before the record snapped the finger
    cell = ringed_mos("nmos", 0.65, 0.13, 4, 1)
    cell.write_gds(tmp_path / "c.gds")
    cell.write_spice(tmp_path / "c.spice")
    ((_, w, _, _, _),) = spice_devices(tmp_path / "c.spice", cell.name)
    widths = [width for _, _, width, _ in gds_gates(tmp_path / "c.gds", cell.name)]
    assert len(widths) == 4 and len(set(widths)) == 1
    assert w == pytest.approx(4 * widths[0], abs=1e-9)
    assert round(widths[0] * 100, 6) == round(widths[0] * 100)


def test_same_parameters_give_identical_gds(tmp_path):
    ringed_mos("nmos", 2.0, 0.13, 2, 1).write_gds(tmp_path / "one.gds")
    ringed_mos("nmos", 2.0, 0.13, 2, 1).write_gds(tmp_path / "two.gds")
    assert (tmp_path / "one.gds").read_bytes() == (tmp_path / "two.gds").read_bytes()


def test_gate_area_against_hand_calculation(built):
    # six fingers of 2 um x 1 um (w = 6 um in three fingers, two copies) make 12 um2 of gate
    name = "ringed_nmos_w6u_l1u_nf3_m2"
    gates = gds_gates(built / f"{name}.gds", name)
    assert len(gates) == 6
    assert sum(length * width for _, length, width, _ in gates) == pytest.approx(12.0, abs=1e-6)
