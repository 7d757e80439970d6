"""The public generators of release 0.1: pair() now; mirror(), string(), ring_p(), ring_n() next."""

import klayout.db as db

from . import kit, patterns, rings, router, tiler
from .leaves import MosLeaf
from .record import Device, Pin, Record, Shape, Slot

GAP_X = 600          # Activ to Activ between slots (Act.b 210; keeps strap pads 400 nm apart)
RING_MARGIN = 1000   # from the array's outermost shape to the ring's inner edge


def _shape_box(shape):
    return db.Box(*shape.box)


def mos_array(cell, pattern, groups, rail, ring_kind, ports, pairs=(), dummy=None, kit_name=kit.KIT):
    """A matched MOS array in a guard ring.

    groups: letter -> (MosLeaf, {terminal: net}) for d, g, s; the bulk is the rail.
    dummy: the leaf drawn for D (default: the first group's); its every terminal is on the rail.
    """
    kit.check_kit(kit_name)
    rows = patterns.parse(pattern, groups)
    kinds = {leaf.kind for leaf, _ in groups.values()}
    if len(kinds) != 1:
        raise patterns.PatternError(f"pattern {pattern!r}: groups mix {sorted(kinds)}; one array holds one kind")
    dummy = dummy or groups[sorted(groups)[0]][0]
    leaf_of = {letter: leaf for letter, (leaf, _) in groups.items()}
    leaf_of[patterns.DUMMY] = dummy
    nets_of = {letter: dict(nets, b=rail) for letter, (_, nets) in groups.items()}
    nets_of[patterns.DUMMY] = {"d": rail, "g": rail, "s": rail, "b": rail}

    rows_nets = [({nets_of[x]["g"] for x in row}, {nets_of[x][t] for x in row for t in "sd"}) for row in rows]
    _, height = tiler.pitch([leaf_of[x] for row in rows for x in row], GAP_X)
    placed = tiler.tile(rows, leaf_of, GAP_X, router.row_pitch(height, rows_nets))

    record = Record(cell=cell, kit=kit_name, pattern=pattern, ports=list(ports))
    taps, count, drawn, row_box = [], {}, db.Region(), {}
    for p in placed:
        leaf = leaf_of[p.letter]
        count[p.letter] = count.get(p.letter, 0) + 1
        name = f"X{p.letter}{count[p.letter]}"
        nets = nets_of[p.letter]
        record.slots.append(Slot(p.row, p.col, p.letter, name, p.x, p.y))
        record.devices.append(Device(name, p.letter, leaf.kind, leaf.model, leaf.pcell, leaf.params,
                                     leaf.spice_params(), {t: nets[t] for t in leaf.terminals}, p.ox, p.oy))
        for layer, box in leaf.extra_shapes():
            moved = box.moved(p.ox, p.oy)
            record.wires.append(Shape(layer, [moved.left, moved.bottom, moved.right, moved.top], nets["g"]))
            row_box[p.row] = row_box.get(p.row, db.Box()) + moved
        for terminal, tap in leaf.taps().items():
            taps.append((p.row, p.y, nets[terminal], type(tap)(tap.x + p.ox, tap.y + p.oy, tap.width, tap.sense)))
        drawn.insert(leaf.core.moved(p.ox, p.oy))
        row_box[p.row] = row_box.get(p.row, db.Box()) + leaf.core.moved(p.ox, p.oy)

    net_order = [n for n in ports if n != rail]
    wires, trunks, _ = router.route(taps, height, net_order, rail, pairs)
    record.wires += wires
    for shape in record.wires:
        drawn.insert(_shape_box(shape))
    if kinds == {"pmos"}:
        # One pSD over each row's devices and gate contacts, so that no pSD gap opens between slots.
        for r in sorted(row_box):
            box = row_box[r].enlarged(400, 400)
            record.wires.append(Shape("pSD", [box.left, box.bottom, box.right, box.top], ""))
    bbox = drawn.bbox()
    hole = [bbox.left - RING_MARGIN, bbox.bottom - RING_MARGIN, bbox.right + RING_MARGIN, bbox.top + RING_MARGIN]
    hole = [kit.snap(v) for v in hole]
    ring = rings.ring(ring_kind, rail, hole)
    record.rings.append(ring)
    record.wires += router.route_rail(trunks, rail, hole[0] - rings.WIDTH // 2, hole[2] + rings.WIDTH // 2)

    # One label a port, on its metal: a trunk's left end, or the ring for the rail.
    for net in ports:
        if net == rail:
            record.pins.append(Pin(net, "Metal1", hole[0] - rings.WIDTH // 2, (hole[1] + hole[3]) // 2))
            continue
        mine = [t for t in trunks if t.net == net]
        if not mine:
            raise patterns.PatternError(f"pattern {pattern!r}: port {net} has no terminal in the array")
        first = max(mine, key=lambda t: (t.y, -t.left))
        record.pins.append(Pin(net, "Metal2", first.left + 200, first.y))
    return record


def pair(cell="koral_pair", pattern="DABBAD/DBAABD", w=2000, l=1000, w_b=None, kind="pmos"):
    """A common-centroid differential pair with end dummies in a guard ring (pmos: n-well ring).

    A (gate inp, drain dp) and B (gate inn, drain dn) share the source tail. Sizes in nm.
    """
    leaf_a = MosLeaf(kind, w, l)
    leaf_b = MosLeaf(kind, w_b or w, l)
    rail = "vdd" if kind == "pmos" else "vss"
    groups = {"A": (leaf_a, {"d": "dp", "g": "inp", "s": "tail"}),
              "B": (leaf_b, {"d": "dn", "g": "inn", "s": "tail"})}
    ports = ["inp", "inn", "dp", "dn", "tail", rail]
    return mos_array(cell, pattern, groups, rail, "nwell" if kind == "pmos" else "ptap", ports,
                     pairs=[("inp", "inn"), ("dp", "dn")], dummy=max(leaf_a, leaf_b, key=lambda x: x.w))
