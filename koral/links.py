# ----------------------------------------------------------------------
# links.py: routes between the placed arrays of a block
# ----------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import kit, rings, router
from .record import Shape

CHANNEL_GAP = 1000   # highest ring top to the first channel track centre
EXIT_W      = router.RISER_W
EXIT_PITCH  = router.RISER_PITCH
EDGE_MARGIN = 900    # array outline to the cell edge, half the gap between separate rings
METAL_SPACE = {"Metal1": kit.RULES["M1.b"], "Metal2": kit.RULES["Mn.b"], "Metal3": kit.RULES["Mn.b"],
               "Via1": kit.RULES["V1.b"], "Via2": 220}     # V2.b
METALS      = ("Metal1", "Metal2", "Metal3")
WIDE_LINE   = 390    # Metal2/3 lines wider than this, side by side over more than WIDE_RUN, keep Mn.e
WIDE_RUN    = 1000
WIDE_SPACE  = kit.RULES["Mn.e"]
RISER_SPACE = WIDE_SPACE if EXIT_W > WIDE_LINE else METAL_SPACE["Metal3"]   # Metal3 beside a riser
SIDES       = ("west", "east")


class BlockError(ValueError):
    """A block that can't be drawn as asked. Nothing is written."""


@dataclasses.dataclass
class Exit:
    array: str
    x: int               # riser centre
    y: int               # where the riser leaves the array (trunk or ring top)


@dataclasses.dataclass
class Route:
    net: str
    y: int               # channel track centre
    left: int
    right: int
    exits: list          # Exit, one for every piece of the net


@dataclasses.dataclass
class Edge:
    net: str
    side: str            # west or east
    y: int               # height of the stub at the cell's edge
    x: int = 0           # the edge, once the block is laid out


@dataclasses.dataclass
class Rail:
    net: str
    y: int               # centre of a Metal2 rail from the west edge to the east edge


# ---------------------------------------------------------------- geometry of one array

def frame(record):
    hole = record.rings[0].hole
    return db.Box(hole[0] - rings.WIDTH, hole[1] - rings.WIDTH, hole[2] + rings.WIDTH, hole[3] + rings.WIDTH)


def outline(record):
    boxes = [s.box for s in record.wires] + [s.box for ring in record.rings for s in ring.shapes]
    region = db.Region([db.Box(*box) for box in boxes])
    return region.bbox()


def trunks(record, net):
    # Horizontal Metal2 wires of the router's trunk width
    return [db.Box(*s.box) for s in record.wires if s.net == net and s.layer == "Metal2"
            and s.box[3] - s.box[1] == router.TRUNK_W and s.box[2] - s.box[0] > router.TRUNK_W]


def box_list(box):
    return [box.left, box.bottom, box.right, box.top]


def text(box):
    return f"[{box.left}, {box.bottom}, {box.right}, {box.top}]"


def _metal2(left, right, y, net):
    return Shape("Metal2", [left, y - router.TRUNK_W // 2, right, y + router.TRUNK_W // 2], net)


def _riser(x, bottom, top, net):
    return Shape("Metal3", [x - EXIT_W // 2, bottom, x + EXIT_W // 2, top], net)


def stack(kind, x, y, net):
    # Via2 on a trunk, or Via1 and Via2 on a ring's Metal1. On the ring the Metal2 landing is
    # a short trunk, because a bare via pad is under the Metal2 area rule (M2.d).
    shapes = router._via2(x, y, net)
    if kind == "ring":
        half = router.MIN_TRUNK // 2
        shapes = router._via1(x, y, net) + shapes
        shapes.append(_metal2(x - half, x + half, y, net))
    return shapes


def free_column(blocked, starts, bottom, top, cell, net, pitch=EXIT_PITCH):
    """The rightmost grid column whose risers, pitch apart, keep Metal3 space to all that is blocked:
    RISER_SPACE beside them, Mn.b beyond their ends."""
    low = max(span[0] - k * pitch for k, (_, _, span, _) in enumerate(starts))
    high = min(span[1] - k * pitch for k, (_, _, span, _) in enumerate(starts))
    space = METAL_SPACE["Metal3"]
    keep = RISER_SPACE + EXIT_W // 2

    # Open intervals of the first column that a blocked box forbids
    taken = []
    for box in blocked:
        if box.bottom < top + space and box.top > bottom - space:
            taken += [(box.left - keep - k * pitch, box.right + keep - k * pitch) for k in range(len(starts))]

    x = high // kit.GRID * kit.GRID
    while True:
        inside = [lo for lo, hi in taken if lo < x < hi]
        if not inside:
            break
        x = min(inside) // kit.GRID * kit.GRID
    if x < low:
        raise BlockError(f"{cell}: no free Metal3 column to route net {net} out of its array")
    return x


# ---------------------------------------------------------------- channel above the arrays

def channel(cell, arrays, pieces, tracks, pairs, wires):
    """Every piece of each routed net rises on Metal3 to the net's Metal2 track above the arrays.

    The two risers of a pair stand on adjacent columns and span the same height, as their tracks do.
    """
    base = max(frame(a).top for a in arrays.values()) + CHANNEL_GAP
    track_y = {net: base + k * router.TRACK_PITCH for k, net in enumerate(tracks)}
    blocked = [db.Box(*s.box) for a in arrays.values() for s in a.wires if s.layer == "Metal3"]
    blocked += [db.Box(*s.box) for s in wires if s.layer == "Metal3"]
    partner = _partners(pairs)
    exits = {net: [] for net in tracks}
    for net in tracks:
        if exits[net]:
            continue
        together = [net] + ([partner[net]] if net in partner else [])
        for piece in pieces[net]:
            starts = [_start(cell, arrays, piece, n) for n in together]
            top = max(track_y[n] for n in together) + router.PAD
            bottom = min(y for _, _, _, y in starts) - router.PAD
            x = free_column(blocked, starts, bottom, top, cell, net)
            for k, (n, (kind, name, _, y)) in enumerate(zip(together, starts)):
                column = x + k * EXIT_PITCH
                wires.extend(stack(kind, column, y, n))
                wires.append(_riser(column, bottom, top, n))
                wires.extend(router._via2(column, track_y[n], n))
                blocked.append(db.Box(column - EXIT_W // 2, bottom, column + EXIT_W // 2, top))
                exits[n].append(Exit(name, column, y))

    routes = []
    for net in tracks:
        columns = [e.x for n in [net] + ([partner[net]] if net in partner else []) for e in exits[n]]
        left = min(columns) - router.PAD - 50
        right = max(max(columns) + router.PAD + 50, left + router.MIN_TRUNK)
        wires.append(_metal2(left, right, track_y[net], net))
        routes.append(Route(net, track_y[net], left, right, exits[net]))
    return routes


def _partners(pairs):
    partner = {}
    for a, b in pairs:
        partner[a], partner[b] = b, a
    return partner


def _start(cell, arrays, piece, net):
    # A ring net leaves from its ring's top side, any other net from its highest trunk
    name = piece[0]
    a = arrays[name]
    ring = a.rings[0]
    if ring.net == net:
        hole = ring.hole
        return ("ring", name, (hole[0] + router.PAD, hole[2] - router.PAD), hole[3] + rings.WIDTH // 2)
    found = trunks(a, net)
    if not found:
        raise BlockError(f"{cell}: net {net} has no Metal2 trunk in array {name} to route from")
    trunk = max(found, key=lambda t: (t.center().y, t.width(), -t.left))
    span = (trunk.left + router.PAD, trunk.right - router.PAD)
    return ("trunk", name, span, trunk.center().y)


# ---------------------------------------------------------------- links between neighbours

def beside(arrays, net, left, right):
    """Metal2 from a trunk of the left array straight to a trunk of the right one at the same height.

    Nothing is returned unless both arrays hold such trunks and no other array stands between them.
    """
    a, b = arrays[left], arrays[right]
    if frame(a).right >= frame(b).left:
        return None
    ours = {t.center().y: t for t in trunks(a, net)}
    theirs = {t.center().y: t for t in trunks(b, net)}
    common = sorted(set(ours) & set(theirs))
    if not common:
        return None
    y = common[0]
    start, end = ours[y].right - router.TRUNK_W, theirs[y].left + router.TRUNK_W
    span = db.Box(start, y - router.TRUNK_W // 2, end, y + router.TRUNK_W // 2)
    if any(frame(other).overlaps(span) for name, other in arrays.items() if name not in (left, right)):
        return None
    return [_metal2(start, end, y, net)]


def above(arrays, nets, upper, lower, blocked, cell, pitch):
    """Metal3 risers from the upper array's lowest trunk of each net down to the lower array.

    A riser lands on the lower array's ring top side when the net is that ring's, otherwise on its
    highest trunk, which is drawn on to the riser's column where it stops short of it. The risers of
    a pair stand pitch apart, in the order that crosses fewer of the partner's trunks. Nothing is
    returned unless one array stands above the other and both hold every net.
    """
    a, b = arrays[upper], arrays[lower]
    if frame(a).bottom <= frame(b).top:
        return None
    hole = b.rings[0].hole
    inside = (hole[0] + router.PAD, hole[2] - router.PAD)
    ends = {}
    for net in nets:
        found = trunks(a, net)
        if not found:
            return None
        source = min(found, key=lambda t: (t.center().y, t.left))
        if b.rings[0].net == net:
            ends[net] = (source, "ring", hole[3] + rings.WIDTH // 2, None)
            continue
        low = trunks(b, net)
        if not low:
            return None
        trunk = max(low, key=lambda t: (t.center().y, -t.left))
        ends[net] = (source, "trunk", trunk.center().y, trunk)

    def crossings(order, x):
        # Trunks of the partner that a riser passes over
        count = 0
        for k, net in enumerate(order):
            column, low, high = x + k * pitch, ends[net][2], ends[net][0].center().y
            for other in order:
                if other != net:
                    source, _, y, trunk = ends[other]
                    spans = [(source.center().y, source.left, source.right)]
                    spans += [(y, trunk.left, trunk.right)] if trunk is not None else []
                    count += sum(low < height < high and left <= column <= right for height, left, right in spans)
        return count

    best = None
    for order in (list(nets), list(nets)[::-1]):
        starts = [("trunk", upper, (max(ends[n][0].left + router.PAD, inside[0]),
                                    min(ends[n][0].right - router.PAD, inside[1])), 0) for n in order]
        bottom = min(ends[n][2] for n in order) - router.PAD
        top = max(ends[n][0].center().y for n in order) + router.PAD
        try:
            x = free_column(blocked, starts, bottom, top, cell, order[0], pitch)
        except BlockError:
            continue
        if best is None or crossings(order, x) < crossings(*best):
            best = (order, x)
    if best is None:
        return None

    order, x = best
    shapes = []
    for k, net in enumerate(order):
        column = x + k * pitch
        source, kind, y, trunk = ends[net]
        top = source.center().y
        shapes += stack(kind, column, y, net) + router._via2(column, top, net)
        shapes.append(_riser(column, y - router.PAD, top + router.PAD, net))
        if trunk is not None and not trunk.left + router.PAD <= column <= trunk.right - router.PAD:
            shapes.append(_metal2(min(trunk.left, column - router.PAD), max(trunk.right, column + router.PAD), y, net))
        blocked.append(db.Box(column - EXIT_W // 2, y - router.PAD, column + EXIT_W // 2, top + router.PAD))
    return shapes


def direct(cell, arrays, pieces, nets, wires, pitch):
    """Join every piece of a net, or of both nets of a pair together, by links between neighbours.
    True when all are joined."""
    names = [piece[0] for piece in pieces]
    joined = {name: name for name in names}

    def root(name):
        while joined[name] != name:
            name = joined[name]
        return name

    blocked = [db.Box(*s.box) for a in arrays.values() for s in a.wires if s.layer == "Metal3"]
    blocked += [db.Box(*s.box) for s in wires if s.layer == "Metal3"]
    drawn = []
    for first in names:
        for second in names:
            if first == second or root(first) == root(second):
                continue
            side = [beside(arrays, net, first, second) for net in nets]
            shapes = [s for found in side for s in found] if all(side) else None
            shapes = shapes or above(arrays, nets, first, second, blocked, cell, pitch)
            if shapes:
                drawn += shapes
                joined[root(second)] = root(first)
    if len({root(name) for name in names}) > 1:
        return False
    wires.extend(drawn)
    return True


# ---------------------------------------------------------------- exits on the cell's edges

def _source(arrays, net, side, y):
    """Where a net leaves for an edge: its trunk nearest that side, or the facing side of its ring."""
    east = side == "east"
    best = None
    for name, a in arrays.items():
        for trunk in trunks(a, net):
            end = trunk.right if east else trunk.left
            if best is None or (end > best[1] if east else end < best[1]):
                best = ("trunk", end, trunk.center().y)
        ring = a.rings[0]
        if ring.net == net and ring.hole[1] + router.PAD <= y <= ring.hole[3] - router.PAD:
            x = ring.hole[2] + rings.WIDTH // 2 if east else ring.hole[0] - rings.WIDTH // 2
            if best is None or (x > best[1] if east else x < best[1]):
                best = ("ring", x, y)
    return best


def _rail_source(arrays, net, y):
    """Where a rail meets its net: a trunk at the rail's own height, or else the ring side or trunk
    of the net nearest it, with the span a riser may take."""
    best = None
    for name, a in arrays.items():
        places = [("trunk", (t.left + router.PAD, t.right - router.PAD), t.center().y) for t in trunks(a, net)]
        ring = a.rings[0]
        if ring.net == net:
            hole = ring.hole
            span = (hole[0] + router.PAD, hole[2] - router.PAD)
            places += [("ring", span, hole[1] - rings.WIDTH // 2), ("ring", span, hole[3] + rings.WIDTH // 2)]
        for place in places:
            if best is None or abs(place[2] - y) < abs(best[2] - y):
                best = place
    return best


def edges(cell, arrays, requests, rails_asked, gaps, wires):
    """Metal2 stubs from each requested net to the cell's west or east edge, and rails across the cell.

    A stub at its trunk's own height runs straight out. Any other height is reached on a Metal3
    riser beyond the arrays; the two nets of a pair rise on neighbouring columns at the pair's gap,
    in the order that keeps each riser clear of its partner's Metal2. A rail meets its net's nearest
    ring side or trunk on a riser. Returns the cell's boundary.
    """
    partner = _partners(gaps)
    found = {}
    for edge in requests:
        source = _source(arrays, edge.net, edge.side, edge.y)
        if source is None:
            raise BlockError(f"{cell}: net {edge.net} has no trunk, and no ring side at y = {edge.y}, "
                             f"to leave for the {edge.side} edge")
        found[(edge.net, edge.side)] = source

    whole, metal = db.Box(), db.Box()
    for a in arrays.values():
        whole += outline(a)
        for shape in a.wires + a.rings[0].shapes:
            if shape.layer in METALS:
                metal += db.Box(*shape.box)
    for shape in wires:
        whole += db.Box(*shape.box)
        if shape.layer in METALS:
            metal += db.Box(*shape.box)

    # Riser columns beyond the arrays, each side outward from the metal already drawn
    reach = max(router.PAD, EXIT_W // 2)
    columns = {}
    for side in SIDES:
        sense = 1 if side == "east" else -1
        jogs = [edge for edge in requests if edge.side == side and found[(edge.net, side)][2] != edge.y]
        x = (metal.right if sense > 0 else metal.left) + sense * (METAL_SPACE["Metal2"] + reach + 50)
        done = set()
        for edge in jogs:
            if edge.net in done:
                continue
            together = [e for e in jogs if e.net in (edge.net, partner.get(edge.net))]
            gap = gaps.get(tuple(sorted(e.net for e in together)), EXIT_PITCH - EXIT_W)
            for k, item in enumerate(_pair_order(together, found, side)):
                columns[(item.net, side)] = x + sense * k * (EXIT_W + gap)
            x += sense * ((len(together) - 1) * (EXIT_W + gap) + EXIT_PITCH)
            done |= {item.net for item in together}

    # The edges
    left, right = whole.left - EDGE_MARGIN, whole.right + EDGE_MARGIN
    for (net, side), x in columns.items():
        if side == "east":
            right = max(right, x + reach + METAL_SPACE["Metal3"])
        else:
            left = min(left, x - reach - METAL_SPACE["Metal3"])
    left, right = left // kit.GRID * kit.GRID, -(-right // kit.GRID) * kit.GRID

    # Stubs
    for edge in requests:
        kind, start, y0 = found[(edge.net, edge.side)]
        edge.x = right if edge.side == "east" else left
        if kind == "ring":
            wires.extend(router._via1(start, y0, edge.net))
        column = columns.get((edge.net, edge.side))
        if column is None:
            wires.append(_metal2(min(start, edge.x), max(start, edge.x), y0, edge.net))
            continue
        wires.append(_metal2(min(start, column), max(start, column), y0, edge.net))
        wires.extend(router._via2(column, y0, edge.net) + router._via2(column, edge.y, edge.net))
        wires.append(_riser(column, min(y0, edge.y) - router.PAD, max(y0, edge.y) + router.PAD, edge.net))
        wires.append(_metal2(min(column, edge.x), max(column, edge.x), edge.y, edge.net))

    # Rails, each met by one riser where it does not run over its net's trunk
    blocked = [db.Box(*s.box) for a in arrays.values() for s in a.wires if s.layer == "Metal3"]
    blocked += [db.Box(*s.box) for s in wires if s.layer == "Metal3"]
    bottom, top = whole.bottom, whole.top
    for rail in rails_asked:
        source = _rail_source(arrays, rail.net, rail.y)
        if source is None:
            raise BlockError(f"{cell}: rail {rail.net} has no trunk or ring of its net to meet")
        kind, span, y0 = source
        wires.append(_metal2(left, right, rail.y, rail.net))
        bottom, top = min(bottom, rail.y - router.TRUNK_W // 2), max(top, rail.y + router.TRUNK_W // 2)
        if y0 == rail.y:
            continue
        low, high = sorted((y0, rail.y))
        column = free_column(blocked, [(kind, "", span, y0)], low - router.PAD, high + router.PAD, cell, rail.net)
        wires.extend(stack(kind, column, y0, rail.net) + router._via2(column, rail.y, rail.net))
        wires.append(_riser(column, low - router.PAD, high + router.PAD, rail.net))
        blocked.append(db.Box(column - EXIT_W // 2, low - router.PAD, column + EXIT_W // 2, high + router.PAD))
    return [left, bottom - EDGE_MARGIN, right, top + EDGE_MARGIN]


def _pair_order(together, found, side):
    """The risers of a net or a pair, the inner first. Where the outer net's Metal2 would pass under
    the inner riser, or the inner net's stub over the outer riser, the other order is taken."""
    if len(together) < 2:
        return together

    def crosses(riser, height):
        y0 = found[(riser.net, side)][2]
        return min(y0, riser.y) - router.PAD < height < max(y0, riser.y) + router.PAD

    for inner, outer in (together, together[::-1]):
        if not crosses(inner, found[(outer.net, side)][2]) and not crosses(outer, inner.y):
            return [inner, outer]
    return together


# ---------------------------------------------------------------- spacing

WIDE_LAYERS = ("Metal2", "Metal3")


def _wide(region):
    # The parts of a region wider than WIDE_LINE, as the kit's deck sizes them
    return region.sized(-(WIDE_LINE // 2)).sized(WIDE_LINE // 2)


def check_spacing(record):
    # Shapes of different nets on one metal or via layer must keep the layer's space (on Metal2 and
    # Metal3 Mn.e's beside a wide line), and the vias of all nets must stay square and apart. A route
    # that breaks either would be a short or a DRC error, so the block is refused before anything is
    # written.
    by_layer = {}
    for shape in record.wires + [s for ring in record.rings for s in ring.shapes]:
        if shape.layer in METAL_SPACE and shape.net:
            by_layer.setdefault(shape.layer, {}).setdefault(shape.net, db.Region()).insert(db.Box(*shape.box))
    for layer, nets in sorted(by_layer.items()):
        space = METAL_SPACE[layer]
        for net in sorted(nets):
            mine = nets[net].merged()
            others = db.Region()
            for other in nets:
                if other != net:
                    others += nets[other]
            others.merge()
            touching = mine & others
            close = mine.separation_check(others, space)
            if not touching.is_empty() or not close.is_empty():
                where = touching.bbox() if not touching.is_empty() else close.bbox()
                raise BlockError(f"{record.cell}: {layer} of net {net} comes within {space} nm of another net "
                                f"near {text(where)}")
            if layer in WIDE_LAYERS:
                wide = db.EdgePairs()
                for near, far in ((_wide(mine), others), (mine, _wide(others))):
                    wide += near.separation_check(far, WIDE_SPACE, False, db.Metrics.Euclidian, None,
                                                  WIDE_RUN + 1, None)
                if not wide.is_empty():
                    raise BlockError(f"{record.cell}: {layer} of net {net} runs within {WIDE_SPACE} nm of another "
                                     f"net, one of them wider than {WIDE_LINE} nm, for more than {WIDE_RUN} nm "
                                     f"(Mn.e) near {text(wide.bbox())}")

        # Vias of every net together
        if layer.startswith("Via"):
            every = db.Region()
            for region in nets.values():
                every += region
            every.merge()
            for polygon in every.each():
                box = polygon.bbox()
                if not polygon.is_box() or box.width() != 2 * router.HALF_VIA or box.height() != 2 * router.HALF_VIA:
                    raise BlockError(f"{record.cell}: {layer} at {text(box)} is not one {2 * router.HALF_VIA} nm square")
            close = every.space_check(space)
            if not close.is_empty():
                raise BlockError(f"{record.cell}: two {layer} stand closer than {space} nm near {text(close.bbox())}")
