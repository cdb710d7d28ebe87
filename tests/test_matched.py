from collections import Counter

import pytest

from keisense import tech
from keisense.grid import GRID, MATCHED, ROWS, grid_cells
from keisense.primitives import abba_pair, cross_pair, ratioed_mirror
from keisense.primitives.matched import abba_sequence, mirror_sequence
from tests.views import gds_gates, spice_devices

MATCHED_CELLS = grid_cells()[len(GRID) + len(ROWS):len(GRID) + len(ROWS) + len(MATCHED)]


def centroid(sequence, letter):
    places = [index for index, item in enumerate(sequence) if item == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("nf", [0, 2, 3, 6, 4.0, None])
def test_abba_pair_refuses_nf_off_a_multiple_of_four(nf):
    with pytest.raises(ValueError, match="multiple of 4"):
        abba_pair("nmos", 2.0, 0.5, nf)


@pytest.mark.parametrize("nf", [4, 12, 6, 8.0])
def test_split_ends_refuse_nf_off_a_multiple_of_eight(nf):
    with pytest.raises(ValueError, match="multiple of 8"):
        abba_pair("nmos", 2.4, 0.13, nf, split_ends=True)


@pytest.mark.parametrize("nf", [8, 16])
def test_split_ends_give_each_device_one_end_and_keep_the_centroid(nf):
    sequence = abba_sequence(nf, split_ends=True)
    assert (sequence[0], sequence[-1]) == ("A", "B")
    assert sequence.count("A") == sequence.count("B") == nf // 2
    assert centroid(sequence, "A") == centroid(sequence, "B")
    assert abba_sequence(nf) == "ABBA" * (nf // 4)


@pytest.mark.parametrize("ratio", [0, -1, 2.5, None])
def test_mirror_refuses_a_ratio_that_is_no_whole_number(ratio):
    with pytest.raises(ValueError, match="whole number"):
        ratioed_mirror("nmos", 1.0, 1.0, ratio)


@pytest.mark.parametrize("ratio", range(1, 9))
def test_mirror_sequence_is_common_centroid(ratio):
    sequence = mirror_sequence(ratio)
    assert sequence == sequence[::-1]
    assert sequence.count("O") == ratio * sequence.count("R")
    assert centroid(sequence, "O") == centroid(sequence, "R")


def test_mirror_sequence_examples():
    assert mirror_sequence(4) == "OOROO"
    assert mirror_sequence(1) == "ORRO"
    assert mirror_sequence(3) == "OOROOROO"


def test_pair_devices_are_equal_and_dummies_shorted():
    cell = abba_pair("nmos", 2.0, 0.5, 4)
    first, second, *dummies = cell.devices
    assert (first.w, first.l, first.nf) == (second.w, second.l, second.nf) == (2.0, 0.5, 4)
    assert [(d.d, d.g, d.s) for d in dummies] == [("S", "S", "S")] * 2


def test_cross_pair_gates_cross():
    cell = cross_pair("nmos", 1.0, 0.13, 2)
    first, second = cell.devices[:2]
    assert (first.d, first.g) == ("DA", "DB")
    assert (second.d, second.g) == ("DB", "DA")


def test_split_cross_pair_keeps_the_sources_apart():
    cell = cross_pair("nmos", 1.0, 0.3, 2, shared_source=False)
    first, second = cell.devices[:2]
    assert (first.d, first.g, first.s) == ("DA", "DB", "SA")
    assert (second.d, second.g, second.s) == ("DB", "DA", "SB")
    assert [port.name for port in cell.ports] == ["DA", "DB", "SA", "SB", "B"]
    assert {(d.g, d.s) for d in cell.devices[2:]} == {("SA", "SA"), ("SB", "SB")}


def test_odd_cross_pair_dummies_sit_on_the_drains():
    cell = cross_pair("pmos", 0.6, 0.13, 1)
    assert [(d.d, d.g, d.s) for d in cell.devices[2:]] == [("DA", "S", "S"), ("DB", "S", "S")]


def test_mirror_unit_is_two_fingers():
    cell = ratioed_mirror("nmos", 1.0, 1.0, 4)
    reference, output = cell.devices[:2]
    assert (reference.w, reference.nf, reference.finger) == (1.0, 2, 0.5)
    assert (output.w, output.nf, output.finger) == (4.0, 8, 0.5)


def test_mirror_unit_off_the_grid_is_snapped_in_every_device():
    cell = ratioed_mirror("nmos", 0.305, 0.5, 2)
    assert {device.finger for device in cell.devices} == {0.15}
    assert cell.name == "ratioed_mirror_nmos_w300n_l500n_r2"


@pytest.mark.parametrize("cell", MATCHED_CELLS, ids=[cell.name for cell in MATCHED_CELLS])
def test_every_finger_is_drawn_on_its_diffusion(tmp_path, cell):
    cell.write_gds(tmp_path / "a.gds")
    cell.write_spice(tmp_path / "a.spice")
    devices = spice_devices(tmp_path / "a.spice", cell.name)
    gates = gds_gates(tmp_path / "a.gds", cell.name)
    models = {model for model, *_ in devices}
    assert len(models) == 1
    kind = {value: key for key, value in tech.MODELS.items()}[models.pop()]
    fingers = Counter()
    for _, w, l, ng, m in devices:
        fingers[(round(w / ng, 4), l)] += ng * m
    drawn = Counter((width, length) for _, length, width, _ in gates)
    assert drawn == fingers
    assert {gate[0] for gate in gates} == {kind}
    # a split-source cross pair has a diffusion for each device
    assert len({gate[3] for gate in gates}) == (2 if cell.name.endswith("_split") else 1)
