"""The crossings study's readers (keisense/studies/crossings.py)."""

import pytest

from keisense.studies.crossings import CrossingsError, crossing_corners, read_decision, row_limits, verdicts

LOG = """resolve_ps = {first}
kickback_mv = 16.4
energy_fj = 162.1
resolve_ps = {second}
kickback_mv = 24.8
energy_fj = 167.7
errors = 0
"""


def _log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("first, second", [(719.4, 799.5), (799.5, 719.4)])
def test_each_figure_takes_the_worse_sign_in_either_order(tmp_path, first, second):
    figures = read_decision(_log(tmp_path, LOG.format(first=first, second=second)))
    assert figures == {"errors": 0.0, "resolve_ps": 799.5, "kickback_mv": 24.8, "energy_fj": 167.7}


@pytest.mark.parametrize("text, message", [
    (LOG.format(first=719.4, second=799.5).replace("errors = 0\n", ""), "errors printed 0 times"),
    (LOG.format(first=719.4, second=799.5).replace("resolve_ps = 799.5\n", ""), "resolve_ps printed 1 times"),
    (LOG.format(first="fast", second=799.5), "resolve_ps is not a number"),
    (LOG.format(first=719.4, second=799.5) + "Error: no such vector\n", "ngspice reported"),
])
def test_a_log_without_every_figure_once_a_sign_fails(tmp_path, text, message):
    with pytest.raises(CrossingsError, match=message):
        read_decision(_log(tmp_path, text))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(CrossingsError, match="cannot read"):
        read_decision(str(tmp_path / "none.log"))


def test_a_figure_just_past_its_limit_is_missed():
    limits = {"decision_errors": 0.0, "resolve_time": 400.0, "kickback": 20.0, "energy": 80.0}
    found = verdicts({"errors": 0.0, "resolve_ps": 400.01, "kickback_mv": 19.99, "energy_fj": 80.0}, limits)
    assert [met for _, _, met in found.values()] == [True, False, True, True]


def test_the_study_reads_its_corners_and_the_locked_limits():
    assert "ss_bcs_hot" in crossing_corners() and "ff_wcs_cold" in crossing_corners()
    assert row_limits() == {"decision_errors": 0.0, "resolve_time": 400.0, "kickback": 20.0, "energy": 80.0}


def test_a_config_without_corners_fails(tmp_path):
    path = tmp_path / "none.toml"
    path.write_text('include = "signoff/sense_amp.toml"\n')
    with pytest.raises(CrossingsError, match="adds no corner"):
        crossing_corners(str(path))
