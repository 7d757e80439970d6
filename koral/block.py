# ----------------------------------------------------------------------
# block.py: placed arrays in one cell, routed between them
# ----------------------------------------------------------------------

import re

import klayout.db as db

from . import compose, kit, links, patterns, rings, router
from .leaves import RppdLeaf
from .links import (CHANNEL_GAP, EDGE_MARGIN, EXIT_PITCH, EXIT_W, METAL_SPACE, METALS, SIDES, BlockError, Edge, Exit, Rail,
                    Route, check_spacing, outline as _outline, frame as _frame, trunks as _trunks)
from .primitives import GAP_X_RPPD, RING_MARGIN, array, check_cell_name
from .record import Pin, Record

ARRAY_GAP = 1800     # outline to outline of arrays in separate rings (NW.b1, wells on different nets)
ROUTES    = ("channel", "direct")

NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*")


class _Placed:
    def __init__(self, name, source, at, rename):
        self.name = name
        self.source = source
        self.at = at                 # ring frame lower left corner
        self.rename = rename         # array port -> block net


# ---------------------------------------------------------------- geometry of one array

def _thick_oxide(ring):
    return any(s.layer == "ThickGateOx" for s in ring.shapes)


def _ring_key(ring, rename=None):
    return ring.kind, (rename or {}).get(ring.net, ring.net), _thick_oxide(ring)


# ---------------------------------------------------------------- the block

class Block:
    """Arrays placed in one cell, their shared nets routed on Metal2 and Metal3.

    An array's ports are block nets, under their own names or renamed with nets={port: net}; its
    other nets stay private to it. With routes="channel" every net that two arrays hold runs through
    a channel of Metal2 tracks above the arrays. With routes="direct" a net is joined straight across
    the gap between neighbours where it can be (trunks at one height side by side, or a riser from an
    array down to the one below it), and through the channel otherwise. Arrays side by side whose
    rings are of one kind on one net share the facing side of their rings. Nets in labels are inner
    nets that get a label as a port does, for a check that reads the GDS alone. pair_gap sets the
    edge-to-edge gap of a declared pair's risers beyond the arrays, as the arrays' own router does
    for their trunks. After record(), routes holds each channel route, edges the exits on the
    cell's sides, and the record's boundary the cell's outline for abutment.
    """

    def __init__(self, cell, ports, pairs=(), labels=(), kit_name=kit.KIT, routes="channel", pair_gap=None):
        self.cell = check_cell_name(cell)
        kit.check_kit(kit_name)
        if routes not in ROUTES:
            raise BlockError(f"{cell}: routes={routes!r}: one of {', '.join(ROUTES)}")
        self.kit = kit_name
        self.ports = list(ports)
        self.pairs = [tuple(pair) for pair in pairs]
        self.labels = list(labels)
        self.mode = routes
        try:
            self.pair_gap = router.check_gap(pair_gap)
        except router.RouteError as error:
            raise BlockError(f"{cell}: {error}") from None
        self.placed = []
        self.routes = []
        self.edges = []
        self.rails = []

    def _find(self, name):
        for placed in self.placed:
            if placed.name == name:
                return placed
        raise BlockError(f"{self.cell}: no array {name!r} is placed (placed: "
                         f"{', '.join(p.name for p in self.placed) or 'none'})")

    def add(self, name, record, at=None, right_of=None, above=None, align="left", nets=None):
        """Place an array with its ring frame's lower left corner at (x, y) nm, right of another array,
        or above another array.

        Right of an array whose ring has the same kind, net and oxide, the two rings share a side.
        Otherwise the outlines (wells and implants included) stand ARRAY_GAP apart, bottoms aligned.
        Above an array, its outline's left or right edge (align) is that array's, and it stands
        ARRAY_GAP above the outline of every array already placed under it.
        """
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise BlockError(f"{self.cell}: array name {name!r}: a letter followed by letters or digits")
        if any(p.name == name for p in self.placed):
            raise BlockError(f"{self.cell}: array {name!r} is placed twice")
        if not isinstance(record, Record) or len(record.rings) != 1:
            raise BlockError(f"{self.cell}: array {name!r} must be the record of one array in one ring")
        if record.kit != self.kit:
            raise BlockError(f"{self.cell}: array {name!r} is drawn for kit {record.kit!r}, the block for {self.kit!r}")
        if [at, right_of, above].count(None) != 2:
            raise BlockError(f"{self.cell}: array {name!r} needs exactly one of at=(x, y), right_of=NAME or above=NAME")

        # Port renames
        rename = dict(nets or {})
        unknown = sorted(set(rename) - set(record.ports))
        if unknown:
            raise BlockError(f"{self.cell}: array {name!r} has no port {', '.join(unknown)} to rename "
                             f"(ports: {', '.join(record.ports)})")
        mapped = [rename.get(port, port) for port in record.ports]
        if len(set(mapped)) != len(mapped):
            raise BlockError(f"{self.cell}: array {name!r}: two ports would join one net ({', '.join(mapped)})")

        # Position
        if right_of is not None:
            left = self._find(right_of)
            left_frame = _frame(left.source).moved(*self._shift(left))
            frame, outline = _frame(record), _outline(record)
            if _ring_key(left.source.rings[0], left.rename) == _ring_key(record.rings[0], rename):
                x = left_frame.right - rings.WIDTH
            else:
                left_outline = _outline(left.source).moved(*self._shift(left))
                x = left_outline.right + ARRAY_GAP + (frame.left - outline.left)
            at = (x, left_frame.bottom)
        if above is not None:
            if align not in ("left", "right"):
                raise BlockError(f"{self.cell}: array {name!r} align={align!r}: left or right")
            below = self._find(above)
            below_outline = _outline(below.source).moved(*self._shift(below))
            frame, outline = _frame(record), _outline(record)
            x = below_outline.left - outline.left if align == "left" else below_outline.right - outline.right
            under = [_outline(p.source).moved(*self._shift(p)) for p in self.placed]
            top = max(o.top for o in under if o.left < outline.right + x and o.right > outline.left + x)
            at = (x + frame.left, top + ARRAY_GAP - outline.bottom + frame.bottom)
        if not isinstance(at, (tuple, list)) or len(at) != 2 or any(not isinstance(v, int) or v % kit.GRID for v in at):
            raise BlockError(f"{self.cell}: array {name!r} at {at!r}: a position is two integers in nm "
                             f"on the {kit.GRID} nm grid")
        self.placed.append(_Placed(name, record, tuple(at), rename))
        return self

    def edge(self, net, side, y):
        """Bring a net out to the cell's west or east edge on Metal2 at height y, in block nm."""
        if side not in SIDES:
            raise BlockError(f"{self.cell}: edge side {side!r}: one of {', '.join(SIDES)}")
        if not isinstance(y, int) or y % kit.GRID:
            raise BlockError(f"{self.cell}: edge of {net} at y = {y!r}: an integer in nm on the {kit.GRID} nm grid")
        if any(e.net == net and e.side == side for e in self.edges):
            raise BlockError(f"{self.cell}: net {net} is brought to the {side} edge twice")
        self.edges.append(Edge(net, side, y))
        return self

    def rail(self, net, y):
        """A Metal2 rail of a net across the whole cell at height y, met by its nearest trunk or ring."""
        if not isinstance(y, int) or y % kit.GRID:
            raise BlockError(f"{self.cell}: rail {net} at y = {y!r}: an integer in nm on the {kit.GRID} nm grid")
        if any(r.net == net for r in self.rails):
            raise BlockError(f"{self.cell}: rail {net} is asked twice")
        self.rails.append(Rail(net, y))
        return self

    def placed_frame(self, name):
        """The ring frame of a placed array, in block nm."""
        placed = self._find(name)
        return _frame(placed.source).moved(*self._shift(placed))

    def placed_trunk_y(self, name, net):
        """The height of an array's one Metal2 trunk of a net, in block nm."""
        placed = self._find(name)
        rename = {port: placed.rename.get(port, port) for port in placed.source.ports}
        source = next((port for port, block_net in rename.items() if block_net == net), net)
        found = _trunks(placed.source, source)
        if len(found) != 1:
            raise BlockError(f"{self.cell}: array {name} holds {len(found)} trunks of {net}, not one")
        return found[0].center().y + self._shift(placed)[1]

    def _shift(self, placed):
        frame = _frame(placed.source)
        return placed.at[0] - frame.left, placed.at[1] - frame.bottom

    # ------------------------------------------------------------ record

    def record(self):
        """The block's placement record. Raises BlockError, and builds nothing, on a bad block."""
        if not self.placed:
            raise BlockError(f"{self.cell}: no array is placed")
        arrays = {p.name: self._moved_array(p) for p in self.placed}
        names = sorted(arrays)

        # Shared rings, then overlaps
        groups = self._share(arrays)
        self._check_overlaps(arrays, groups)

        # Nets, ports and pairs
        holders = {}
        for name in names:
            for net in _nets(arrays[name]):
                holders.setdefault(net, []).append(name)
        self._check_nets(holders)
        for name in names:
            private = sorted(n for n in _nets(arrays[name]) - set(arrays[name].ports) if len(holders[n]) > 1)
            if private:
                raise BlockError(f"{self.cell}: array {name}'s own net {', '.join(private)} is also a net of "
                                 f"{', '.join(other for other in holders[private[0]] if other != name)}")

        # Pieces of every net: arrays joined by a shared ring on that net count as one
        pieces = {}
        for net, mine in holders.items():
            found = []
            for name in mine:
                ring = arrays[name].rings[0]
                home = next((piece for piece in found if ring.net == net and any(
                    groups[name] == groups[other] for other in piece)), None)
                if home is None:
                    found.append([name])
                else:
                    home.append(name)
            pieces[net] = found
        routed = sorted(net for net, found in pieces.items() if len(found) > 1)
        self._check_pairs(pieces, arrays, routed)

        # Links between neighbours, then channel tracks above the arrays, each pair on adjacent tracks
        wires = []
        if self.mode == "direct":
            pitch = EXIT_W + (self.pair_gap if self.pair_gap is not None else EXIT_PITCH - EXIT_W)
            partner = {a: b for pair in self.pairs for a, b in (pair, pair[::-1])}
            linked = set()
            for net in routed:
                if net in linked:
                    continue
                nets = [net] + ([partner[net]] if partner.get(net) in routed else [])
                if links.direct(self.cell, arrays, pieces[net], nets, wires, pitch):
                    linked |= set(nets)
            routed = [net for net in routed if net not in linked]
        order = list(dict.fromkeys([net for pair in self.pairs for net in pair] + self.ports))
        tracks = router.track_order(routed, order)
        self.routes = links.channel(self.cell, arrays, pieces, tracks, self.pairs, wires)

        # Exits on the cell's sides and rails across it
        boundary = None
        if self.edges or self.rails:
            gap = self.pair_gap if self.pair_gap is not None else EXIT_PITCH - EXIT_W
            gaps = {tuple(sorted(pair)): gap for pair in self.pairs}
            for asked in self.edges + self.rails:
                if asked.net not in holders:
                    raise BlockError(f"{self.cell}: edge or rail of {asked.net!r}, a net that no array has")
            boundary = links.edges(self.cell, arrays, self.edges, self.rails, gaps, wires)

        # Devices, slots, wires and rings of every array, then the routes
        out = Record(cell=self.cell, kit=self.kit, ports=list(self.ports),
                     pattern=" ".join(f"{name}={arrays[name].pattern}" for name in names))
        seen = set()
        for name in names:
            a = arrays[name]
            out.devices += a.devices
            out.slots += a.slots
            out.wires += a.wires
            ring = a.rings[0]
            # The second ring of a shared side leaves out the shapes the first already holds.
            ring.shapes = [s for s in ring.shapes if (s.layer, tuple(s.box), s.net) not in seen]
            seen |= {(s.layer, tuple(s.box), s.net) for s in ring.shapes}
            out.rings.append(ring)
        out.wires += wires

        out.boundary = boundary
        out.pins = self._pins(arrays, pieces, boundary)
        check_spacing(out)
        return out

    # ------------------------------------------------------------ arrays in block coordinates

    def _moved_array(self, placed):
        return compose.moved(placed.source, placed.name, *self._shift(placed), placed.rename)

    def _share(self, arrays):
        # Arrays whose rings meet side to side on one kind and net share that side. Both rings
        # are redrawn over the group's common height, so that the shared sides and their
        # contacts coincide exactly.
        names = sorted(arrays, key=lambda n: (arrays[n].rings[0].hole[0], n))
        group = {name: name for name in names}
        shared = []

        def root(name):
            while group[name] != name:
                name = group[name]
            return name

        for left in names:
            for right in names:
                a, b = arrays[left].rings[0], arrays[right].rings[0]
                if left == right or _ring_key(a) != _ring_key(b):
                    continue
                if b.hole[0] == a.hole[2] + rings.WIDTH and b.hole[1] < a.hole[3] and a.hole[1] < b.hole[3]:
                    group[root(right)] = root(left)
                    shared.append((left, right))

        members = {}
        for name in names:
            members.setdefault(root(name), []).append(name)
        for mine in members.values():
            if len(mine) < 2:
                continue
            bottom = min(arrays[n].rings[0].hole[1] for n in mine)
            top = max(arrays[n].rings[0].hole[3] for n in mine)
            for name in mine:
                old = arrays[name].rings[0]
                hole = [old.hole[0], bottom, old.hole[2], top]
                arrays[name].rings[0] = rings.ring(old.kind, old.net, hole, thick_oxide=_thick_oxide(old))

        # Both arrays drop their rail straps onto a shared side. Where two of their Via1 would
        # merge or stand closer than V1.b, the right array's is left out, and its rail trunk
        # keeps its drop on the far side.
        for left, right in shared:
            hole = arrays[left].rings[0].hole
            side = db.Box(hole[2], hole[1] - rings.WIDTH, hole[2] + rings.WIDTH, hole[3] + rings.WIDTH)
            kept = [db.Box(*w.box) for w in arrays[left].wires
                    if w.layer == "Via1" and side.contains(db.Box(*w.box).center())]
            dropped = []
            for wire in arrays[right].wires:
                via = db.Box(*wire.box)
                if wire.layer == "Via1" and side.contains(via.center()) and \
                        any(via.enlarged(METAL_SPACE["Via1"], METAL_SPACE["Via1"]).overlaps(k) for k in kept):
                    dropped += [wire.box, _box(via.enlarged(router.PAD - router.HALF_VIA, router.PAD - router.HALF_VIA))]
            arrays[right].wires = [w for w in arrays[right].wires
                                   if not (w.layer in ("Via1", "Metal1") and w.box in dropped)]
        return {name: root(name) for name in names}

    def _check_overlaps(self, arrays, groups):
        names = sorted(arrays)
        for k, first in enumerate(names):
            for second in names[k + 1:]:
                a, b = arrays[first], arrays[second]
                hole_a, hole_b = db.Box(*a.rings[0].hole), db.Box(*b.rings[0].hole)
                if hole_a.overlaps(hole_b):
                    raise BlockError(f"{self.cell}: arrays {first} and {second} overlap")
                if groups[first] == groups[second]:
                    continue
                outer_a, outer_b = _outline(a), _outline(b)
                if outer_a.overlaps(outer_b):
                    raise BlockError(f"{self.cell}: arrays {first} and {second} overlap "
                                     f"(outlines {_text(outer_a)} and {_text(outer_b)})")
                gap = max(outer_b.left - outer_a.right, outer_a.left - outer_b.right,
                          outer_b.bottom - outer_a.top, outer_a.bottom - outer_b.top)
                if gap < ARRAY_GAP:
                    raise BlockError(f"{self.cell}: arrays {first} and {second} stand {gap} nm apart, "
                                     f"under the {ARRAY_GAP} nm between separate rings")

    def _check_nets(self, holders):
        if len(set(self.ports)) != len(self.ports) or not self.ports:
            raise BlockError(f"{self.cell}: ports {self.ports}: a block needs ports, each named once")
        for port in self.ports:
            if port not in holders:
                raise BlockError(f"{self.cell}: port {port!r} is a net that no array has")
        for net in self.labels:
            if net in self.ports or self.labels.count(net) > 1:
                raise BlockError(f"{self.cell}: label {net!r} is a port or is given twice")
            if net not in holders:
                raise BlockError(f"{self.cell}: label {net!r} is a net that no array has")
        for pair in self.pairs:
            if len(pair) != 2 or pair[0] == pair[1]:
                raise BlockError(f"{self.cell}: pair {pair!r} must name two different nets")
            for net in pair:
                if net not in holders:
                    raise BlockError(f"{self.cell}: pair {pair[0]}/{pair[1]} names {net!r}, a net that no array has")
        declared = [net for pair in self.pairs for net in pair]
        twice = sorted({net for net in declared if declared.count(net) > 1})
        if twice:
            raise BlockError(f"{self.cell}: net {', '.join(twice)} is declared in two pairs")

    def _check_pairs(self, pieces, arrays, routed):
        for a, b in self.pairs:
            if (a in routed or b in routed) and pieces[a] != pieces[b]:
                raise BlockError(f"{self.cell}: pair {a}/{b} joins different arrays ({_arrays(pieces[a])} and "
                                 f"{_arrays(pieces[b])}), so its nets can't run side by side")
            for net in (a, b):
                rails = [name for piece in pieces[net] for name in piece if arrays[name].rings[0].net == net]
                if rails:
                    raise BlockError(f"{self.cell}: pair {a}/{b}: {net} is the ring net of {', '.join(rails)}")

    # ------------------------------------------------------------ port labels

    def _pins(self, arrays, pieces, boundary):
        routes = {route.net: route for route in self.routes}
        edges = {}
        for edge in self.edges:
            edges.setdefault(edge.net, edge)
        rails = {rail.net: rail for rail in self.rails}
        pins = []
        for net in self.ports + self.labels:
            if net in edges:
                edge = edges[net]
                pins.append(Pin(net, "Metal2", edge.x + (200 if edge.side == "west" else -200), edge.y))
                continue
            if net in rails:
                pins.append(Pin(net, "Metal2", boundary[0] + 200, rails[net].y))
                continue
            if net in routes:
                route = routes[net]
                pins.append(Pin(net, "Metal2", route.left + 200, route.y))
                continue
            name = pieces[net][0][0]
            a = arrays[name]
            own = [p for p in a.pins if p.net == net and p.layer in METALS]
            if own:
                pins.append(own[0])
                continue
            # An array drawn without a pin for the net: the label goes on its highest metal.
            shapes = [s for s in a.wires + a.rings[0].shapes if s.net == net and s.layer in METALS]
            if not shapes:
                raise BlockError(f"{self.cell}: port {net} is on no metal in array {name}")
            shape = max(shapes, key=lambda s: (METALS.index(s.layer), s.box[3], -s.box[0]))
            pins.append(Pin(net, shape.layer, (shape.box[0] + shape.box[2]) // 2, (shape.box[1] + shape.box[3]) // 2))
        return pins


# ---------------------------------------------------------------- helpers

def _nets(record):
    found = {n for d in record.devices for n in d.nets.values()}
    found |= {s.net for s in record.wires if s.net} | {ring.net for ring in record.rings}
    return found


def _arrays(found):
    return "+".join("/".join(piece) for piece in found)


def _box(box):
    return [box.left, box.bottom, box.right, box.top]


def _text(box):
    return f"[{box.left}, {box.bottom}, {box.right}, {box.top}]"


# Kept under their old names for the tests that call them
_free_column = links.free_column
_stack = links.stack
_check_spacing = check_spacing


# ---------------------------------------------------------------- load resistors

def load_pair(cell, w, l, outputs=("outn", "outp"), rail="vss", pattern="DABBAD", series=False, pair_gap=None,
              pair_guard=0, rail_stubs=False, ring_margin=RING_MARGIN):
    """Matched rppd loads, one group for each output to the rail, interleaved between end dummies
    in a p-tap ring, as the string is. The units of a group are in parallel, or with series=True
    in series in column order, each unit w by l in nm. The outputs' trunks stand pair_gap nm apart
    where it is given."""
    leaf = RppdLeaf(w, l)
    first, second = outputs
    if not series:
        groups = {"A": (leaf, {"p": first, "n": rail}), "B": (leaf, {"p": second, "n": rail})}
    else:
        rows = patterns.parse(pattern, "AB")
        groups = {}
        for letter, output in (("A", first), ("B", second)):
            count = sum(row.count(letter) for row in rows)
            nodes = [output] + [f"mid{letter.lower()}{k}" for k in range(1, count)] + [rail]
            # Heads alternate, so that each link stays on one side of the row
            units = [{"p": nodes[k], "n": nodes[k + 1]} if k % 2 == 0 else {"n": nodes[k], "p": nodes[k + 1]}
                     for k in range(count)]
            groups[letter] = (leaf, units)
    return array(cell, pattern, groups, rail, "ptap", [first, second, rail], pairs=[(first, second)],
                 gap_x=GAP_X_RPPD, thick_oxide=False, pair_gap=pair_gap, pair_guard=pair_guard, rail_stubs=rail_stubs,
                 ring_margin=ring_margin)
