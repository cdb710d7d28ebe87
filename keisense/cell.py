"""Cells, device records and the GDS and SPICE writers."""

import datetime
import math
import os
from dataclasses import dataclass, field

import gdstk

from keisense import tech

GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)
# one kit instance with ng fingers, or one instance a finger as Magic extracts them
FORMS = ("ng", "finger")


def format_um(value):
    """A length in um as a SPICE value, for example 0.13 -> 0.13u."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def format_area(value):
    """An area in um2 as a SPICE value, for example 0.095 -> 0.095p."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return f"{text}p"


def name_um(value):
    """A length for a cell name, for example 2.0 -> 2u, 0.13 -> 130n."""
    nanometres = round(value * 1000)
    if nanometres % 1000 == 0:
        return f"{nanometres // 1000}u"
    return f"{nanometres}n"


@dataclass(frozen=True)
class Device:
    """One kit transistor. w is the total width over all fingers, as in the kit's models."""

    model: str
    finger: float
    l: float
    nf: int
    m: int
    d: str
    g: str
    s: str
    b: str

    @property
    def w(self):
        return round(self.nf * self.finger, 4)

    def spice(self, name, form="ng", ends=(True, True)):
        """The instance line, or in the finger form one line for every finger of every copy.

        ends says whether the first region of each copy (a source) and the last one lie at
        an end of the diffusion. Only the finger form reads it.
        """
        if form == "ng":
            return (f"X{name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                    f"w={format_um(self.w)} l={format_um(self.l)} ng={self.nf} m={self.m}")
        if form != "finger":
            raise ValueError(f"unknown netlist form {form!r}: use one of {FORMS}")
        lines = []
        regions = self.finger_regions(ends)
        for copy in range(self.m):
            for index, (drain, source) in enumerate(regions):
                number = copy * self.nf + index + 1
                lines.append(f"X{name}_{number} {self.d} {self.g} {self.s} {self.b} {self.model} "
                             f"w={format_um(self.finger)} l={format_um(self.l)} ng=1 m=1 "
                             f"ad={format_area(drain[0])} as={format_area(source[0])} "
                             f"pd={format_um(drain[1])} ps={format_um(source[1])}")
        return "\n".join(lines)

    def finger_regions(self, ends=(True, True)):
        """((area, perimeter) of the drain, and of the source) of each finger of one copy.

        Regions alternate from a source at the left. A region at an end of the diffusion
        belongs wholly to its finger, and an inner one is split in half between the two
        fingers beside it, as Magic extracts them. Perimeters run all the way round,
        gate edges included, which is Magic's count too.
        """
        first_end, last_end = ends
        end, inner = self._region_shapes()
        shares = []
        for index in range(self.nf + 1):
            at_end = (index == 0 and first_end) or (index == self.nf and last_end)
            area, perimeter = end if at_end else inner
            scale = 1.0 if at_end else 0.5
            shares.append((round(area * scale, 6), round(perimeter * scale, 6)))
        regions = []
        for index in range(self.nf):
            left, right = shares[index], shares[index + 1]
            regions.append((right, left) if index % 2 == 0 else (left, right))
        return regions

    def _region_shapes(self):
        """(area, perimeter) of a whole end region and a whole inner region, as mos_array draws them."""
        # mos_array imports this module, so its geometry is fetched here
        from keisense.primitives.mos_array import PAD, fingers

        row = fingers(self.finger, self.l, 2)
        end_width = row.gate_x[0] - self.l / 2
        inner_width = row.gate_x[1] - row.gate_x[0] - self.l
        height = row.activ_top - row.activ_bottom
        pad = 0.0
        if row.narrow:
            # a dog-bone pad over the contact, taller than the finger
            overlap = min(row.middle + PAD / 2, self.finger) - max(row.middle - PAD / 2, 0.0)
            pad = PAD * (PAD - overlap)
        return tuple((width * self.finger + pad, 2 * (width + height)) for width in (end_width, inner_width))


def make_device(kind, w, l, nf, m, nets, kit=tech.KIT):
    """Check and snap a device's sizes before either view is drawn.

    The finger width is rounded to the grid first and the total width becomes nf times
    that finger, so the GDS and the SPICE carry the same number.
    """
    tech.check_kit(kit)
    if kind not in tech.MODELS:
        raise ValueError(f"unknown device kind {kind!r}: use one of {sorted(tech.MODELS)}")
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf must be a whole number of at least 1, not {nf!r}")
    if not isinstance(m, int) or m < 1:
        raise ValueError(f"m must be a whole number of at least 1, not {m!r}")
    if not tech.MIN_LENGTH - 1e-9 <= l <= tech.MAX_LENGTH:
        raise ValueError(f"l = {l} um is outside {tech.MIN_LENGTH} to {tech.MAX_LENGTH} um")
    if not tech.on_grid(l):
        raise ValueError(f"l = {l} um is not on the {tech.GRID} um grid")
    finger = tech.snap(w / nf)
    if not tech.MIN_FINGER - 1e-9 <= finger <= tech.MAX_FINGER:
        raise ValueError(f"finger width {finger} um (w = {w} um over {nf} fingers) is outside "
                         f"{tech.MIN_FINGER} to {tech.MAX_FINGER} um")
    if finger < tech.NARROW_FINGER - 1e-9:
        steps = finger / tech.NARROW_STEP
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"finger width {finger} um is under {tech.NARROW_FINGER} um and not a "
                             f"multiple of {tech.NARROW_STEP * 1000:.0f} nm, which the kit cannot contact")
    d, g, s, b = nets
    return Device(tech.MODELS[kind], finger, tech.snap(l), nf, m, d, g, s, b)


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    layer: str
    box: tuple


@dataclass
class Placement:
    cell: "Cell"
    origin: tuple
    nets: dict
    # the part of a block the instance belongs to, for studies that split figures by part
    group: str = ""
    # drawn mirrored about the x axis of the subcell, then moved to origin
    reflected: bool = False


@dataclass
class Cell:
    name: str
    gds: gdstk.Cell = None
    devices: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    placements: list = field(default_factory=list)
    # named boxes that a parent routes to, such as the gate strap
    anchors: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.gds is None:
            self.gds = gdstk.Cell(self.name)

    # drawing

    def rect(self, layer, x0, y0, x1, y1):
        """Draw a rectangle, every edge snapped to the grid."""
        x0, x1 = sorted((tech.snap(x0), tech.snap(x1)))
        y0, y1 = sorted((tech.snap(y0), tech.snap(y1)))
        if x1 - x0 < tech.GRID / 2 or y1 - y0 < tech.GRID / 2:
            raise ValueError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        number, datatype = tech.LAYERS[layer]
        self.gds.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def polygon(self, layer, polygon):
        number, datatype = tech.LAYERS[layer]
        points = [(tech.snap(x), tech.snap(y)) for x, y in polygon.points]
        self.gds.add(gdstk.Polygon(points, layer=number, datatype=datatype))

    def place(self, cell, x=0.0, y=0.0, nets=None, group="", reflect=False):
        """Place a subcell. nets maps its port names to nets of this cell. With reflect the
        subcell is mirrored about its own x axis (y to -y) before it moves to (x, y)."""
        nets = dict(nets or {})
        names = {port.name for port in cell.ports}
        unknown = set(nets) - names
        if unknown:
            raise ValueError(f"{self.name}: {cell.name} has no port {sorted(unknown)}")
        origin = (tech.snap(x), tech.snap(y))
        self.gds.add(gdstk.Reference(cell.gds, origin, x_reflection=reflect))
        self.placements.append(Placement(cell, origin, nets, group, reflect))
        return origin

    def add_port(self, name, layer, box, direction="inout"):
        if any(port.name == name for port in self.ports):
            raise ValueError(f"{self.name}: port {name} given twice")
        if box is not None:
            box = tuple(tech.snap(value) for value in box)
        self.ports.append(Port(name, direction, layer, box))

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.name} has no port {name}")

    def bbox(self):
        box = self.gds.bounding_box()
        if box is None:
            raise ValueError(f"{self.name} is empty")
        (x0, y0), (x1, y1) = box
        return (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))

    def area(self):
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0)

    # netlist

    def has_devices(self):
        return bool(self.devices) or any(p.cell.has_devices() for p in self.placements)

    def subcircuits(self, form="ng"):
        """This cell's subcircuit and those it instantiates, each once, callees first."""
        if form not in FORMS:
            raise ValueError(f"unknown netlist form {form!r}: use one of {FORMS}")
        seen = {}
        self._collect(seen, form)
        return list(seen.values())

    def _collect(self, seen, form):
        for placement in self.placements:
            if placement.cell.has_devices():
                placement.cell._collect(seen, form)
        if self.name not in seen:
            seen[self.name] = self._subckt(form)

    def diffusion_ends(self, device):
        """Whether the first and the last region of device lie at an end of its diffusion.

        This follows how the primitives draw. A cell's only device (mos_array) owns both
        ends of every copy. In a matched row the end dummies (one finger, gate on the
        source) own the ends with their sources, and every other device sits inside.
        """
        if len(self.devices) == 1:
            return (True, True)
        if device.nf == 1 and device.g == device.s:
            return (True, False)
        return (False, False)

    def _subckt(self, form="ng"):
        lines = [f".subckt {self.name} {' '.join(port.name for port in self.ports)}"]
        for index, device in enumerate(self.devices, start=1):
            lines.append(device.spice(f"M{index}", form, self.diffusion_ends(device)))
        count = 0
        for placement in self.placements:
            sub = placement.cell
            if not sub.has_devices():
                continue
            count += 1
            missing = [port.name for port in sub.ports if port.name not in placement.nets]
            if missing:
                raise ValueError(f"{self.name}: ports {missing} of {sub.name} are not connected")
            pins = " ".join(placement.nets[port.name] for port in sub.ports)
            lines.append(f"X{count} {pins} {sub.name}")
        lines.append(".ends")
        return "\n".join(lines)

    def spice(self, form="ng"):
        head = f"* {self.name}: written by keisense from its device records\n"
        if form != "ng":
            head += f"* netlist form: {form}\n"
        return head + "\n\n".join(self.subcircuits(form)) + "\n"

    # files

    def labelled_gds(self):
        """The top cell with a pin shape and a text for every port.

        Labels go in the top cell only, because the sign-off LVS reads them there and a
        label left in a subcell would name a net of the parent.
        """
        top = self.gds.copy(self.name)
        for port in self.ports:
            if port.layer is None:
                continue
            number, _ = tech.LAYERS[port.layer]
            x0, y0, x1, y1 = port.box
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=tech.PIN_DATATYPE))
            top.add(gdstk.Label(port.name, ((x0 + x1) / 2, (y0 + y1) / 2),
                                layer=number, texttype=tech.TEXT_DATATYPE))
        return top

    def write_gds(self, path):
        subcells = _subcells(self.gds)
        names = [cell.name for cell in subcells] + [self.name]
        clashes = sorted({name for name in names if names.count(name) > 1})
        if clashes:
            raise ValueError(f"{self.name}: different cells share the names {clashes}; place one cell twice instead")
        top = self.labelled_gds()
        library = gdstk.Library("keisense", unit=1e-6, precision=1e-9)
        library.add(top, *sorted(subcells, key=lambda cell: cell.name))
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        library.write_gds(path, timestamp=GDS_TIMESTAMP)

    def write_spice(self, path, form="ng"):
        text = self.spice(form)
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)


def _subcells(cell):
    """Every distinct cell object below cell. gdstk's own list merges cells by name."""
    found = {}
    stack = [reference.cell for reference in cell.references]
    while stack:
        sub = stack.pop()
        if id(sub) not in found:
            found[id(sub)] = sub
            stack.extend(reference.cell for reference in sub.references)
    return list(found.values())


def contact_count(length, size, space, margin):
    """How many cuts of size and space fit in length with margin at both ends."""
    return max(0, math.floor((length - 2 * margin + space) / (size + space) + 1e-9))


def cut_row(start, stop, size, space, margin):
    """Centres of the cuts that fit between start and stop, centred as a group."""
    count = contact_count(stop - start, size, space, margin)
    if count == 0:
        return []
    span = count * size + (count - 1) * space
    slack = math.floor(((stop - start - 2 * margin - span) / 2) / tech.GRID + 1e-9) * tech.GRID
    first = start + margin + slack + size / 2
    return [tech.snap(first + index * (size + space)) for index in range(count)]
