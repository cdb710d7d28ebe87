import pytest

from keisense.blocks.sense_amp import bench_parameters
from keisense.verify.bench import BenchError, run

SETTLED = "benches/sense_amp/offset_settled.sp"
OFFSET = "benches/sense_amp/offset.sp"
FIGURES = ["vos_mv", "bracket_edge", "extended", "unresolved"]
# 600 mV halved 13 times
RESOLUTION_MV = 600 / 2 ** 13


def standin(tmp_path, vos_mv, netlist, settle_ns=0.0, deck=SETTLED, high=1.2):
    parameters = tmp_path / "parameters.inc"
    parameters.write_text(bench_parameters() + f".param standin_vos={vos_mv / 1000:g} standin_settle={settle_ns}n "
                          f"standin_high={high}\n")
    figures = FIGURES if deck == SETTLED else FIGURES[:2]
    return run(deck, [netlist, parameters], tmp_path / "run", figures)


@pytest.mark.parametrize("vos_mv", [10.0, -10.0, 0.05])
def test_a_fast_comparator_is_read_at_once(tmp_path, vos_mv):
    figures = standin(tmp_path, vos_mv, "tests/cases/sense_standin.spice")
    assert figures["vos_mv"] == pytest.approx(vos_mv, abs=RESOLUTION_MV)
    assert (figures["extended"], figures["unresolved"], figures["bracket_edge"]) == (0, 0, 0)


@pytest.mark.parametrize("vos_mv", [7.5, -7.5])
def test_a_slow_comparator_is_read_once_settled(tmp_path, vos_mv):
    figures = standin(tmp_path, vos_mv, "tests/cases/sense_slow.spice", settle_ns=1.5)
    assert figures["vos_mv"] == pytest.approx(vos_mv, abs=RESOLUTION_MV)
    assert (figures["extended"], figures["unresolved"]) == (13, 0)


def test_outputs_that_lean_the_wrong_way_early_do_not_mislead_it(tmp_path):
    figures = standin(tmp_path, 7.5, "tests/cases/sense_misleading.spice", settle_ns=1.5)
    assert figures["vos_mv"] == pytest.approx(7.5, abs=RESOLUTION_MV)


def test_the_offset_bench_follows_the_early_lean(tmp_path):
    # the weakness the settled bench answers: read at 0.62 ns, every decision takes the
    # early, wrong-way difference, so the bisection runs to the edge of its bracket
    figures = standin(tmp_path, 7.5, "tests/cases/sense_misleading.spice", settle_ns=1.5, deck=OFFSET)
    assert figures["bracket_edge"] == 1


def test_an_amplifier_that_settles_past_the_second_read_counts_unresolved(tmp_path):
    figures = standin(tmp_path, 5.0, "tests/cases/sense_slow.spice", settle_ns=3.1)
    assert figures["unresolved"] == 13 and figures["bracket_edge"] == 1


def test_one_that_settles_just_before_the_second_read_is_resolved(tmp_path):
    figures = standin(tmp_path, 5.0, "tests/cases/sense_slow.spice", settle_ns=2.9)
    assert figures["unresolved"] == 0
    assert figures["vos_mv"] == pytest.approx(5.0, abs=RESOLUTION_MV)


@pytest.mark.parametrize("high, unresolved", [(0.59, 13), (0.61, 0)])
def test_a_decision_counts_once_the_outputs_are_half_the_supply_apart(tmp_path, high, unresolved):
    # the breakpoints stop each run at 0.6 V of Q - QB either way, and not before
    figures = standin(tmp_path, -7.5, "tests/cases/sense_partial.spice", settle_ns=1.0, high=high)
    assert figures["unresolved"] == unresolved and figures["extended"] == 13


def test_a_decision_is_read_where_it_stops(tmp_path):
    figures = standin(tmp_path, -7.5, "tests/cases/sense_partial.spice", settle_ns=1.0, high=0.61)
    assert figures["vos_mv"] == pytest.approx(-7.5, abs=RESOLUTION_MV)


@pytest.mark.parametrize("vos_mv, edge", [(299.5, 0), (300.5, 1), (-299.5, 0), (-300.5, 1)])
def test_flag_just_inside_and_past_the_bracket(tmp_path, vos_mv, edge):
    assert standin(tmp_path, vos_mv, "tests/cases/sense_standin.spice")["bracket_edge"] == edge


def test_a_broken_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt sense_amp BL BLB SAE Q QB VDD VSS\nXM1 Q BL VSS VSS nomodel w=1u\n.ends\n")
    with pytest.raises(BenchError):
        standin(tmp_path, 0.0, broken)
