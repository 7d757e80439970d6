# ----------------------------------------------------------------------
# block.py: placed arrays in one cell, routed between them
# ----------------------------------------------------------------------

import copy
import dataclasses
import re

import klayout.db as db

from . import kit, patterns, rings, router
from .leaves import RppdLeaf
from .primitives import GAP_X_RPPD, array, check_cell_name
from .record import Pin, Record, Shape

ARRAY_GAP   = 1800   # outline to outline of arrays in separate rings (NW.b1, wells on different nets)
CHANNEL_GAP = 1000   # highest ring top to the first channel track centre
EXIT_W      = router.RISER_W
EXIT_PITCH  = router.RISER_PITCH
METAL_SPACE = {"Metal1": kit.RULES["M1.b"], "Metal2": kit.RULES["Mn.b"], "Metal3": kit.RULES["Mn.b"],
               "Via1": kit.RULES["V1.b"], "Via2": 220}     # V2.b
METALS      = ("Metal1", "Metal2", "Metal3")

NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*")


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
class _Placed:
    name: str
    source: Record
    at: tuple            # ring frame lower left corner
    rename: dict         # array port -> block net


# ---------------------------------------------------------------- geometry of one array

def _frame(record):
    hole = record.rings[0].hole
    return db.Box(hole[0] - rings.WIDTH, hole[1] - rings.WIDTH, hole[2] + rings.WIDTH, hole[3] + rings.WIDTH)


def _outline(record):
    boxes = [s.box for s in record.wires] + [s.box for ring in record.rings for s in ring.shapes]
    region = db.Region([db.Box(*box) for box in boxes])
    return region.bbox()


def _moved(box, dx, dy):
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]


def _thick_oxide(ring):
    return any(s.layer == "ThickGateOx" for s in ring.shapes)


def _ring_key(ring, rename=None):
    return ring.kind, (rename or {}).get(ring.net, ring.net), _thick_oxide(ring)


def _trunks(record, net):
    # Horizontal Metal2 wires of the router's trunk width
    return [db.Box(*s.box) for s in record.wires if s.net == net and s.layer == "Metal2"
            and s.box[3] - s.box[1] == router.TRUNK_W and s.box[2] - s.box[0] > router.TRUNK_W]


# ---------------------------------------------------------------- the block

class Block:
    """Arrays placed in one cell, their shared nets routed on Metal2 and Metal3.

    Every net that two arrays hold is routed, through a channel of Metal2 tracks above the arrays.
    An array's ports are block nets, under their own names or renamed with nets={port: net}; its
    other nets stay private to it. Arrays side by side whose rings are of one kind on one net share
    the facing side of their rings. Nets in labels are inner nets that get a label as a port does,
    for a check that reads the GDS alone. After record(), routes holds each routed net's channel
    track and the exits of its risers.
    """

    def __init__(self, cell, ports, pairs=(), labels=(), kit_name=kit.KIT):
        self.cell = check_cell_name(cell)
        kit.check_kit(kit_name)
        self.kit = kit_name
        self.ports = list(ports)
        self.pairs = [tuple(pair) for pair in pairs]
        self.labels = list(labels)
        self.placed = []
        self.routes = []

    def _find(self, name):
        for placed in self.placed:
            if placed.name == name:
                return placed
        raise BlockError(f"{self.cell}: no array {name!r} is placed (placed: "
                         f"{', '.join(p.name for p in self.placed) or 'none'})")

    def add(self, name, record, at=None, right_of=None, nets=None):
        """Place an array with its ring frame's lower left corner at (x, y) nm, or right of another array.

        Right of an array whose ring has the same kind, net and oxide, the two rings share a side.
        Otherwise the outlines (wells and implants included) stand ARRAY_GAP apart, bottoms aligned.
        """
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise BlockError(f"{self.cell}: array name {name!r}: a letter followed by letters or digits")
        if any(p.name == name for p in self.placed):
            raise BlockError(f"{self.cell}: array {name!r} is placed twice")
        if not isinstance(record, Record) or len(record.rings) != 1:
            raise BlockError(f"{self.cell}: array {name!r} must be the record of one array in one ring")
        if record.kit != self.kit:
            raise BlockError(f"{self.cell}: array {name!r} is drawn for kit {record.kit!r}, the block for {self.kit!r}")
        if (at is None) == (right_of is None):
            raise BlockError(f"{self.cell}: array {name!r} needs exactly one of at=(x, y) or right_of=NAME")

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
        if not isinstance(at, (tuple, list)) or len(at) != 2 or any(not isinstance(v, int) or v % kit.GRID for v in at):
            raise BlockError(f"{self.cell}: array {name!r} at {at!r}: a position is two integers in nm "
                             f"on the {kit.GRID} nm grid")
        self.placed.append(_Placed(name, record, tuple(at), rename))
        return self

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

        # Channel tracks above the arrays, each pair on adjacent tracks
        order = list(dict.fromkeys([net for pair in self.pairs for net in pair] + self.ports))
        tracks = router.track_order(routed, order)
        base = max(_frame(a).top for a in arrays.values()) + CHANNEL_GAP
        track_y = {net: base + k * router.TRACK_PITCH for k, net in enumerate(tracks)}

        wires = []
        self.routes = self._route(arrays, pieces, tracks, track_y, wires)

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

        out.pins = self._pins(arrays, pieces)
        _check_spacing(out)
        return out

    # ------------------------------------------------------------ arrays in block coordinates

    def _moved_array(self, placed):
        dx, dy = self._shift(placed)
        source = placed.source
        ports = set(source.ports)

        def net_of(net):
            if not net:
                return net
            if net in ports:
                return placed.rename.get(net, net)
            return f"{placed.name}_{net}"

        a = copy.deepcopy(source)
        prefix = f"X{placed.name}_"
        for device in a.devices:
            device.name = prefix + device.name.removeprefix("X")
            device.nets = {t: net_of(n) for t, n in device.nets.items()}
            device.x += dx
            device.y += dy
        for slot in a.slots:
            slot.device = prefix + slot.device.removeprefix("X")
            slot.x += dx
            slot.y += dy
        for shape in a.wires + [s for ring in a.rings for s in ring.shapes]:
            shape.box = _moved(shape.box, dx, dy)
            shape.net = net_of(shape.net)
        for ring in a.rings:
            ring.hole = _moved(ring.hole, dx, dy)
            ring.net = net_of(ring.net)
        for pin in a.pins:
            pin.net = net_of(pin.net)
            pin.x += dx
            pin.y += dy
        a.ports = [net_of(port) for port in source.ports]
        return a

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

    # ------------------------------------------------------------ routing

    def _route(self, arrays, pieces, tracks, track_y, wires):
        # Every piece of a routed net gets a Metal3 riser up to the net's channel track. The two
        # risers of a pair stand on adjacent columns and span the same height, as their tracks do.
        blocked = [db.Box(*s.box) for a in arrays.values() for s in a.wires if s.layer == "Metal3"]
        partner = {}
        for a, b in self.pairs:
            partner[a], partner[b] = b, a
        exits = {net: [] for net in tracks}
        for net in tracks:
            if exits[net]:
                continue
            together = [net] + ([partner[net]] if net in partner else [])
            for piece in pieces[net]:
                starts = [self._start(arrays, piece, n) for n in together]
                top = max(track_y[n] for n in together) + router.PAD
                bottom = min(y for _, _, _, y in starts) - router.PAD
                x = _free_column(blocked, starts, bottom, top, self.cell, net)
                for k, (n, (kind, name, _, y)) in enumerate(zip(together, starts)):
                    column = x + k * EXIT_PITCH
                    wires.extend(_stack(kind, column, y, n))
                    riser = db.Box(column - EXIT_W // 2, bottom, column + EXIT_W // 2, top)
                    wires.append(Shape("Metal3", _box(riser), n))
                    wires.extend(router._via2(column, track_y[n], n))
                    blocked.append(riser)
                    exits[n].append(Exit(name, column, y))

        routes = []
        for net in tracks:
            columns = [e.x for n in [net] + ([partner[net]] if net in partner else []) for e in exits[n]]
            left = min(columns) - router.PAD - 50
            right = max(max(columns) + router.PAD + 50, left + router.MIN_TRUNK)
            y = track_y[net]
            wires.append(Shape("Metal2", [left, y - router.TRUNK_W // 2, right, y + router.TRUNK_W // 2], net))
            routes.append(Route(net, y, left, right, exits[net]))
        return routes

    def _start(self, arrays, piece, net):
        # A ring net leaves from its ring's top side, any other net from its highest trunk
        name = piece[0]
        a = arrays[name]
        ring = a.rings[0]
        if ring.net == net:
            hole = ring.hole
            return ("ring", name, (hole[0] + router.PAD, hole[2] - router.PAD), hole[3] + rings.WIDTH // 2)
        trunks = _trunks(a, net)
        if not trunks:
            raise BlockError(f"{self.cell}: net {net} has no Metal2 trunk in array {name} to route from")
        trunk = max(trunks, key=lambda t: (t.center().y, t.width(), -t.left))
        span = (trunk.left + router.PAD, trunk.right - router.PAD)
        return ("trunk", name, span, trunk.center().y)

    # ------------------------------------------------------------ port labels

    def _pins(self, arrays, pieces):
        routes = {route.net: route for route in self.routes}
        pins = []
        for net in self.ports + self.labels:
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


def _free_column(blocked, starts, bottom, top, cell, net):
    """The rightmost grid column whose risers, EXIT_PITCH apart, keep Metal3 space to all that is blocked."""
    low = max(span[0] - k * EXIT_PITCH for k, (_, _, span, _) in enumerate(starts))
    high = min(span[1] - k * EXIT_PITCH for k, (_, _, span, _) in enumerate(starts))
    space = METAL_SPACE["Metal3"]
    keep = space + EXIT_W // 2

    # Open intervals of the first column that a blocked box forbids
    taken = []
    for box in blocked:
        if box.bottom < top + space and box.top > bottom - space:
            taken += [(box.left - keep - k * EXIT_PITCH, box.right + keep - k * EXIT_PITCH) for k in range(len(starts))]

    x = high // kit.GRID * kit.GRID
    while True:
        inside = [lo for lo, hi in taken if lo < x < hi]
        if not inside:
            break
        x = min(inside) // kit.GRID * kit.GRID
    if x < low:
        raise BlockError(f"{cell}: no free Metal3 column to route net {net} out of its array")
    return x


def _stack(kind, x, y, net):
    # Via2 on a trunk, or Via1 and Via2 on a ring's Metal1. On the ring the Metal2 landing is
    # a short trunk, because a bare via pad is under the Metal2 area rule (M2.d).
    shapes = router._via2(x, y, net)
    if kind == "ring":
        half = router.MIN_TRUNK // 2
        shapes = router._via1(x, y, net) + shapes
        shapes.append(Shape("Metal2", [x - half, y - router.TRUNK_W // 2, x + half, y + router.TRUNK_W // 2], net))
    return shapes


def _check_spacing(record):
    # Shapes of different nets on one metal or via layer must keep the layer's space, and the vias
    # of all nets must stay square and apart. A route that breaks either would be a short or a DRC
    # error, so the block is refused before anything is written.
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
                                 f"near {_text(where)}")

        # Vias of every net together
        if layer.startswith("Via"):
            every = db.Region()
            for region in nets.values():
                every += region
            every.merge()
            for polygon in every.each():
                box = polygon.bbox()
                if not polygon.is_box() or box.width() != 2 * router.HALF_VIA or box.height() != 2 * router.HALF_VIA:
                    raise BlockError(f"{record.cell}: {layer} at {_text(box)} is not one {2 * router.HALF_VIA} nm square")
            close = every.space_check(space)
            if not close.is_empty():
                raise BlockError(f"{record.cell}: two {layer} stand closer than {space} nm near {_text(close.bbox())}")


# ---------------------------------------------------------------- load resistors

def load_pair(cell, w, l, outputs=("outn", "outp"), rail="vss", pattern="DABBAD", series=False):
    """Matched rppd loads, one group for each output to the rail, interleaved between end dummies
    in a p-tap ring, as the string is. The units of a group are in parallel, or with series=True
    in series in column order, each unit w by l in nm."""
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
                 gap_x=GAP_X_RPPD, thick_oxide=False)
