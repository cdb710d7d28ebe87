"""The sense amplifier's Verilog model and the Icarus check that judges it."""

import pytest

from keisense.verify import verilog_check
from keisense.verify.verilog_check import BENCH, VerilogCheckError, expected_checks, read_output, run
from keisense.views.verilog import ModelError, verilog_model


def _write(tmp_path, text, name="model.v"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def _bad(old, new):
    """A copy of the model with one deliberate error, for the check's own tests."""
    text = verilog_model()
    assert old in text
    return text.replace(old, new, 1)


def test_the_model_passes_every_check_of_the_bench(tmp_path):
    found = run(_write(tmp_path, verilog_model()))
    assert set(found) == set(expected_checks(BENCH))
    assert all(ok for ok, _ in found.values())


@pytest.mark.parametrize("old, new, check", [
    # Q takes BLB: the decision is swapped
    ("            q = BL;\n            qb = BLB;", "            q = BLB;\n            qb = BL;", "bl_high_decides_q"),
    # equal bitlines give 1 instead of x: a guess
    ("((BL === 1'b1 && BLB === 1'b0) || (BL === 1'b0 && BLB === 1'b1))",
     "((BL === 1'b1 && BLB === 1'b0) || (BL === 1'b0 && BLB === 1'b1) || (BL === BLB))", "equal_bitlines_give_x"),
    # the outputs keep their value while SAE is low
    ("            q = 1'b0;\n            qb = 1'b0;", "            q = q;\n            qb = qb;", "low_after_sae_falls"),
    # the model decides again while SAE stays high
    ("    always @(SAE) begin", "    always @(SAE or BL or BLB) begin", "holds_while_sae_high"),
    # unpowered supplies are ignored
    ("wire powered = (VDD === 1'b1) && (VSS === 1'b0);", "wire powered = 1'b1;", "unpowered_gives_x"),
])
def test_a_wrong_model_fails_its_check(tmp_path, old, new, check):
    found = run(_write(tmp_path, _bad(old, new)))
    assert not found[check][0]


def test_a_model_that_does_not_compile_fails(tmp_path):
    with pytest.raises(VerilogCheckError, match="iverilog failed"):
        run(_write(tmp_path, _bad("endmodule", "")))


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(VerilogCheckError, match="no file"):
        run(str(tmp_path / "none.v"))


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog_check.shutil, "which", lambda tool: None)
    with pytest.raises(VerilogCheckError, match="iverilog is not installed"):
        run(_write(tmp_path, verilog_model()))


def test_a_bench_that_stops_early_fails(tmp_path):
    bench = open(BENCH).read().replace('        $display("checks done");\n', "")
    with pytest.raises(VerilogCheckError, match="before its end"):
        run(_write(tmp_path, verilog_model()), _write(tmp_path, bench, "bench.v"))


NAMES = ["first", "second"]


@pytest.mark.parametrize("text, message", [
    ("check first ok\nchecks done\n", "printed nothing: second"),
    ("check first ok\ncheck second ok\ncheck first ok\nchecks done\n", "printed twice"),
    ("check first ok\ncheck third ok\ncheck second ok\nchecks done\n", "not one of the bench's"),
    ("check first ok\nfirst passed\ncheck second ok\nchecks done\n", "not a check"),
    ("check first ok\ncheck second ok\n", "before its end"),
])
def test_output_that_does_not_account_for_every_check_fails(text, message):
    with pytest.raises(VerilogCheckError, match=message):
        read_output(text, NAMES)


@pytest.mark.parametrize("text, wanted", [
    ("check first ok\ncheck second FAIL Q=1 QB=0 want 0 1\nchecks done\n", {"first": True, "second": False}),
    ("check second ok\ncheck first FAIL Q=x QB=x want 1 0\nchecks done\n", {"first": False, "second": True}),
])
def test_output_is_read_check_by_check_in_either_order(text, wanted):
    assert {name: ok for name, (ok, _) in read_output(text, NAMES).items()} == wanted


def test_a_bench_without_checks_fails(tmp_path):
    with pytest.raises(VerilogCheckError, match="calls expect"):
        expected_checks(_write(tmp_path, "module empty; endmodule\n", "bench.v"))


def test_the_model_refuses_other_ports():
    with pytest.raises(ModelError, match="needs the ports"):
        verilog_model(ports=[("BL", "input"), ("Q", "output")])


def test_the_model_keeps_the_port_order():
    head = next(line for line in verilog_model().splitlines() if line.startswith("module "))
    assert head == "module sense_amp (BL, BLB, SAE, Q, QB, VDD, VSS);"
