from pathlib import Path

import pytest

from keisense.studies.extracted_split import ExtractionError, cost_per_ff, wiring

CASE = Path(__file__).parent / "cases" / "extracted_split" / "wiring.spice"
NETS = ["BL", "BLB", "SAE", "Q", "QB", "VDD", "VSS", "FN", "OA", "OB"]


def test_couplings_count_on_both_nets_and_supplies_on_none():
    per_net, total = wiring(CASE, NETS)
    assert per_net == pytest.approx({"OA": 3.5, "OB": 2.0, "FN": 0.75, "SAE": 0.25})
    assert total == pytest.approx(4.25)


def test_a_net_the_block_lacks_fails(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text("Cw0 oa nowhere 1f\n")
    with pytest.raises(ExtractionError, match="no net of the block"):
        wiring(path, NETS)


@pytest.mark.parametrize("line", ["Cw0 oa ob", "Cw0 oa ob one_f", "Cw0 oa ob 1f 2f"])
def test_a_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "x.spice"
    path.write_text(line + "\n")
    with pytest.raises(ExtractionError):
        wiring(path, NETS)


def test_a_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no extracted netlist"):
        wiring(tmp_path / "none.spice", NETS)
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ExtractionError, match="no capacitor"):
        wiring(path, NETS)


def test_cost_per_ff_against_the_first_layout_by_hand():
    # 186.3 fJ extracted against 79.4 fJ on the schematic over 62 fF is 1.72 fJ a fF
    assert cost_per_ff(186.3, 79.4, 62.0) == pytest.approx(1.724, abs=1e-3)
    with pytest.raises(ExtractionError):
        cost_per_ff(186.3, 79.4, 0.0)


def test_without_drops_one_part_and_keeps_the_ports():
    from keisense.blocks.sense_amp_dense_mirrored import mirrored_block
    from keisense.studies.extracted_split import without
    block = mirrored_block()
    alone = without(block, "equaliser")
    assert len(alone.placements) == len(block.placements) - 1
    assert all(placement.group != "equaliser" for placement in alone.placements)
    assert [port.name for port in alone.ports] == [port.name for port in block.ports]
    assert "FN SAE FP" not in alone.spice() and "FN SAE FP" in block.spice()


def test_without_a_part_the_block_lacks_fails():
    from keisense.blocks.sense_amp_dense_mirrored import mirrored_block
    from keisense.studies.extracted_split import without
    with pytest.raises(ExtractionError):
        without(mirrored_block(), "nothing")
