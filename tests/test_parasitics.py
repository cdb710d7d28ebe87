import pytest

from keisense.studies.parasitics import (ParasiticsError, correct_junctions, read_netlist, sigma, strip_capacitors,
                                         write_variants)

CASE = "tests/cases/parasitics/small.spice"


def lines():
    return read_netlist(CASE)


def test_a_source_on_its_drain_takes_the_drains_area():
    out, changes = correct_junctions(lines())
    assert [change[:2] for change in changes] == [("X0", "t"), ("X2", "x")]
    (x0,) = [line for line in out if line.startswith("X0 ")]
    assert "as=57f" in x0 and "ps=0.68u" in x0 and "9.0879p" not in x0
    # a device with its own source keeps it
    assert [line for line in out if line.startswith("X1 ")] == [line for line in lines() if line.startswith("X1 ")]


def test_a_source_on_its_drain_without_a_drain_area_fails():
    garbled = [line.replace(" ad=57f", "") if line.startswith("X0 ") else line for line in lines()]
    with pytest.raises(ParasiticsError, match="X0 has its source on its drain but no ad"):
        correct_junctions(garbled)


def test_a_garbled_device_parameter_fails():
    garbled = [line.replace("w=0.3u", "w=") if line.startswith("X1 ") else line for line in lines()]
    with pytest.raises(ParasiticsError, match="is not KEY=VALUE"):
        correct_junctions(garbled)


@pytest.mark.parametrize("nets, left", [(("OA",), {"C1", "C2", "C3"}), (("OB",), {"C0", "C2", "C3"}),
                                        (("OA", "OB"), {"C2", "C3"}), (("ALL",), set())])
def test_capacitors_of_the_named_nets_go_whichever_end_they_are(nets, left):
    out, removed = strip_capacitors(lines(), nets)
    assert {line.split()[0] for line in out if line.startswith("C")} == left
    assert removed == 4 - len(left)


def test_a_net_no_capacitor_touches_fails():
    with pytest.raises(ParasiticsError, match="no capacitor touches OC"):
        strip_capacitors(lines(), ("OA", "OC"))


def test_a_garbled_capacitor_fails():
    garbled = [line.replace(" 1.6f", "") if line.startswith("C2 ") else line for line in lines()]
    with pytest.raises(ParasiticsError, match="a capacitor needs two nets and a value"):
        strip_capacitors(garbled, ("OA",))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="cannot read"):
        read_netlist(tmp_path / "none.spice")


def test_a_netlist_without_the_block_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(ParasiticsError, match="no .subckt sense_amp"):
        read_netlist(path)


def test_nothing_to_correct_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text("".join(line for line in lines() if not line.startswith(("X0 ", "X2 "))))
    with pytest.raises(ParasiticsError, match="nothing to correct"):
        write_variants(path, tmp_path / "out")


def test_every_variant_is_written(tmp_path):
    paths, _ = write_variants(CASE, tmp_path / "out")
    text = open(paths["no_OA_OB"]).read()
    assert text.startswith("* written by keisense.studies.parasitics")
    assert "C0 " not in text and "C1 " not in text and "C2 " in text and "as=57f ps=0.68u" in text


def test_a_run_folder_without_samples_fails(tmp_path):
    with pytest.raises(ParasiticsError):
        sigma(tmp_path / "empty")
