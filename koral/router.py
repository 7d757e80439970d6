# ----------------------------------------------------------------------
# router.py: Metal2 trunks, Metal1 straps and Metal3 risers
# ----------------------------------------------------------------------

import dataclasses

from . import kit
from .record import Shape

TRUNK_W = 300        # Metal2 trunk width
TRACK_PITCH = 700    # trunk centre to centre, 400 nm of space (Mn.b 210)
PAD = 145            # half of a 290 nm landing, 50 nm around the 190 nm via (V1.c1, Mn.c1)
HALF_VIA = 95
TOP0 = 1000          # first gate track centre above the slot top (gate pads end 460 nm above Activ)
BOTTOM0 = 550        # first source and drain track below the slot bottom
ROW_GAP = 600        # one row's gate tracks to the next row's source and drain tracks
RISER_W = 400        # Metal3 riser width
RISER_PITCH = 800
RISER0 = 800         # first riser centre, left of the array
MIN_TRUNK = 600      # 0.18 um2 at 300 nm wide
METAL_SPACE = kit.RULES["Mn.b"]


class RouteError(ValueError):
    """A routing request that can't be drawn. Nothing is written."""


# ---------------------------------------------------------------- pair gap

def check_gap(gap):
    """A pair's edge-to-edge gap in nm, or None for the plain track pitch.

    Under the metal space the two nets would short or break Mn.b; from the width of a trunk and two
    spaces upward another net's track would fit between them, and the pair would no longer be
    side by side.
    """
    if gap is None:
        return None
    if not isinstance(gap, int) or gap % kit.GRID:
        raise RouteError(f"pair gap {gap!r}: a gap is an integer in nm on the {kit.GRID} nm grid")
    if gap < METAL_SPACE:
        raise RouteError(f"pair gap {gap} nm is under the {METAL_SPACE} nm metal space (Mn.b)")
    room = TRUNK_W + 2 * METAL_SPACE
    if gap >= room:
        raise RouteError(f"pair gap {gap} nm leaves room for another {TRUNK_W} nm track between the pair "
                         f"(a gap must stay under {room} nm)")
    return gap


def offsets(nets, pairs=(), gap=None, pitch=TRACK_PITCH, width=TRUNK_W, guard=0):
    """Distance of each track from the first, in order: the pitch, or for the second net of a pair,
    whose partner is the track before it, the wire width and the pair's gap. A track beside a pair
    net that is not its partner stands guard nm farther off."""
    partner = {}
    for a, b in pairs:
        partner[a], partner[b] = b, a
    found, y = {}, 0
    for k, net in enumerate(nets):
        if k:
            before = nets[k - 1]
            if gap is not None and partner.get(net) == before:
                y += width + gap
            else:
                y += pitch + (guard if net in partner or before in partner else 0)
        found[net] = y
    if gap is not None:
        for net in nets:
            if net in partner and partner[net] in found and abs(found[net] - found[partner[net]]) != width + gap:
                raise RouteError(f"pair {net}/{partner[net]} does not stand on neighbouring tracks "
                                 f"(tracks {', '.join(nets)})")
    return found


# ---------------------------------------------------------------- row pitch

def channels(rows_nets, net_order=(), pairs=(), gap=None, guard=0):
    # rows_nets: (nets above, nets below) for every row
    def depth(nets):
        placed = offsets(track_order(nets, net_order), pairs, gap, guard=guard)
        return max(placed.values(), default=0)

    above = TOP0 + max(depth(top) for top, _ in rows_nets) + TRUNK_W // 2
    below = BOTTOM0 + max(depth(bottom) for _, bottom in rows_nets) + TRUNK_W // 2
    return above, below


def row_pitch(height, rows_nets, net_order=(), pairs=(), gap=None, guard=0):
    above, below = channels(rows_nets, net_order, pairs, gap, guard)
    return height + above + below + ROW_GAP


# ---------------------------------------------------------------- routing

@dataclasses.dataclass
class Trunk:
    net: str
    row: int
    y: int
    left: int
    right: int
    taps: list = dataclasses.field(default_factory=list)   # strap centres


def _via1(x, y, net):
    return [Shape("Metal1", [x - PAD, y - PAD, x + PAD, y + PAD], net),
            Shape("Via1", [x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA], net)]


def _via2(x, y, net):
    return [Shape("Metal2", [x - PAD, y - PAD, x + PAD, y + PAD], net),
            Shape("Via2", [x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA], net)]


def track_order(nets, order):
    # Nets in the order given, then the rest sorted. The two nets of a pair
    # get adjacent tracks when they are given next to each other.
    return [n for n in order if n in nets] + sorted(set(nets) - set(order))


def route(taps, height, net_order, rail, pairs=(), gap=None, guard=0):
    # taps: (row, slot centre y, net, Tap in absolute nm) for every terminal strap.
    # Returns (wires, trunks, riser_nets). The rail's trunks are in trunks but not
    # drawn, because route_rail() carries them out to the ring. A pair's two nets
    # stand gap nm apart, edge to edge, where a gap is given.
    gap = check_gap(gap)
    rows = sorted({t[0] for t in taps})
    wires, trunks = [], []
    for r in rows:
        mine = [t for t in taps if t[0] == r]
        centre_y = mine[0][1]
        top_y, bottom_y = centre_y + height // 2, centre_y - height // 2

        # Tracks above the row for straps running up (gates), below for the rest
        up = track_order({t[2] for t in mine if t[3].sense > 0}, net_order)
        down = track_order({t[2] for t in mine if t[3].sense < 0}, net_order)

        # Trunk spans
        spans = {}
        for _, _, net, tap in mine:
            lo, hi = spans.get(net, (tap.x, tap.x))
            spans[net] = (min(lo, tap.x), max(hi, tap.x))
        # A pair's trunks both span the union of its taps, so the two nets run
        # side by side even where one net has no tap.
        for a, b in pairs:
            if a in spans and b in spans:
                both = (min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1]))
                spans[a] = spans[b] = both

        # Trunks, straps and Via1
        for side, nets in ((+1, up), (-1, down)):
            placed = offsets(nets, pairs, gap, guard=guard)
            for net in nets:
                y = top_y + TOP0 + placed[net] if side > 0 else bottom_y - BOTTOM0 - placed[net]
                lo, hi = spans[net]
                # A trunk of one tap still spans MIN_TRUNK, for the Metal2 area rule (M2.d, 0.144 um2).
                left = lo - PAD - 50
                xs = sorted(tap.x for _, _, tnet, tap in mine if tnet == net and tap.sense == side)
                trunks.append(Trunk(net, r, y, left, max(hi + PAD + 50, left + MIN_TRUNK), xs))
                for _, _, tnet, tap in mine:
                    if tnet != net or tap.sense != side:
                        continue
                    y0, y1 = sorted((tap.y, y + side * PAD))
                    wires.append(Shape("Metal1", [tap.x - tap.width // 2, y0, tap.x + tap.width // 2, y1], net))
                    wires += _via1(tap.x, y, net)

    # Metal3 risers left of the array, for nets with more than one trunk, a pair's at its gap
    left = min(t.left for t in trunks)
    riser_nets = track_order({t.net for t in trunks if t.net != rail and sum(u.net == t.net for u in trunks) > 1},
                             net_order)
    for net, dx in offsets(riser_nets, pairs, gap, RISER_PITCH, RISER_W).items():
        x = min(0, left) - RISER0 - dx
        mine = [t for t in trunks if t.net == net]
        wires.append(Shape("Metal3", [x - RISER_W // 2, min(t.y for t in mine) - PAD,
                                      x + RISER_W // 2, max(t.y for t in mine) + PAD], net))
        for t in mine:
            t.left = min(t.left, x - PAD - 50)
            wires += _via2(x, t.y, net)

    # Metal2 trunks, the rail's left open
    for t in trunks:
        if t.net != rail:
            wires.append(Shape("Metal2", [t.left, t.y - TRUNK_W // 2, t.right, t.y + TRUNK_W // 2], t.net))
    return wires, trunks, riser_nets


def route_rail(trunks, rail, ring_left_x, ring_right_x, stubs=False):
    # Rail trunks run across the ring's left and right sides and drop onto its Metal1. With stubs,
    # each strap instead reaches the nearer side, so that a rail whose straps stand only at the row
    # ends (dummy gates) leaves the middle of the row free and runs beside no signal trunk there.
    wires = []
    middle = (ring_left_x + ring_right_x) // 2
    for t in trunks:
        if t.net != rail:
            continue
        left, right = ring_left_x - PAD - 50, ring_right_x + PAD + 50
        west = [x for x in t.taps if x <= middle]
        east = [x for x in t.taps if x > middle]
        pieces = [(left, right)]
        if stubs and west and east and max(west) + PAD + 50 + METAL_SPACE < min(east) - PAD - 50:
            pieces = [(left, max(max(west) + PAD + 50, left + MIN_TRUNK)),
                      (min(min(east) - PAD - 50, right - MIN_TRUNK), right)]
        t.left, t.right = left, right
        for start, end in pieces:
            wires.append(Shape("Metal2", [start, t.y - TRUNK_W // 2, end, t.y + TRUNK_W // 2], rail))
        wires += _via1(ring_left_x, t.y, rail) + _via1(ring_right_x, t.y, rail)
    return wires
