import pytest

from keisense.blocks.floorplan import CELL_SPACE, best_width, floorplan, placed_cells, plan, shelves
from keisense.blocks.sense_amp import BASELINE, sense_amp
from keisense.primitives import mos_array
from keisense.studies.energy_split import SplitError, energy_split, split_deck, split_netlist


@pytest.fixture(scope="module")
def block():
    return sense_amp(BASELINE)


def test_split_moves_each_group_to_its_own_supply(block):
    text, groups = split_netlist(block)
    assert groups == ["core", "precharge", "outputs"]
    assert "X4 LN LP VDD_core VDD_core cross_pair_pmos" in text
    assert "X5 LN SAE VDD_precharge VDD_precharge mos_array_pmos" in text
    assert "X10 Q LN VDD_outputs VDD_outputs mos_array_pmos" in text
    assert "Vcore VDD VDD_core 0" in text
    # the ground side and the ports stay as they were
    assert ".subckt sense_amp BL BLB SAE Q QB VDD VSS" in text
    assert "X1 T SAE VSS VSS mos_array_nmos" in text


def test_an_instance_without_a_group_is_refused(block):
    from keisense.cell import Cell
    other = Cell("other")
    other.place(block.placements[0].cell, nets=block.placements[0].nets)
    other.add_port("VDD", None, None)
    with pytest.raises(SplitError):
        split_netlist(other)


def test_deck_without_endc_is_refused():
    with pytest.raises(SplitError):
        split_deck("title\n.control\nop\n.end\n", ["core"])


def test_parts_add_up_to_the_total(block, tmp_path):
    energies, total = energy_split(block, tmp_path, "tt", 27)
    assert sum(energies.values()) == pytest.approx(total)
    assert all(value > 0 for value in energies.values())
    # by hand: the driver charges about 7 fF of gates on SAE and its own drains, 10 to 20 fJ
    assert 7 < energies["SAE driver (bench)"] < 25


def test_shelves_keep_rows_under_the_width():
    cells = [mos_array("nmos", 1.0, 0.13, 1) for _ in range(5)]
    width = 2 * (cells[0].bbox()[2] - cells[0].bbox()[0]) + CELL_SPACE + 0.01
    rows = shelves(cells, width)
    assert [len(row) for row in rows] == [2, 2, 1]


def test_floorplan_draws_every_instance_inside_one_ring(block):
    cells = placed_cells(block)
    cell, (width, height) = floorplan(block)
    planned_width, planned_height, _, _ = plan(cells, best_width(cells))
    # the ring's opening is rounded up to the grid
    assert width == pytest.approx(planned_width, abs=0.02)
    assert height == pytest.approx(planned_height, abs=0.02)
    assert len(cell.placements) == len(cells) + 1
    assert cell.placements[-1].cell.name.startswith("tap_ring_")


def _figures(resolve, kickback, energy, errors=0.0):
    return {"resolve_ps": list(resolve), "kickback_mv": list(kickback), "energy_fj": list(energy),
            "errors": [errors]}


@pytest.mark.parametrize("order", [0, 1])
def test_topology_report_takes_the_worst_corner_and_sign(order):
    from keisense.studies.topology import report
    points = [("tt", "tt", 27), ("ss_hot", "ss", 125)]
    slow, fast = _figures((300, 390), (4, 6), (70, 71)), _figures((250, 240), (9, 3), (79, 60), 1.0)
    pair = [slow, fast] if order == 0 else [fast, slow]
    decisions = [("d", "tt", pair[0]), ("d", "ss_hot", pair[1])]
    offsets = [("d", ("tt", 27), [], 8.0), ("d", ("tt", 125), [], 9.5)]
    energies = [("d", ({"core": 1.0}, 1.0))]
    text = report({"d": None}, points, decisions, offsets, energies, {"d": (5.0, 6.0)})
    assert "| d | 390.0 | 9.0 | 79.0 | 1 | 9.5 | 30.0 |" in text


def test_matched_groups_of_the_baseline(block):
    from keisense.studies.referral import matched_groups, pair_sigma_mv
    groups = matched_groups(block)
    assert [name for name, *_ in groups] == ["abba_pair_nmos_w2u_l400n_nf4", "cross_pair_nmos_w1u_l300n_nf2_split",
                                             "cross_pair_pmos_w600n_l130n_nf1"]
    # sqrt(2) x 3.9 mV um / sqrt(2 um x 0.4 um), by hand
    assert pair_sigma_mv(*groups[0][1:]) == pytest.approx(6.166, abs=0.01)


def test_each_design_is_built_from_library_cells_only():
    from keisense.blocks.sense_amp import DOUBLE_TAIL, ISOLATED, sense_amp
    for sizes in (DOUBLE_TAIL, ISOLATED):
        cell = sense_amp(sizes)
        assert not cell.devices
        assert all(placement.cell.name.startswith(("mos_array_", "abba_pair_", "cross_pair_"))
                   for placement in cell.placements)
        assert all(placement.group for placement in cell.placements)
        assert [port.name for port in cell.ports] == ["BL", "BLB", "SAE", "Q", "QB", "VDD", "VSS"]


def test_unknown_sizes_are_refused():
    from keisense.blocks.sense_amp import sense_amp
    with pytest.raises(TypeError):
        sense_amp(object())
