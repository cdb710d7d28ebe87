from collections import Counter

import pytest

from keisense.grid import ringed_mos
from tests.test_views import drawn_devices
from tests.views import gds_gates, spice_devices


def test_spice_reader_refuses_garbled_input(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt top D G S B\nXM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2 m=1\nR1 D S 1k\n.ends\n")
    with pytest.raises(ValueError, match="unread line"):
        spice_devices(path, "top")


def test_spice_reader_refuses_an_unknown_model_and_a_missing_top(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt top D G S B\nXM1 D G S B nokit_nmos w=2u l=0.13u ng=2 m=1\n.ends\n")
    with pytest.raises(ValueError, match="unknown model"):
        spice_devices(path, "top")
    with pytest.raises(ValueError, match="no subcircuit"):
        spice_devices(path, "absent")


def test_readers_refuse_missing_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice_devices(tmp_path / "none.spice", "top")
    with pytest.raises(OSError):
        gds_gates(tmp_path / "none.gds", "top")


def test_gds_reader_refuses_a_missing_cell(tmp_path):
    ringed_mos("nmos", 1.0, 0.13, 1, 1).write_gds(tmp_path / "a.gds")
    with pytest.raises(ValueError, match="no cell"):
        gds_gates(tmp_path / "a.gds", "absent")


def test_comparison_sees_fingers_and_copies_apart(tmp_path):
    # the same total gate width as nf=4 m=1 and as nf=2 m=2 must not compare equal
    one = ringed_mos("nmos", 2.0, 0.13, 4, 1)
    two = ringed_mos("nmos", 1.0, 0.13, 2, 2)
    one.write_gds(tmp_path / "one.gds")
    two.write_gds(tmp_path / "two.gds")
    drawn_one = drawn_devices(gds_gates(tmp_path / "one.gds", one.name))
    drawn_two = drawn_devices(gds_gates(tmp_path / "two.gds", two.name))
    assert drawn_one == Counter({("nmos", 2.0, 0.13, 4): 1})
    assert drawn_two == Counter({("nmos", 1.0, 0.13, 2): 2})
