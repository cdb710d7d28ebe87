"""Our drawn devices against the kit's SG13_dev PCells, both extracted by the kit's LVS deck."""

import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import gdstk

from keisense import tech
from keisense.cell import GDS_TIMESTAMP, format_um
from keisense.grid import ACROSS, DENSE_MATCHED, DENSE_ROWS, GRID, MATCHED, ROWS
from keisense.primitives import dense_row, device_row, mos_across, mos_array

DRAW_SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcell_draw.py")
OURS_TOP = "keisense_cells"
KIT_TOP = "kit_pcells"
REGION_GAP = 10.0
# Each KLayout run takes seconds; the time-out only stops a hung one.
TIMEOUT = 900
# Net correspondences are found by trying every renaming, which stays cheap up to here.
MAX_NETS = 8
KINDS = {model: kind for kind, model in tech.MODELS.items()}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INSTANCE = re.compile(rf"\* device instance \$(\d+) (?:r0|r90|r180|r270|m0|m45|m90|m135) \*1 "
                      rf"({NUMBER}),({NUMBER}) (\S+)")
DEVICE_NAME = re.compile(r"M\$(\d+)")
# parameters the deck writes for a MOS, with the unit of each
PARAMETERS = {"L": "u", "W": "u", "AS": "p", "AD": "p", "PS": "u", "PD": "u", "rfmode": ""}


class PcellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finger:
    """One extracted device: the deck extracts one for every gate finger."""

    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    l: float
    w: float
    x: float
    y: float


@dataclass(frozen=True)
class Group:
    """Fingers of one device summed: total width, the lengths and models met, and the finger count."""

    w: float
    lengths: tuple
    models: tuple
    nf: int

    @classmethod
    def of(cls, fingers):
        if not fingers:
            raise PcellError("a device group needs at least one finger")
        return cls(round(sum(finger.w for finger in fingers), 4), tuple(sorted({finger.l for finger in fingers})),
                   tuple(sorted({finger.model for finger in fingers})), len(fingers))

    def __add__(self, other):
        return Group(round(self.w + other.w, 4), tuple(sorted(set(self.lengths) | set(other.lengths))),
                     tuple(sorted(set(self.models) | set(other.models))), self.nf + other.nf)


@dataclass(frozen=True)
class Row:
    cell: str
    key: str
    ours: Group = None
    kit: Group = None
    note: str = ""

    @property
    def equal(self):
        return self.ours is not None and self.kit is not None and self.ours == self.kit and not self.note

    def result(self):
        if self.equal:
            return "equal"
        if self.note:
            return self.note
        if self.ours is None:
            return "missing on our side"
        if self.kit is None:
            return "missing on the kit's side"
        fields = [name for name in ("w", "lengths", "nf", "models")
                  if getattr(self.ours, name) != getattr(self.kit, name)]
        labels = {"w": "W", "lengths": "L", "nf": "nf", "models": "model"}
        return "differs: " + ", ".join(labels[name] for name in fields)


def device_key(g, d, s):
    return (g, frozenset((d, s)))


def key_text(key):
    gate, diffusions = key
    return f"{gate}: {' '.join(sorted(diffusions))}"


# points

def grid_points():
    """The bare cells of the primitive grid, each once."""
    cells = [mos_array(kind, w, l, nf, m) for kind, w, l, nf, m, _ in GRID]
    cells += [device_row(kind, l, devices, dummies) for kind, l, devices, dummies in ROWS]
    cells += [primitive(kind, w, l, size) for primitive, kind, w, l, size in MATCHED]
    cells += [dense_row(kind, l, devices, rail, dummies) for kind, l, devices, rail, dummies in DENSE_ROWS]
    cells += [primitive(kind, w, l, size) for primitive, kind, w, l, size in DENSE_MATCHED]
    cells += [mos_across(kind, w, l) for kind, w, l in ACROSS]
    unique = {}
    for cell in cells:
        unique.setdefault(cell.name, cell)
    return list(unique.values())


def cell_kind(cell):
    models = {device.model for device in cell.devices}
    if len(models) != 1 or not models <= set(KINDS):
        raise PcellError(f"{cell.name}: device models {sorted(models)}, not one kit MOS")
    return KINDS[models.pop()]


# drawing

def write_ours(cells, path):
    """Each cell flattened into its own region of one layout. Returns the region boxes."""
    library = gdstk.Library("keisense", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(OURS_TOP)
    boxes, cursor = [], 0.0
    for cell in cells:
        kind = cell_kind(cell)
        region = cell.gds.copy(cell.name, deep_copy=True).flatten()

        # The bare PMOS cells leave the well to their ring, and the deck extracts no PMOS
        # outside NWell, so each gets a well over its whole extent.
        if kind == "pmos":
            (x0, y0), (x1, y1) = region.bounding_box()
            well = tech.rule("NW.c")
            number, datatype = tech.LAYERS["NWell"]
            region.add(gdstk.rectangle((x0 - well, y0 - well), (x1 + well, y1 + well),
                                       layer=number, datatype=datatype))

        (x0, y0), (x1, y1) = region.bounding_box()
        shift = tech.snap(cursor - x0)
        top.add(gdstk.Reference(region, (shift, 0.0)))
        library.add(region)
        boxes.append((x0 + shift, y0, x1 + shift, y1))
        cursor = x1 + shift + REGION_GAP
    names = [cell.name for cell in library.cells]
    if len(set(names)) != len(names):
        raise PcellError(f"two regions share a cell name among {sorted(names)}")
    library.add(top)
    library.write_gds(path, timestamp=GDS_TIMESTAMP)
    return boxes


def kit_records(cells):
    """(cell index, record) of every device record, in the order of the kit's regions."""
    records = []
    for index, cell in enumerate(cells):
        if not cell.devices:
            raise PcellError(f"{cell.name} holds no device records")
        records += [(index, device) for device in cell.devices]
    return records


def draw_kit(records, out):
    """One PCell per record, m copies in its region, through KLayout. Returns the region boxes."""
    spec = [{"kind": KINDS[device.model], "w": format_um(device.w), "l": format_um(device.l),
             "ng": str(device.nf), "copies": device.m} for _, device in records]
    spec_path, gds, regions = (os.path.join(out, name) for name in ("kit_spec.json", "kit.gds", "kit_regions.json"))
    with open(spec_path, "w") as handle:
        json.dump(spec, handle, indent=1)
    for path in (gds, regions):
        if os.path.exists(path):
            os.remove(path)
    klayout(["-zz", "-r", DRAW_SCRIPT, "-rd", f"spec={spec_path}", "-rd", f"gds={gds}",
             "-rd", f"regions={regions}", "-rd", f"top={KIT_TOP}"], out, "kit_draw")
    if not os.path.exists(gds):
        raise PcellError(f"the PCell drawing wrote no {gds}")
    try:
        with open(regions) as handle:
            boxes = json.load(handle)
    except (OSError, ValueError) as error:
        raise PcellError(f"{regions}: cannot read the kit's regions: {error}") from None
    if len(boxes) != len(records) or not all(isinstance(box, list) and len(box) == 4 for box in boxes):
        raise PcellError(f"{regions}: {len(boxes)} region boxes for {len(records)} records")
    return [tuple(box) for box in boxes]


# extraction

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PcellError("PDK_ROOT is not set")
    folder = os.path.join(root, tech.KIT, "libs.tech", "klayout")
    if not os.path.isdir(folder):
        raise PcellError(f"no kit KLayout folder {folder}")
    return folder


def deck_path():
    path = os.path.join(kit_folder(), "tech", "lvs", "sg13g2.lvs")
    if not os.path.isfile(path):
        raise PcellError(f"no LVS deck {path}")
    return path


def klayout(arguments, out, stem):
    """Run klayout with the kit on its path and a home and temporary folder of our own."""
    if shutil.which("klayout") is None:
        raise PcellError("klayout is not on PATH")
    home, scratch = os.path.join(out, "klayout_home"), os.path.join(out, "tmp")
    os.makedirs(home, exist_ok=True)
    os.makedirs(scratch, exist_ok=True)
    # The kit's PCell library writes preprocessed modules to the temporary folder under fixed
    # names, so two runs at once would overwrite each other's; each run gets its own folder.
    environment = dict(os.environ, KLAYOUT_HOME=os.path.abspath(home), KLAYOUT_PATH=kit_folder(),
                       TMPDIR=os.path.abspath(scratch))
    transcript = os.path.join(out, f"{stem}.txt")
    try:
        with open(transcript, "w") as handle:
            finished = subprocess.run(["klayout", *arguments], stdout=handle, stderr=subprocess.STDOUT,
                                      env=environment, cwd=out, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PcellError(f"klayout {stem} ran past {TIMEOUT} s; see {transcript}") from None
    if finished.returncode != 0:
        with open(transcript) as handle:
            tail = handle.read().strip().splitlines()[-5:]
        raise PcellError(f"klayout {stem} ended with status {finished.returncode}; see {transcript}: "
                         + " | ".join(tail))


def extract(gds, top, out, stem):
    """Net-only extraction with the kit's deck. Returns the extracted netlist's path.

    The deck's simplification would merge parallel fingers into one device and lose nf,
    so it is switched off, and the comments give each device's position.
    """
    gds, out = os.path.abspath(gds), os.path.abspath(out)
    netlist, log, report = (os.path.join(out, f"{stem}{suffix}") for suffix in (".cir", ".log", ".lvsdb"))
    for path in (netlist, log, report):
        if os.path.exists(path):
            os.remove(path)
    switches = {"input": gds, "topcell": top, "run_mode": "flat", "net_only": "true", "no_simplify": "true",
                "spice_comments": "true", "report": report, "log": log, "target_netlist": netlist}
    arguments = ["-b", "-r", deck_path()]
    for name, value in switches.items():
        arguments += ["-rd", f"{name}={value}"]
    klayout(arguments, out, f"{stem}_lvs")
    if not os.path.exists(netlist):
        raise PcellError(f"the deck wrote no {netlist}; see {log}")
    return netlist


def _value(path, number, key, text):
    match = re.fullmatch(rf"({NUMBER})([a-z]?)", text)
    if not match or match.group(2) != PARAMETERS[key]:
        raise PcellError(f"{path}:{number}: {key}={text} is not a number in {PARAMETERS[key] or 'no unit'}")
    return float(match.group(1))


def _finger(path, number, line, instance):
    words = line.split()
    name = DEVICE_NAME.fullmatch(words[0])
    if not name or len(words) < 6:
        raise PcellError(f"{path}:{number}: unread device line: {line}")
    d, g, s, b, model = words[1:6]
    if model not in KINDS:
        raise PcellError(f"{path}:{number}: device model {model} is no kit 1.2 V MOS")
    if instance is None or instance[0] != name.group(1) or instance[3] != model:
        raise PcellError(f"{path}:{number}: device {words[0]} does not follow its own position comment")
    values = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or key not in PARAMETERS or key in values:
            raise PcellError(f"{path}:{number}: unread parameter {word!r}")
        values[key] = _value(path, number, key, text)
    if set(values) != set(PARAMETERS):
        raise PcellError(f"{path}:{number}: parameters {sorted(values)}, not {sorted(PARAMETERS)}")
    if values["rfmode"] != 0:
        raise PcellError(f"{path}:{number}: rfmode={values['rfmode']:g} on a plain MOS")
    if values["W"] <= 0 or values["L"] <= 0:
        raise PcellError(f"{path}:{number}: W={values['W']:g}u L={values['L']:g}u")
    return Finger(words[0], model, d, g, s, b, round(values["L"], 4), round(values["W"], 4),
                  instance[1], instance[2])


def read_netlist(path, top):
    """The fingers of an extracted netlist. Any line not understood fails."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PcellError(f"{path}: cannot read the extracted netlist: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PcellError(f"{path}: the extracted netlist is not text") from None

    # continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("+"):
            if not lines:
                raise PcellError(f"{path}:{number}: continuation of nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    fingers, names, instance, place = [], set(), None, "head"
    for number, line in lines:
        if not line:
            continue
        if place == "head":
            if line.startswith("* Extracted by KLayout") or line == f"* cell {top}":
                continue
            if line.split() == [".SUBCKT", top]:
                place = "body"
                continue
        elif place == "body":
            match = INSTANCE.fullmatch(line)
            if match and instance is None:
                instance = (match.group(1), float(match.group(2)), float(match.group(3)), match.group(4))
                continue
            if line.split() == [".ENDS", top] and instance is None:
                place = "tail"
                continue
            if line.startswith("M"):
                finger = _finger(path, number, line, instance)
                if finger.name in names:
                    raise PcellError(f"{path}:{number}: device {finger.name} given twice")
                names.add(finger.name)
                fingers.append(finger)
                instance = None
                continue
        raise PcellError(f"{path}:{number}: unread line: {line}")
    if place != "tail":
        raise PcellError(f"{path}: no complete subcircuit {top}")
    if not fingers:
        raise PcellError(f"{path}: no devices")
    return fingers


# comparison

def by_region(fingers, boxes, path):
    """Fingers sorted into the regions whose box holds their gate."""
    found = [[] for _ in boxes]
    for finger in fingers:
        inside = [index for index, (x0, y0, x1, y1) in enumerate(boxes)
                  if x0 <= finger.x <= x1 and y0 <= finger.y <= y1]
        if len(inside) != 1:
            raise PcellError(f"{path}: device {finger.name} at ({finger.x}, {finger.y}) lies in "
                             f"{len(inside)} regions, not one")
        found[inside[0]].append(finger)
    return found


def groups_by_connection(fingers):
    """Fingers grouped by gate net and the unordered pair of diffusion nets."""
    keyed = {}
    for finger in fingers:
        keyed.setdefault(device_key(finger.g, finger.d, finger.s), []).append(finger)
    return {key: Group.of(members) for key, members in keyed.items()}


def kit_groups(cell_index, records, regions):
    """The kit's fingers of one cell, merged by the key of their record. None marks a record
    whose region extracted nothing."""
    groups = {}
    for (owner, device), fingers in zip(records, regions):
        if owner != cell_index:
            continue
        key = device_key(device.g, device.d, device.s)
        if not fingers or (key in groups and groups[key] is None):
            groups[key] = None
        else:
            group = Group.of(fingers)
            groups[key] = groups[key] + group if key in groups else group
    return groups


def _nets(keys):
    return sorted({key[0] for key in keys} | {net for key in keys for net in key[1]})


def renamings(found, expected):
    """Every one-to-one renaming of extracted nets that turns the found keys into the expected
    ones, each as {expected key: found key}."""
    found_nets, expected_nets = _nets(found), _nets(expected)
    if len(found) != len(expected) or len(found_nets) != len(expected_nets):
        return []
    if len(found_nets) > MAX_NETS:
        raise PcellError(f"{len(found_nets)} nets in one cell are too many to match")
    result = []
    for image in itertools.permutations(expected_nets):
        rename = dict(zip(found_nets, image))
        renamed = {(rename[gate], frozenset(rename[net] for net in diffusions)): (gate, diffusions)
                   for gate, diffusions in found}
        if set(renamed) == set(expected):
            result.append(renamed)
    return result


def compare(cell_name, found, expected):
    """Rows of one cell: our groups keyed by extracted nets against the kit's keyed by record nets.

    The extracted nets carry no names we can trust, so they are matched to the record nets by
    connectivity alone. A symmetric cell matches several ways, and all of them must read alike.
    """
    keys = sorted(expected, key=key_text)
    options = renamings(found, expected)
    if not options:
        rows = [Row(cell_name, key_text(key), None, expected[key], "no net correspondence") for key in keys]
        rows += [Row(cell_name, "extracted " + key_text(key), found[key], None, "no net correspondence")
                 for key in sorted(found, key=key_text)]
        return rows
    readings = [[Row(cell_name, key_text(key), found[option[key]], expected[key]) for key in keys]
                for option in options]
    if any(reading != readings[0] for reading in readings[1:]):
        return [Row(row.cell, row.key, row.ours, row.kit, "nets match several ways that read differently")
                for row in readings[0]]
    return readings[0]


def run(cells, out):
    """Draw, extract and compare every cell. Returns the rows."""
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    ours_gds = os.path.join(out, "ours.gds")
    ours_boxes = write_ours(cells, ours_gds)
    records = kit_records(cells)
    kit_boxes = draw_kit(records, out)

    ours_netlist = extract(ours_gds, OURS_TOP, out, "ours")
    kit_netlist = extract(os.path.join(out, "kit.gds"), KIT_TOP, out, "kit")
    ours = by_region(read_netlist(ours_netlist, OURS_TOP), ours_boxes, ours_netlist)
    kit = by_region(read_netlist(kit_netlist, KIT_TOP), kit_boxes, kit_netlist)

    rows = []
    for index, cell in enumerate(cells):
        rows += compare(cell.name, groups_by_connection(ours[index]), kit_groups(index, records, kit))
    return rows


# report

def _length(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _cells(group):
    if group is None:
        return ["-", "-", "-"]
    return [_length(group.w), "/".join(_length(value) for value in group.lengths), str(group.nf)]


def table(rows):
    header = ["cell", "device", "W ours", "W kit", "L ours", "L kit", "nf ours", "nf kit", "result"]
    lines = []
    for row in rows:
        ours, kit = _cells(row.ours), _cells(row.kit)
        lines.append([row.cell, row.key, ours[0], kit[0], ours[1], kit[1], ours[2], kit[2], row.result()])
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    text = []
    for line in [header] + lines:
        text.append("  ".join(value.ljust(width) if column < 2 or column == 8 else value.rjust(width)
                              for column, (value, width) in enumerate(zip(line, widths))).rstrip())
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.verify.pcell")
    parser.add_argument("--out", default="build/pcell")
    args = parser.parse_args(argv)
    try:
        rows = run(grid_points(), args.out)
    except (PcellError, OSError, ValueError) as error:
        print(f"pcell: cannot compare: {error}")
        return 1
    print(table(rows))
    differ = [row for row in rows if not row.equal]
    cells = len({row.cell for row in rows})
    if differ:
        print(f"pcell: {len(differ)} of {len(rows)} devices in {cells} cells differ from the kit's PCells")
        return 1
    print(f"pcell: all {len(rows)} devices in {cells} cells equal the kit's PCells (W, L, nf)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
