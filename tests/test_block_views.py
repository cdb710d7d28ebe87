"""The sense amplifier's LEF abstract and xschem symbol, and the symbol's check."""

import re

import gdstk
import pytest

from keisense import tech
from keisense.blocks.sense_amp import PORTS
from keisense.blocks.sense_amp_layout import sense_amp_layout
from keisense.cell import Cell
from keisense.verify import symbol_check
from keisense.verify.symbol_check import SymbolCheckError, check, subckt_ports, symbol_pins
from keisense.views.lef import METALS, LefError, lef_abstract
from keisense.views.symbol import SymbolError, symbol

SUBCKT = ".subckt sense_amp BL BLB SAE Q QB VDD VSS\n.ends\n"


@pytest.fixture(scope="module")
def drawn():
    return sense_amp_layout()


@pytest.fixture(scope="module")
def lef(drawn):
    return lef_abstract(drawn)


def _write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# the LEF abstract

def test_the_lef_gives_the_bounding_box_as_size_and_origin(drawn, lef):
    x0, y0, x1, y1 = drawn.bbox()
    assert re.search(rf"SIZE {x1 - x0:g} BY {y1 - y0:g} ;", lef)
    assert re.search(rf"ORIGIN {-x0:g} {-y0:g} ;", lef)


def test_the_lef_has_a_pin_for_every_port_on_its_labelled_metal(drawn, lef):
    for name, direction in PORTS:
        port = drawn.port(name)
        block = re.search(rf"  PIN {name}\n(.*?)\n  END {name}\n", lef, re.S).group(1)
        assert f"DIRECTION {direction.upper()} ;" in block
        assert f"LAYER {port.layer} ;" in block
        x0, y0, x1, y1 = port.box
        assert f"RECT {x0:g} {y0:g} {x1:g} {y1:g} ;" in block
    assert "USE POWER ;" in re.search(r"PIN VDD\n(.*?)END VDD", lef, re.S).group(1)
    assert "USE GROUND ;" in re.search(r"PIN VSS\n(.*?)END VSS", lef, re.S).group(1)


def _lef_shapes(lef, layer):
    shapes = []
    for section in re.findall(rf"LAYER {layer} ;\n((?:\s+(?:RECT|POLYGON) [^;]+;\n)+)", lef):
        for kind, numbers in re.findall(r"(RECT|POLYGON) ([^;]+);", section):
            values = [float(value) for value in numbers.split()]
            if kind == "RECT":
                shapes.append(gdstk.rectangle(values[:2], values[2:]))
            else:
                shapes.append(gdstk.Polygon(list(zip(values[::2], values[1::2]))))
    return shapes


@pytest.mark.parametrize("layer", METALS[:4])
def test_pins_and_obstructions_cover_all_metal_of_each_layer(drawn, lef, layer):
    number, datatype = tech.LAYERS[layer]
    metal = gdstk.boolean(drawn.gds.get_polygons(layer=number, datatype=datatype), [], "or")
    covered = _lef_shapes(lef, layer)
    assert metal and not gdstk.boolean(metal, covered, "not")
    # and nothing that is not metal
    assert not [polygon for polygon in gdstk.boolean(covered, metal, "not") if polygon.area() > 1e-6]


def test_the_lef_refuses_a_block_without_drawn_ports():
    cell = Cell("bare")
    cell.rect("Metal1", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(LefError, match="no port drawn on metal"):
        lef_abstract(cell)


def test_the_lef_refuses_a_port_off_the_metals():
    cell = Cell("poly_port")
    cell.add_port("A", "GatPoly", cell.rect("GatPoly", 0.0, 0.0, 1.0, 1.0))
    with pytest.raises(LefError, match="not on Metal1"):
        lef_abstract(cell)


# the symbol and its check

def test_the_symbol_lists_the_pins_in_the_ports_order(tmp_path):
    path = _write(tmp_path, "sense_amp.sym", symbol())
    assert [name for name, _, _ in symbol_pins(path)] == [name for name, _ in PORTS]


def test_the_symbol_netlists_as_the_subcircuit(tmp_path):
    pins, ports = check(_write(tmp_path, "sense_amp.sym", symbol()), _write(tmp_path, "sa.spice", SUBCKT),
                        "sense_amp")
    assert pins == ports == [name for name, _ in PORTS]


@pytest.mark.parametrize("first, second", [("BL", "BLB"), ("VDD", "VSS")])
def test_a_symbol_with_two_pins_exchanged_netlists_otherwise(tmp_path, first, second):
    # a deliberately wrong copy: the pin lines of two ports trade places in the file
    lines = symbol().splitlines()
    a = next(index for index, line in enumerate(lines) if line.startswith("B 5") and f"name={first} " in line)
    b = next(index for index, line in enumerate(lines) if line.startswith("B 5") and f"name={second} " in line)
    lines[a], lines[b] = lines[b], lines[a]
    pins, ports = check(_write(tmp_path, "sense_amp.sym", "\n".join(lines) + "\n"),
                        _write(tmp_path, "sa.spice", SUBCKT), "sense_amp")
    assert pins != ports and sorted(pins) == sorted(ports)


def test_a_symbol_without_pins_fails(tmp_path):
    text = "\n".join(line for line in symbol().splitlines() if not line.startswith("B 5")) + "\n"
    with pytest.raises(SymbolCheckError, match="has no pins"):
        check(_write(tmp_path, "sense_amp.sym", text), _write(tmp_path, "sa.spice", SUBCKT), "sense_amp")


def test_a_missing_symbol_fails(tmp_path):
    with pytest.raises(SymbolCheckError, match="cannot read"):
        symbol_pins(str(tmp_path / "none.sym"))


def test_a_netlist_without_the_subcircuit_fails(tmp_path):
    with pytest.raises(SymbolCheckError, match="no .subckt sense_amp"):
        subckt_ports(_write(tmp_path, "other.spice", ".subckt other A B\n.ends\n"), "sense_amp")


def test_a_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(symbol_check.shutil, "which", lambda tool: None)
    with pytest.raises(SymbolCheckError, match="xschem is not installed"):
        check(_write(tmp_path, "sense_amp.sym", symbol()), _write(tmp_path, "sa.spice", SUBCKT), "sense_amp")


@pytest.mark.parametrize("ports, message", [
    ([("A", "input"), ("Y", "output"), ("VDD", "inout")], "two supply ports"),
    ([("VDD", "inout"), ("VSS", "inout"), ("Y", "output")], "inputs and outputs"),
    ([("A", "input"), ("Y", "buffer"), ("VDD", "inout"), ("VSS", "inout")], "unknown port directions"),
])
def test_the_symbol_refuses_ports_it_cannot_draw(ports, message):
    with pytest.raises(SymbolError, match=message):
        symbol(ports=ports)
