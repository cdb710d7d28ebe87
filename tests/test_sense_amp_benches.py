import re

import pytest

from keisense.blocks.sense_amp import BASELINE, bench_parameters, sense_amp
from keisense.verify import sense_amp_estimates as estimates
from keisense.verify.bench import BenchError, run
from keisense.verify.figures import FigureError

CASES = "tests/cases"
SWING = "benches/sense_amp/swing.sp"
PARAMETERS = f"{CASES}/sense_decision_parm_good.lib"
LEVEL = VDD = 1.2
VTH = 0.3
# 3.9 x 8.854e-12 F/m over 2.2404 nm and 1.9704 nm, in fF/um2
COX_NMOS_FF = 15.413
COX_PMOS_FF = 17.525
# 15.413 x 2 x 0.4 x (1.2 - 0.3) = 11.097 fC over 100 fF + 12.330 fF
KICKBACK_MV = 98.79
# (7.425 SAE + 9.271 LN + 5 load + 6.560 driver) fF x 1.44 V2 + 2 x 11.097 fC x 1.2 V
ENERGY_FJ = 67.32


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("sense_amp")
    netlist, parameters = out / "sense_amp.spice", out / "sense_amp_params.inc"
    # the hand estimates are worked for the baseline StrongARM
    sense_amp(BASELINE).write_spice(netlist)
    parameters.write_text(bench_parameters(BASELINE))
    return [str(netlist), str(parameters)]


@pytest.fixture(scope="module")
def areas(netlists):
    return estimates.gate_areas(netlists[0])


@pytest.fixture(scope="module")
def cox():
    return {kind: estimates.oxide_capacitance(estimates.oxide_thickness(PARAMETERS, kind)) for kind in ("nmos", "pmos")}


@pytest.fixture(scope="module")
def decision(netlists, tmp_path_factory):
    return estimates.run_decision(tmp_path_factory.mktemp("decision"), netlists)


def figures(kickback=(KICKBACK_MV, KICKBACK_MV), energy=(ENERGY_FJ, ENERGY_FJ), resolve=(240.0, 240.0), latch=(100.0, 100.0)):
    return {"kickback_mv": list(kickback), "energy_fj": list(energy), "resolve_ps": list(resolve),
            "latch_ps": list(latch), "errors": [0.0]}


def on_one_sign(value, other, sign):
    return (value, other) if sign == 0 else (other, value)


# the benches at tt on the schematic

def test_both_signs_decide(decision):
    found = estimates.read_decision(decision)
    assert found["errors"] == [0.0]
    assert all(0 < value < 400 for value in found["resolve_ps"])


def test_cross_checks_hold_at_typical(decision, netlists, areas, tmp_path):
    vth = run(f"{CASES}/sense_decision_vth.sp", netlists, tmp_path, ["vth_mv"])["vth_mv"] / 1000
    cox = {kind: estimates.oxide_capacitance(estimates.oxide_thickness(estimates.kit_parameters_path(), kind))
           for kind in ("nmos", "pmos")}
    lines, good = estimates.check(estimates.read_decision(decision), areas, cox, LEVEL, vth, VDD)
    assert good, lines


def test_outputs_that_never_rise_count_as_errors(tmp_path):
    netlists = [f"{CASES}/sense_decision_stuck.spice", str(tmp_path / "parameters.inc")]
    (tmp_path / "parameters.inc").write_text(bench_parameters())
    text = estimates.run_decision(tmp_path / "run", netlists)
    assert re.findall(r"^errors = (\S+)$", text, re.M) == ["2"]
    assert len(re.findall(r"^energy_fj = \S+$", text, re.M)) == 2
    assert len(re.findall(r"^kickback_mv = \S+$", text, re.M)) == 2
    assert not re.search(r"^(resolve|latch)_ps =", text, re.M)
    with pytest.raises(FigureError):
        estimates.read_decision(text)


def test_an_ngspice_error_still_fails(tmp_path):
    (tmp_path / "parameters.inc").write_text(bench_parameters())
    with pytest.raises(BenchError):
        estimates.run_decision(tmp_path / "run", [str(tmp_path / "parameters.inc")])


def test_swing_falls_with_the_difference_and_meets_the_decision(decision, netlists, tmp_path):
    names = [f"resolve_{millivolts}mv_ps" for millivolts in (5, 10, 20, 50, 100)]
    swing = run(SWING, netlists, tmp_path, names)
    times = [swing[name] for name in names]
    assert times == sorted(times, reverse=True)
    # the same stimulus as the decision bench's BL-high cycle
    assert swing["resolve_50mv_ps"] == pytest.approx(estimates.read_decision(decision)["resolve_ps"][0], abs=1.0)


# hand estimates

def test_oxide_capacitance_from_the_kit_cards(cox):
    assert cox["nmos"] * 1e15 == pytest.approx(COX_NMOS_FF, abs=1e-3)
    assert cox["pmos"] * 1e15 == pytest.approx(COX_PMOS_FF, abs=1e-3)


def test_the_kit_oxide_is_the_one_worked_by_hand():
    assert estimates.oxide_thickness(estimates.kit_parameters_path(), "nmos") == pytest.approx(2.2404e-9)


def test_gate_areas_of_a_hand_netlist():
    areas = estimates.gate_areas(f"{CASES}/sense_decision_netlist_good.spice")
    assert areas == pytest.approx({("BL", "nmos"): 0.8, ("BLB", "nmos"): 0.8, ("SAE", "nmos"): 0.26, ("LN", "pmos"): 0.26})


def test_kickback_and_energy_match_the_hand_numbers(areas, cox):
    assert estimates.kickback_estimate_mv(areas, cox, LEVEL, VTH) == pytest.approx(KICKBACK_MV, abs=0.01)
    for node in estimates.FALLING_NODES:
        assert estimates.energy_estimate_fj(areas, cox, node, LEVEL, VTH, VDD) == pytest.approx(ENERGY_FJ, abs=0.01)


@pytest.mark.parametrize("wide", ["BL", "BLB"])
def test_kickback_follows_the_wider_input(areas, cox, wide):
    widened = dict(areas)
    widened[(wide, "nmos")] = 1.6
    both_wide = {("BL", "nmos"): 1.6, ("BLB", "nmos"): 1.6}
    kickback = estimates.kickback_estimate_mv(widened, cox, LEVEL, VTH)
    assert kickback > KICKBACK_MV * 1.5
    assert kickback == pytest.approx(estimates.kickback_estimate_mv(both_wide, cox, LEVEL, VTH))


# tolerance limits, each past on either sign

@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("scale, holds", [(1.349, True), (1.351, False), (0.651, True), (0.649, False)])
def test_kickback_just_inside_and_past_each_side(areas, cox, sign, scale, holds):
    kickback = on_one_sign(KICKBACK_MV * scale, KICKBACK_MV, sign)
    _, good = estimates.check(figures(kickback=kickback), areas, cox, LEVEL, VTH, VDD)
    assert good is holds


@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("scale, holds", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_energy_just_inside_and_past_each_side(areas, cox, sign, scale, holds):
    energy = on_one_sign(ENERGY_FJ * scale, ENERGY_FJ, sign)
    _, good = estimates.check(figures(energy=energy), areas, cox, LEVEL, VTH, VDD)
    assert good is holds


@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("delay, holds", [(24.9, False), (25.1, True), (249.9, True), (250.1, False)])
def test_output_delay_just_inside_and_past_each_end(areas, cox, sign, delay, holds):
    resolve = on_one_sign(100.0 + delay, 240.0, sign)
    _, good = estimates.check(figures(resolve=resolve), areas, cox, LEVEL, VTH, VDD)
    assert good is holds


@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("latch, holds", [(0.0, False), (0.1, True)])
def test_the_latch_node_falls_after_sae_rises(areas, cox, sign, latch, holds):
    _, good = estimates.check(figures(resolve=on_one_sign(latch + 140.0, 240.0, sign), latch=on_one_sign(latch, 100.0, sign)),
                              areas, cox, LEVEL, VTH, VDD)
    assert good is holds


@pytest.mark.parametrize("resolve, latch", [(-760.0, 100.0), (-620.0, -760.0), (100.0, 100.0), (1125.0, 100.0)])
def test_a_swapped_edge_or_a_falling_output_fails(areas, cox, resolve, latch):
    # from the falling SAE edge, both from it, at the latch node's own crossing, the output's fall in precharge
    _, good = estimates.check(figures(resolve=(resolve, 240.0), latch=(latch, 100.0)), areas, cox, LEVEL, VTH, VDD)
    assert not good


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_a_factor_of_two_fails_every_comparison(areas, cox, scale):
    for changed in ({"kickback": (KICKBACK_MV * 0.75 * scale,) * 2}, {"energy": (ENERGY_FJ * 1.1 * scale,) * 2},
                    {"resolve": (240.0 * scale,) * 2}):
        _, good = estimates.check(figures(**changed), areas, cox, LEVEL, VTH, VDD)
        assert not good, changed


def test_each_sign_is_held_to_its_own_latch_node(areas, cox):
    heavy = dict(areas)
    heavy[("LN", "nmos")] *= 6
    ln = estimates.energy_estimate_fj(heavy, cox, "LN", LEVEL, VTH, VDD)
    lp = estimates.energy_estimate_fj(heavy, cox, "LP", LEVEL, VTH, VDD)
    assert ln > lp * 1.4
    assert estimates.check(figures(energy=(ln, lp)), heavy, cox, LEVEL, VTH, VDD)[1]
    assert not estimates.check(figures(energy=(lp, ln)), heavy, cox, LEVEL, VTH, VDD)[1]


# inputs that cannot be read

def test_a_bench_output_is_read_in_order():
    found = estimates.read_decision(open(f"{CASES}/sense_decision_good.out").read())
    assert found["resolve_ps"] == [239.491, 236.66]
    assert found["energy_fj"] == [74.0353, 73.8158]


@pytest.mark.parametrize("name", ["sense_decision_no_energy.out", "sense_decision_garbled.out"])
def test_a_missing_or_garbled_figure_fails(name):
    with pytest.raises(FigureError):
        estimates.read_decision(open(f"{CASES}/{name}").read())


def test_a_figure_printed_once_too_often_fails():
    text = open(f"{CASES}/sense_decision_good.out").read() + "kickback_mv = 70.0\n"
    with pytest.raises(FigureError):
        estimates.read_decision(text)


@pytest.mark.parametrize("name", ["sense_decision_parm_garbled.lib", "sense_decision_parm_no_pmos.lib"])
def test_garbled_or_incomplete_kit_cards_fail(name):
    with pytest.raises(FigureError):
        estimates.oxide_thickness(f"{CASES}/{name}", "pmos")


@pytest.mark.parametrize("name", ["sense_decision_netlist_garbled.spice", "sense_decision_netlist_unknown.spice"])
def test_garbled_netlists_fail(name):
    with pytest.raises(FigureError):
        estimates.gate_areas(f"{CASES}/{name}")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(FigureError):
        estimates.gate_areas(f"{CASES}/sense_decision_stuck.spice", top="latch")


def test_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        estimates.gate_areas(tmp_path / "absent.spice")
    with pytest.raises(OSError):
        estimates.oxide_thickness(tmp_path / "absent.lib", "nmos")
