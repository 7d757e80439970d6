# ----------------------------------------------------------------------
# compose.py: records moved and renamed into one flat cell
# ----------------------------------------------------------------------

import copy

from . import kit
from .links import check_spacing
from .primitives import check_cell_name
from .record import Record


class ComposeError(ValueError):
    """Parts that can't be put together into one cell as asked."""


def _moved(box, dx, dy):
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]


def moved(record, name, dx, dy, rename=None):
    """A copy of a record moved by (dx, dy) nm, its ports renamed by rename (port -> net, unnamed
    ports keep their names) and every other net and every device name prefixed by the part's name."""
    rename = rename or {}
    ports = set(record.ports)

    def net_of(net):
        if not net:
            return net
        if net in ports:
            return rename.get(net, net)
        return f"{name}_{net}"

    part = copy.deepcopy(record)
    prefix = f"X{name}_"
    for device in part.devices:
        device.name = prefix + device.name.removeprefix("X")
        device.nets = {t: net_of(n) for t, n in device.nets.items()}
        device.x += dx
        device.y += dy
    for slot in part.slots:
        slot.device = prefix + slot.device.removeprefix("X")
        slot.x += dx
        slot.y += dy
    for shape in part.wires + [s for ring in part.rings for s in ring.shapes]:
        shape.box = _moved(shape.box, dx, dy)
        shape.net = net_of(shape.net)
    for ring in part.rings:
        ring.hole = _moved(ring.hole, dx, dy)
        ring.net = net_of(ring.net)
    for pin in part.pins:
        pin.net = net_of(pin.net)
        pin.x += dx
        pin.y += dy
    if part.boundary:
        part.boundary = _moved(part.boundary, dx, dy)
    part.ports = [net_of(port) for port in record.ports]
    return part


def mirrored(record):
    """A copy of a record mirrored about the y axis (x to -x), leaves, wires, rings and pins."""
    part = copy.deepcopy(record)

    def flip(box):
        return [-box[2], box[1], -box[0], box[3]]

    for device in part.devices:
        device.x = -device.x
        device.mirror = not device.mirror
    for slot in part.slots:
        slot.x = -slot.x
    for shape in part.wires + [s for ring in part.rings for s in ring.shapes]:
        shape.box = flip(shape.box)
    for ring in part.rings:
        ring.hole = flip(ring.hole)
    for pin in part.pins:
        pin.x = -pin.x
    if part.boundary:
        part.boundary = flip(part.boundary)
    return part


def merge(cell, ports, parts, wires=(), pins=(), boundary=None, kit_name=kit.KIT):
    """One flat record of parts already moved, with the cell's own wires and pins.

    Every port must be a net of some part. Pins of the parts stay as labels in the new cell, so a
    part's port that became an inner net keeps its label under the new name.
    """
    check_cell_name(cell)
    kit.check_kit(kit_name)
    out = Record(cell=cell, kit=kit_name, ports=list(ports),
                 pattern=" ".join(f"{part.cell}" for part in parts))
    for part in parts:
        if part.kit != kit_name:
            raise ComposeError(f"{cell}: part {part.cell} is drawn for kit {part.kit!r}, the cell for {kit_name!r}")
        out.devices += part.devices
        out.slots += part.slots
        out.wires += part.wires
        out.rings += part.rings
        out.pins += part.pins
    names = [device.name for device in out.devices]
    if len(set(names)) != len(names):
        twice = sorted({n for n in names if names.count(n) > 1})
        raise ComposeError(f"{cell}: device names {', '.join(twice[:5])} are used by two parts")
    out.wires += list(wires)
    out.pins += list(pins)

    nets = {n for d in out.devices for n in d.nets.values()} | {s.net for s in out.wires if s.net}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ComposeError(f"{cell}: port {', '.join(missing)} is a net of no part")
    out.boundary = boundary
    check_spacing(out)
    return out
