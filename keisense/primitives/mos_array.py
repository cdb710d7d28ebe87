"""Multi-finger MOS array with source, drain and gate straps."""

from dataclasses import dataclass

from keisense import tech
from keisense.cell import Cell, cut_row, make_device, name_um

CONTACT = tech.rule("Cnt.a")
CONTACT_SPACE = tech.rule("Cnt.b")
CONTACT_ENCLOSURE = tech.rule("Cnt.c")
CONTACT_TO_GATE = tech.rule("Cnt.f")
POLY_TO_ACTIV = tech.rule("Gat.d")
END_CAP = tech.rule("Gat.c")
METAL1_CAP = tech.rule("M1.c1")
METAL1_SPACE = tech.rule("M1.e")
VIA1 = tech.rule("V1.a")
VIA1_ENCLOSURE = tech.rule("V1.c")
VIA1_CAP = tech.rule("V1.c1")

# Activ pad around one contact, and the M1 straps
PAD = CONTACT + 2 * CONTACT_ENCLOSURE
SOURCE_COLUMN = CONTACT
DRAIN_COLUMN = VIA1 + 2 * VIA1_ENCLOSURE
STRAP = CONTACT + 2 * METAL1_CAP
DRAIN_STRAP = VIA1 + 2 * VIA1_CAP
# The gate M1 strap keeps 0.24 um from the drain columns so that a via stack's
# Metal2 plate, drawn level with it, clears the drain strap under Mn.e.
GATE_STRAP_SPACE = tech.rule("Mn.e")


def _min_length(length, width, area):
    return max(length, area / width)


@dataclass(frozen=True)
class Fingers:
    """Geometry of count gates on one diffusion from x = 0, which every finger drawer shares.

    centres holds the count + 1 contact columns of the diffusion regions, gate_x the gate
    centres. A finger narrower than a contact pad gets a pad at each contact (dog bone).
    """

    finger: float
    count: int
    narrow: bool
    width: float
    middle: float
    contacts_y: list
    activ_bottom: float
    activ_top: float
    column_bottom: float
    column_top: float
    drain_bottom: float
    drain_top: float
    centres: list
    gate_x: list

    def draw_contacts(self, cell, x=0.0):
        """The region contacts, and the dog-bone pads, of one copy at x. Returns the centres."""
        centres = [x + centre for centre in self.centres]
        for index, centre in enumerate(centres):
            if self.narrow:
                if index == 0:
                    pad_x0 = x
                elif index == self.count:
                    pad_x0 = x + self.width - PAD
                else:
                    pad_x0 = centre - PAD / 2
                cell.rect("Activ", pad_x0, self.middle - PAD / 2, pad_x0 + PAD, self.middle + PAD / 2)
            for contact_y in self.contacts_y:
                cell.rect("Cont", centre - CONTACT / 2, contact_y - CONTACT / 2,
                          centre + CONTACT / 2, contact_y + CONTACT / 2)
        return centres


def fingers(finger, length, count):
    """The shared geometry of count fingers of one width and length."""
    narrow = finger < PAD - 1e-9
    if narrow:
        inner = max(2 * CONTACT_TO_GATE + CONTACT, PAD + 2 * POLY_TO_ACTIV)
        outer = max(CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE, PAD + POLY_TO_ACTIV)
    else:
        inner = 2 * CONTACT_TO_GATE + CONTACT
        outer = CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE
    edge_contact = CONTACT_ENCLOSURE + CONTACT / 2
    width = 2 * outer + count * length + (count - 1) * inner

    middle = tech.snap(finger / 2)
    if narrow:
        contacts_y = [middle]
        activ_bottom = min(0.0, middle - PAD / 2)
        activ_top = max(finger, middle + PAD / 2)
    else:
        contacts_y = cut_row(0.0, finger, CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE)
        activ_bottom, activ_top = 0.0, finger
    column_bottom = contacts_y[0] - CONTACT / 2 - METAL1_CAP
    column_top = contacts_y[-1] + CONTACT / 2 + METAL1_CAP

    # drain columns also hold a Via1 at the middle and must meet the M1 area rule
    drain_bottom = min(column_bottom, middle - VIA1 / 2 - VIA1_CAP)
    drain_top = max(column_top, middle + VIA1 / 2 + VIA1_CAP)
    drain_height = _min_length(drain_top - drain_bottom, DRAIN_COLUMN, tech.rule("M1.d"))
    grow = tech.snap_up((drain_height - (drain_top - drain_bottom)) / 2)

    centres = [edge_contact]
    for index in range(1, count):
        centres.append(outer + index * length + (index - 1) * inner + inner / 2)
    centres.append(width - edge_contact)
    gate_x = [outer + index * (length + inner) + length / 2 for index in range(count)]
    return Fingers(finger, count, narrow, width, middle, contacts_y, activ_bottom, activ_top, column_bottom,
                   column_top, drain_bottom - grow, drain_top + grow, centres, gate_x)


def mos_array(kind, w, l, nf=1, m=1, kit=tech.KIT):
    """nf fingers of total width w on one diffusion, m copies side by side.

    Sources are strapped on Metal1 below the diffusion, gates on Metal1 above it, and
    drains on Metal2 over it through one Via1 a drain. The body is left to the ring
    or well that the parent draws.
    """
    device = make_device(kind, w, l, nf, m, ("D", "G", "S", "B"), kit=kit)
    finger, length = device.finger, device.l
    name = f"mos_array_{kind}_w{name_um(device.w)}_l{name_um(length)}_nf{nf}_m{m}"
    cell = Cell(name)
    cell.devices.append(device)

    geometry = fingers(finger, length, nf)
    copy_width = geometry.width
    pitch = tech.snap(copy_width + tech.rule("Act.b"))
    middle, activ_bottom, activ_top = geometry.middle, geometry.activ_bottom, geometry.activ_top
    column_top, drain_bottom, drain_top = geometry.column_top, geometry.drain_bottom, geometry.drain_top
    via_y = middle

    top_of_columns = max(column_top, drain_top)
    pad_bottom = tech.snap_up(max(activ_top + tech.rule("Cnt.e") - tech.rule("Cnt.d"),
                                  top_of_columns + GATE_STRAP_SPACE + STRAP / 2 - PAD / 2))
    gate_contact_y = pad_bottom + PAD / 2
    source_top = drain_bottom - METAL1_SPACE
    poly_bottom = activ_bottom - END_CAP

    sources, drains, gates = [], [], []
    for copy in range(m):
        x = copy * pitch
        cell.rect("Activ", x, 0.0, x + copy_width, finger)
        centres = geometry.draw_contacts(cell, x)
        gates += [x + gate for gate in geometry.gate_x]

        for index, centre in enumerate(centres):
            if index % 2 == 0:
                sources.append(centre)
                cell.rect("Metal1", centre - SOURCE_COLUMN / 2, source_top - STRAP / 2,
                          centre + SOURCE_COLUMN / 2, column_top)
            else:
                drains.append(centre)
                cell.rect("Metal1", centre - DRAIN_COLUMN / 2, drain_bottom,
                          centre + DRAIN_COLUMN / 2, drain_top)
                cell.rect("Via1", centre - VIA1 / 2, via_y - VIA1 / 2,
                          centre + VIA1 / 2, via_y + VIA1 / 2)

    pad_width = max(length, PAD)
    for gate in gates:
        cell.rect("GatPoly", gate - length / 2, poly_bottom, gate + length / 2, pad_bottom)
        cell.rect("GatPoly", gate - pad_width / 2, pad_bottom, gate + pad_width / 2, pad_bottom + PAD)
        cell.rect("Cont", gate - CONTACT / 2, gate_contact_y - CONTACT / 2,
                  gate + CONTACT / 2, gate_contact_y + CONTACT / 2)

    gate_strap = _strap(cell, "Metal1", gates[0] - CONTACT / 2 - METAL1_CAP,
                        gates[-1] + CONTACT / 2 + METAL1_CAP, gate_contact_y, STRAP, tech.rule("M1.d"))
    source_strap = _strap(cell, "Metal1", sources[0] - SOURCE_COLUMN / 2, sources[-1] + SOURCE_COLUMN / 2,
                          source_top - STRAP / 2, STRAP, tech.rule("M1.d"))
    drain_strap = _strap(cell, "Metal2", drains[0] - VIA1 / 2 - VIA1_CAP, drains[-1] + VIA1 / 2 + VIA1_CAP,
                         via_y, DRAIN_STRAP, tech.rule("Mn.d"))

    if kind == "pmos":
        implant = tech.rule("pSD.i")
        cell.rect("pSD", -implant, activ_bottom - implant,
                  (m - 1) * pitch + copy_width + implant, activ_top + implant)

    cell.add_port("D", "Metal2", drain_strap)
    cell.add_port("G", "Metal1", gate_strap, direction="input")
    cell.add_port("S", "Metal1", source_strap)
    cell.add_port("B", None, None)
    cell.anchors.update(activ=(0.0, activ_bottom, (m - 1) * pitch + copy_width, activ_top),
                        gate_strap=gate_strap, source_strap=source_strap, drain_strap=drain_strap)
    return cell


def _strap(cell, layer, x0, x1, y, height, area):
    """A horizontal strap centred on y, lengthened to the area rule."""
    length = _min_length(x1 - x0, height, area)
    extra = tech.snap_up((length - (x1 - x0)) / 2)
    return cell.rect(layer, x0 - extra, y - height / 2, x1 + extra, y + height / 2)
