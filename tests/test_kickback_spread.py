"""The kickback spread study's readers and verdict (keisense/studies/kickback_spread.py)."""

import os
import shutil

import pytest

from keisense.studies.kickback_spread import (KickbackError, check_netlist, kickback_limit, main, measure, read_cycles,
                                              read_run, spread, verdict)

CASES = os.path.join(os.path.dirname(__file__), "cases", "kickback_spread")
SEED = 7
LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
resolve_ps = 490.8
kickback_mv = {bl!r}
energy_fj = 178.6
{decision}resolve_ps = 492.7
kickback_mv = {blb!r}
energy_fj = 178.4
errors = {errors}
"""


def write_run(folder, values, seed=SEED, corner="ff_cold", errors=None, netlist="layout", nominal=(22.3, 24.5)):
    """A stand-in signoff sim run of the decision bench: a run.log for the nominal run and each sample."""
    errors = errors or {}
    runs = os.path.join(folder, "spec", "decision")
    logs = {corner: (nominal, 0)}
    for index, pair in enumerate(values):
        logs[f"{corner}_sample_{seed * 10000 + index + 1}"] = (pair, errors.get(index, 0))
    for name, ((bl, blb), count) in logs.items():
        os.makedirs(os.path.join(runs, name))
        decision = "no decision for q high: q at 0.6 V and qb at 0.6 V\n" if count else ""
        with open(os.path.join(runs, name, "run.log"), "w") as handle:
            handle.write(LOG.format(bl=bl, blb=blb, decision=decision, errors=count))
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write(f"row,where,value,unit,netlist\nkickback,{corner},{nominal[0]},mV,{netlist}\n"
                     f"kickback,{corner},{nominal[1]},mV,{netlist}\n")
    return str(folder)


def sample_log(folder, number, case):
    shutil.copy(os.path.join(CASES, case), os.path.join(folder, "spec", "decision", f"ff_cold_sample_{number}",
                                                        "run.log"))


# limit

def test_the_limit_comes_from_the_locked_kickback_row():
    assert kickback_limit() == 20.0


def test_another_limits_file_sets_the_limit(tmp_path):
    limit = kickback_limit(os.path.join(CASES, "limits_kickback_15.toml"))
    assert limit == 15.0
    folder = write_run(tmp_path, [(14.0, 15.5), (12.0, 13.0)])
    result, text = measure(folder, 2, SEED, limits_path=os.path.join(CASES, "limits_kickback_15.toml"))
    assert result["over"] == [70001]
    assert "Verdict: missed." in text


@pytest.mark.parametrize("case, message", [("limits_no_kickback.toml", "has no row kickback"),
                                           ("limits_kickback_no_max.toml", "no numeric max"),
                                           ("absent.toml", "cannot read")])
def test_a_limits_file_without_the_row_fails(case, message):
    with pytest.raises(KickbackError, match=message):
        kickback_limit(os.path.join(CASES, case))


# verdict just past the limit

def test_one_sample_just_over_the_limit_is_missed():
    figures = {70001: {"kickback_mv": [19.5, 18.0], "errors": 0}, 70002: {"kickback_mv": [19.0, 20.01], "errors": 0}}
    assert verdict(figures, 20.0) == "missed"
    assert spread(figures, 20.0)["over"] == [70002]


def test_every_sample_just_under_or_at_the_limit_is_met():
    figures = {number: {"kickback_mv": [19.99, 19.99], "errors": 0} for number in (70001, 70002, 70003)}
    assert verdict(figures, 20.0) == "met"
    figures[70002]["kickback_mv"] = [20.0, 19.99]
    assert verdict(figures, 20.0) == "met"
    assert spread(figures, 20.0)["over"] == []


def test_no_samples_is_no_verdict():
    with pytest.raises(KickbackError, match="no samples"):
        verdict({}, 20.0)
    with pytest.raises(KickbackError, match="no samples"):
        spread({}, 20.0)


# worst and least in either order

@pytest.mark.parametrize("values, largest, smallest", [
    ([(21.0, 15.0), (18.0, 16.0)], (21.0, 70001, "BL high"), (15.0, 70001, "BLB high")),
    ([(18.0, 16.0), (15.0, 21.0)], (21.0, 70002, "BLB high"), (15.0, 70002, "BL high")),
    ([(16.0, 21.0), (18.0, 15.0)], (21.0, 70001, "BLB high"), (15.0, 70002, "BLB high")),
    ([(15.0, 18.0), (21.0, 16.0)], (21.0, 70002, "BL high"), (15.0, 70001, "BL high")),
])
def test_largest_and_smallest_name_their_sample_and_sign(tmp_path, values, largest, smallest):
    _, figures = read_run(write_run(tmp_path, values), 2, SEED)
    result = spread(figures, 20.0)
    assert result["largest"] == largest
    assert result["smallest"] == smallest
    assert result["mean"] == pytest.approx(17.5)
    assert (result["samples"], result["count"]) == (2, 4)


def test_the_report_counts_every_sample_and_lists_decision_errors(tmp_path):
    folder = write_run(tmp_path, [(18.0, 19.0), (20.5, 17.0), (16.0, 22.25)], errors={1: 1})
    result, text = measure(folder, 3, SEED)
    assert result["errors"] == {70002: 1}
    assert result["over"] == [70002, 70003]
    assert "| largest | 22.250 | 70003 | BLB high |" in text
    assert "| nominal | 24.500 | none | BLB high |" in text
    assert "Samples counted: 3, 6 figures." in text
    assert "Samples over 20 mV: 2 (70002, 70003)." in text
    assert "Decision errors: 1 in 1 samples (sample 70002: 1)." in text
    assert "Verdict: missed." in text
    with open(os.path.join(folder, "report.md")) as handle:
        assert handle.read() == text + "\n"


def test_the_report_on_every_sample_over_and_none_over(tmp_path):
    _, text = measure(write_run(tmp_path / "over", [(20.5, 21.0), (22.0, 20.01)]), 2, SEED)
    assert "Samples over 20 mV: 2, every one." in text
    _, text = measure(write_run(tmp_path / "under", [(19.99, 12.0), (20.0, 19.0)]), 2, SEED)
    assert "Samples over 20 mV: 0." in text
    assert "Decision errors: none." in text
    assert "Verdict: met." in text


def test_the_command_line_reads_a_run_and_exits_zero_when_missed(tmp_path, capsys):
    folder = write_run(tmp_path, [(18.0, 19.0), (20.5, 17.0)])
    assert main(["--from", folder, "--samples", "2"]) == 0
    assert "Verdict: missed." in capsys.readouterr().out


def test_the_command_line_exits_nonzero_on_a_broken_run(tmp_path, capsys):
    folder = write_run(tmp_path, [(18.0, 19.0)])
    assert main(["--from", folder, "--samples", "2"]) == 1
    assert "1 of 2 samples missing" in capsys.readouterr().err
    assert not os.path.exists(os.path.join(folder, "report.md"))


# run folder

def test_samples_come_back_in_order_with_another_seed(tmp_path):
    nominal, figures = read_run(write_run(tmp_path, [(18.0, 19.0), (17.0, 16.0)], seed=3), 2, 3)
    assert nominal == {"kickback_mv": [22.3, 24.5], "errors": 0}
    assert list(figures) == [30001, 30002]
    assert figures[30002] == {"kickback_mv": [17.0, 16.0], "errors": 0}
    with pytest.raises(KickbackError, match="missing"):
        read_run(str(tmp_path), 2, SEED)


def test_a_missing_sample_fails(tmp_path):
    folder = write_run(tmp_path, [(18.0, 19.0), (17.0, 16.0), (17.5, 16.5)])
    shutil.rmtree(os.path.join(folder, "spec", "decision", "ff_cold_sample_70002"))
    with pytest.raises(KickbackError, match="1 of 3 samples missing \\(first: sample 70002\\)"):
        read_run(folder, 3, SEED)


def test_a_sample_beyond_the_count_fails(tmp_path):
    folder = write_run(tmp_path, [(18.0, 19.0), (17.0, 16.0), (17.5, 16.5)])
    with pytest.raises(KickbackError, match="1 samples beyond the 2 of seed 7 \\(first: sample 70003\\)"):
        read_run(folder, 2, SEED)


def test_a_sample_folder_without_its_log_fails(tmp_path):
    folder = write_run(tmp_path, [(18.0, 19.0), (17.0, 16.0)])
    os.remove(os.path.join(folder, "spec", "decision", "ff_cold_sample_70002", "run.log"))
    with pytest.raises(KickbackError, match="cannot read"):
        read_run(folder, 2, SEED)


@pytest.mark.parametrize("name", ["ff_hot_sample_70001", "ff_cold_temp_-40.0_sample_70001", "notes"])
def test_a_folder_of_another_run_fails(tmp_path, name):
    folder = write_run(tmp_path, [(18.0, 19.0)])
    os.makedirs(os.path.join(folder, "spec", "decision", name))
    with pytest.raises(KickbackError, match="is not a ff_cold run"):
        read_run(folder, 1, SEED)


def test_a_run_without_its_nominal_or_its_bench_fails(tmp_path):
    folder = write_run(tmp_path, [(18.0, 19.0)])
    shutil.rmtree(os.path.join(folder, "spec", "decision", "ff_cold"))
    with pytest.raises(KickbackError, match="nominal run ff_cold is missing"):
        read_run(folder, 1, SEED)
    shutil.rmtree(os.path.join(folder, "spec", "decision"))
    with pytest.raises(KickbackError, match="decision is missing"):
        read_run(folder, 1, SEED)


@pytest.mark.parametrize("case, message", [
    ("voided.log", "ngspice reported 'Error: measure  top  max"),
    ("garbled.log", "kickback_mv is not a number: '22.1.38'"),
    ("once.log", "kickback_mv printed 1 times, not 2"),
    ("thrice.log", "kickback_mv printed 3 times, not 2"),
    ("no_errors.log", "errors printed 0 times, not once"),
    ("negative.log", "is negative"),
    ("errors_fraction.log", "errors = 0.5 is not a count"),
])
def test_a_voided_or_garbled_sample_fails(tmp_path, case, message):
    folder = write_run(tmp_path, [(18.0, 19.0), (17.0, 16.0)])
    sample_log(folder, 70002, case)
    with pytest.raises(KickbackError, match=message):
        read_run(folder, 2, SEED)


def test_the_case_log_of_a_good_run_reads():
    assert read_cycles(os.path.join(CASES, "good.log")) == {"kickback_mv": [22.138, 23.281], "errors": 0}


def test_a_run_on_the_schematic_or_without_its_table_fails(tmp_path):
    folder = write_run(tmp_path / "schematic", [(18.0, 19.0)], netlist="schematic")
    with pytest.raises(KickbackError, match="not the layout \\(sense_amp has no extraction\\)"):
        check_netlist(folder)
    check_netlist(write_run(tmp_path / "layout", [(18.0, 19.0)]))
    os.remove(os.path.join(folder, "spec", "values.csv"))
    with pytest.raises(KickbackError, match="cannot read"):
        check_netlist(folder)
