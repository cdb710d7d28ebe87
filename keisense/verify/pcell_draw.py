"""Draw device records with the kit's SG13_dev PCells, one region each, under klayout -zz -r."""

import json

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
PARAMETERS = ("w", "l", "ng", "m")
REGION_GAP = 10.0
COPY_GAP = 2.0

# spec, gds, regions and top are -rd variables
with open(spec) as handle:
    records = json.load(handle)

library = pya.Library.library_by_name(LIBRARY, TECHNOLOGY)
if library is None:
    raise RuntimeError(f"library {LIBRARY} is not loaded: KLAYOUT_PATH must hold the kit's klayout folder")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = TECHNOLOGY
top_cell = layout.create_cell(top)

boxes = []
cursor = 0.0
for index, record in enumerate(records):
    declaration = library.layout().pcell_declaration(record["kind"])
    if declaration is None:
        raise RuntimeError(f"record {index}: {LIBRARY} has no PCell {record['kind']}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    missing = [name for name in PARAMETERS if name not in known]
    if missing:
        raise RuntimeError(f"record {index}: PCell {record['kind']} has no parameter {missing}")

    # The PCell takes m but draws a single copy, so m copies are placed with m = 1 each.
    parameters = {"w": record["w"], "l": record["l"], "ng": record["ng"], "m": "1"}
    variant = layout.create_cell(record["kind"], LIBRARY, parameters)
    if variant is None:
        raise RuntimeError(f"record {index}: PCell {record['kind']} {parameters} was not drawn")
    box = variant.dbbox()
    if box.empty():
        raise RuntimeError(f"record {index}: PCell {record['kind']} {parameters} is empty")

    region = pya.DBox()
    for copy in range(record["copies"]):
        x = cursor - box.left + copy * (box.width() + COPY_GAP)
        top_cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, 0.0)))
        region += box.moved(x, 0.0)
    boxes.append([region.left, region.bottom, region.right, region.top])
    cursor = region.right + REGION_GAP

# plain geometry, so that the deck needs no PCell library to read it
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(gds, options)
with open(regions, "w") as handle:
    json.dump(boxes, handle)
