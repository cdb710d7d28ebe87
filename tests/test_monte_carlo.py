import math
import os
import stat

import pytest

from keisense.studies import monte_carlo
from keisense.studies.monte_carlo import (McError, chi2_quantile, limits, main, read_run, sigma_interval, statistics,
                                          verdicts, worst)

TEMPS = [-40.0, 27.0, 125.0]
BOUNDS = {"sigma_max": 10.0, "three_sigma_min": -30.0, "three_sigma_max": 30.0}
LOG = """Note: No compatibility mode selected!

Circuit: * run at tt, 1.2 v, {temp:g} c

Doing analysis at TEMP = {temp:f} and TNOM = 27.000000
qend                =  1.199990e+00
qbend               =  6.902040e-08
{figures}
"""


def spread(mean, sigma, count=10):
    """count values of exactly this mean and n-1 sigma: alternating +-1 scaled by sqrt((n-1)/n)."""
    scale = sigma * math.sqrt((count - 1) / count)
    return [mean + scale * (1 if index % 2 else -1) for index in range(count)]


def write_run(folder, sets, seed=0, netlist="schematic", figures=None):
    """A stand-in signoff sim run of the offset bench: one run.log for each value, and values.csv.

    figures maps (temp, sample index) to the lines that replace that sample's own.
    """
    figures = figures or {}
    runs = os.path.join(folder, "spec", "offset")
    os.makedirs(runs, exist_ok=True)
    rows = ["row,where,value,unit,netlist"]
    for temp, values in sets.items():
        for index, value in enumerate(values):
            sample = seed * 10000 + index + 1
            sample_folder = os.path.join(runs, f"tt_temp_{temp:.1f}_sample_{sample}")
            os.makedirs(sample_folder)
            lines = figures.get((temp, index), f"vos_mv = {value!r}\nbracket_edge = 0")
            with open(os.path.join(sample_folder, "run.log"), "w") as handle:
                handle.write(LOG.format(temp=temp, figures=lines))
        rows.append(f'offset_sigma,"tt temp={temp:.1f}, sigma of {len(values)} samples",1.0,mV,{netlist}')
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return folder


def standard_sets(count=10):
    return {temp: spread(0.5 * index, 4.0 + index, count) for index, temp in enumerate(TEMPS)}


# statistics

def test_known_sigma_is_the_sample_sigma():
    values = [2 + 3 * (1 if index % 2 else -1) for index in range(10)]
    result = statistics(values)
    # population sigma 3, sample sigma sqrt(90 / 9)
    assert result["count"] == 10
    assert result["mean"] == pytest.approx(2.0)
    assert result["sigma"] == pytest.approx(math.sqrt(10))
    assert result["low"] == pytest.approx(2 - 3 * math.sqrt(10))
    assert result["high"] == pytest.approx(2 + 3 * math.sqrt(10))


def test_one_sample_has_no_sigma():
    with pytest.raises(McError):
        statistics([1.0])


def test_chi_square_quantiles_against_printed_table_and_closed_form():
    # printed chi-square table, 39 degrees of freedom
    assert chi2_quantile(0.025, 39) == pytest.approx(23.654, abs=1e-3)
    assert chi2_quantile(0.975, 39) == pytest.approx(58.120, abs=1e-3)
    # two degrees of freedom: x = -2 ln(1 - p)
    assert chi2_quantile(0.95, 2) == pytest.approx(-2 * math.log(0.05), rel=1e-9)
    assert chi2_quantile(0.95, 1) == pytest.approx(3.8415, abs=1e-4)


def test_interval_by_hand_at_40_and_300_samples():
    # 40 samples, from the table values above: sqrt(39 / 58.120) and sqrt(39 / 23.654)
    low, high = sigma_interval(10.0, 40)
    assert low == pytest.approx(10 * math.sqrt(39 / 58.120), rel=1e-4)
    assert high == pytest.approx(10 * math.sqrt(39 / 23.654), rel=1e-4)
    assert (low, high) == pytest.approx((8.192, 12.840), abs=1e-3)

    # 300 samples, against Wilson-Hilferty, k (1 - 2/9k +- z sqrt(2/9k))^3 with z = 1.96
    dof, z = 299, 1.959964
    cube = [dof * (1 - 2 / (9 * dof) + sign * z * math.sqrt(2 / (9 * dof))) ** 3 for sign in (1, -1)]
    low, high = sigma_interval(1.0, 300)
    assert low == pytest.approx(math.sqrt(dof / cube[0]), rel=1e-4)
    assert high == pytest.approx(math.sqrt(dof / cube[1]), rel=1e-4)
    assert (low, high) == pytest.approx((0.9259, 1.0871), abs=1e-4)


def test_limits_come_from_the_limits_file():
    bounds = limits()
    assert bounds["sigma_max"] == 10.0
    assert (bounds["three_sigma_min"], bounds["three_sigma_max"]) == (-30.0, 30.0)
    assert bounds["temps"] == TEMPS


def test_limits_without_the_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n[[spec]]\nname = "offset_sigma"\nfigure = "offset.vos_mv"\nmax = 10.0\n'
                    'unit = "mV"\n')
    with pytest.raises(McError, match="offset_3sigma"):
        limits(path)


# verdicts just past each limit

@pytest.mark.parametrize("sigma, target, row", [(8.49, True, True), (8.51, False, True),
                                                (9.99, False, True), (10.01, False, False)])
def test_sigma_just_past_target_and_limit(sigma, target, row):
    verdict = verdicts(statistics(spread(0.0, sigma)), BOUNDS)
    assert verdict["target"] is target
    assert verdict["offset_sigma"] is row


@pytest.mark.parametrize("mean, met", [(29.99 - 15, True), (30.01 - 15, False),
                                       (-29.99 + 15, True), (-30.01 + 15, False)])
def test_three_sigma_just_past_each_side(mean, met):
    result = statistics(spread(mean, 5.0))
    assert verdicts(result, BOUNDS)["offset_3sigma"] is met


def test_worst_sigma_in_both_orders():
    small, large = statistics(spread(0.0, 4.0)), statistics(spread(0.0, 6.0))
    assert worst({-40.0: large, 125.0: small})[0] == (-40.0, pytest.approx(6.0))
    assert worst({-40.0: small, 125.0: large})[0] == (125.0, pytest.approx(6.0))


def test_worst_spread_on_the_low_and_the_high_side():
    low_side = statistics(spread(-8.0, 5.0))
    high_side = statistics(spread(6.0, 5.0))
    assert worst({27.0: low_side, 125.0: high_side})[1] == (27.0, pytest.approx(-23.0))
    assert worst({27.0: statistics(spread(-6.0, 5.0)), 125.0: statistics(spread(8.0, 5.0))})[1] == \
        (125.0, pytest.approx(23.0))


# reading a run folder

def test_read_run_returns_every_sample_in_order(tmp_path):
    sets = standard_sets()
    values = read_run(write_run(tmp_path, sets), TEMPS, 10)
    assert list(values) == TEMPS
    for temp in TEMPS:
        assert values[temp] == pytest.approx(sets[temp])


def test_read_run_with_another_seed(tmp_path):
    sets = standard_sets()
    values = read_run(write_run(tmp_path, sets, seed=2), TEMPS, 10, seed=2)
    assert values[125.0] == pytest.approx(sets[125.0])
    with pytest.raises(McError, match="missing"):
        read_run(tmp_path, TEMPS, 10, seed=0)


def test_from_folder_prints_the_table_and_draws_the_histogram(tmp_path, capsys):
    sets = standard_sets()
    sets[125.0] = spread(2.0, 9.0)
    write_run(tmp_path, sets)
    assert main(["--from", str(tmp_path), "--samples", "10"]) == 0
    text = capsys.readouterr().out
    assert "| 125 | 10 | 9.00 |" in text
    assert "Largest sigma 9.00 mV at 125 C" in text
    assert "| missed | met | met |" in text
    with open(tmp_path / "offset_histogram.png", "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
    assert (tmp_path / "report.md").read_text().startswith("Offset of sense_amp at tt")


def test_a_missed_limit_still_exits_zero(tmp_path, capsys):
    sets = standard_sets()
    sets[-40.0] = spread(-20.0, 12.0)
    write_run(tmp_path, sets)
    assert main(["--from", str(tmp_path), "--samples", "10"]) == 0
    assert "| -40 | 10 | 12.00 |" in capsys.readouterr().out


def _fails(folder, *extra):
    return main(["--from", str(folder), "--samples", "10", *extra])


def test_missing_sample_folder_fails(tmp_path, capsys):
    write_run(tmp_path, standard_sets())
    os.rename(tmp_path / "spec/offset/tt_temp_27.0_sample_4", tmp_path / "spare")
    assert _fails(tmp_path) == 1
    assert "1 of 10 samples missing at 27 C (first: sample 4)" in capsys.readouterr().err


def test_fewer_samples_than_asked_fail(tmp_path, capsys):
    write_run(tmp_path, standard_sets(8))
    assert _fails(tmp_path) == 1
    assert "counted 8 of the 10 samples" in capsys.readouterr().err
    with pytest.raises(McError, match="2 of 10 samples missing"):
        read_run(tmp_path, TEMPS, 10)


def test_more_samples_than_asked_fail(tmp_path):
    write_run(tmp_path, standard_sets(12))
    with pytest.raises(McError, match="beyond the 10 asked"):
        read_run(tmp_path, TEMPS, 10)


def test_a_temperature_not_asked_for_fails(tmp_path):
    write_run(tmp_path, standard_sets())
    with pytest.raises(McError, match="125 C, which were not asked for"):
        read_run(tmp_path, TEMPS[:2], 10)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert _fails(tmp_path / "nothing") == 1
    assert "values.csv" in capsys.readouterr().err


@pytest.mark.parametrize("lines, message", [
    ("bracket_edge = 0", "vos_mv printed 0 times"),
    ("vos_mv = 1.5", "bracket_edge printed 0 times"),
    ("vos_mv = 1.5\nvos_mv = 1.5\nbracket_edge = 0", "vos_mv printed 2 times"),
    ("vos_mv = 1.5.2\nbracket_edge = 0", "vos_mv is not a number"),
    ("vos_mv = \nbracket_edge = 0", "vos_mv is not a number"),
    ("vos_mv = nan\nbracket_edge = 0", "vos_mv is nan"),
    ("vos_mv = 1.5\nbracket_edge = 0.5", "bracket_edge is 0.5"),
    ("vos_mv = 299.963\nbracket_edge = 1", "edge of its bracket"),
    ("vos_mv = 1.5\nbracket_edge = 0\nError: RHS \"x * 2\" invalid", "ngspice reported"),
])
def test_missing_garbled_or_void_figure_fails(tmp_path, capsys, lines, message):
    write_run(tmp_path, standard_sets(), figures={(125.0, 6): lines})
    assert _fails(tmp_path) == 1
    error = capsys.readouterr().err
    assert message in error
    assert "tt_temp_125.0_sample_7" in error


def test_missing_run_log_fails(tmp_path):
    write_run(tmp_path, standard_sets())
    os.remove(tmp_path / "spec/offset/tt_temp_-40.0_sample_1/run.log")
    with pytest.raises(McError, match="cannot read"):
        read_run(tmp_path, TEMPS, 10)


def test_stray_folder_fails(tmp_path):
    write_run(tmp_path, standard_sets())
    os.makedirs(tmp_path / "spec/offset/ss_temp_27.0_sample_1")
    with pytest.raises(McError, match="not a tt sample folder"):
        read_run(tmp_path, TEMPS, 10)


def test_schematic_run_read_as_extracted_fails(tmp_path, capsys):
    write_run(tmp_path, standard_sets())
    assert _fails(tmp_path, "--netlist", "extracted") == 1
    assert "used the schematic netlist, not the extracted one (sense_amp has no layout yet)" in capsys.readouterr().err


def test_extracted_run_read_as_schematic_fails(tmp_path, capsys):
    write_run(tmp_path, standard_sets(), netlist="extracted")
    assert _fails(tmp_path) == 1
    assert "not the schematic one" in capsys.readouterr().err
    assert _fails(tmp_path, "--netlist", "extracted") == 0


def test_garbled_values_csv_fails(tmp_path):
    write_run(tmp_path, standard_sets())
    with open(tmp_path / "spec/values.csv", "a") as handle:
        handle.write("offset_sigma,tt temp=27.0 sigma of ten samples,1.0,mV,schematic\n")
    with pytest.raises(McError, match="unread offset_sigma line"):
        monte_carlo.check_report(tmp_path, TEMPS, 10, "schematic")


# running signoff

def _fake_signoff(folder, body):
    folder.mkdir()
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def test_missing_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["--out", str(tmp_path / "mc"), "--samples", "10"]) == 1
    assert "cannot run signoff" in capsys.readouterr().err


def test_signoff_error_fails(tmp_path, monkeypatch, capsys):
    bin_folder = _fake_signoff(tmp_path / "bin", "echo 'configuration unreadable'\nexit 2\n")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    assert main(["--out", str(tmp_path / "mc"), "--samples", "10"]) == 1
    assert "exited with 2" in capsys.readouterr().err


def test_signoff_with_a_missed_row_is_read(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "prepared", standard_sets())
    # the fake copies a finished run to the folder after --out, records its arguments, and exits
    # 1 as signoff sim does when a row is missed
    body = (f'echo "$@" > {tmp_path}/arguments\n'
            'while [ $# -gt 1 ]; do [ "$1" = --out ] && out=$2; shift; done\n'
            f'mkdir -p "$out" && cp -r {tmp_path}/prepared/. "$out"\nexit 1\n')
    bin_folder = _fake_signoff(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    assert main(["--out", str(tmp_path / "mc"), "--samples", "10", "--seed", "0"]) == 0
    arguments = (tmp_path / "arguments").read_text().split()
    assert arguments[:4] == ["sim", "signoff/sense_amp.toml", "offset", "--corner"]
    assert "--schematic" in arguments
    assert arguments[arguments.index("--at") + 1] == "temp=-40,27,125"
    assert arguments[arguments.index("--samples") + 1] == "10"
    assert "signoff sim signoff/sense_amp.toml offset" in capsys.readouterr().out
    assert (tmp_path / "mc" / "offset_histogram.png").exists()


def test_extracted_asks_signoff_for_the_layout(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "prepared", standard_sets())
    body = ('while [ $# -gt 1 ]; do [ "$1" = --out ] && out=$2; shift; done\n'
            f'mkdir -p "$out" && cp -r {tmp_path}/prepared/. "$out"\nexit 0\n')
    bin_folder = _fake_signoff(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    # the stand-in ran the schematic, as signoff sim does without a layout
    assert main(["--out", str(tmp_path / "mc"), "--samples", "10", "--netlist", "extracted"]) == 1
    assert "not the extracted one" in capsys.readouterr().err
    assert "--schematic" not in (tmp_path / "mc" / "signoff.log").read_text().splitlines()[0]
