import re

import pytest

from keisense.blocks.sense_amp import DENSE, DENSE_ISOLATED, bench_parameters
from keisense.blocks.sense_amp_dense_mirrored import mirrored_block
from keisense.verify.bench import BenchError, run

RECONNECT = "benches/sense_amp/reconnect.sp"
TRACKING = "benches/sense_amp/tracking.sp"


def netlists(tmp_path, sizes):
    netlist, parameters = tmp_path / "sense_amp.spice", tmp_path / "parameters.inc"
    mirrored_block(sizes).write_spice(netlist)
    parameters.write_text(bench_parameters(sizes))
    return [netlist, parameters]


def printed(folder, names):
    text = (folder / "run.log").read_text()
    return {name: [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)] for name in names}


@pytest.fixture(scope="module")
def isolated(tmp_path_factory):
    return netlists(tmp_path_factory.mktemp("isolated"), DENSE_ISOLATED)


def test_the_reconnection_step_is_seen_after_the_kickback_window(isolated, tmp_path):
    run(RECONNECT, isolated, tmp_path / "run", [])
    figures = printed(tmp_path / "run", ("reclose_ps", "reconnect_mv"))
    assert len(figures["reclose_ps"]) == len(figures["reconnect_mv"]) == 2
    # the gate switches close while the bench still holds the lines open (on this schematic
    # netlist about 125 ps after SAE falls), and the floating lines stand some millivolts off
    assert all(0 < value < 800 for value in figures["reclose_ps"])
    assert all(value > 1.0 for value in figures["reconnect_mv"])


def tracking(tmp_path, files, current):
    deck = tmp_path / f"tracking_{current}.sp"
    text = open(TRACKING).read()
    deck.write_text(text.replace(".param current=40u", f".param current={current}"))
    return run(str(deck), files, tmp_path / current, ["tracking"])["tracking"]


def test_the_gates_follow_a_slow_difference_more_closely_than_a_fast_one(isolated, tmp_path):
    slow, fast = tracking(tmp_path, isolated, "10u"), tracking(tmp_path, isolated, "80u")
    assert 0 < fast < slow < 1


@pytest.mark.parametrize("deck", [RECONNECT, TRACKING])
def test_a_design_without_isolated_gates_cannot_run(deck, tmp_path):
    with pytest.raises(BenchError):
        run(deck, netlists(tmp_path, DENSE), tmp_path / "run", [])
