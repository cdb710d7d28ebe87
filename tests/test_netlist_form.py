import math
import os
import re

import pytest

from keisense.blocks.sense_amp import sense_amp
from keisense.cell import FORMS
from keisense.grid import grid_cells
from keisense.primitives import abba_pair, mos_array
from keisense.studies import netlist_form
from keisense.studies.netlist_form import (BENCHES, EXTRACTED, FormError, bench_decks, closer_form, difference,
                                           expected_ratios, form_variances, read_sample, read_samples, read_set,
                                           sim_command, statistics, table, widened)

CASES = "tests/cases"
GOOD_LOG = os.path.join(CASES, "netlist_form_good.out")
BAD_LOGS = ["netlist_form_garbled.out", "netlist_form_twice.out", "netlist_form_meas_failed.out"]


def kit_lines(cell, form):
    return [line.split() for line in cell.spice(form).splitlines() if line.startswith("XM")]


def regions(line):
    """ad, as, pd, ps of one kit instance line, in um2 and um."""
    values = dict(token.split("=") for token in line if "=" in token)
    return tuple(float(values[key][:-1]) for key in ("ad", "as", "pd", "ps"))


# finger form, against hand figures of the drawn regions

def test_one_finger_owns_both_end_regions():
    # 0.34 um end regions (Cnt.c + Cnt.a + Cnt.f) on a 1 um finger
    (line,) = kit_lines(mos_array("nmos", 1.0, 0.13, 1), "finger")
    assert line[1:6] == ["D", "G", "S", "B", "sg13_lv_nmos"]
    assert "w=1u" in line and "ng=1" in line
    assert regions(line) == pytest.approx((0.34, 0.34, 2.68, 2.68))


def test_two_fingers_split_the_shared_drain():
    # the 0.38 um inner drain (2 Cnt.f + Cnt.a) halves to 0.19 um2 and 1.38 um a finger
    lines = kit_lines(mos_array("nmos", 2.0, 0.13, 2), "finger")
    assert [line[0] for line in lines] == ["XM1_1", "XM1_2"]
    for line in lines:
        assert "w=1u" in line
        assert regions(line) == pytest.approx((0.19, 0.34, 1.38, 2.68))


def test_four_narrow_fingers_count_their_dog_bone_pads():
    # 0.15 um fingers: end regions 0.37 um and inner ones 0.44 um wide, each with a 0.3 um
    # square pad that stands 0.075 um past the finger on both sides
    end = (0.37 * 0.15 + 0.3 * 0.15, 2 * (0.37 + 0.3))
    inner = (0.44 * 0.15 + 0.3 * 0.15, 2 * (0.44 + 0.3))
    half = (inner[0] / 2, inner[1] / 2)
    assert end == pytest.approx((0.1005, 1.34))
    assert half == pytest.approx((0.0555, 0.74))
    lines = kit_lines(mos_array("nmos", 0.6, 0.13, 4), "finger")
    expected = [(half, end), (half, half), (half, half), (half, end)]
    assert len(lines) == 4
    for line, (drain, source) in zip(lines, expected):
        assert "w=0.15u" in line
        assert regions(line) == pytest.approx((drain[0], source[0], drain[1], source[1]))


def test_four_fingers_inside_a_matched_row_share_every_region():
    cell = abba_pair("nmos", 2.0, 0.5, 4)
    lines = kit_lines(cell, "finger")
    devices = [line for line in lines if line[2] != "S"]
    dummies = [line for line in lines if line[2] == "S"]
    assert len(devices) == 8 and len(dummies) == 2
    for line in devices:
        assert regions(line) == pytest.approx((0.095, 0.095, 0.88, 0.88))
    for line in dummies:
        assert regions(line) == pytest.approx((0.095, 0.17, 0.88, 1.68))


def test_copies_are_repeated_fingers():
    lines = kit_lines(mos_array("nmos", 2.0, 0.13, 2, m=2), "finger")
    assert [line[0] for line in lines] == ["XM1_1", "XM1_2", "XM1_3", "XM1_4"]
    assert all("m=1" in line for line in lines)


def test_fingers_add_up_to_the_device():
    for cell in grid_cells():
        for device in cell.devices:
            lines = device.spice("M1", "finger", cell.diffusion_ends(device)).splitlines()
            assert len(lines) == device.nf * device.m


def test_ng_form_is_the_default_and_unchanged():
    cell = mos_array("nmos", 2.0, 0.13, 2)
    assert cell.spice() == cell.spice("ng")
    assert "XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2 m=1\n" in cell.spice()


def test_unknown_form_is_refused():
    with pytest.raises(ValueError, match="netlist form"):
        mos_array("nmos", 2.0, 0.13, 2).spice("nf")


@pytest.mark.parametrize("form", FORMS)
def test_no_multiplier_on_our_own_subcircuits(form):
    for cell in grid_cells() + [sense_amp()]:
        text = cell.spice(form)
        ours = set(re.findall(r"^\.subckt (\S+)", text, re.MULTILINE))
        instances = [line.split() for line in text.splitlines() if line.startswith("X")]
        own = [line for line in instances if line[-1] in ours]
        assert own, cell.name
        for line in own:
            assert not any(token.lower().startswith("m=") for token in line), " ".join(line)


# reading the sample sets

def sample_log(value):
    with open(GOOD_LOG) as handle:
        return re.sub(r"^vos_mv = .*$", f"vos_mv = {value!r}", handle.read(), flags=re.MULTILINE)


def spread(sigma, count):
    """count values of exactly this n - 1 sigma, of mean zero for an even count."""
    scale = sigma * math.sqrt((count - 1) / count)
    return [scale * (1 if index % 2 else -1) for index in range(count)]


def write_set(folder, netlist=EXTRACTED, count=10, sigmas=None, reported=None, logs=None):
    """A stand-in signoff sim folder of both benches and its values.csv.

    logs maps (bench, sample number) to the text of that sample's run.log.
    """
    sigmas = sigmas or {bench: 5.0 + index for index, bench in enumerate(BENCHES)}
    reported = reported or {}
    logs = logs or {}
    lines = ["row,where,value,unit,netlist"]
    used = "layout" if netlist == EXTRACTED else "schematic"
    for bench, (row, _) in BENCHES.items():
        runs = os.path.join(folder, "spec", bench)
        os.makedirs(os.path.join(runs, "tt"))
        for number, value in enumerate(spread(sigmas[bench], count), start=1):
            os.makedirs(os.path.join(runs, f"tt_sample_{number}"))
            with open(os.path.join(runs, f"tt_sample_{number}", "run.log"), "w") as handle:
                handle.write(logs.get((bench, number), sample_log(value)))
        lines.append(f'{row},"tt, sigma of {reported.get(bench, (count, sigmas[bench]))[0]} samples",'
                     f'{reported.get(bench, (count, sigmas[bench]))[1]!r},mV,{used}')
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return str(folder)


def test_good_log_is_read():
    assert read_sample(GOOD_LOG) == pytest.approx(0.765217)


@pytest.mark.parametrize("name", BAD_LOGS)
def test_bad_log_fails(name):
    with pytest.raises(FormError):
        read_sample(os.path.join(CASES, name))


def test_a_set_is_read_in_sample_order(tmp_path):
    folder = write_set(tmp_path)
    results = read_set(folder, EXTRACTED, 10)
    assert results["pair"]["sigma"] == pytest.approx(5.0)
    assert results["pair_l130n"]["sigma"] == pytest.approx(6.0)
    assert read_samples(folder, "pair", 10) == pytest.approx(spread(5.0, 10))


def test_missing_sample_fails(tmp_path):
    folder = write_set(tmp_path)
    os.remove(os.path.join(folder, "spec", "pair", "tt_sample_4", "run.log"))
    with pytest.raises(FormError, match="cannot read"):
        read_set(folder, EXTRACTED, 10)


def test_missing_sample_folder_fails(tmp_path):
    folder = write_set(tmp_path, count=9)
    with pytest.raises(FormError, match="1 of 10 samples missing"):
        read_samples(folder, "pair", 10)


def test_extra_sample_fails(tmp_path):
    folder = write_set(tmp_path, count=11)
    with pytest.raises(FormError, match="beyond"):
        read_samples(folder, "pair", 10)


@pytest.mark.parametrize("name", BAD_LOGS)
def test_garbled_sample_fails(tmp_path, name):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    folder = write_set(tmp_path, logs={("pair_l130n", 7): text})
    with pytest.raises(FormError):
        read_set(folder, EXTRACTED, 10)


def test_stray_folder_fails(tmp_path):
    folder = write_set(tmp_path)
    os.makedirs(os.path.join(folder, "spec", "pair", "ss_hot_sample_1"))
    with pytest.raises(FormError, match="not a tt sample folder"):
        read_samples(folder, "pair", 10)


def test_missing_bench_fails(tmp_path):
    folder = write_set(tmp_path)
    os.rename(os.path.join(folder, "spec", "pair_l130n"), os.path.join(folder, "spec", "other"))
    with pytest.raises(FormError, match="missing"):
        read_set(folder, EXTRACTED, 10)


def test_wrong_count_in_values_fails(tmp_path):
    folder = write_set(tmp_path, reported={"pair": (40, 5.0)})
    with pytest.raises(FormError, match="counted 40"):
        read_set(folder, EXTRACTED, 10)


def test_sigma_unlike_signoff_fails(tmp_path):
    folder = write_set(tmp_path, reported={"pair_l130n": (10, 6.1)})
    with pytest.raises(FormError, match="values.csv"):
        read_set(folder, EXTRACTED, 10)


def test_wrong_netlist_fails(tmp_path):
    folder = write_set(tmp_path, netlist="ng")
    with pytest.raises(FormError, match="schematic netlist, not the layout"):
        read_set(folder, EXTRACTED, 10)
    assert read_set(folder, "finger", 10)["pair"]["sigma"] == pytest.approx(5.0)


def test_missing_values_fails(tmp_path):
    folder = write_set(tmp_path)
    os.remove(os.path.join(folder, "spec", "values.csv"))
    with pytest.raises(FormError, match="cannot read"):
        read_set(folder, EXTRACTED, 10)


# comparison

def test_closer_form_in_both_orders():
    assert closer_form(5.0, {"ng": 5.2, "finger": 4.5}) == "ng"
    assert closer_form(5.0, {"ng": 4.5, "finger": 5.2}) == "finger"
    assert closer_form(5.0, {"finger": 5.2, "ng": 4.5}) == "finger"
    assert closer_form(5.0, {"finger": 4.5, "ng": 5.2}) == "ng"


def test_closer_form_counts_distance_on_both_sides():
    assert closer_form(5.0, {"ng": 4.9, "finger": 5.2}) == "ng"
    assert closer_form(5.0, {"ng": 5.2, "finger": 4.9}) == "finger"


def test_closer_form_needs_a_form():
    with pytest.raises(FormError):
        closer_form(5.0, {})


def test_sigma_interval_and_error():
    result = statistics(spread(4.0, 1000))
    low, high = result["interval"]
    assert result["sigma"] == pytest.approx(4.0)
    # about sigma (1 -+ 1.96 / sqrt(2 (n - 1))) at this count
    assert low == pytest.approx(4.0 * (1 - 1.96 / math.sqrt(1998)), rel=2e-3)
    assert high == pytest.approx(4.0 * (1 + 1.96 / math.sqrt(1998)), rel=2e-3)
    assert result["error"] == pytest.approx(4.0 / math.sqrt(1998))


def test_difference_of_independent_sets():
    first, second = statistics(spread(6.0, 200)), statistics(spread(8.0, 200))
    delta, error = difference(second, first)
    assert delta == pytest.approx(2.0)
    assert error == pytest.approx(10 / math.sqrt(2 * 199))


def test_report_names_the_closer_form(tmp_path):
    results = {EXTRACTED: read_set(write_set(tmp_path / "a"), EXTRACTED, 10),
               "ng": read_set(write_set(tmp_path / "b", "ng", sigmas={"pair": 4.0, "pair_l130n": 6.5}), "ng", 10),
               "finger": read_set(write_set(tmp_path / "c", "finger", sigmas={"pair": 5.5, "pair_l130n": 7.0}),
                                  "finger", 10)}
    text = table(results, 10)
    first, second = text.split("pair_l130n (")
    assert "the finger form" in first and "the ng form" in second
    assert "| ng | 4.000 |" in first and "| 0.800 |  | -1.000 |" in first

    text = table(results, 10, terms={"pair": (0.1, 0.3, 4)})
    first, second = text.split("pair_l130n (")
    assert "| 0.800 | 1.001 | -1.000 |" in first and "| 1.100 | 1.000 | +0.500 |" in first
    assert "0.447 mV in the ng form and 0.354 mV in the finger form" in first
    assert "expected" not in second.split("|---")[1]


# dw and dl terms

def test_form_variances_by_hand():
    variances = form_variances(0.1, 0.3, 4)
    assert variances["ng"] == pytest.approx(2 * (0.01 + 0.09))
    assert variances["finger"] == pytest.approx(2 * (4 * 0.01 + 0.09 / 4))


def test_expected_ratio_moves_the_ng_form_only():
    ratios = expected_ratios(5.0, {"ng": 0.2, "finger": 0.125})
    assert ratios["ng"] == pytest.approx(math.sqrt(25.075) / 5)
    assert ratios["finger"] == 1.0
    assert expected_ratios(5.0, {"ng": 0.125, "finger": 0.2})["ng"] < 1.0
    with pytest.raises(FormError):
        expected_ratios(0.1, {"ng": 0.0, "finger": 1.0})


def test_widened_changes_device_a_only():
    text = widened("ringed_abba_pair_nmos_w2u_l500n_nf4", 0.004, 0.002).spice()
    assert "XM1 DA GA S B sg13_lv_nmos w=2.004u l=0.502u ng=4 m=1" in text
    assert "XM2 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=4 m=1" in text
    with pytest.raises(FormError, match="not in the primitive grid"):
        widened("nokit_pair")


def test_every_bench_has_a_deck(tmp_path):
    decks = bench_decks()
    assert set(decks) == set(BENCHES) and all(os.path.isfile(deck) for deck in decks.values())
    config = tmp_path / "study.toml"
    config.write_text('[[bench]]\nname = "pair"\ndeck = "benches/primitives/pair.sp"\n')
    with pytest.raises(FormError, match="no deck for pair_l130n"):
        bench_decks(str(config))


def test_sets_run_on_the_right_netlist():
    extracted = sim_command(EXTRACTED, "out", 1000, 0, "views")
    assert "--schematic" not in extracted
    for form in FORMS:
        command = sim_command(form, "out", 1000, 0, "views")
        assert command[command.index("--schematic") + 2] == f"form={form}"


def test_study_writes_both_forms(tmp_path):
    cells = ["ringed_abba_pair_nmos_w2u_l500n_nf4"]
    netlist_form.write_views(str(tmp_path), cells)
    with open(tmp_path / "finger" / f"{cells[0]}.spice") as handle:
        assert "XM1_4 DA GA S B" in handle.read()
    with open(tmp_path / "ng" / f"{cells[0]}.spice") as handle:
        assert "ng=4" in handle.read()
    with pytest.raises(FormError, match="not in the primitive grid"):
        netlist_form.write_views(str(tmp_path), ["nokit_pair"])
