"""The project's own layout rules: dummies at the ends of matched groups, equal pair halves, closed rings.

python -m keisense.verify.rules build/gds/*.gds
"""

import argparse
import os
import sys
from collections import defaultdict
from dataclasses import dataclass, replace

import klayout.db as kdb

from keisense import tech

# gaps of a ring up to twice this are located; a wider one is still reported, at the ring
GAP_SEARCH_UM = 0.5


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finger:
    centre: tuple
    gate: int
    # diffusion nets before and after the gate along the row
    left: int
    right: int
    dummy: bool = False

    @property
    def sides(self):
        return tuple(sorted({self.left, self.right} - {None}))


@dataclass
class Drain:
    area: float = 0.0
    perimeter: float = 0.0
    gate_edges: int = 0


def _load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(True)
    return layout, top


class Extraction:
    """Nets of the flattened cell from diffusion, poly, contacts and the metal stack."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        def layer(name):
            number, datatype = tech.LAYERS[name]
            return self.l2n.make_polygon_layer(layout.layer(number, datatype), name)

        self.activ = layer("Activ")
        self.poly = layer("GatPoly")
        conductors = [layer(name) for name in ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                                                "Via3", "Metal4", "Via4", "Metal5"]]
        self.gates = self.activ & self.poly
        self.diffusion = self.activ - self.poly
        self.l2n.register(self.gates, "gate")
        self.l2n.register(self.diffusion, "diffusion")

        stack = [self.diffusion, *conductors]
        for region in [self.poly, *stack]:
            self.l2n.connect(region)
        self.l2n.connect(self.poly, conductors[0])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()
        self._ids = {}

    def net(self, region, polygon):
        """A stable number for the net under a point inside polygon."""
        point = _inside(polygon)
        net = self.l2n.probe_net(region, point)
        if net is None:
            raise RuleError(f"no net at {self.place(point)}")
        return self._ids.setdefault(net.cluster_id, len(self._ids))

    def um(self, value):
        return round(value * self.dbu, 4)

    def place(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)}) um"


def _inside(polygon):
    """A point strictly inside polygon: the mean corner of its largest convex piece."""
    pieces = kdb.Region(polygon).decompose_convex_to_region()
    best = max(pieces.each(), key=lambda piece: piece.area(), default=None)
    if best is None:
        raise RuleError("an empty shape")
    points = list(best.each_point_hull())
    return kdb.Point(round(sum(point.x for point in points) / len(points)),
                     round(sum(point.y for point in points) / len(points)))


def _rows(extraction):
    """Fingers of each diffusion island, in order along the island."""
    islands = list(extraction.activ.merged().each())
    diffusion = list(extraction.diffusion.merged().each())
    diffusion_nets = [extraction.net(extraction.diffusion, piece) for piece in diffusion]
    rows = []
    for island in islands:
        gates = [gate for gate in extraction.gates.merged().each() if island.inside(gate.bbox().center())]
        # The gates' own spread gives the direction of the row, because a row of few tall
        # fingers is taller than it is wide.
        centres = [gate.bbox().center() for gate in gates]
        along_x = not centres or (max(point.x for point in centres) - min(point.x for point in centres)
                                  >= max(point.y for point in centres) - min(point.y for point in centres))
        own = [(kdb.Region(piece), net) for piece, net in zip(diffusion, diffusion_nets)
               if island.inside(_inside(piece))]
        fingers = []
        for gate in gates:
            centre = gate.bbox().center()
            touching = kdb.Region(gate).sized(1)
            left = right = None
            for piece, net in own:
                contact = piece & touching
                if contact.is_empty():
                    continue
                middle = contact.bbox().center()
                if (middle.x < centre.x) if along_x else (middle.y < centre.y):
                    left = net
                else:
                    right = net
            fingers.append(Finger((centre.x, centre.y), extraction.net(extraction.poly, gate), left, right))
        fingers.sort(key=lambda finger: finger.centre[0] if along_x else finger.centre[1])
        rows.append((island, fingers))
    return rows, diffusion, diffusion_nets


def _markers(layout, top):
    """Every marker shape as drawn. They are not merged, because two matched groups that
    share a diffusion abut and must stay two groups."""
    number, datatype = tech.LAYERS[tech.MATCH_MARKER]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [shape.polygon for shape in top.shapes(index).each() if shape.is_box() or shape.is_polygon()]


def matched_groups(rows, markers):
    """The fingers of each matched group: those of one diffusion under one marker.

    Only a matched primitive draws the marker, so a plain row of devices is never a group,
    however alike its devices are. Returns (marker, island, fingers) for every diffusion
    that a marker covers, and (marker, None, []) for a marker that covers no gate.
    """
    groups = []
    for marker in markers:
        found = False
        for island, fingers in rows:
            inside = [finger for finger in fingers if marker.inside(kdb.Point(*finger.centre))]
            if inside:
                groups.append((marker, island, _mark_dummies(inside)))
                found = True
        if not found:
            groups.append((marker, None, []))
    return groups


def _mark_dummies(fingers):
    """A dummy is an end finger of a group whose gate is on its outer region's net, where
    that net also reaches another region of the group and is the gate of no inner finger.
    So a diode-connected device at an end, whose gate is its own outer drain, is no dummy,
    and neither is a device whose source is its drain while its gate is a net of its own."""
    regions = [fingers[0].left] + [finger.right for finger in fingers]
    inner_gates = {finger.gate for finger in fingers[1:-1]}

    def dummy(finger, outer, others):
        return outer is not None and finger.gate == outer and outer in others and outer not in inner_gates

    marked = list(fingers)
    marked[0] = replace(marked[0], dummy=dummy(fingers[0], regions[0], regions[1:]))
    marked[-1] = replace(marked[-1], dummy=dummy(fingers[-1], regions[-1], regions[:-1]))
    return marked


def _devices(fingers):
    devices = defaultdict(list)
    for finger in fingers:
        if not finger.dummy:
            devices[(finger.gate, finger.sides)].append(finger)
    return devices


def _drains(extraction, marker, fingers, devices, diffusion, diffusion_nets):
    """Drain area, perimeter and bordering gate edges of each device of a pair, counted
    under the pair's marker."""
    (first, second), dummy_gates = devices, {finger.gate for finger in fingers if finger.dummy}
    source = set(first[1]) & set(second[1])
    # Two devices in series share a node too. A pair's dummies sit either on its source or,
    # in the dense style, on a rail that neither device touches; a series stack's dummies
    # sit on the tail, which one of its devices touches.
    on_rail = not dummy_gates & (set(first[1]) | set(second[1]))
    if len(source) != 1 or (dummy_gates and not (source <= dummy_gates or on_rail)):
        return None
    # a device whose drain is its source, such as a MOS capacitor, has no drain to compare
    if any(len(set(sides) - source) != 1 for _, sides in devices):
        return None
    gates = extraction.gates.merged()
    result = []
    for _, sides in devices:
        (drain_net,) = set(sides) - source
        drain = Drain()
        for piece, net in zip(diffusion, diffusion_nets):
            if net != drain_net or not marker.inside(_inside(piece)):
                continue
            drain.area += piece.area() * extraction.dbu ** 2
            drain.perimeter += piece.perimeter() * extraction.dbu
            drain.gate_edges += (gates & kdb.Region(piece).sized(1)).count()
        result.append(drain)
    return result


def compare_halves(first, second):
    """Where the drains of a pair's two devices differ, the first device being the one
    whose finger comes first along the row."""
    findings = []
    if abs(first.area - second.area) > 1e-6:
        findings.append(f"pair halves differ in drain area, {first.area:.4f} against {second.area:.4f} um2")
    if abs(first.perimeter - second.perimeter) > 1e-6:
        findings.append(f"pair halves differ in drain perimeter, {first.perimeter:.4f} against "
                        f"{second.perimeter:.4f} um")
    if first.gate_edges != second.gate_edges:
        findings.append(f"pair halves differ in gate edges on the drain, {first.gate_edges} against "
                        f"{second.gate_edges}")
    return findings


def _ring_findings(name, extraction, rows):
    findings = []
    tied = [island for island, fingers in rows if not fingers]
    closed = [island for island in tied if island.holes() > 0]
    for island, fingers in rows:
        if not fingers:
            continue
        centre = island.bbox().center()
        if any(_hole_holds(ring, island) for ring in closed):
            continue
        around = [ring for ring in tied if ring.holes() == 0 and ring.bbox().contains(centre)]
        if not around:
            findings.append(f"{name}: no ring around the diffusion at {extraction.place(centre)}")
            continue
        for ring in around:
            findings.append(f"{name}: ring gap at {_gap_place(extraction, ring)}")
    return findings


def _hole_holds(ring, island):
    for index in range(ring.holes()):
        hole = kdb.Polygon(list(ring.each_point_hole(index)))
        if island.bbox().inside(hole.bbox()):
            return True
    return False


def _gap_place(extraction, ring):
    grow = round(GAP_SEARCH_UM / extraction.dbu)
    shape = kdb.Region(ring)
    gap = shape.sized(grow).sized(-grow) - shape
    if gap.is_empty():
        box = ring.bbox()
    else:
        box = gap.bbox()
    return (f"({extraction.um(box.left)}, {extraction.um(box.bottom)}) to "
            f"({extraction.um(box.right)}, {extraction.um(box.top)}) um")


def check(path):
    """Findings of one GDS, one line each. Anything that cannot be read raises RuleError."""
    return inspect(path)[0]


def inspect(path):
    """The findings of one GDS and the number of its matched rows, one for each diffusion
    under a matched-group marker."""
    layout, top = _load(path)
    name = top.name
    extraction = Extraction(layout, top)
    rows, diffusion, diffusion_nets = _rows(extraction)
    if not any(fingers for _, fingers in rows):
        raise RuleError(f"{path}: no transistor in {name}")
    findings = []

    groups = matched_groups(rows, _markers(layout, top))
    for marker, island, fingers in groups:
        if island is None:
            findings.append(f"{name}: matched-group marker over no gate at {extraction.place(marker.bbox().center())}")
            continue
        for end, finger in (("left", fingers[0]), ("right", fingers[-1])):
            if not finger.dummy:
                place = extraction.place(kdb.Point(*finger.centre))
                findings.append(f"{name}: missing dummy at the {end} end of the row, gate at {place}")
        devices = _devices(fingers)
        counts = {len(members) for members in devices.values()}
        if len(devices) != 2 or len(counts) != 1:
            continue
        drains = _drains(extraction, marker, fingers, list(devices), diffusion, diffusion_nets)
        if drains is None:
            continue
        place = extraction.place(island.bbox().center())
        findings += [f"{name}: {finding}, row at {place}" for finding in compare_halves(*drains)]

    findings += _ring_findings(name, extraction, rows)
    return findings, sum(island is not None for _, island, _ in groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keisense.verify.rules")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed, total = False, 0
    for path in args.gds:
        try:
            findings, groups = inspect(path)
        except RuleError as error:
            print(f"rules: cannot check: {error}")
            failed = True
            continue
        for finding in findings:
            print(f"rules: {finding}")
        failed |= bool(findings)
        total += groups
    print(f"rules: {len(args.gds)} layouts, {total} matched rows, {'findings above' if failed else 'clean'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
