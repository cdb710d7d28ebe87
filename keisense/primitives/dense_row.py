"""A dense row of plain devices: shared diffusion in an order chosen for it, one finger width per device."""

import hashlib
import itertools
from dataclasses import dataclass

from keisense import tech
from keisense.cell import Cell, make_device, name_um
from keisense.primitives.dense_fingers import Gate, Island, draw_dense
from keisense.primitives.device_row import orient

BODY = "B"
# rows up to this many devices are ordered by trying every order
SEARCH_LIMIT = 7


@dataclass(frozen=True)
class DenseDevice:
    """One device of a dense row: total width, fingers, nets and, if not the row's, length."""

    w: float
    nf: int
    d: str
    g: str
    s: str
    l: float = None


def _devices(devices, length):
    found = []
    for index, entry in enumerate(devices, start=1):
        if not isinstance(entry, DenseDevice):
            try:
                entry = DenseDevice(*entry)
            except TypeError:
                raise ValueError(f"device {index} of the row is {entry!r}, not (w, nf, d, g, s[, l])") from None
        for net in (entry.d, entry.g, entry.s):
            if not isinstance(net, str) or not net or net.split() != [net]:
                raise ValueError(f"device {index} of the row has the net name {net!r}")
            if net == BODY:
                raise ValueError(f"device {index} of the row uses {BODY}, which names the body")
        if entry.l is None:
            entry = DenseDevice(entry.w, entry.nf, entry.d, entry.g, entry.s, length)
        found.append(entry)
    return found


def _regions(device, flipped):
    first, second = (device.d, device.s) if flipped else (device.s, device.d)
    return [first if index % 2 == 0 else second for index in range(device.nf + 1)]


def islands(devices):
    """The devices in the given order cut into runs that share diffusion, each run with the
    orientation of its devices (True draws the drain first)."""
    runs, current = [], []
    for device in devices:
        if current and orient(current + [device]) is not None:
            current.append(device)
            continue
        if current:
            runs.append((current, orient(current)))
        current = [device]
    runs.append((current, orient(current)))
    return runs


def best_order(devices):
    """The order of devices that cuts the row into the fewest diffusions, the given order
    winning a tie. Rows longer than SEARCH_LIMIT keep their order."""
    devices = list(devices)
    if len(devices) > SEARCH_LIMIT:
        return devices
    best, fewest = devices, len(islands(devices))
    for order in itertools.permutations(devices):
        count = len(islands(list(order)))
        if count < fewest:
            best, fewest = list(order), count
    return best


def _name(kind, devices, rail, dummies, internal):
    text = ";".join(f"{device.w},{device.nf},{device.l},{device.d},{device.g},{device.s}" for device in devices)
    text += f"|{rail}|{dummies}|{sorted(internal)}"
    digest = hashlib.sha1(text.encode()).hexdigest()[:6]
    counts = "_".join(str(device.nf) for device in devices)
    suffix = "_dummies" if dummies else ""
    return f"dense_row_{kind}_l{name_um(devices[0].l)}_nf{counts}{suffix}_{digest}"


def dense_row(kind, l, devices, rail, dummies=False, internal=(), order=False, kit=tech.KIT):
    """Plain devices in one row, each neighbour pair sharing a region where a net allows.

    devices lists (w, nf, d, g, s) or (w, nf, d, g, s, l) from left to right, w being the
    total width, so every device has a finger width of its own. rail names the net strapped
    on Metal1 below the row. With order the devices are first put in the order that needs the
    fewest diffusion breaks. With dummies every diffusion ends in a dummy finger whose gate
    and outer region sit on the rail. internal names region nets that do not leave the row
    and get no strap where they hold one region.
    """
    devices = _devices(devices, l)
    if not devices:
        raise ValueError("a dense row needs at least one device")
    if not isinstance(rail, str) or not rail or rail == BODY:
        raise ValueError(f"the rail of a dense row is a net name, not {rail!r}")
    for index, device in enumerate(devices, start=1):
        if device.g == rail:
            raise ValueError(f"device {index} has its gate on the rail {rail}; a dense row draws only dummies there")
    if order:
        devices = best_order(devices)
    records = [make_device(kind, device.w, device.l, device.nf, 1, (device.d, device.g, device.s, BODY), kit=kit)
               for device in devices]
    unknown = set(internal) - {net for device in devices for net in (device.d, device.s)}
    if unknown:
        raise ValueError(f"internal names {sorted(unknown)}, which are no region nets of the row")

    cell = Cell(_name(kind, devices, rail, dummies, internal))
    cell.devices += records
    drawn = []
    start = 0
    for run, flags in islands(devices):
        run_records = records[start:start + len(run)]
        start += len(run)
        regions = _regions(run[0], flags[0])
        for device, flag in zip(run[1:], flags[1:]):
            regions += _regions(device, flag)[1:]
        gates = [Gate(device.g, record.finger, record.l) for device, record in zip(run, run_records)
                 for _ in range(device.nf)]
        if dummies:
            first, last = run_records[0], run_records[-1]
            gates = [Gate(rail, first.finger, first.l, True)] + gates + [Gate(rail, last.finger, last.l, True)]
            cell.devices.append(make_device(kind, first.finger, first.l, 1, 1, (regions[0], rail, rail, BODY), kit=kit))
            cell.devices.append(make_device(kind, last.finger, last.l, 1, 1, (regions[-1], rail, rail, BODY), kit=kit))
            regions = [rail] + regions + [rail]
        drawn.append(Island(tuple(gates), tuple(regions)))
    boxes = draw_dense(cell, kind, drawn, rail, internal=internal)

    for net in dict.fromkeys(net for device in devices for net in (device.d, device.g, device.s)):
        if ("track", net) in boxes:
            direction = "inout" if net in boxes["region_x"] else "input"
            cell.add_port(net, "Metal1", boxes[("track", net)], direction=direction)
        elif ("strap", net) in boxes:
            cell.add_port(net, "Metal2", boxes[("strap", net)])
        elif net == rail:
            cell.add_port(net, "Metal1", boxes["rail"])
    if not any(port.name == rail for port in cell.ports):
        cell.add_port(rail, "Metal1", boxes["rail"])
    cell.add_port(BODY, None, None)
    cell.anchors.update(activ=boxes["activ"], boxes=boxes, rail=rail)
    return cell
