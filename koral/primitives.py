# ----------------------------------------------------------------------
# primitives.py: public generators of the matched primitives
# ----------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db

from . import kit, patterns, rings, router, tiler
from .leaves import MosLeaf, RppdLeaf
from .record import Device, Pin, Record, Shape, Slot

GAP_X       = 600    # Activ to Activ between MOS slots (Act.b 210), keeps strap pads 400 nm apart
GAP_X_RPPD  = 1000   # poly to poly between resistor slots, pSD 640 nm apart (pSD.b 310), SalBlock 600 (Sal.b 420)
RING_MARGIN = 1000   # array's outermost shape to the ring's inner edge
TIE_W       = 300    # tie strip's Activ and Metal1, a 160 nm contact with 70 nm to spare (Cnt.c)
TIE_ROOM    = 100    # added to the row gap under a tie strip, 205 nm from its Metal1 to the track pads (M1.b 180)

# The name becomes the GDS structure and the .subckt, so it must be an identifier in both.
# GDSII structure names hold at most 32 characters, and some readers still enforce it.
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,31}")


class CellNameError(ValueError):
    """A cell name that is not both a SPICE and a GDS identifier."""


def check_cell_name(cell):
    if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
        raise CellNameError(f"cell name {cell!r}: a cell name is a letter followed by letters, digits or "
                            f"underscores, 32 characters at most (it names the GDS structure and the .subckt)")
    return cell


def _shape_box(shape):
    return db.Box(*shape.box)


def _box(box):
    return [box.left, box.bottom, box.right, box.top]


def _unit_nets(letters, groups, leaf_of, rail):
    """Terminal nets of each slot, in placement order. A dummy has every terminal on the rail."""
    seen, found = {}, []
    for letter in letters:
        leaf = leaf_of[letter]
        if letter == patterns.DUMMY:
            nets = {t: rail for t in leaf.terminals}
        else:
            given = groups[letter][1]
            k = seen[letter] = seen.get(letter, -1) + 1
            if isinstance(given, list) and k >= len(given):
                raise patterns.PatternError(f"group {letter} lists nets for {len(given)} units, the pattern places more")
            nets = dict(given[k] if isinstance(given, list) else given)
        nets["b"] = rail
        missing = [t for t in leaf.terminals if t not in nets]
        if missing:
            raise patterns.PatternError(f"group {letter}: no net for terminal {', '.join(missing)}")
        found.append(nets)
    for letter, (_, given) in groups.items():
        if isinstance(given, list) and len(given) != seen.get(letter, -1) + 1:
            raise patterns.PatternError(f"group {letter} lists nets for {len(given)} units, the pattern places {seen.get(letter, -1) + 1}")
    return found


def array(cell, pattern, groups, rail, ring_kind, ports, pairs=(), dummy=None, kit_name=kit.KIT,
          gap_x=GAP_X, thick_oxide=True, pair_gap=None, pair_guard=0, rail_stubs=False,
          ring_margin=RING_MARGIN, mirror=None, ties=()):
    """A matched array of one kind of leaf in a guard ring.

    groups maps a letter to (leaf, nets), where nets gives the leaf's terminals other than the bulk,
    either one dict for every unit of the group or a list with one dict a unit. The bulk is the rail.
    The two nets of a pair take neighbouring tracks, pair_gap nm apart edge to edge where it is given,
    and any other track beside them stands pair_guard nm farther off. With rail_stubs, each rail strap
    reaches the nearer ring side instead of a trunk across the whole ring. mirror="odd" or "even"
    mirrors the leaves of those columns (counted from 0), so that neighbours face each other source to
    source and drain to drain; in an AABBBBAA row with the even columns mirrored, every drain then
    faces a drain of its own group. ties lists rows (counted from 0 at the top) under which a p+ tie
    strip crosses a p-tap ring from side to side, for devices that would stand farther than the
    latch-up distance (LU.b, 20 um) from the ring.
    """
    if mirror not in (None, "odd", "even"):
        raise patterns.PatternError(f"mirror={mirror!r}: odd, even or None")
    check_cell_name(cell)
    kit.check_kit(kit_name)

    rows = patterns.parse(pattern, groups)
    kinds = {leaf.kind for leaf, _ in groups.values()}
    if len(kinds) != 1:
        raise patterns.PatternError(f"pattern {pattern!r}: groups mix {sorted(kinds)}; one array holds one kind")
    dummy = dummy or groups[sorted(groups)[0]][0]
    leaf_of = {letter: leaf for letter, (leaf, _) in groups.items()}
    leaf_of[patterns.DUMMY] = dummy

    # Channel heights from the pattern, nets from the placement
    pattern_nets = _unit_nets([x for row in rows for x in row], groups, leaf_of, rail)
    rows_nets, k = [], 0
    for row in rows:
        up, down = set(), set()
        for x in row:
            for t, tap in leaf_of[x].taps().items():
                (up if tap.sense > 0 else down).add(pattern_nets[k][t])
            k += 1
        rows_nets.append((up, down))
    net_order = [n for n in ports if n != rail]
    _, height = tiler.pitch([leaf_of[x] for row in rows for x in row], gap_x)
    placed = tiler.tile(rows, leaf_of, gap_x, router.row_pitch(height, rows_nets, net_order, pairs, pair_gap, pair_guard))
    if ties and (ring_kind != "ptap" or any(not isinstance(k, int) or not 0 <= k < len(rows) - 1 for k in ties)):
        raise patterns.PatternError(f"pattern {pattern!r}: ties={list(ties)}: tie strips run under rows 0 to "
                                    f"{len(rows) - 2} of an array in a p-tap ring")
    ties = sorted(set(ties))
    if ties:
        # Rows above a strip move up to make room for it
        lift = {r: TIE_ROOM * sum(k >= r for k in ties) for r in range(len(rows))}
        placed = [dataclasses.replace(p, y=p.y + lift[p.row], oy=p.oy + lift[p.row]) for p in placed]
    unit_nets = _unit_nets([p.letter for p in placed], groups, leaf_of, rail)

    # Devices and their terminal taps
    record = Record(cell=cell, kit=kit_name, pattern=pattern, ports=list(ports))
    taps, count, drawn, row_box = [], {}, db.Region(), {}
    for p, nets in zip(placed, unit_nets):
        leaf = leaf_of[p.letter]
        count[p.letter] = count.get(p.letter, 0) + 1
        name = f"X{p.letter}{count[p.letter]}"
        # A mirrored leaf keeps its core on the slot: local x goes to core.left + core.right - x
        flipped = mirror is not None and p.col % 2 == (1 if mirror == "odd" else 0)
        axis = leaf.core.left + leaf.core.right
        flip = db.Trans(db.Trans.M90, axis, 0) if flipped else db.Trans()
        record.slots.append(Slot(p.row, p.col, p.letter, name, p.x, p.y))
        record.devices.append(Device(name, p.letter, leaf.kind, leaf.model, leaf.pcell, leaf.params,
                                     leaf.spice_params(), {t: nets[t] for t in leaf.terminals},
                                     p.ox + (axis if flipped else 0), p.oy, flipped))
        for layer, box in leaf.extra_shapes():
            moved = flip.trans(box).moved(p.ox, p.oy)
            record.wires.append(Shape(layer, [moved.left, moved.bottom, moved.right, moved.top], nets["g"]))
            row_box[p.row] = row_box.get(p.row, db.Box()) + moved
        for terminal, tap in leaf.taps().items():
            x = axis - tap.x if flipped else tap.x
            taps.append((p.row, p.y, nets[terminal], type(tap)(x + p.ox, tap.y + p.oy, tap.width, tap.sense)))
        drawn.insert(leaf.core.moved(p.ox, p.oy))
        row_box[p.row] = row_box.get(p.row, db.Box()) + leaf.core.moved(p.ox, p.oy)

    # Trunks and risers
    wires, trunks, _ = router.route(taps, height, net_order, rail, pairs, pair_gap, pair_guard)
    record.wires += wires
    for shape in record.wires:
        drawn.insert(_shape_box(shape))
    if kinds == {"pmos"}:
        # Draw one pSD over each row's devices and gate contacts to avoid pSD gaps between slots.
        for r in sorted(row_box):
            box = row_box[r].enlarged(400, 400)
            record.wires.append(Shape("pSD", [box.left, box.bottom, box.right, box.top], ""))

    # Guard ring and rail
    bbox = drawn.bbox()
    hole = [bbox.left - ring_margin, bbox.bottom - ring_margin, bbox.right + ring_margin, bbox.top + ring_margin]
    hole = [kit.snap(v) for v in hole]
    ring = rings.ring(ring_kind, rail, hole, thick_oxide=thick_oxide)
    record.rings.append(ring)
    record.wires += router.route_rail(trunks, rail, hole[0] - rings.WIDTH // 2, hole[2] + rings.WIDTH // 2, rail_stubs)

    # Tie strips, each in the middle of the gap between two rows' tracks
    above, below = router.channels(rows_nets, net_order, pairs, pair_gap, pair_guard)
    centre = {p.row: p.y for p in placed}
    for k in ties:
        middle = (centre[k] - height // 2 - below + centre[k + 1] + height // 2 + above) // 2
        middle -= middle % kit.GRID
        strip = db.Box(hole[0], middle - TIE_W // 2, hole[2], middle + TIE_W // 2)
        implant = strip.enlarged(rings.PSD_OVER, rings.PSD_OVER)
        record.wires += [Shape("Activ", _box(strip), rail), Shape("Metal1", _box(strip), rail),
                         Shape("pSD", _box(implant), rail)]
        record.wires += [Shape("Cont", _box(c), rail) for c in rings._contacts(strip, True)]

    # Port labels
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
    """Common-centroid differential pair with end dummies, sizes in nm.

    A (gate inp, drain dp) and B (gate inn, drain dn) share the source tail. A pmos pair sits in an
    n-well ring on vdd, an nmos pair in a p-tap ring on vss.
    """
    leaf_a = MosLeaf(kind, w, l)
    leaf_b = MosLeaf(kind, w_b or w, l)
    rail = "vdd" if kind == "pmos" else "vss"
    groups = {"A": (leaf_a, {"d": "dp", "g": "inp", "s": "tail"}),
              "B": (leaf_b, {"d": "dn", "g": "inn", "s": "tail"})}
    ports = ["inp", "inn", "dp", "dn", "tail", rail]
    return array(cell, pattern, groups, rail, "nwell" if kind == "pmos" else "ptap", ports,
                 pairs=[("inp", "inn"), ("dp", "dn")], dummy=max(leaf_a, leaf_b, key=lambda x: x.w))


def mirror(cell="koral_mirror", pattern="DABBAD", w=2000, l=2000, kind="nmos"):
    """Interdigitated current mirror with end dummies, sizes in nm.

    A is the diode-connected reference side on ref, B the output on out. The ratio is B's unit count
    over A's, so "DABBAD" is 1:1 and "DABAD" is 1:2.
    """
    leaf = MosLeaf(kind, w, l)
    rail = "vss" if kind == "nmos" else "vdd"
    groups = {"A": (leaf, {"d": "ref", "g": "ref", "s": rail}),
              "B": (leaf, {"d": "out", "g": "ref", "s": rail})}
    return array(cell, pattern, groups, rail, "ptap" if kind == "nmos" else "nwell", ["ref", "out", rail])


def string_pattern(units_per_half):
    """One-row ladder pattern, ABBA repeated between two dummies."""
    if not isinstance(units_per_half, int) or units_per_half < 1:
        raise patterns.PatternError(f"string of {units_per_half!r} units a half: a string needs one unit a half or more")
    # An odd count a half is refused. The slot indices of 2n units sum to n (2n - 1), which is odd
    # for odd n, so two groups of n units in one row can never share a centroid.
    if units_per_half % 2:
        raise patterns.PatternError(f"string of {units_per_half} units a half: an odd count a half can't share a centroid in one row")
    return "D" + "ABBA" * (units_per_half // 2) + "D"


def string(cell="koral_string", units_per_half=2, w=2000, l=10000, pattern=None):
    """rppd divider with f = 0.5, the halves interleaved on one centroid, in a p-tap ring on vss.

    The upper half (A) runs from top to tap and the lower half (B) from tap to bot, each in series in
    column order. A unit's p head is at the bottom and its n head at the top.
    """
    leaf = RppdLeaf(w, l)
    pattern = pattern or string_pattern(units_per_half)
    rows = patterns.parse(pattern, "AB")
    counts = {x: sum(row.count(x) for row in rows) for x in "AB"}
    if counts["A"] != counts["B"]:
        raise patterns.PatternError(f"pattern {pattern!r}: the halves hold {counts['A']} and {counts['B']} units; f = 0.5 needs equal halves")

    def chain(start, end, n, inner):
        nodes = [start] + [f"{inner}{k}" for k in range(1, n)] + [end]
        units = []
        for k in range(n):
            a, b = nodes[k], nodes[k + 1]
            # Alternate the heads, even units bottom to top, so that each link stays on one side of the row.
            units.append({"p": a, "n": b} if k % 2 == 0 else {"n": a, "p": b})
        return units

    groups = {"A": (leaf, chain("top", "tap", counts["A"], "upper")),
              "B": (leaf, chain("tap", "bot", counts["B"], "lower"))}
    return array(cell, pattern, groups, "vss", "ptap", ["top", "tap", "bot", "vss"],
                 gap_x=GAP_X_RPPD, thick_oxide=False)


def ring_p(cell="koral_ring_p", w=2000, l=1000):
    """Standalone p-tap ring on vss around one hv nmos, which gives LVS a device to match."""
    leaf = MosLeaf("nmos", w, l)
    return array(cell, "A", {"A": (leaf, {"d": "d", "g": "g", "s": "s"})}, "vss", "ptap", ["d", "g", "s", "vss"])


def ring_n(cell="koral_ring_n", w=2000, l=1000):
    """Standalone n-well ring on vdd around one hv pmos, its bulk on the ring's net."""
    leaf = MosLeaf("pmos", w, l)
    return array(cell, "A", {"A": (leaf, {"d": "d", "g": "g", "s": "s"})}, "vdd", "nwell", ["d", "g", "s", "vdd"])
