# ----------------------------------------------------------------------
# ladder.py: folded rppd ladder with labelled taps
# ----------------------------------------------------------------------

import klayout.db as db

from . import kit, rings
from .leaves import RppdLeaf
from .patterns import DUMMY, PatternError
from .primitives import GAP_X_RPPD, RING_MARGIN, check_cell_name
from .record import Device, Pin, Record, Shape, Slot

GAP_Y     = 1000     # poly to poly between rows, as between columns
JUMPER_W  = 300      # fold jumper on Metal1, as tall as a head


def _name_ok(name):
    return isinstance(name, str) and name.isidentifier()


def node_names(count, taps, top, bot):
    """Net of every node 0 to count: bot, the taps, n_k between them, top."""
    names = {0: bot, count: top}
    used = {top: "top", bot: "bot"}
    for entry in taps:
        if not (isinstance(entry, (tuple, list)) and len(entry) == 2):
            raise PatternError(f"tap {entry!r}: a tap is a (name, node) pair")
        name, node = entry
        if not _name_ok(name):
            raise PatternError(f"tap {name!r}: a tap name is a letter or underscore followed by letters, digits or underscores")
        if name in used:
            raise PatternError(f"tap name {name} is used twice (already {used[name]})")
        if not isinstance(node, int) or not 0 < node < count:
            raise PatternError(f"tap {name} at node {node!r}: taps sit on nodes 1 to {count - 1}, between elements")
        if node in names:
            raise PatternError(f"node {node} is tapped twice ({names[node]} and {name})")
        names[node] = name
        used[name] = f"node {node}"
    return [names.get(k, f"n_{k}") for k in range(count + 1)]


def _heads(leaf):
    low, high = sorted((b for b in leaf._shapes()["Metal1"]), key=lambda b: b.bottom)
    return low, high


def ladder(cell, count, per_row, taps=(), w=1000, l=4000, top="top", bot="bot", rail="vss",
           gap_x=GAP_X_RPPD, gap_y=GAP_Y, shorted=(), room=None, ring_margin=RING_MARGIN, kit_name=kit.KIT):
    """Series rppd ladder folded into rows, in a p-tap ring on the rail, sizes in nm.

    Element k runs from node k to node k + 1, node 0 being bot and node count top; taps lists
    (name, node) pairs. Row 0 is at the bottom and runs left to right, the next row right to left,
    and a dummy stands at each row end. Every row starts on its first element's bottom head, and
    its even count ends it on a bottom head too, so each fold jumper climbs the gap beside the
    row's last element on Metal1 to the next row's first bottom head.

    shorted lists elements (1 to count) that a schematic draws as a wire: each stays in place with a
    Metal1 strap from head to head, and the node above it takes the net of the node below.

    room maps a row to extra height (nm) left empty above it inside the ring, for the switches of a
    mux; the fold jumpers climb across it.
    """
    check_cell_name(cell)
    kit.check_kit(kit_name)
    if not isinstance(per_row, int) or per_row < 2 or per_row % 2:
        raise PatternError(f"{per_row!r} elements a row: a row holds an even count, 2 or more, so that it "
                           f"ends on a bottom head beside the next row's start")
    if not isinstance(count, int) or count < per_row or count % per_row:
        raise PatternError(f"{count!r} elements don't fill rows of {per_row}: the count must be a whole "
                           f"number of rows")
    for net in (top, bot, rail):
        if not _name_ok(net):
            raise PatternError(f"net {net!r} is not a SPICE identifier")
    if len({top, bot, rail}) < 3:
        raise PatternError(f"top, bot and rail must be three nets, not {top}, {bot}, {rail}")
    if any(isinstance(t, (tuple, list)) and t and t[0] == rail for t in taps):
        raise PatternError(f"tap name {rail} is the rail")
    nodes = node_names(count, taps, top, bot)
    nets_of = list(nodes)
    for k in sorted(set(shorted)):
        if not isinstance(k, int) or not 1 <= k <= count:
            raise PatternError(f"shorted element {k!r}: elements are 1 to {count}")
        nets_of[k] = nets_of[k - 1]
    leaf = RppdLeaf(w, l)
    rows = count // per_row

    # Slots
    core = leaf.core
    pitch_x, pitch_y = core.width() + gap_x, core.height() + gap_y
    for value, what in ((pitch_x, "column pitch"), (pitch_y, "row pitch")):
        if value % kit.GRID:
            raise PatternError(f"{what} {value} nm is off the {kit.GRID} nm grid")

    room = dict(room or {})
    for row, height in room.items():
        if not isinstance(row, int) or not 0 <= row < rows:
            raise PatternError(f"room above row {row!r}: rows are 0 to {rows - 1}")
        if not isinstance(height, int) or height < 0 or height % kit.GRID:
            raise PatternError(f"room of {height!r} nm above row {row}: a height on the {kit.GRID} nm grid, 0 or more")
    lift = [sum(room.get(k, 0) for k in range(row)) for row in range(rows + 1)]

    def origin(row, col):
        return col * pitch_x - core.left, row * pitch_y + lift[row] - core.bottom

    record = Record(cell=cell, kit=kit_name, pattern=f"ladder {count} in rows of {per_row}, dummies at the row ends",
                    ports=[top, bot] + [name for name, _ in taps] + [rail])
    low, high = _heads(leaf)

    def head(row, col, side):
        x, y = origin(row, col)
        return (low if side == "bottom" else high).moved(x, y)

    def add(box, net):
        record.wires.append(Shape("Metal1", [box.left, box.bottom, box.right, box.top], net))

    def place(row, col, letter, name, nets):
        x, y = origin(row, col)
        record.slots.append(Slot(row, col, letter, name, x + (core.left + core.right) // 2, y + (core.bottom + core.top) // 2))
        record.devices.append(Device(name, letter, leaf.kind, leaf.model, leaf.pcell, leaf.params, leaf.spice_params(),
                                     nets, x, y))

    # Elements, serpentine
    column = {}
    for k in range(count):
        row, j = divmod(k, per_row)
        col = 1 + j if row % 2 == 0 else per_row - j
        column[k] = (row, col)
        start, end = nets_of[k], nets_of[k + 1]
        nets = {"p": start, "n": end} if j % 2 == 0 else {"p": end, "n": start}
        place(row, col, "R", f"XR{k + 1}", {**nets, "b": rail})
        if k + 1 in shorted:
            bottom, upper = head(row, col, "bottom"), head(row, col, "top")
            add(db.Box(bottom.left, bottom.bottom, bottom.right, upper.top), start)

    # Dummies
    for row in range(rows):
        for col, side in ((0, "A"), (per_row + 1, "B")):
            place(row, col, DUMMY, f"XD{row}{side}", {"p": rail, "n": rail, "b": rail})

    # Links inside a row, on the side where element k ends
    labels = {}
    for k in range(count - 1):
        row, j = divmod(k, per_row)
        if j == per_row - 1:
            continue
        side = "top" if j % 2 == 0 else "bottom"
        a, b = head(*column[k], side), head(*column[k + 1], side)
        bar = db.Box(min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
        add(bar, nets_of[k + 1])
        labels[k + 1] = bar.center()

    # Fold jumpers, in the gap on the dummy's side of the row's last element
    for row in range(rows - 1):
        k = (row + 1) * per_row - 1
        _, col = column[k]
        outward = 1 if col == per_row else -1
        below, above = head(row, col, "bottom"), head(row + 1, col, "bottom")
        neighbour = head(row, col + outward, "bottom")
        middle = (below.right + neighbour.left) // 2 if outward > 0 else (neighbour.right + below.left) // 2
        middle -= middle % kit.GRID
        riser = db.Box(middle - JUMPER_W // 2, below.bottom, middle + JUMPER_W // 2, above.top)
        near = below.left if outward > 0 else below.right
        add(riser, nets_of[k + 1])
        add(db.Box(min(near, riser.left), below.bottom, max(near, riser.right), below.top), nets_of[k + 1])
        add(db.Box(min(near, riser.left), above.bottom, max(near, riser.right), above.top), nets_of[k + 1])
        labels[k + 1] = riser.center()

    # Ring, with the dummies' heads strapped out to it
    drawn = db.Region()
    for device in record.devices:
        drawn.insert(core.moved(device.x, device.y))
    for shape in record.wires:
        drawn.insert(db.Box(*shape.box))
    for row, height in room.items():
        _, y = origin(row, 0)
        drawn.insert(db.Box(0, y + core.top, core.width(), y + core.top + height))
    box = drawn.bbox()
    hole = [kit.snap(v) for v in (box.left - ring_margin, box.bottom - ring_margin,
                                  box.right + ring_margin, box.top + ring_margin)]
    record.rings.append(rings.ring("ptap", rail, hole, thick_oxide=False))
    for row in range(rows):
        for col, edge in ((0, hole[0]), (per_row + 1, hole[2])):
            for side in ("bottom", "top"):
                h = head(row, col, side)
                add(db.Box(min(edge, h.left), h.bottom, max(edge, h.right), h.top), rail)

    # Labels: bot and top on their heads, taps on their links or jumpers
    first, last = head(*column[0], "bottom"), head(*column[count - 1], "bottom")
    record.pins.append(Pin(bot, "Metal1", first.center().x, first.center().y))
    record.pins.append(Pin(top, "Metal1", last.center().x, last.center().y))
    for name, node in taps:
        record.pins.append(Pin(name, "Metal1", labels[node].x, labels[node].y))
    record.pins.append(Pin(rail, "Metal1", hole[0] - rings.WIDTH // 2, (hole[1] + hole[3]) // 2))
    return record
