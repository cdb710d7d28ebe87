"""The swing study's arithmetic and readers (keisense/studies/swing.py)."""

import os

import pytest

from keisense.studies.swing import (SWING_MV, SwingError, develop_ps, offsets, read_swing, resolve_at, swing_for)


def _run(folder, bench, values):
    """A signoff sim run folder of an offset bench: {temp: [vos_mv of samples 1, 2, ...]}."""
    for temp, samples in values.items():
        for number, value in enumerate(samples, start=1):
            path = os.path.join(folder, "spec", bench, f"tt_temp_{temp:g}_sample_{number}")
            os.makedirs(path)
            with open(os.path.join(path, "run.log"), "w") as handle:
                handle.write(f"vos_mv = {value}\nbracket_edge = 0\n")
    return str(folder)


DRIVEN = {27.0: [-10.0, 0.0, 10.0], 125.0: [-12.0, 0.0, 12.0]}
FLOATING = {27.0: [-11.0, 1.0, 13.0], 125.0: [-14.0, 0.0, 14.0]}


@pytest.fixture
def found(tmp_path):
    driven = _run(tmp_path / "driven", "offset", DRIVEN)
    floating = _run(tmp_path / "floating", "floating_offset", FLOATING)
    return offsets(driven, floating, temps=(27.0, 125.0), samples=3, driven_temps=(27.0, 125.0))


def test_each_temperature_takes_the_larger_sigma(found):
    assert found[27.0]["larger"] == "floating" and found[27.0]["sigma"] == pytest.approx(12.0)
    assert found[125.0]["sigma"] == pytest.approx(14.0)


def test_the_larger_sigma_is_taken_whichever_run_holds_it(tmp_path):
    # the driven run wider this time
    driven = _run(tmp_path / "driven", "offset", FLOATING)
    floating = _run(tmp_path / "floating", "floating_offset", DRIVEN)
    found = offsets(driven, floating, temps=(27.0, 125.0), samples=3, driven_temps=(27.0, 125.0))
    assert found[27.0]["larger"] == "driven" and found[27.0]["sigma"] == pytest.approx(12.0)


def test_the_swing_is_n_sigmas_of_the_worst_temperature(found):
    (spread, spread_temp), (total, total_temp) = swing_for(found, 6)
    assert (spread, spread_temp) == (pytest.approx(84.0), 125.0)
    # 27 C: |+1| + 6 x 12 = 73 mV; 125 C: 0 + 6 x 14 = 84 mV
    assert (total, total_temp) == (pytest.approx(84.0), 125.0)


def test_the_systematic_offset_can_set_the_worst_temperature():
    found = {27.0: {"sigma": 10.0, "mean": 9.0}, 125.0: {"sigma": 11.0, "mean": 0.0}}
    (_, spread_temp), (total, total_temp) = swing_for(found, 6)
    assert spread_temp == 125.0 and total_temp == 27.0 and total == pytest.approx(69.0)
    found = {27.0: {"sigma": 11.0, "mean": 0.0}, 125.0: {"sigma": 10.0, "mean": -9.0}}
    assert swing_for(found, 6)[1] == (pytest.approx(69.0), 125.0)


def test_a_missing_sample_fails(tmp_path):
    driven = _run(tmp_path / "driven", "offset", DRIVEN)
    floating = _run(tmp_path / "floating", "floating_offset", {27.0: [1.0, 2.0], 125.0: [1.0, 2.0, 3.0]})
    with pytest.raises(SwingError, match="missing"):
        offsets(driven, floating, temps=(27.0, 125.0), samples=3, driven_temps=(27.0, 125.0))


def test_a_run_of_another_bench_fails(tmp_path):
    driven = _run(tmp_path / "driven", "offset", DRIVEN)
    with pytest.raises(SwingError, match="floating_offset is missing"):
        offsets(driven, driven, temps=(27.0, 125.0), samples=3, driven_temps=(27.0, 125.0))


def test_a_floating_run_at_fewer_temperatures_takes_those_of_the_driven_run(tmp_path):
    driven = _run(tmp_path / "driven", "offset", DRIVEN)
    floating = _run(tmp_path / "floating", "floating_offset", {125.0: FLOATING[125.0]})
    found = offsets(driven, floating, temps=(125.0,), samples=3, driven_temps=(27.0, 125.0))
    assert list(found) == [125.0] and found[125.0]["sigma"] == pytest.approx(14.0)


def test_a_temperature_the_driven_run_lacks_fails(tmp_path):
    with pytest.raises(SwingError, match="holds no samples at"):
        offsets("driven", "floating", temps=(85.0,), samples=3, driven_temps=(27.0, 125.0))


def test_the_develop_time_is_c_dv_over_i():
    # by hand: 100 fF x 60 mV / 20 uA = 6e-15 C / 2e-5 A = 300 ps
    assert develop_ps(60.0, 20.0) == pytest.approx(300.0)
    assert develop_ps(60.0, 40.0) == pytest.approx(150.0)


@pytest.mark.parametrize("current, capacitance", [(0.0, 100.0), (-5.0, 100.0), (20.0, 0.0)])
def test_the_develop_time_needs_positive_current_and_load(current, capacitance):
    with pytest.raises(SwingError, match="must be positive"):
        develop_ps(60.0, current, capacitance)


RESOLVE = {5: 1245.0, 10: 985.0, 20: 882.0, 50: 800.0, 100: 765.0}


def test_the_resolve_time_is_read_between_the_benchs_differences():
    assert resolve_at(RESOLVE, 20) == pytest.approx(882.0)
    assert resolve_at(RESOLVE, 35) == pytest.approx(841.0)


@pytest.mark.parametrize("swing", [4.99, 100.01])
def test_no_resolve_time_outside_the_benchs_differences(swing):
    with pytest.raises(SwingError, match="outside"):
        resolve_at(RESOLVE, swing)


def _swing_log(tmp_path, text):
    folder = tmp_path / "swing"
    path = folder / "spec" / "swing" / "ss_hot"
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    return str(folder)


def test_the_swing_log_is_read_difference_by_difference(tmp_path):
    text = "".join(f"resolve_{mv}mv_ps = {RESOLVE[mv]}\n" for mv in SWING_MV)
    assert read_swing(_swing_log(tmp_path, text), "ss_hot") == RESOLVE


@pytest.mark.parametrize("text, message", [
    ("".join(f"resolve_{mv}mv_ps = 800\n" for mv in SWING_MV[:-1]), "resolve_100mv_ps"),
    ("".join(f"resolve_{mv}mv_ps = {'fast' if mv == 5 else 800}\n" for mv in SWING_MV), "resolve_5mv_ps"),
])
def test_a_swing_log_without_every_figure_fails(tmp_path, text, message):
    with pytest.raises(SwingError, match=message):
        read_swing(_swing_log(tmp_path, text), "ss_hot")


def test_a_missing_swing_log_fails(tmp_path):
    with pytest.raises(SwingError, match="cannot read"):
        read_swing(str(tmp_path / "none"), "ss_hot")
