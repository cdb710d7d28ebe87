from collections import Counter

import pytest

from keisense import tech
from keisense.grid import ROWS, ringed
from keisense.primitives import device_row
from keisense.primitives.device_row import RowDevice, orient
from keisense.verify.rules import Extraction, _load, _mark_dummies, _rows, check
from tests.layout_edits import drop_end_gate
from tests.views import gds_gates, spice_devices

# the NMOS row of the grid: X-[GA]-S-[GB]-Y-[GC]-S, so the first and last devices turn round
CHAIN = [(1.0, 1, "X", "GA", "S"), (1.0, 1, "Y", "GB", "S"), (1.0, 1, "Y", "GC", "S")]
PAIR = [(1.0, 2, "X", "GA", "S"), (1.0, 2, "Y", "GB", "S")]


def written(tmp_path, cell):
    gds, spice = tmp_path / f"{cell.name}.gds", tmp_path / f"{cell.name}.spice"
    cell.write_gds(gds)
    cell.write_spice(spice)
    return gds, spice


def row_fingers(path):
    """The fingers of each row, their ends read as the rule check reads a matched group's."""
    layout, top = _load(str(path))
    rows, _, _ = _rows(Extraction(layout, top))
    return [_mark_dummies(fingers) for _, fingers in rows if fingers]


# orientation and records

def test_chain_turns_the_devices_that_must_turn():
    cell = device_row("nmos", 0.13, CHAIN)
    assert cell.anchors["flipped"] == [True, False, True]
    assert cell.anchors["regions"] == ["X", "S", "Y", "S"]
    assert cell.anchors["source"] == "S"


def test_records_keep_the_nets_as_given():
    cell = device_row("nmos", 0.13, CHAIN)
    assert [(d.d, d.g, d.s, d.b) for d in cell.devices] == [("X", "GA", "S", "B"), ("Y", "GB", "S", "B"),
                                                            ("Y", "GC", "S", "B")]
    lines = [line for line in cell.spice().splitlines() if line.startswith("XM")]
    assert lines == ["XM1 X GA S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
                     "XM2 Y GB S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
                     "XM3 Y GC S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1"]


def test_a_chain_that_fits_as_given_turns_nothing():
    devices = [RowDevice(1.2, 2, "X", "GA", "S"), RowDevice(1.2, 2, "X", "GB", "S"), RowDevice(1.8, 3, "Y", "GC", "S")]
    assert orient(devices) == [False, False, False]
    assert device_row("nmos", 0.13, devices).anchors["regions"] == ["S", "X", "S", "X", "S", "Y", "S", "Y"]


def test_dummies_pull_both_ends_onto_the_source():
    devices = [(1.0, 1, "X", "GA", "S"), (1.0, 1, "X", "GB", "S")]
    assert device_row("nmos", 0.13, devices).anchors["regions"] == ["X", "S", "X"]
    cell = device_row("nmos", 0.13, devices, dummies=True)
    assert cell.anchors["regions"] == ["S", "S", "X", "S", "S"]
    assert cell.anchors["flipped"] == [False, True]


# refusals

def test_neighbours_sharing_no_net_are_refused():
    with pytest.raises(ValueError, match="devices 2 .* and 3 .* share no source or drain net"):
        device_row("nmos", 0.13, [(1.0, 1, "X", "GA", "S"), (1.0, 1, "Y", "GB", "S"), (1.0, 1, "Z", "GC", "W")])


def test_unequal_finger_widths_are_refused():
    with pytest.raises(ValueError, match="one finger width: device 1 has 0.5 um fingers and device 2 1.0 um"):
        device_row("nmos", 0.13, [(1.0, 2, "X", "GA", "S"), (1.0, 1, "Y", "GB", "S")])


def test_a_fourth_region_net_is_refused():
    with pytest.raises(ValueError, match="regions take 4 nets .*at most 2 drains"):
        device_row("nmos", 0.13, [(1.0, 1, "X", "GA", "S"), (1.0, 1, "X", "GB", "Y"), (1.0, 1, "Z", "GC", "Y")])


def test_three_region_nets_are_drawn():
    cell = device_row("nmos", 0.13, [(1.0, 1, "X", "GA", "S"), (1.0, 1, "X", "GB", "Y")])
    assert set(cell.anchors["regions"]) == {"S", "X", "Y"}


def test_ends_that_cannot_meet_the_dummies_are_refused():
    with pytest.raises(ValueError, match="both ends of the row on one source net"):
        device_row("nmos", 0.13, CHAIN, dummies=True)


def test_neighbours_whose_parities_clash_are_refused():
    # the middle device has one net at both of its ends, X for its left neighbour or S for its right
    with pytest.raises(ValueError, match="no orientation lets every pair of neighbours share a region"):
        device_row("nmos", 0.13, [(1.0, 1, "X", "GA", "Y"), (2.0, 2, "X", "GB", "S"), (1.0, 1, "Y", "GC", "S")])


def test_gates_on_every_region_net_leave_no_source():
    with pytest.raises(ValueError, match="none can take the source strap"):
        device_row("nmos", 0.13, [(1.0, 1, "X", "Y", "Y"), (1.0, 1, "Y", "X", "X")])


@pytest.mark.parametrize("entry", [(1.0, 1, "X", "GA"), "X GA S", (1.0, 1, "X", "B", "S"), (1.0, 1, "X", "", "S")])
def test_garbled_devices_are_refused(entry):
    with pytest.raises(ValueError, match="device 1"):
        device_row("nmos", 0.13, [entry])


def test_an_empty_row_is_refused():
    with pytest.raises(ValueError, match="at least one device"):
        device_row("nmos", 0.13, [])


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="unknown kit"):
        device_row("nmos", 0.13, CHAIN, kit="nokit")


# dummies and ports

def test_dummies_are_recorded_on_the_source():
    cell = device_row("pmos", 0.5, PAIR, dummies=True)
    assert len(cell.devices) == 4
    assert [(d.d, d.g, d.s, d.nf, d.finger) for d in cell.devices[2:]] == [("S", "S", "S", 1, 0.5)] * 2
    assert cell.anchors["regions"] == ["S", "S", "X", "S", "Y", "S", "S"]


def test_dummies_are_tied_in_the_layout(tmp_path):
    gds, _ = written(tmp_path, ringed(device_row("pmos", 0.5, PAIR, dummies=True), "pmos"))
    (fingers,) = row_fingers(gds)
    assert [finger.dummy for finger in fingers] == [True, False, False, False, False, True]
    assert check(str(gds)) == []


def test_a_plain_row_has_no_dummies(tmp_path):
    cell = device_row("nmos", 0.13, CHAIN)
    assert len(cell.devices) == 3
    gds, _ = written(tmp_path, ringed(cell, "nmos"))
    (fingers,) = row_fingers(gds)
    assert not any(finger.dummy for finger in fingers)


def test_ports_cover_every_net_and_the_body():
    cell = device_row("nmos", 0.13, CHAIN)
    ports = {port.name: (port.layer, port.direction) for port in cell.ports}
    assert [port.name for port in cell.ports] == ["X", "GA", "S", "Y", "GB", "GC", "B"]
    assert ports["S"] == ("Metal1", "inout")
    assert ports["X"] == ports["Y"] == ("Metal2", "inout")
    assert ports["GA"] == ports["GB"] == ports["GC"] == ("Metal1", "input")
    assert ports["B"] == (None, "inout")


def test_a_drain_that_is_a_gate_leaves_on_its_track():
    cell = device_row("nmos", 0.13, [(1.0, 1, "X", "X", "S"), (1.0, 1, "Y", "X", "S")])
    ports = {port.name: (port.layer, port.direction) for port in cell.ports}
    assert ports["X"] == ("Metal1", "inout")
    assert ports["Y"] == ("Metal2", "inout")


# views

@pytest.mark.parametrize("row", ROWS, ids=[f"{kind}_{index}" for index, (kind, *_) in enumerate(ROWS)])
def test_spice_and_gds_agree(tmp_path, row):
    kind, l, devices, dummies = row
    cell = ringed(device_row(kind, l, devices, dummies), kind)
    gds, spice = written(tmp_path, cell)
    fingers = Counter()
    for model, w, length, ng, m in spice_devices(spice, cell.name):
        assert model == tech.MODELS[kind]
        fingers[(round(w / ng, 4), length)] += ng * m
    gates = gds_gates(gds, cell.name)
    assert Counter((width, length) for _, length, width, _ in gates) == fingers
    assert {gate[0] for gate in gates} == {kind}
    assert len({gate[3] for gate in gates}) == 1


def test_gate_area_against_hand_calculation(tmp_path):
    # 1.2 + 1.2 + 1.8 um of width at 0.13 um is 0.546 um2 of gate
    kind, l, devices, dummies = ROWS[2]
    cell = device_row(kind, l, devices, dummies)
    gds, _ = written(tmp_path, cell)
    gates = gds_gates(gds, cell.name)
    assert len(gates) == 7
    assert sum(length * width for _, length, width, _ in gates) == pytest.approx(0.546, abs=1e-6)


def test_dummy_gate_area_against_hand_calculation(tmp_path):
    # two devices of 1 um at 0.5 um and two dummies of one 0.5 um finger: 1.0 + 0.5 um2
    cell = device_row("pmos", 0.5, PAIR, dummies=True)
    gds, _ = written(tmp_path, cell)
    assert sum(length * width for _, length, width, _ in gds_gates(gds, cell.name)) == pytest.approx(1.5, abs=1e-6)


# naming

def test_name_carries_the_sizes():
    assert device_row("nmos", 0.13, CHAIN).name.startswith("device_row_nmos_w1u_l130n_nf1_1_1_")
    assert "_dummies_" in device_row("pmos", 0.5, PAIR, dummies=True).name


def test_same_row_is_one_cell(tmp_path):
    first, second = device_row("nmos", 0.13, CHAIN), device_row("nmos", 0.13, [RowDevice(*entry) for entry in CHAIN])
    assert first.name == second.name
    first.write_gds(tmp_path / "one.gds")
    second.write_gds(tmp_path / "two.gds")
    assert (tmp_path / "one.gds").read_bytes() == (tmp_path / "two.gds").read_bytes()


def test_other_nets_give_another_cell():
    renamed = [(w, nf, d, g.replace("GA", "GD"), s) for w, nf, d, g, s in CHAIN]
    assert device_row("nmos", 0.13, renamed).name != device_row("nmos", 0.13, CHAIN).name
    assert device_row("nmos", 0.13, CHAIN, dummies=False).name != device_row("nmos", 0.5, CHAIN).name


# a device row is plain, so the rule check asks none of its rows for dummies

def ringed_row(tmp_path, devices, dummies=False, kind="nmos", l=0.13, marker=False):
    row = device_row(kind, l, devices, dummies)
    if marker:
        row.rect(tech.MATCH_MARKER, *row.anchors["activ"])
    cell = ringed(row, kind)
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


@pytest.mark.parametrize("devices", [
    CHAIN,
    [(1.0, 1, "X", "GA", "S"), (1.0, 1, "Y", "GB", "S")],
    [(1.0, 1, "X", "GA", "S"), (2.0, 2, "Y", "GB", "S")],
    [(1.0, 1, "X", "GA", "S"), (1.0, 1, "Y", "GA", "S"), (2.0, 2, "Y", "GC", "S")],
    [(1.0, 1, "X", "GA", "S"), (1.0, 1, "Y", "GB", "S"), (1.0, 1, "Y", "GC", "S"), (1.0, 1, "X", "GA", "S")],
], ids=["chain", "two_equal", "two_unequal", "shared_gate", "split_fingers"])
def test_a_plain_row_needs_no_dummies(tmp_path, devices):
    assert check(str(ringed_row(tmp_path, devices))) == []


@pytest.mark.parametrize("end", ["left", "right"])
def test_a_plain_row_with_one_dummy_left_is_clean(tmp_path, end):
    devices = [(1.0, 2, "X", "GA", "S"), (1.0, 2, "X", "GB", "S"), (1.0, 2, "Y", "GC", "S")]
    path = ringed_row(tmp_path, devices, dummies=True)
    assert check(drop_end_gate(path, tmp_path / "cut.gds", end)) == []


@pytest.mark.parametrize("end", ["left", "right"])
def test_a_marked_row_with_one_dummy_left(tmp_path, end):
    devices = [(1.0, 2, "X", "GA", "S"), (1.0, 2, "X", "GB", "S"), (1.0, 2, "Y", "GC", "S")]
    path = ringed_row(tmp_path, devices, dummies=True, marker=True)
    assert check(str(path)) == []
    (finding,) = check(drop_end_gate(path, tmp_path / "cut.gds", end))
    assert f"missing dummy at the {end} end" in finding


@pytest.mark.parametrize("end", ["left", "right"])
def test_ends_of_a_row_taller_than_wide(tmp_path, end):
    # two 4 um fingers and their dummies make a diffusion 2.34 um long
    path = ringed_row(tmp_path, [(4.0, 1, "X", "GA", "S"), (4.0, 1, "X", "GB", "S")], dummies=True, marker=True)
    (finding,) = check(drop_end_gate(path, tmp_path / "cut.gds", end))
    assert f"missing dummy at the {end} end" in finding


# a drawing fixed by the block that lays the row

def test_given_orientation_source_and_tracks_are_drawn_as_given():
    cell = device_row("nmos", 0.13, CHAIN, flipped=[True, False, True], source="S",
                      tracks={"GA": ("below", 1), "GB": ("above", 0), "GC": ("below", 0)})
    assert cell.anchors["flipped"] == [True, False, True]
    assert cell.anchors["tracks"] == {"GA": ("below", 1), "GB": ("above", 0), "GC": ("below", 0)}
    ga, gc = (cell.anchors["boxes"][("track", net)] for net in ("GA", "GC"))
    # index 1 below lies under index 0 below
    assert ga[1] < gc[1]


def test_a_given_drawing_gets_a_name_of_its_own():
    plain = device_row("nmos", 0.13, CHAIN)
    fixed = device_row("nmos", 0.13, CHAIN, tracks={"GA": ("below", 1), "GB": ("above", 0), "GC": ("below", 0)})
    assert plain.name != fixed.name


@pytest.mark.parametrize("flipped", [[True, False], [True, False, True, False], [1, 0, 1]])
def test_flipped_needs_one_flag_for_each_device(flipped):
    with pytest.raises(ValueError, match="flipped needs one True or False"):
        device_row("nmos", 0.13, CHAIN, flipped=flipped)


def test_flipped_that_leaves_neighbours_apart_fails():
    # unturned, X-[GA]-S meets Y first, which it does not share
    with pytest.raises(ValueError, match="devices 1 and 2 share no region"):
        device_row("nmos", 0.13, CHAIN, flipped=[False, True, True])


def test_a_given_source_must_take_the_strap():
    with pytest.raises(ValueError, match="is not a region net"):
        device_row("nmos", 0.13, CHAIN, source="GA")


@pytest.mark.parametrize("tracks, message", [
    ({"GA": ("below", 0), "GB": ("above", 0)}, "gate nets are"),
    ({"GA": ("below", 0), "GB": ("below", 0), "GC": ("above", 0)}, "share a track"),
    ({"GA": ("left", 0), "GB": ("below", 0), "GC": ("above", 0)}, "side one of"),
    ({"GA": ("below", -1), "GB": ("below", 0), "GC": ("above", 0)}, "side one of"),
    ({"GA": "below", "GB": ("below", 0), "GC": ("above", 0)}, "not \\(side, index\\)"),
])
def test_garbled_tracks_fail(tracks, message):
    with pytest.raises(ValueError, match=message):
        device_row("nmos", 0.13, CHAIN, tracks=tracks)


def test_a_drain_that_is_a_gate_keeps_its_side():
    # Y is a drain, on the first side after the source, and the gate of the third device
    devices = [(1.0, 1, "X", "GA", "S"), (1.0, 1, "Y", "GB", "S"), (1.0, 1, "Y", "Y", "S")]
    side = device_row("nmos", 0.13, devices).anchors["tracks"]["Y"][0]
    other = "above" if side == "below" else "below"
    with pytest.raises(ValueError, match="its track goes"):
        device_row("nmos", 0.13, devices, tracks={"GA": ("above", 1), "GB": ("below", 1), "Y": (other, 0)})


def test_given_flips_that_leave_an_end_off_the_source_fail_with_dummies():
    with pytest.raises(ValueError, match="dummies need both ends"):
        device_row("nmos", 0.13, [(1.0, 1, "X", "GA", "S"), (1.0, 1, "X", "GB", "S")], dummies=True,
                   flipped=[True, False])
