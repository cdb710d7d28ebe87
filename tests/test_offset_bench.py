import pytest

from keisense.blocks.sense_amp import BASELINE, bench_parameters, sense_amp
from keisense.studies.referral import GROUPS, EditError, edit_device, offset_mv
from keisense.verify.bench import BenchError, run

OFFSET = "benches/sense_amp/offset.sp"
STANDIN = "tests/cases/sense_standin.spice"
# 600 mV halved 13 times
RESOLUTION_MV = 600 / 2 ** 13


def standin_offset(tmp_path, vos_mv, netlist=STANDIN):
    parameters = tmp_path / "parameters.inc"
    parameters.write_text(bench_parameters() + f".param standin_vos={vos_mv / 1000:g}\n")
    return run(OFFSET, [netlist, parameters], tmp_path / "run", ["vos_mv", "bracket_edge"])


@pytest.mark.parametrize("vos_mv", [10.0, -10.0, 0.05, -123.4])
def test_bisection_finds_a_known_threshold(tmp_path, vos_mv):
    figures = standin_offset(tmp_path, vos_mv)
    assert figures["vos_mv"] == pytest.approx(vos_mv, abs=RESOLUTION_MV)
    assert figures["bracket_edge"] == 0


@pytest.mark.parametrize("vos_mv, edge", [(299.5, 0), (300.5, 1), (-299.5, 0), (-300.5, 1)])
def test_flag_just_inside_and_past_the_bracket(tmp_path, vos_mv, edge):
    assert standin_offset(tmp_path, vos_mv)["bracket_edge"] == edge


def test_an_amplifier_that_never_decides_ends_on_the_edge(tmp_path):
    figures = standin_offset(tmp_path, 0.0, netlist="tests/cases/sense_undecided.spice")
    assert figures["bracket_edge"] == 1


def test_a_broken_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt sense_amp BL BLB SAE Q QB VDD VSS\nXM1 Q BL VSS VSS nomodel w=1u\n.ends\n")
    with pytest.raises(BenchError):
        standin_offset(tmp_path, 0.0, netlist=broken)


@pytest.fixture(scope="module")
def netlist():
    return sense_amp(BASELINE).spice()


def test_a_10_mv_shift_on_the_bl_input_reads_plus_10_mv(tmp_path, netlist):
    # the BL device needs 10 mV more gate drive, so BL must sit 10 mV higher: +10 mV
    nominal = offset_mv(netlist, tmp_path / "nominal", "tt", 27)
    prefix, device, kind = GROUPS["input pair"]
    shifted = offset_mv(edit_device(netlist, prefix, device, 10.0, kind), tmp_path / "shifted", "tt", 27)
    assert shifted - nominal == pytest.approx(10.0, abs=1.0)


def test_shift_goes_in_series_with_the_right_gate(netlist):
    edited = edit_device(netlist, "abba_pair_nmos_", 1, 10.0, "nmos")
    assert "XM1 DA GA_shifted S B" in edited and "VSHIFT GA GA_shifted 0.01" in edited
    edited = edit_device(netlist, "cross_pair_pmos_", 1, 10.0, "pmos")
    assert "VSHIFT DB_shifted DB 0.01" in edited


def test_half_width_edits_only_that_device(netlist):
    edited = edit_device(netlist, "abba_pair_nmos_", 1, width_scale=0.5)
    assert "XM1 DA GA S B sg13_lv_nmos w=1u l=0.4u ng=4" in edited
    assert "XM2 DB GB S B sg13_lv_nmos w=2u l=0.4u ng=4" in edited


@pytest.mark.parametrize("prefix, device", [("no_such_cell_", 1), ("abba_pair_nmos_", 9), ("mos_array_", 1)])
def test_edit_refuses_a_missing_or_ambiguous_target(netlist, prefix, device):
    with pytest.raises(EditError):
        edit_device(netlist, prefix, device, 10.0)


def test_edit_refuses_an_unended_subcircuit(netlist):
    with pytest.raises(EditError):
        edit_device(netlist.split(".ends")[0], "mos_array_nmos_", 1, 10.0)
