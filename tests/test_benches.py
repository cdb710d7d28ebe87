import pytest

from keisense.grid import ringed
from keisense.primitives import abba_pair, ratioed_mirror
from keisense.verify.bench import BenchError, compose, parse_figures, run

PAIR = "benches/primitives/pair.sp"
MIRROR = "benches/primitives/mirror.sp"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    paths = {}
    for name, cell in (("pair", ringed(abba_pair("nmos", 2.0, 0.5, 4), "nmos")),
                       ("mirror", ringed(ratioed_mirror("nmos", 1.0, 1.0, 4), "nmos"))):
        paths[name] = out / f"{cell.name}.spice"
        cell.write_spice(paths[name])
    return paths


def test_balanced_pair_has_no_offset(netlists, tmp_path):
    figures = run(PAIR, [netlists["pair"]], tmp_path, ["vos_mv"])
    assert abs(figures["vos_mv"]) < 0.01


def test_swapping_a_and_b_turns_the_sign(tmp_path):
    # A 10 % wider A conducts more at equal gates, so its gate must sit lower: vos < 0
    wide_a = run(PAIR, ["tests/cases/pair_wide_a.spice"], tmp_path / "a", ["vos_mv"])["vos_mv"]
    wide_b = run(PAIR, ["tests/cases/pair_wide_b.spice"], tmp_path / "b", ["vos_mv"])["vos_mv"]
    assert wide_a < -1.0
    assert wide_b > 1.0
    assert wide_a == pytest.approx(-wide_b, rel=0.05)


def test_mirror_carries_four_times_the_reference(netlists, tmp_path):
    figures = run(MIRROR, [netlists["mirror"]], tmp_path, ["ratio_error_pct", "iout_ua"])
    # hand: four output units to one reference at equal Vgs and Vds, 4 x 10 uA
    assert figures["iout_ua"] == pytest.approx(40.0, rel=0.01)
    assert abs(figures["ratio_error_pct"]) < 0.01


def test_parse_reads_numbers():
    text = "vos = -2.9e-09\nvos_mv = -2.99854E-06\n"
    assert parse_figures(text, ["vos_mv"]) == {"vos_mv": pytest.approx(-2.99854e-06)}


@pytest.mark.parametrize("text", ["", "vos = 1\n", "vos_mv = nan\n", "vos_mv = 1.2.3\n", "vos_mv = 1\nvos_mv = 2\n"])
def test_parse_refuses_missing_garbled_or_repeated(text):
    with pytest.raises(BenchError):
        parse_figures(text, ["vos_mv"])


def test_compose_needs_a_title():
    with pytest.raises(BenchError):
        compose(".param a=1\n.end\n", [])


def test_compose_replaces_the_deck_models_and_cells():
    text = compose("title\n.lib other.lib mos_ss\n.include cells.spice\nv1 a 0 1\n.end\n", ["x.spice"], corner="tt")
    assert "other.lib" not in text and "cells.spice" not in text
    assert "mos_tt" in text and "x.spice" in text


def test_a_failing_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nxdut a b nocell\n.control\nop\necho \"vos_mv = 1\"\n.endc\n.end\n")
    with pytest.raises(BenchError):
        run(deck, [], tmp_path / "run", ["vos_mv"])


def test_a_figure_named_errors_is_no_ngspice_error(tmp_path):
    deck = tmp_path / "errors.sp"
    deck.write_text("errors figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"errors = 0\"\n.endc\n.end\n")
    assert run(deck, [], tmp_path / "run", ["errors"]) == {"errors": 0.0}


def test_an_ngspice_error_line_fails(tmp_path):
    deck = tmp_path / "error.sp"
    deck.write_text("error line\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"Error: on purpose\"\n"
                    "echo \"errors = 0\"\n.endc\n.end\n")
    with pytest.raises(BenchError):
        run(deck, [], tmp_path / "run", ["errors"])
