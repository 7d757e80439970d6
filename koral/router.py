# ----------------------------------------------------------------------
# router.py: Metal2 trunks, Metal1 straps and Metal3 risers
# ----------------------------------------------------------------------

import dataclasses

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


# ---------------------------------------------------------------- row pitch

def channels(rows_nets):
    # rows_nets: (nets above, nets below) for every row
    n_top = max(len(top) for top, _ in rows_nets)
    n_bottom = max(len(bottom) for _, bottom in rows_nets)
    above = TOP0 + (n_top - 1) * TRACK_PITCH + TRUNK_W // 2
    below = BOTTOM0 + (n_bottom - 1) * TRACK_PITCH + TRUNK_W // 2
    return above, below


def row_pitch(height, rows_nets):
    above, below = channels(rows_nets)
    return height + above + below + ROW_GAP


# ---------------------------------------------------------------- routing

@dataclasses.dataclass
class Trunk:
    net: str
    row: int
    y: int
    left: int
    right: int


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


def route(taps, height, net_order, rail, pairs=()):
    # taps: (row, slot centre y, net, Tap in absolute nm) for every terminal strap.
    # Returns (wires, trunks, riser_nets). The rail's trunks are in trunks but not
    # drawn, because route_rail() carries them out to the ring.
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
            for k, net in enumerate(nets):
                y = top_y + TOP0 + k * TRACK_PITCH if side > 0 else bottom_y - BOTTOM0 - k * TRACK_PITCH
                lo, hi = spans[net]
                # A trunk of one tap still spans MIN_TRUNK, for the Metal2 area rule (M2.d, 0.144 um2).
                left = lo - PAD - 50
                trunks.append(Trunk(net, r, y, left, max(hi + PAD + 50, left + MIN_TRUNK)))
                for _, _, tnet, tap in mine:
                    if tnet != net or tap.sense != side:
                        continue
                    y0, y1 = sorted((tap.y, y + side * PAD))
                    wires.append(Shape("Metal1", [tap.x - tap.width // 2, y0, tap.x + tap.width // 2, y1], net))
                    wires += _via1(tap.x, y, net)

    # Metal3 risers left of the array, for nets with more than one trunk
    left = min(t.left for t in trunks)
    riser_nets = track_order({t.net for t in trunks if t.net != rail and sum(u.net == t.net for u in trunks) > 1},
                             net_order)
    for k, net in enumerate(riser_nets):
        x = min(0, left) - RISER0 - k * RISER_PITCH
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


def route_rail(trunks, rail, ring_left_x, ring_right_x):
    # Rail trunks run across the ring's left and right sides and drop onto its Metal1
    wires = []
    for t in trunks:
        if t.net != rail:
            continue
        t.left, t.right = ring_left_x - PAD - 50, ring_right_x + PAD + 50
        wires.append(Shape("Metal2", [t.left, t.y - TRUNK_W // 2, t.right, t.y + TRUNK_W // 2], rail))
        wires += _via1(ring_left_x, t.y, rail) + _via1(ring_right_x, t.y, rail)
    return wires
