import math
import os

import pytest

from keisense.blocks.sense_amp import BASELINE, DOUBLE_TAIL, bench_parameters, sense_amp
from keisense.studies import referral
from keisense.studies.referral import (EditError, KitError, Target, group_table, gap_pct, kit_sigma, largest,
                                       mc_sigmas, read_output, shift_library, shift_netlist, study_deck, targets)
from keisense.verify.bench import BenchError, models_dir

CASES = "tests/cases"
UNSHIFTED = {"delvto": 0.0, "factuo": 1.0, "dw": 0.0, "dl": 0.0}


@pytest.fixture(scope="module")
def block():
    return sense_amp(DOUBLE_TAIL)


@pytest.fixture(scope="module")
def found(block):
    return targets(block)


def models():
    return os.path.join(models_dir(), "models")


def kit_constants():
    return referral.mismatch_constants(os.path.join(models(), referral.MISMATCH_LIBRARY))


def bl_input(found):
    return next(target for target in found if target.gate == "BL" and target.cell.startswith("abba_pair_"))


# kit sigmas

def test_delvto_sigma_of_the_input_device_by_hand():
    # 3.9 mV um / sqrt(3.6 um x 0.13 um)
    sigma = kit_sigma(kit_constants(), "nmos", "delvto", 3.6, 0.13)
    assert sigma * 1000 == pytest.approx(3.9 / math.sqrt(0.468), abs=0.005)
    assert sigma * 1000 == pytest.approx(5.70, abs=0.005)


def test_current_and_size_sigmas_of_the_kit():
    constants = kit_constants()
    assert kit_sigma(constants, "nmos", "factuo", 3.6, 0.13) == pytest.approx(0.005 / math.sqrt(0.468))
    assert kit_sigma(constants, "pmos", "factuo", 1.0, 1.0) == pytest.approx(0.0033)
    assert kit_sigma(constants, "pmos", "delvto", 1.0, 1.0) == pytest.approx(0.0022)
    # dw and dl are absolute and do not shrink with area
    assert kit_sigma(constants, "nmos", "dw", 3.6, 0.13) == pytest.approx(4e-9)
    assert kit_sigma(constants, "pmos", "dl", 0.15, 0.13) == pytest.approx(2e-9)


def test_mismatch_library_without_current_terms_is_refused():
    with pytest.raises(KitError):
        referral.mismatch_constants(f"{CASES}/mismatch_good.lib")


@pytest.mark.parametrize("name", ["mismatch_garbled.lib", "mismatch_twice.lib", "no_such_file.lib"])
def test_garbled_or_missing_mismatch_library_is_refused(name):
    with pytest.raises((KitError, OSError)):
        referral.mismatch_constants(f"{CASES}/{name}")


# study copy of the kit's subcircuits

def test_study_copy_replaces_every_draw_of_the_kit():
    with open(os.path.join(models(), referral.MODEL_LIBRARY)) as handle:
        kit = handle.read()
    text = shift_library(kit, models())
    assert "agauss" not in text
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        assert f".subckt {model}_shift d g s b" in text
        assert f".subckt {model} " not in text
    for expression in ("w='w+ddw'", "l='l+ddl'", "delvto='dvt'", "factuo='fu'"):
        assert text.count(expression) == kit.count("agauss") // 4
    includes = [line.split()[1] for line in text.splitlines() if line.strip().startswith(".include")]
    assert len(includes) == 2 and all(os.path.isabs(path) and os.path.isfile(path) for path in includes)
    assert "+ dvt=0 fu=1 ddw=0 ddl=0" in text


@pytest.mark.parametrize("name", ["referral_kit_no_pmos.lib", "referral_kit_unknown_draw.lib",
                                  "referral_kit_missing_draw.lib"])
def test_kit_library_the_copy_cannot_read_is_refused(name):
    with open(f"{CASES}/{name}") as handle:
        text = handle.read()
    with pytest.raises(KitError):
        shift_library(text, models())


# netlist edits

def test_targets_cover_every_device_line_of_every_placement(block, found):
    lines = [line.split() for line in block.spice().splitlines()]
    cells = {}
    name = None
    for words in lines:
        if words[:1] == [".subckt"]:
            name = words[1]
            cells[name] = 0
        elif words[:1] and words[0].startswith("XM"):
            cells[name] += 1
    placed = [words[-1] for words in lines if words[:1] and words[0].startswith("X") and not words[0].startswith("XM")]
    assert len(found) == sum(cells[cell] for cell in placed)
    assert len({(target.instance, target.device) for target in found}) == len(found)


def placed_twice(found):
    """Two placements of one cell."""
    instances = {}
    for target in found:
        instances.setdefault(target.cell, {}).setdefault(target.instance, target)
    return next(list(placed.values())[:2] for placed in instances.values() if len(placed) > 1)


def test_shift_calls_the_copy_for_exactly_one_device(block, found):
    netlist = block.spice()
    target, other = placed_twice(found)
    edited = shift_netlist(netlist, "sense_amp", target, {"delvto": 0.01})

    lines = edited.splitlines()
    shifted = [line for line in lines if line.startswith("XM") and "_shift " in line]
    assert len(shifted) == 1
    assert shifted[0].split()[0] == target.device and shifted[0].split()[5] == f"sg13_lv_{target.kind}_shift"
    assert shifted[0].endswith(" dvt=0.01")
    calls = [line.split()[0] for line in lines if line.startswith("X") and line.endswith(f"{target.cell}_shift")]
    assert calls == [target.instance]
    assert any(line.startswith(f"{other.instance} ") and line.endswith(f" {target.cell}") for line in lines)

    # less the copy and the renamed call, the edited netlist is the original
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {target.cell}_shift ")))
    end = lines.index(".ends", start)
    rest = [line.replace(f"{target.cell}_shift", target.cell) for line in lines[:start - 1] + lines[end + 1:]]
    assert "\n".join(rest) + "\n" == netlist


def test_shift_values_reach_the_device_line(block, found):
    target = bl_input(found)
    edited = shift_netlist(block.spice(), "sense_amp", target, {"factuo": 1.0219, "dw": 1.2e-8})
    shifted = [line for line in edited.splitlines() if "_shift " in line and line.startswith("XM")]
    assert shifted[0].startswith(f"{target.device} DA GA S B sg13_lv_nmos_shift w=")
    assert shifted[0].endswith(" m=1 fu=1.0219 ddw=1.2e-08")


def test_unknown_device_is_refused(block, found):
    target = bl_input(found)
    with pytest.raises(EditError):
        shift_netlist(block.spice(), "sense_amp", Target(**{**target.__dict__, "device": "XM9"}), {"delvto": 0.01})
    with pytest.raises(EditError):
        shift_netlist(block.spice(), "sense_amp", Target(**{**target.__dict__, "instance": "X99"}), {"delvto": 0.01})


def test_unknown_shift_is_refused(block, found):
    with pytest.raises(EditError):
        shift_netlist(block.spice(), "sense_amp", bl_input(found), {"vth0": 0.01})


def test_netlist_without_the_device_is_refused(found):
    target = bl_input(found)
    # the baseline places other cells, so the double-tail's input device is not there
    with pytest.raises(EditError):
        shift_netlist(sense_amp(BASELINE).spice(), "sense_amp", target, {"delvto": 0.01})
    with pytest.raises(EditError):
        shift_netlist(".subckt other A B\n.ends\n", "sense_amp", target, {"delvto": 0.01})


def test_a_second_shift_in_one_netlist_is_refused(block, found):
    target, other = placed_twice(found)
    once = shift_netlist(block.spice(), "sense_amp", target, {"delvto": 0.01})
    with pytest.raises(EditError):
        shift_netlist(once, "sense_amp", other, {"dl": 1e-9})


# deck and its printout

def test_study_deck_makes_more_decisions_and_counts_them():
    with open(referral.OFFSET_BENCH) as handle:
        text = study_deck(handle.read(), 20)
    assert "repeat 20" in text and "repeat 13" not in text
    assert 'echo "decisions = $&decisions"' in text
    assert text.index("let decisions = 0") < text.index("repeat 20") < text.index("let decisions = decisions + 1")
    assert not text.splitlines()[0].startswith(".")


def test_deck_without_its_bisection_loop_is_refused():
    with pytest.raises(BenchError):
        study_deck("title\n.control\ntran 1p 1n\n.endc\n.end\n")


def test_printout_is_read():
    with open(f"{CASES}/referral_output_good.out") as handle:
        assert read_output(handle.read(), 20) == pytest.approx(-1.2500572)


@pytest.mark.parametrize("name", ["referral_output_garbled.out", "referral_output_short.out",
                                  "referral_output_edge.out", "referral_output_no_count.out"])
def test_garbled_or_incomplete_printout_fails(name):
    with open(f"{CASES}/{name}") as handle:
        text = handle.read()
    with pytest.raises(BenchError):
        read_output(text, 20)


# arithmetic of the shares

def test_group_shares_add_as_root_sum_square():
    rows = [("latch", "delvto", 3.0), ("latch", "delvto", -4.0), ("latch", "factuo", 12.0)]
    table, totals, grand = group_table(rows)
    assert table["latch"]["delvto"] == pytest.approx(5.0)
    assert table["latch"]["factuo"] == pytest.approx(12.0)
    assert table["latch"]["dw"] == 0
    assert totals["latch"] == pytest.approx(13.0)
    assert grand == pytest.approx(13.0)


def test_groups_add_into_the_grand_total():
    _, totals, grand = group_table([("a", "dl", 6.0), ("b", "dw", 8.0)])
    assert totals == {"a": pytest.approx(6.0), "b": pytest.approx(8.0)}
    assert grand == pytest.approx(10.0)


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError):
        group_table([("a", "vth0", 1.0)])


@pytest.mark.parametrize("order", [0, 1])
def test_largest_group_in_either_order(order):
    pairs = [("input pair", 6.1), ("latch", 6.2)]
    totals = dict(pairs if order == 0 else pairs[::-1])
    assert largest(totals) == "latch"


def one_device_result(share):
    target = Target("X1", "XM1", "pair", "latch: pair", "nmos", 1.0, 0.13, 1, "FN", "VSS")
    shares = [(target, parameter, 1.0, share if parameter == "delvto" else 0.0) for parameter in referral.PARAMETERS]
    return {"nominal": 0.0, "zero": 0.0, "shares": shares, "linearity": []}


@pytest.mark.parametrize("monte_carlo, verdict", [(10.0 / 1.151, "more than"), (10.0 / 1.149, "within"),
                                                  (10.0 / 0.849, "more than"), (10.0 / 0.851, "within")])
def test_gap_just_inside_and_past_the_limit(monte_carlo, verdict):
    text = referral.report("d", "tt", 27, one_device_result(10.0), monte_carlo)
    assert f"{verdict} 15 %" in text
    assert "| latch: pair | 1 | 10.000 | 0.000 | 0.000 | 0.000 | 10.000 |" in text
    assert gap_pct(11.51, 10.0) == pytest.approx(15.1)


def test_report_says_when_no_monte_carlo_sigma_is_given():
    assert "No Monte Carlo sigma given at 27 C." in referral.report("d", "tt", 27, one_device_result(1.0))


def test_monte_carlo_sigma_at_a_temperature_not_studied_is_refused():
    with pytest.raises(SystemExit):
        referral.main(["--temps", "27", "--mc-sigma=125=11.66", "--out", "build/studies/referral_refused"])


def test_monte_carlo_sigmas_are_read():
    assert mc_sigmas("-40=10.12,27=10.43,125=11.66") == {-40.0: 10.12, 27.0: 10.43, 125.0: 11.66}


@pytest.mark.parametrize("text", ["27:10.43", "27=", "27=ten", "27=10,27=11", "27=0"])
def test_garbled_monte_carlo_sigmas_are_refused(text):
    import argparse
    with pytest.raises(argparse.ArgumentTypeError):
        mc_sigmas(text)


# sense check by simulation

@pytest.fixture(scope="module")
def runs(tmp_path_factory, block, found):
    folder = tmp_path_factory.mktemp("referral")
    deck, library = referral.prepare(str(folder), 16)
    netlist, parameters = block.spice(), bench_parameters(DOUBLE_TAIL)

    def offset(text, name):
        return referral.measure(text, parameters, str(folder / name), deck, library, "tt", 27, 16)

    target = bl_input(found)
    return {"nominal": offset(netlist, "nominal"),
            "unshifted": offset(shift_netlist(netlist, "sense_amp", target, UNSHIFTED), "unshifted"),
            "vth": offset(shift_netlist(netlist, "sense_amp", target, {"delvto": 0.010}), "vth")}


def test_unshifted_copy_gives_the_nominal_offset(runs):
    assert runs["unshifted"] == runs["nominal"]


def test_vth_up_10_mv_on_the_bl_input_moves_the_offset_up_10_mv(runs):
    # the BL device needs 10 mV more gate drive, so BL must sit 10 mV higher
    assert runs["vth"] - runs["nominal"] == pytest.approx(10.0, abs=1.0)


def test_pmos_vth_shift_matches_a_source_in_series_with_its_gate(tmp_path, block, found, runs):
    # the kit's delvto on a PMOS must raise |Vth| as the old gate source does, or every PMOS
    # share would have the wrong sign against the NMOS ones
    target = next(target for target in found if target.cell.startswith("cross_pair_pmos_") and target.device == "XM1")
    netlist = block.spice()
    deck, library = referral.prepare(str(tmp_path), 16)
    shifted = referral.measure(shift_netlist(netlist, "sense_amp", target, {"delvto": 0.010}),
                               bench_parameters(DOUBLE_TAIL), str(tmp_path / "copy"), deck, library, "tt", 27, 16)
    series = referral.edit_device(netlist, target.cell, 1, 10.0, "pmos")
    series = referral.offset_mv(series, tmp_path / "series", "tt", 27)
    assert abs(shifted - runs["nominal"]) > 1.0
    assert shifted == pytest.approx(series, abs=0.1)
