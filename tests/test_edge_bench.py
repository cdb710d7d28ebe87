import dataclasses
import re

import pytest

from keisense.blocks.sense_amp import BASELINE, ISOLATED, bench_parameters, sense_amp
from keisense.verify.bench import BenchError, run

EDGE = "benches/sense_amp/edge.sp"
NAMES = ("reclose_ps", "settle_mv", "gate_above_mv")


def edge_figures(tmp_path, sizes, corner="tt", temp=27):
    netlist, parameters = tmp_path / "sense_amp.spice", tmp_path / "parameters.inc"
    sense_amp(sizes).write_spice(netlist)
    parameters.write_text(bench_parameters(sizes))
    run(EDGE, [netlist, parameters], tmp_path / "run", [], corner=corner, temp=temp)
    text = (tmp_path / "run" / "run.log").read_text()
    figures = {name: [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)] for name in NAMES}
    assert all(len(values) == 2 for values in figures.values()), figures
    return figures


def test_the_isolated_design_closes_and_settles_in_time(tmp_path):
    figures = edge_figures(tmp_path, ISOLATED)
    assert all(50 < value < 200 for value in figures["reclose_ps"])
    assert all(value < 1.0 for value in figures["settle_mv"])
    # the floating gates come back below the bitline level, never above it
    assert all(value < 0 for value in figures["gate_above_mv"])


def test_a_slow_closing_signal_is_caught(tmp_path):
    # the first chain stage's PMOS at 2 um length brings ISO down well after 200 ps
    slow = dataclasses.replace(ISOLATED, chain=((0.15, 0.15, 0.13, 2.0), (0.15, 0.3, 0.13, 0.13)))
    figures = edge_figures(tmp_path, slow)
    assert max(figures["reclose_ps"]) > 200


def test_a_design_without_isolation_cannot_run(tmp_path):
    with pytest.raises(BenchError):
        edge_figures(tmp_path, BASELINE)
