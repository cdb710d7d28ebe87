from pathlib import Path

import pytest

from keisense.studies.history import (HistoryError, check_log, check_table, check_verdict, drop_equaliser,
                                      history_table, is_equaliser, largest_shift, main, read_check, read_history,
                                      read_netlist, write_without)

CASES = Path(__file__).parent / "cases" / "history"
EXTRACTED = CASES / "extracted.spice"


def figures(after_bl, after_blb):
    return {"vos_after_bl_mv": after_bl, "vos_after_blb_mv": after_blb, "history_mv": after_bl - after_blb}


def point(decided_bl, first_decided_bl=1, resolved=1):
    return {"first_decided_bl": float(first_decided_bl), "decided_bl": float(decided_bl), "resolved": float(resolved),
            "q_v": 1.2 * decided_bl, "qb_v": 1.2 * (1 - decided_bl)}


# netlist copy

def test_the_copy_drops_the_equaliser_line_alone(tmp_path):
    original = read_netlist(EXTRACTED)
    path, dropped = write_without(EXTRACTED, tmp_path)
    assert dropped.startswith("X6 fn SAE fp VDD sg13_lv_pmos")
    copy = open(path).readlines()
    assert copy[0].startswith("* written by keisense.studies.history")
    assert copy[1:] == [line for line in original if not line.startswith("X6 ")]
    assert len(copy[1:]) == len(original) - 1


def test_names_with_a_hierarchy_and_either_end_on_fn_are_the_equaliser():
    assert is_equaliser("X7 xdut/fp xdut/SAE xdut/fn VDD sg13_lv_pmos w=0.15u l=0.13u")
    assert is_equaliser("X7 FP SAE FN VDD sg13_lv_pmos w=0.15u l=0.13u")


@pytest.mark.parametrize("line", ["X4 fp saeb fn VDD sg13_lv_pmos w=0.15u", "X5 fn SAE fp VSS sg13_lv_nmos w=0.15u",
                                  "X2 VDD SAE fn VDD sg13_lv_pmos w=0.15u", "C0 fn SAE fp VDD sg13_lv_pmos",
                                  "X8 fn SAE"])
def test_other_devices_are_not_the_equaliser(line):
    assert not is_equaliser(line)


def test_no_equaliser_fails(tmp_path):
    with pytest.raises(HistoryError, match="0 candidates"):
        write_without(CASES / "no_equaliser.spice", tmp_path)


def test_two_candidates_fail(tmp_path):
    with pytest.raises(HistoryError, match="2 candidates.*line 9, line 10"):
        write_without(CASES / "two_candidates.spice", tmp_path)


def test_an_equaliser_that_continues_on_the_next_line_fails():
    lines = ["X6 fn SAE fp VDD sg13_lv_pmos\n", "+ w=0.15u l=0.13u\n"]
    with pytest.raises(HistoryError, match="continues"):
        drop_equaliser(lines, "here")


def test_a_missing_netlist_or_one_without_the_block_fails(tmp_path):
    with pytest.raises(HistoryError, match="cannot read"):
        read_netlist(tmp_path / "none.spice")
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\nX0 fn SAE fp VDD sg13_lv_pmos\n.ends\n")
    with pytest.raises(HistoryError, match="no .subckt sense_amp"):
        write_without(path, tmp_path / "out")


# figures

def test_good_figures_are_read():
    found = read_history(CASES / "history_good.log")
    assert found["vos_after_bl_mv"] == pytest.approx(8.569336)
    assert found["vos_after_blb_mv"] == pytest.approx(10.034180)
    assert found["history_mv"] == pytest.approx(-1.464844)


@pytest.mark.parametrize("case, message", [("history_missing.log", "vos_after_blb_mv printed 0 times"),
                                           ("history_garbled.log", "history_mv is nan"),
                                           ("history_edge.log", "edge of its bracket, so vos_after_blb_mv")])
def test_a_missing_garbled_or_edge_figure_fails(case, message):
    with pytest.raises(HistoryError, match=message):
        read_history(CASES / case)


def edited(tmp_path, old, new):
    text = (CASES / "history_good.log").read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return path


def test_a_threshold_just_past_the_bracket_fails_without_its_flag(tmp_path):
    log = edited(tmp_path, "vos_after_bl_mv = 8.569336\nvos_after_blb_mv = 10.034180\nhistory_mv = -1.464844",
                 "vos_after_bl_mv = -299.95\nvos_after_blb_mv = 10.034180\nhistory_mv = -309.98418")
    with pytest.raises(HistoryError, match="edge of its bracket, so vos_after_bl_mv"):
        read_history(log)


def test_a_threshold_just_inside_the_bracket_is_read(tmp_path):
    log = edited(tmp_path, "vos_after_blb_mv = 10.034180\nhistory_mv = -1.464844",
                 "vos_after_blb_mv = -299.85\nhistory_mv = 308.419336")
    assert read_history(log)["vos_after_blb_mv"] == pytest.approx(-299.85)


@pytest.mark.parametrize("old, new, message", [
    ("history_mv = -1.464844", "history_mv = -1.47", "not vos_after_bl_mv - vos_after_blb_mv"),
    ("history_mv = -1.464844", "history_mv = -1.46 mV", "not a number"),
    ("unresolved_after_blb = 0", "unresolved_after_blb = 1", "unresolved_after_blb = 1, so vos_after_blb_mv"),
    ("bracket_edge_after_bl = 0", "bracket_edge_after_bl = 0.5", "not 0 or 1"),
    ("bracket_edge_after_bl = 0", "bracket_edge_after_bl = 0\nbracket_edge_after_bl = 0", "printed 2 times"),
    ("Note: Simulation", "Error: no such vector qend\nNote: Simulation", "ngspice reported")])
def test_a_garbled_twice_printed_or_voided_run_fails(tmp_path, old, new, message):
    with pytest.raises(HistoryError, match=message):
        read_history(edited(tmp_path, old, new))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(HistoryError, match="cannot read"):
        read_history(tmp_path / "run.log")


def test_the_check_log_is_the_one_run_of_its_folder(tmp_path):
    with pytest.raises(HistoryError, match="0 runs"):
        check_log(tmp_path)
    for name in ("tt_first_1.0_vd_0.001", "tt_first_1.0_vd_0.002"):
        folder = tmp_path / "spec" / "history_check" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
    with pytest.raises(HistoryError, match="2 runs"):
        check_log(tmp_path)


def test_check_figures_are_read_and_a_garbled_decision_fails(tmp_path):
    assert read_check(CASES / "check_good.log")["decided_bl"] == 1
    path = tmp_path / "run.log"
    path.write_text((CASES / "check_good.log").read_text().replace("\ndecided_bl = 1", "\ndecided_bl = 2"))
    with pytest.raises(HistoryError, match="decided_bl is 2, not 0 or 1"):
        read_check(path)


# check verdict

@pytest.mark.parametrize("first", [1, -1])
@pytest.mark.parametrize("order", [(-2.0, 0.0), (0.0, -2.0)])
def test_deciding_each_way_passes_in_either_order(first, order):
    decisions = {-2.0: 0, 0.0: 1}
    check_verdict(first, {vd: point(decisions[vd], first > 0) for vd in order})


@pytest.mark.parametrize("order", [(-2.0, 0.0), (0.0, -2.0)])
@pytest.mark.parametrize("decided", [0, 1])
def test_the_same_way_twice_fails_in_either_order(order, decided):
    with pytest.raises(HistoryError, match="both decided"):
        check_verdict(1, {vd: point(decided) for vd in order})


@pytest.mark.parametrize("order", [(-2.0, 0.0), (0.0, -2.0)])
def test_deciding_the_wrong_way_round_fails_in_either_order(order):
    decisions = {-2.0: 1, 0.0: 0}
    with pytest.raises(HistoryError, match="-2.0000 mV decided for BL and \\+0.0000 mV for BLB"):
        check_verdict(1, {vd: point(decisions[vd]) for vd in order})


def test_a_first_decision_of_the_wrong_sign_fails():
    with pytest.raises(HistoryError, match="did not go to BLB"):
        check_verdict(-1, {-2.0: point(0, first_decided_bl=1), 0.0: point(1, first_decided_bl=1)})


@pytest.mark.parametrize("order", [(-2.0, 0.0), (0.0, -2.0)])
def test_an_unresolved_decision_fails_in_either_order(order):
    resolved = {-2.0: 1, 0.0: 0}
    decisions = {-2.0: 0, 0.0: 1}
    with pytest.raises(HistoryError, match="at \\+0.0000 mV did not resolve"):
        check_verdict(1, {vd: point(decisions[vd], resolved=resolved[vd]) for vd in order})


def test_a_check_of_one_point_fails():
    with pytest.raises(HistoryError, match="two points, not 1"):
        check_verdict(1, {0.0: point(1)})


# tables

@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_shift_is_furthest_from_zero_in_either_order(order):
    rows = [(("tt", "with"), figures(0.1, 0.2)), (("ss_hot", "without"), figures(-0.3, 0.1))]
    results = dict(rows if order == 0 else rows[::-1])
    assert largest_shift(results) == ("ss_hot", "without", pytest.approx(-0.4))


@pytest.mark.parametrize("order", [0, 1])
def test_the_table_labels_each_row_and_names_the_largest_shift(order):
    rows = [(("tt", "with"), figures(-0.9, -1.0)), (("tt", "without"), figures(-0.5, -1.2))]
    lines = history_table(dict(rows if order == 0 else rows[::-1]))
    assert "| tt | with equaliser | -0.900 | -1.000 | +0.100 |" in lines
    assert "| tt | without equaliser | -0.500 | -1.200 | +0.700 |" in lines
    assert any(line.startswith("The largest shift is +0.700 mV, at tt without equaliser.") for line in lines)


def test_the_check_table_sorts_by_vd_and_names_the_decision():
    lines = check_table({1: {0.0: point(1), -2.0: point(0)}})
    assert lines[2].startswith("| BL high | -2.0000 | BLB |")
    assert lines[3].startswith("| BL high | +0.0000 | BL |")


# command line

def test_corners_without_tt_fail_before_any_run(tmp_path, capsys):
    assert main(["--corners", "ss_hot", "--netlist", str(EXTRACTED), "--out", str(tmp_path)]) == 1
    assert "must hold tt" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_a_netlist_without_the_equaliser_fails_before_any_run(tmp_path, capsys):
    assert main(["--netlist", str(CASES / "no_equaliser.spice"), "--out", str(tmp_path)]) == 1
    assert "0 candidates for the equaliser" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
