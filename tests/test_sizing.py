import os

import pytest

from keisense.blocks.sense_amp import DOUBLE_TAIL, sense_amp
from keisense.studies.sizing import (SizingError, cascoded_inputs, cross_coupled_load, gated_latch_tail, mismatch_only,
                                     read_decision, tail_cut, worst)


@pytest.fixture(scope="module")
def netlist():
    return sense_amp(DOUBLE_TAIL).spice()


def _log(folder, corner, text):
    path = os.path.join(folder, "spec", "decision", corner)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(text)


GOOD = ("resolve_ps = {0}\nkickback_mv = 10\nenergy_fj = 70\n"
        "resolve_ps = 200\nkickback_mv = 12\nenergy_fj = {1}\nerrors = 0\n")


def test_tail_cut_puts_two_devices_under_the_tail(netlist):
    text = tail_cut(netlist)
    assert " T SAE CUT1 VSS mos_array_nmos" in text
    assert "XCUT1 CUT1 LN CUT2 VSS" in text and "XCUT2 CUT2 LP VSS VSS" in text
    assert " T SAE VSS VSS" not in text


def test_gated_latch_tail_replaces_the_saeb_tail(netlist):
    text = gated_latch_tail(netlist)
    assert "TL SAEB VDD VDD" not in text
    assert "XGATED1 TL FN VDD VDD" in text and "XGATED2 TL FP VDD VDD" in text


def test_load_goes_inside_the_block(netlist):
    text = cross_coupled_load(netlist)
    block = text[text.index(".subckt sense_amp "):]
    assert "XLOAD1 FN FP VDD VDD" in block and block.index("XLOAD2") < block.index(".ends")


def test_an_edit_refuses_a_netlist_without_the_block():
    with pytest.raises(SizingError):
        tail_cut(".subckt other A B\nXM1 A B A A sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends\n")


def test_an_edit_refuses_a_block_without_its_tail(netlist):
    with pytest.raises(SizingError):
        tail_cut(netlist.replace(" T SAE VSS VSS", " T SAE X VSS"))


def test_mismatch_stays_only_in_the_named_subcircuits(netlist):
    text = mismatch_only(netlist, ("cross_pair_pmos_",))
    for line in text.splitlines():
        if line.startswith("XM"):
            # only the latch PMOS pair and its dummies are 0.15 um long
            assert line.endswith("mm_ok=0") == ("l=0.15u" not in line)


def test_worst_picks_the_larger_in_both_orders(tmp_path):
    _log(tmp_path, "tt", GOOD.format(300, 70))
    _log(tmp_path, "ff", GOOD.format(250, 81))
    found = worst(read_decision(tmp_path, ["tt", "ff"]))
    assert found["resolve_ps"] == (300.0, "tt")
    assert found["energy_fj"] == (81.0, "ff")
    found = worst(read_decision(tmp_path, ["ff", "tt"]))
    assert found["resolve_ps"] == (300.0, "tt")
    assert found["energy_fj"] == (81.0, "ff")


def test_a_missing_corner_fails(tmp_path):
    _log(tmp_path, "tt", GOOD.format(300, 70))
    with pytest.raises(SizingError):
        read_decision(tmp_path, ["tt", "ss"])


def test_a_garbled_or_short_log_fails(tmp_path):
    _log(tmp_path, "tt", GOOD.format("fast", 70))
    with pytest.raises(SizingError):
        read_decision(tmp_path, ["tt"])
    _log(tmp_path, "tt", "resolve_ps = 200\nkickback_mv = 10\nenergy_fj = 70\nerrors = 0\n")
    with pytest.raises(SizingError):
        read_decision(tmp_path, ["tt"])


def test_a_missed_decision_counts_as_an_error_and_an_endless_resolve(tmp_path):
    _log(tmp_path, "ss", "kickback_mv = 10\nenergy_fj = 70\nno decision for q high\n"
                         "resolve_ps = 200\nkickback_mv = 12\nenergy_fj = 71\nerrors = 1\n")
    _log(tmp_path, "tt", GOOD.format(300, 70))
    found = worst(read_decision(tmp_path, ["tt", "ss"]))
    assert found["errors"] == (1.0, "ss")
    assert found["resolve_ps"] == (300.0, "tt")


def test_cascodes_sit_between_the_input_pair_and_fn_fp(netlist):
    text = cascoded_inputs(netlist)
    assert " DN DP BL BLB T VSS abba_pair" in text
    assert "XCASCODE1 FN VDD DN VSS" in text and "XCASCODE2 FP VDD DP VSS" in text
    with pytest.raises(SizingError):
        cascoded_inputs(text)
