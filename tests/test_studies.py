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
