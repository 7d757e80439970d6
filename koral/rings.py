# ----------------------------------------------------------------------
# rings.py: p-tap and n-well guard rings
# ----------------------------------------------------------------------

import klayout.db as db

from . import kit
from .record import Ring, Shape

WIDTH = 600          # Activ and Metal1 frame width, nm
CONT_PITCH = 400     # 160 nm contact, 240 nm space (Cnt.b 180)
PSD_OVER = 200       # pSD enclosure of the tap Activ (pSD.c 180)
NWELL_OVER = 620     # NWell enclosure of the n+ tap Activ (NW.e1)
TGO_OVER = 620       # ThickGateOx over the whole ring


class RingError(ValueError):
    """A ring that can't be drawn: unknown kind, or a hole off the grid or too small."""


def _frame(hole, width):
    # Left and right sides full height, bottom and top between them
    l, b, r, t = hole
    return [
        db.Box(l - width, b - width, l, t + width),      # left
        db.Box(r, b - width, r + width, t + width),      # right
        db.Box(l, b - width, r, b),                      # bottom
        db.Box(l, t, r, t + width),                      # top
    ]


def _contacts(side, horizontal):
    # One row along the side's centre line, clear of its ends
    size = kit.RULES["Cnt.a"]
    length = side.width() if horizontal else side.height()
    count = max(1, (length - 2 * 200 - size) // CONT_PITCH + 1)
    used = (count - 1) * CONT_PITCH + size
    start = (side.left if horizontal else side.bottom) + (length - used) // 2
    start -= start % kit.GRID
    centre = side.center()
    boxes = []
    for k in range(count):
        a = start + k * CONT_PITCH
        if horizontal:
            boxes.append(db.Box(a, centre.y - size // 2, a + size, centre.y + size // 2))
        else:
            boxes.append(db.Box(centre.x - size // 2, a, centre.x + size // 2, a + size))
    return boxes


def ring(kind, net, hole, thick_oxide=True):
    # hole = [left, bottom, right, top] in nm, the box the array sits in
    if kind not in ("ptap", "nwell"):
        raise RingError(f"ring kind {kind!r}: only 'ptap' or 'nwell'")
    l, b, r, t = hole
    if any(v % kit.GRID for v in hole):
        raise RingError(f"ring hole {hole} is off the {kit.GRID} nm grid")
    if r - l < 1000 or t - b < 1000:
        raise RingError(f"ring hole {hole} is under 1 um on a side")

    # Activ and Metal1 frames with their contacts
    shapes = []
    for side in _frame(hole, WIDTH):
        shapes.append(Shape("Activ", _box(side), net))
        shapes.append(Shape("Metal1", _box(side), net))
        horizontal = side.width() > side.height()
        # The corners hold the left and right sides' contacts only.
        inner = side if not horizontal else db.Box(side.left + 200, side.bottom, side.right - 200, side.top)
        shapes += [Shape("Cont", _box(c), net) for c in _contacts(inner, horizontal)]

    # Implant or well
    outer = db.Box(l - WIDTH, b - WIDTH, r + WIDTH, t + WIDTH)
    if kind == "ptap":
        grown = [l + PSD_OVER, b + PSD_OVER, r - PSD_OVER, t - PSD_OVER]
        shapes += [Shape("pSD", _box(side), net) for side in _frame(grown, WIDTH + 2 * PSD_OVER)]
    else:
        # The NWell also covers the hole, where it is the well of the pmos devices.
        shapes.append(Shape("NWell", _box(outer.enlarged(NWELL_OVER, NWELL_OVER)), net))

    # One ThickGateOx box over the ring and every device inside
    if thick_oxide:
        shapes.append(Shape("ThickGateOx", _box(outer.enlarged(TGO_OVER, TGO_OVER)), ""))
    return Ring(kind, net, list(hole), shapes)


def _box(box):
    return [box.left, box.bottom, box.right, box.top]
