"""A row of devices on one diffusion, neighbours sharing a source or drain region."""

import hashlib
from dataclasses import dataclass

from keisense import tech
from keisense.cell import Cell, make_device, name_um
from keisense.primitives.finger_row import SIDES, draw_row

BODY = "B"
# one source strapped on Metal1 and a Metal2 drain strap on each side
MAX_DRAINS = len(SIDES)


@dataclass(frozen=True)
class RowDevice:
    """One device of a row as the caller gives it: total width, fingers and nets."""

    w: float
    nf: int
    d: str
    g: str
    s: str


def _row_devices(devices):
    found = []
    for index, entry in enumerate(devices, start=1):
        if isinstance(entry, RowDevice):
            found.append(entry)
            continue
        try:
            w, nf, d, g, s = entry
        except (TypeError, ValueError):
            raise ValueError(f"device {index} of the row is {entry!r}, not (w, nf, d, g, s)") from None
        found.append(RowDevice(w, nf, d, g, s))
    for index, device in enumerate(found, start=1):
        for net in (device.d, device.g, device.s):
            if not isinstance(net, str) or not net or net.split() != [net]:
                raise ValueError(f"device {index} of the row has the net name {net!r}")
            if net == BODY:
                raise ValueError(f"device {index} of the row uses {BODY}, which names the body")
    return found


def _regions(device, flipped, nf):
    first, second = (device.d, device.s) if flipped else (device.s, device.d)
    return [first if index % 2 == 0 else second for index in range(nf + 1)]


def orient(devices, ends=None):
    """Which devices draw their drain first, so that every pair of neighbours shares its
    middle region, with the fewest devices turned round. ends, if given, is the net that
    both ends of the row must take. Returns a list of flags, or None if no orientation fits.
    """
    choices = [(False,) if device.d == device.s else (False, True) for device in devices]
    # best[index][flipped] = (devices turned, flag of the previous device)
    best = []
    for index, device in enumerate(devices):
        row = {}
        for flipped in choices[index]:
            regions = _regions(device, flipped, device.nf)
            if index == 0:
                if ends is None or regions[0] == ends:
                    row[flipped] = (int(flipped), None)
                continue
            previous = devices[index - 1]
            options = [(cost + int(flipped), before) for before, (cost, _) in best[-1].items()
                       if _regions(previous, before, previous.nf)[-1] == regions[0]]
            if options:
                row[flipped] = min(options)
        if not row:
            return None
        best.append(row)

    last = devices[-1]
    final = [(cost, flipped) for flipped, (cost, _) in best[-1].items()
             if ends is None or _regions(last, flipped, last.nf)[-1] == ends]
    if not final:
        return None
    flags = [min(final)[1]]
    for index in range(len(devices) - 1, 0, -1):
        flags.append(best[index][flags[-1]][1])
    return flags[::-1]


def _source_candidates(devices, region_nets, gate_nets):
    """Region nets that can take the source strap, the most common source first."""
    as_source = {net: sum(device.s == net for device in devices) for net in region_nets}
    order = {net: index for index, net in enumerate(region_nets)}
    candidates = [net for net in region_nets if net not in gate_nets]
    return sorted(candidates, key=lambda net: (-as_source[net], order[net]))


def _name(kind, finger, length, devices, dummies, drawing=""):
    counts = "_".join(str(device.nf) for device in devices)
    nets = ";".join(f"{device.d},{device.g},{device.s}" for device in devices) + drawing
    digest = hashlib.sha1(nets.encode()).hexdigest()[:6]
    suffix = "_dummies" if dummies else ""
    return f"device_row_{kind}_w{name_um(finger)}_l{name_um(length)}_nf{counts}{suffix}_{digest}"


def _given_tracks(tracks, gate_nets, drains):
    """The caller's gate tracks, checked against the row's gate and drain nets."""
    if set(tracks) != set(gate_nets):
        raise ValueError(f"tracks name {sorted(tracks)}, but the row's gate nets are {sorted(gate_nets)}")
    for net, track in tracks.items():
        try:
            side, index = track
        except (TypeError, ValueError):
            raise ValueError(f"the track of {net} is {track!r}, not (side, index)") from None
        if side not in SIDES or not isinstance(index, int) or index < 0:
            raise ValueError(f"the track of {net} is {track!r}: side one of {SIDES} and index 0 or more")
        if net in drains and side != drains[net]:
            raise ValueError(f"{net} is a gate and a drain of the row, so its track goes {drains[net]}, not {side}")
    places = [tuple(track) for track in tracks.values()]
    if len(set(places)) != len(places):
        raise ValueError(f"two gate nets of the row share a track: {tracks}")
    return dict(tracks)


def device_row(kind, l, devices, dummies=False, kit=tech.KIT, flipped=None, source=None, tracks=None):
    """Devices side by side on one diffusion, each neighbour pair sharing one region.

    devices lists (w, nf, d, g, s) from left to right, w being the total width. Every
    device has the same finger width. A device is turned round (its drain drawn first)
    where that lets it share a region with its neighbour, and the device records keep the
    nets as given. The row's regions may take three nets at most: the source, strapped on
    Metal1, and up to two drains, each on a Metal2 strap. Every gate net gets a Metal1
    track. With dummies, both ends of the row must be on the source, and a one-finger
    dummy whose gate and outer side are on the source sits at each end.

    A block that lays several rows side by side may fix the drawing: flipped gives each
    device's orientation (True draws its drain first), source the net of the Metal1 strap
    and tracks each gate net's (side, index). Each is checked and used as given.
    """
    devices = _row_devices(devices)
    if not devices:
        raise ValueError("a device row needs at least one device")
    records = [make_device(kind, device.w, l, device.nf, 1, (device.d, device.g, device.s, BODY), kit=kit)
               for device in devices]
    finger, length = records[0].finger, records[0].l
    for index, record in enumerate(records[1:], start=2):
        if record.finger != finger:
            raise ValueError(f"a device row has one finger width: device 1 has {finger} um fingers and "
                             f"device {index} {record.finger} um; split the row")

    for index, (left, right) in enumerate(zip(devices, devices[1:]), start=1):
        if not {left.d, left.s} & {right.d, right.s}:
            raise ValueError(f"devices {index} ({left.d}, {left.s}) and {index + 1} ({right.d}, {right.s}) "
                             f"share no source or drain net; split the row")

    region_nets = list(dict.fromkeys(net for device in devices for net in (device.s, device.d)))
    gate_nets = list(dict.fromkeys(device.g for device in devices))
    if len(region_nets) > 1 + MAX_DRAINS:
        raise ValueError(f"the row's regions take {len(region_nets)} nets ({', '.join(region_nets)}); a device "
                         f"row draws a source and at most {MAX_DRAINS} drains, so split the row")
    candidates = _source_candidates(devices, region_nets, gate_nets)
    if not candidates:
        raise ValueError(f"every region net of the row ({', '.join(region_nets)}) is also a gate net, "
                         f"so none can take the source strap")

    # orientation and source
    drawing = ""
    if flipped is not None or source is not None or tracks is not None:
        drawing = f"|{flipped}|{source}|{sorted((tracks or {}).items())}"
    if source is not None and source not in candidates:
        raise ValueError(f"the source {source!r} is not a region net of the row that can take the strap "
                         f"({', '.join(candidates)})")
    if flipped is not None:
        flags = list(flipped)
        if len(flags) != len(devices) or any(not isinstance(flag, bool) for flag in flags):
            raise ValueError(f"flipped needs one True or False for each of the {len(devices)} devices, not {flipped!r}")
        for index, (left, right) in enumerate(zip(devices, devices[1:])):
            if _regions(left, flags[index], left.nf)[-1] != _regions(right, flags[index + 1], right.nf)[0]:
                raise ValueError(f"with flipped {flipped}, devices {index + 1} and {index + 2} share no region")
    else:
        flags = orient(devices)
    if source is not None:
        candidates = [source]
    source = candidates[0]
    if flags is None:
        raise ValueError("no orientation lets every pair of neighbours share a region; split the row")
    if dummies and flipped is not None:
        ends = (_regions(devices[0], flags[0], devices[0].nf)[0], _regions(devices[-1], flags[-1], devices[-1].nf)[-1])
        if ends != (source, source):
            raise ValueError(f"the dummies need both ends of the row on the source {source}, not {ends}")
    elif dummies:
        found = [(candidate, orient(devices, candidate)) for candidate in candidates]
        found = [(candidate, flags) for candidate, flags in found if flags is not None]
        if not found:
            raise ValueError(f"no orientation puts both ends of the row on one source net "
                             f"(of {', '.join(candidates)}), which the dummies need; split the row")
        source, flags = found[0]

    regions = _regions(devices[0], flags[0], devices[0].nf)
    for device, flag in zip(devices[1:], flags[1:]):
        regions += _regions(device, flag, device.nf)[1:]
    gates = [(device.g, False) for device in devices for _ in range(device.nf)]
    if dummies:
        gates = [(source, True)] + gates + [(source, True)]
        regions = [source] + regions + [source]

    # straps and tracks
    drain_nets = [net for net in dict.fromkeys(regions) if net != source]
    drains = dict(zip(drain_nets, SIDES))
    if tracks is not None:
        tracks = _given_tracks(tracks, gate_nets, drains)
    else:
        tracks, counts = {}, {side: 0 for side in SIDES}
        for net in sorted(gate_nets, key=lambda net: net not in drains):
            side = drains.get(net) or min(SIDES, key=lambda name: counts[name])
            tracks[net] = (side, counts[side])
            counts[side] += 1

    cell = Cell(_name(kind, finger, length, devices, dummies, drawing))
    cell.devices += records
    if dummies:
        for _ in range(2):
            cell.devices.append(make_device(kind, finger, length, 1, 1, (source, source, source, BODY), kit=kit))
    boxes = draw_row(cell, kind, finger, length, gates, regions, source, tracks, drains)

    # ports in the order the nets first appear in the records
    for net in dict.fromkeys(net for device in devices for net in (device.d, device.g, device.s)):
        if net in tracks:
            direction = "inout" if net in drains else "input"
            cell.add_port(net, "Metal1", boxes[("track", net)], direction=direction)
        elif net in drains:
            cell.add_port(net, "Metal2", boxes[("drain", net)])
        else:
            cell.add_port(net, "Metal1", boxes["source"])
    cell.add_port(BODY, None, None)
    cell.anchors.update(activ=boxes["activ"], source=source, regions=regions, flipped=flags,
                        gate_x=boxes["gate_x"], region_x=boxes["region_x"], tracks=tracks, boxes=boxes)
    return cell
