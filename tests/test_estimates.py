import csv

import pytest

from keisense.verify import estimates
from keisense.verify.figures import FigureError, figure, read_values

CASES = "tests/cases"
GOOD = "tests/fixtures/values_primitives.csv"
KIT = f"{CASES}/mismatch_good.lib"
# sqrt(2) x 3.9 mV um / sqrt(2 um x 0.5 um), worked by hand
PELGROM_MV = 5.5154


def with_values(tmp_path, sigma=None, mirror=None):
    with open(GOOD, newline="") as handle:
        lines = list(csv.reader(handle))
    for fields in lines[1:]:
        if fields[0] == "pair_offset_sigma" and sigma is not None:
            fields[2] = repr(sigma)
        if fields[:2] == ["mirror_ratio_error", "tt"] and mirror is not None:
            fields[2] = repr(mirror)
    path = tmp_path / "values.csv"
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(lines)
    return str(path)


def test_pelgrom_estimate_matches_the_hand_calculation():
    constant = estimates.threshold_constant(KIT, "nmos")
    assert estimates.pair_sigma_mv(constant, 2.0, 0.5) == pytest.approx(PELGROM_MV, abs=1e-3)


def test_the_kit_constant_gives_the_specification_figure():
    constant = estimates.threshold_constant(estimates.mismatch_path(), "nmos")
    assert estimates.pair_sigma_mv(constant, 2.0, 0.5) == pytest.approx(5.5, abs=0.05)


def test_fixture_from_signoff_holds():
    lines, good = estimates.check(GOOD, KIT)
    assert good, lines


@pytest.mark.parametrize("scale, holds", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_sigma_just_inside_and_past_each_side(tmp_path, scale, holds):
    _, good = estimates.check(with_values(tmp_path, sigma=PELGROM_MV * scale), KIT)
    assert good is holds


@pytest.mark.parametrize("error, holds", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_mirror_ratio_just_inside_and_past_each_side(tmp_path, error, holds):
    _, good = estimates.check(with_values(tmp_path, mirror=error), KIT)
    assert good is holds


def test_a_mirror_drawn_one_to_two_fails(tmp_path):
    _, good = estimates.check(with_values(tmp_path, mirror=-50.0), KIT)
    assert not good


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short_line.csv", "values_no_mirror.csv"])
def test_garbled_or_incomplete_values_fail(name):
    with pytest.raises(FigureError):
        estimates.check(f"{CASES}/{name}", KIT)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_values(tmp_path / "absent.csv")
    assert estimates.main([str(tmp_path / "absent.csv"), "--kit-mismatch", KIT]) == 1


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\npair_offset_sigma,5.9\n")
    with pytest.raises(FigureError):
        read_values(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(FigureError):
        read_values(path)


def test_two_values_at_one_place_fail():
    rows = {"mirror_ratio_error": [("tt", 0.1, "%"), ("tt", 0.2, "%")]}
    with pytest.raises(FigureError):
        figure(rows, "mirror_ratio_error", "tt", "%")


def test_wrong_unit_fails():
    rows = {"pair_offset_sigma": [("tt, sigma of 40 samples", 5.9, "V")]}
    with pytest.raises(FigureError):
        figure(rows, "pair_offset_sigma", "tt, sigma of 40 samples", "mV")


@pytest.mark.parametrize("name", ["mismatch_garbled.lib", "mismatch_no_nmos.lib", "mismatch_twice.lib"])
def test_garbled_kit_constants_fail(name):
    with pytest.raises(FigureError):
        estimates.threshold_constant(f"{CASES}/{name}", "nmos")


def test_main_passes_on_the_fixture():
    assert estimates.main([GOOD, "--kit-mismatch", KIT]) == 0
