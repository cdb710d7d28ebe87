import gdstk
import klayout.db as kdb
import pytest

from keisense import tech
from keisense.blocks.sense_amp import DEFAULT
from keisense.blocks.sense_amp_layout import sense_amp_layout
from tests.layout_edits import STACK, bridge, main

PINS = {"Q": (0.0, 0.0, 0.5, 0.29), "QB": (3.0, 1.0, 3.5, 1.29)}


def _rect(cell, layer, box, datatype=0):
    number, _ = tech.LAYERS[layer]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))


def two_pins(path, labels=("Q", "QB"), pin_shapes=True, blocked=False):
    """Two Metal2 pins, labelled as the block's ports are, with Metal3 over all when blocked."""
    top = gdstk.Cell("pins")
    number, _ = tech.LAYERS["Metal2"]
    for net, box in PINS.items():
        _rect(top, "Metal2", box)
        if pin_shapes:
            _rect(top, "Metal2", box, tech.PIN_DATATYPE)
        if net in labels:
            top.add(gdstk.Label(net, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=number,
                                texttype=tech.TEXT_DATATYPE))
    if blocked:
        _rect(top, "Metal3", (-2.0, -2.0, 6.0, 4.0))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(path))
    return path


def _region(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    number, datatype = tech.LAYERS[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def _joins(path, first, second):
    """Whether a via stack rises from the Metal2 at each pin box to Metal5, and the Metal5 is one shape."""
    metal5 = _region(path, "Metal5")
    if metal5.count() != 1:
        return False
    regions = {layer: _region(path, layer) for layer in STACK}
    for box in (first, second):
        # the pin's net on Metal2 to Metal5, followed up and down through the vias, so that a
        # stack placed on the net's Metal2 away from the pin counts too
        reached = {layer: kdb.Region() for layer in STACK}
        reached["Metal2"] = regions["Metal2"].interacting(kdb.Region(kdb.DBox(*box).to_itype(0.001)))
        # merged shapes can grow without their count changing, so the walk stops on area
        area = -1
        while area != sum(region.area() for region in reached.values()):
            area = sum(region.area() for region in reached.values())
            for index, layer in enumerate(STACK):
                for near in STACK[max(index - 1, 0):index + 2]:
                    if near != layer:
                        reached[layer] = (reached[layer] + regions[layer].interacting(reached[near])).merged()
        if (reached["Metal5"] & metal5).is_empty():
            return False
    return True


def test_bridge_joins_both_pins_on_metal5(tmp_path):
    path = bridge(two_pins(tmp_path / "pins.gds"), tmp_path / "bridged.gds", "Q", "QB")
    assert _joins(path, PINS["Q"], PINS["QB"])
    assert _region(path, "Via2").count() == 2


def test_bridge_leaves_the_clean_file_alone(tmp_path):
    clean = two_pins(tmp_path / "pins.gds")
    before = clean.read_bytes()
    bridge(clean, tmp_path / "bridged.gds", "QB", "Q")
    assert clean.read_bytes() == before
    assert _region(clean, "Metal5").is_empty()


def test_bridge_shorts_the_sense_amplifier_outputs(tmp_path):
    path = tmp_path / "sense_amp.gds"
    sense_amp_layout(DEFAULT).write_gds(str(path))
    assert _region(path, "Metal5").is_empty()
    bridge(path, path, "Q", "QB")
    layout = gdstk.read_gds(str(path))
    (top,) = layout.top_level()
    pins = {label.text: label.origin for label in top.labels}
    assert {"Q", "QB"} <= set(pins)
    boxes = {}
    for net, (x, y) in pins.items():
        box = next(polygon.bounding_box() for polygon in top.polygons
                   if polygon.datatype == tech.PIN_DATATYPE and polygon.contain(x, y))
        boxes[net] = (*box[0], *box[1])
    assert _region(path, "Via4").count() == 2
    assert _joins(path, boxes["Q"], boxes["QB"])


def test_bridge_needs_the_label(tmp_path):
    path = two_pins(tmp_path / "pins.gds", labels=("QB",))
    with pytest.raises(ValueError, match="no label Q in the top cell"):
        bridge(path, tmp_path / "bridged.gds", "Q", "QB")


def test_bridge_needs_a_pin_under_the_label(tmp_path):
    path = two_pins(tmp_path / "pins.gds", pin_shapes=False)
    with pytest.raises(ValueError, match="label Q has no pin shape"):
        bridge(path, tmp_path / "bridged.gds", "Q", "QB")


def test_bridge_refuses_a_stack_through_other_metal(tmp_path):
    path = two_pins(tmp_path / "pins.gds", blocked=True)
    with pytest.raises(ValueError, match="no room for a via stack on pin Q"):
        bridge(path, tmp_path / "bridged.gds", "Q", "QB")


def test_command_line_needs_two_nets(tmp_path):
    path = two_pins(tmp_path / "pins.gds")
    with pytest.raises(SystemExit, match="usage"):
        main(["bridge", str(path), "Q"])
    main(["bridge", str(path), "Q", "QB"])
    assert _joins(path, PINS["Q"], PINS["QB"])
