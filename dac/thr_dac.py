# ----------------------------------------------------------------------
# thr_dac.py: threshold DAC, ladder with its mux tree
# ----------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db

import thr_ladder
import thr_sel
from koral import compose, kit, rings, schematic
from koral.build import main
from koral.ladder import ladder
from koral.leaves import MosLeaf
from koral.record import Device, Pin, Shape

SCHEMATIC = Path(__file__).with_name("thr_dac.spice")
CELL      = "thr_dac"
COMMAND   = "make dac"
NETLISTS  = "build/dac/netlists"

DacError = schematic.SchematicError

BITS      = 8
LEVELS    = 5        # levels inside a tapped row's strip, 32 taps a row
TAPPED    = 8        # tapped rows, the ladder's upper half
FIRST_ROW = 8
PITCH     = 2000     # ladder column pitch, one tap a gap

# ---------------------------------------------------------------- strip geometry

# y from the origin of the ladder row under the strip (its bottom poly at -430, top poly at 4430)
ROOM        = 13100  # added above each tapped row
NWELL_GAP   = 300    # rppd implant to the strip's well
RPPD_TOP    = 4610   # rppd pSD above the row's origin
HOLE_BOTTOM = RPPD_TOP + NWELL_GAP + rings.NWELL_OVER + rings.WIDTH
JOG         = 325    # tap jog centre above the ring's hole
DRAIN_BAR   = 730    # level-1 drain bar centre above the hole
LINE1       = 1000   # level-1 Activ above the hole
LINE_PITCH  = 460    # Metal2 lines, 200 wide, 290 pads
GATE_LINE   = 1700   # first gate line above a line's Activ
LINE2       = 4450   # level 2-5 Activ above level 1's
HOLE_TOP    = 5250   # above level 2-5 Activ
X_MARGIN    = 450    # Activ to the ring's hole, sideways
PSD_X, PSD_Y = 200, 400

WIRE      = 200
PAD       = 145
HALF_VIA  = 95
STRAP     = 80       # half of a 160 nm Metal1 strap
GATE_STUB = 260      # as wide as the gate contact pad, no notch

# ---------------------------------------------------------------- right side

BUS_GAP     = 1000   # ladder ring to the first select line
BUS_PITCH   = 500
VDD_W       = 400
COLUMN_GAP  = 800    # vdd line to the column's ring
TRACK_GAP   = 500    # column ring to its first node line
EDGE        = 500    # outermost shape to the cell's outline
EDGE_PIN    = 200


# ---------------------------------------------------------------- shapes

def box(layer, left, bottom, right, top, net=""):
    return Shape(layer, [left, bottom, right, top], net)


def via1(x, y, net):
    return [box("Metal1", x - PAD, y - PAD, x + PAD, y + PAD, net),
            box("Via1", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA, net),
            box("Metal2", x - PAD, y - PAD, x + PAD, y + PAD, net)]


def via2(x, y, net):
    return [box("Metal2", x - PAD, y - PAD, x + PAD, y + PAD, net),
            box("Via2", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA, net),
            box("Metal3", x - PAD, y - PAD, x + PAD, y + PAD, net)]


def hline(layer, left, right, y, net, width=WIRE):
    left, right = min(left, right), max(left, right)
    return box(layer, left, y - width // 2, right, y + width // 2, net)


def vline(layer, x, bottom, top, net, width=WIRE):
    bottom, top = min(bottom, top), max(bottom, top)
    return box(layer, x - width // 2, bottom, x + width // 2, top, net)


class Switch:
    """One pmos switch leaf placed by its Activ's centre x and bottom y."""

    def __init__(self, leaf, name, nets, x, y, mirror=False):
        self.leaf, self.name, self.nets, self.x, self.y, self.mirror = leaf, name, nets, x, y, mirror
        half = leaf.core.width() // 2
        taps = leaf.taps()
        sense = -1 if mirror else 1
        self.s = x + sense * (taps["s"].x - half)
        self.d = x + sense * (taps["d"].x - half)
        self.half = half

    def device(self):
        leaf = self.leaf
        origin = self.x + self.half if self.mirror else self.x - self.half
        return Device(self.name, "S", leaf.kind, leaf.model, leaf.pcell, leaf.params, leaf.spice_params(),
                      {t: self.nets[t] for t in leaf.terminals}, origin, self.y, self.mirror)

    def shapes(self):
        found = []
        for layer, piece in self.leaf.extra_shapes():
            left, right = piece.left - self.half, piece.right - self.half
            if self.mirror:
                left, right = -right, -left
            found.append(box(layer, self.x + left, self.y + piece.bottom, self.x + right, self.y + piece.top,
                             self.nets["g"] if layer == "Metal1" else ""))
        return found

    @property
    def pad_top(self):
        return self.y + max(piece.top for layer, piece in self.leaf.extra_shapes() if layer == "Metal1")

    @property
    def poly_top(self):
        return self.y + max(piece.top for layer, piece in self.leaf.extra_shapes() if layer == "GatPoly")

    def strap(self, terminal, y):
        """Metal1 from the strap inside Activ out to y."""
        x = self.s if terminal == "s" else self.d
        inside = self.y if y < self.y else self.y + self.leaf.w
        return box("Metal1", x - STRAP, min(y, inside), x + STRAP, max(y, inside), self.nets[terminal])


# ---------------------------------------------------------------- schematic

def read_mux(path):
    """Switch size and every switch's nets, by level and child: {(level, child): (name, d, g, s)}."""
    _, devices = schematic.read(path, "thr_mux")
    switches, sizes = {}, set()
    for name, (model, nodes, w, l) in devices.items():
        found = re.fullmatch(r"XS(\d+)_(\d+)([AB])", name, re.IGNORECASE)
        if not found or model != "sg13_hv_pmos":
            raise DacError(f"{path}: thr_mux's {name} ({model}) is no switch XSlevel_indexA/B of sg13_hv_pmos")
        level, parent, side = int(found.group(1)), int(found.group(2)), found.group(3).upper()
        d, g, s, b = nodes
        key = (level, 2 * parent + (side == "B"))
        if key in switches:
            raise DacError(f"{path}: {name} and {switches[key][0]} are one switch of the tree")
        if b != "vdd":
            raise DacError(f"{path}: {name}'s bulk is {b}, not vdd")
        switches[key] = (name, d, g, s)
        sizes.add((w, l))
    expected = {(level, child) for level in range(1, BITS + 1) for child in range(2 ** (BITS - level + 1))}
    if set(switches) != expected:
        raise DacError(f"{path}: thr_mux holds {len(switches)} switches, not the {len(expected)} of an {BITS}-bit tree")
    if len(sizes) != 1:
        raise DacError(f"{path}: the mux's switches differ in size: {sorted(sizes)}")
    return sizes.pop(), switches


def cards(path, cell):
    """Ports and element cards of a subcircuit, continuation lines joined, read as text because the
    ladder's and the mux's instances hold more nodes than the SPICE reader takes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DacError(f"{path}: {error}") from None
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, ports, found = False, None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, found
        elif inside:
            found.append(words)
    raise DacError(f"{path} holds no complete subcircuit {cell}")


def read_dac(path=SCHEMATIC):
    """Ports and the mux's ports mapped to the DAC's nets."""
    ports, elements = cards(path, CELL)
    if ports != ["top", "bot"] + [f"b{k}" for k in range(BITS)] + ["out", "vdd", "vss"]:
        raise DacError(f"{path}: {CELL} ports {' '.join(ports)}")
    found = {"thr_ladder": [], "thr_mux": [], "thr_inv": []}
    for words in elements:
        if not words[0].upper().startswith("X") or words[-1] not in found:
            raise DacError(f"{path}: {words[0]} is not the ladder, the mux or an inverter; {CELL} places those only")
        found[words[-1]].append(words[1:-1])
    if len(found["thr_ladder"]) != 1 or len(found["thr_mux"]) != 1 or len(found["thr_inv"]) != BITS:
        raise DacError(f"{path}: {CELL} places one ladder, one mux and {BITS} inverters")
    ladder_ports, _ = cards(path, "thr_ladder")
    if found["thr_ladder"][0] != ladder_ports:
        raise DacError(f"{path}: the ladder's ports must meet nets of their own names")
    mux_ports, _ = cards(path, "thr_mux")
    mux_nodes = found["thr_mux"][0]
    if len(mux_nodes) != len(mux_ports):
        raise DacError(f"{path}: the mux instance has {len(mux_nodes)} nodes for {len(mux_ports)} ports")
    inverters = sorted(found["thr_inv"])
    if inverters != sorted([f"b{k}", f"b{k}b", "vdd", "vss"] for k in range(BITS)):
        raise DacError(f"{path}: the inverters must make b0b..b7b from b0..b7 on vdd and vss")
    return ports, dict(zip(mux_ports, mux_nodes))


# ---------------------------------------------------------------- one tapped row's strip

def node_col(level, index):
    """Ladder column under tree node m(level)_index of a strip, in-order."""
    return 2 ** (level - 1) * (2 * index + 1)


def strip(leaf, switches, net, row_y, q):
    """Devices and shapes of the levels 1-5 above tapped row q, drawn as for a row running left to
    right (the caller mirrors an odd row), and the y of each line that leaves the strip."""
    hole_bottom = row_y + HOLE_BOTTOM
    y1 = hole_bottom + LINE1
    y2 = y1 + LINE2
    lines = {"b0": y1 + GATE_LINE, "b0b": y1 + GATE_LINE + LINE_PITCH}
    track = {level: y1 + GATE_LINE + LINE_PITCH * level for level in range(2, LEVELS + 1)}
    for k, bit in enumerate(f"b{n}{c}" for n in range(1, LEVELS) for c in ("", "b")):
        lines[bit] = y2 + GATE_LINE + LINE_PITCH * k
    lines["m5"] = track[LEVELS]

    def nets(level, child):
        name, d, g, s = switches[(level, 32 * q // 2 ** (level - 1) + child)]
        if g not in lines:
            raise DacError(f"{name}'s gate is {g}; level {level} is driven by b{level - 1} and b{level - 1}b")
        return name, {"d": net(d), "g": net(g), "s": net(s), "b": "vdd"}, lines[g]

    parts, shapes = [], []

    # Level 1 beside the taps
    for m in range(32):
        gap_x = 1500 + PITCH * m
        name, terminals, gate = nets(1, m)
        switch = Switch(leaf, name, terminals, gap_x, y1, mirror=m % 2 == 1)
        parts.append(switch)
        tap_y = row_y + (4280 if m % 2 else -280)
        tap, jog = terminals["s"], hole_bottom + JOG
        shapes += via1(gap_x, tap_y, tap) + via1(gap_x, jog, tap)
        shapes.append(vline("Metal2", gap_x, tap_y, jog, tap))
        shapes.append(hline("Metal1", gap_x, switch.s + (STRAP if m % 2 else -STRAP), jog, tap, 2 * PAD))
        shapes.append(switch.strap("s", jog - PAD))
        shapes.append(switch.strap("d", hole_bottom + DRAIN_BAR - STRAP))
        shapes.append(vline("Metal1", gap_x, switch.pad_top - 10, gate, terminals["g"], GATE_STUB))
        shapes += via1(gap_x, gate, terminals["g"])
        if m % 2:
            left = parts[-2]
            shapes.append(hline("Metal1", left.d - STRAP, switch.d + STRAP, hole_bottom + DRAIN_BAR,
                                terminals["d"], 2 * STRAP))

    # Levels 2 to 5 on one line, in order of the tree
    segments = {}
    for level in range(2, LEVELS + 1):
        for child in range(2 ** (LEVELS - level + 1)):
            col = node_col(level - 1, child)
            x = 500 + PITCH * col
            name, terminals, gate = nets(level, child)
            switch = Switch(leaf, name, terminals, x, y2)
            parts.append(switch)
            if level == 2:
                rise = x - 40
                jog = y2 - 250
                shapes.append(vline("Metal1", rise, hole_bottom + DRAIN_BAR, jog + STRAP, terminals["s"], 2 * STRAP))
                shapes.append(hline("Metal1", switch.s - STRAP, rise + STRAP, jog, terminals["s"], 2 * STRAP))
                shapes.append(switch.strap("s", jog - STRAP))
            else:
                shapes.append(switch.strap("s", track[level - 1]))
                shapes += via1(switch.s, track[level - 1], terminals["s"])
                segments.setdefault((level - 1, terminals["s"]), []).append(switch.s)
            shapes.append(switch.strap("d", track[level]))
            shapes += via1(switch.d, track[level], terminals["d"])
            segments.setdefault((level, terminals["d"]), []).append(switch.d)
            shapes.append(vline("Metal1", x, switch.pad_top - 10, gate, terminals["g"], GATE_STUB))
            shapes += via1(x, gate, terminals["g"])
    for (level, node), xs in segments.items():
        if level < LEVELS:
            shapes.append(hline("Metal2", min(xs) - PAD, max(xs) + PAD, track[level], node))
    m5 = [(node, xs) for (level, node), xs in segments.items() if level == LEVELS]

    # Implant over each line, the ring round both
    for line in (parts[:32], parts[32:]):
        left = min(s.x for s in line) - line[0].half - PSD_X
        right = max(s.x for s in line) + line[0].half + PSD_X
        shapes.append(box("pSD", left, line[0].y - PSD_Y, right, line[0].poly_top + PSD_Y))
    left = min(s.x for s in parts) - parts[0].half - X_MARGIN
    right = max(s.x for s in parts) + parts[0].half + X_MARGIN
    hole = [left, hole_bottom, right, y2 + HOLE_TOP]
    return parts, shapes, hole, lines, m5


def mirrored_x(shape, axis):
    left, bottom, right, top = shape.box
    return Shape(shape.layer, [axis - right, bottom, axis - left, top], shape.net)


# ---------------------------------------------------------------- the DAC

def dac(path=SCHEMATIC):
    ports, mux_net = read_dac(path)
    (w, l), switches = read_mux(path)
    leaf = MosLeaf("pmos", w, l)

    def net(node):
        return mux_net.get(node, node)

    # Ladder with room above its tapped rows
    count, per_row, rw, rl, taps, shorted = thr_ladder.read_ladder(path)
    if count != 2 * TAPPED * 32 or per_row != 32 or len(taps) != TAPPED * 32:
        raise DacError(f"{path}: the mux is drawn for 512 elements in rows of 32 with 256 taps")
    room = {row: ROOM for row in range(FIRST_ROW, FIRST_ROW + TAPPED)}
    ladder_part = ladder("thr_ladder", count, per_row, taps, w=rw, l=rl, rail="vss", shorted=shorted,
                         room=room, ring_margin=1400)
    ladder_ring = ladder_part.rings[0]
    axis = (per_row + 2) * PITCH - 1000      # the ladder's centre line, doubled
    origins = {d.name: d.y for d in ladder_part.devices}

    devices, wires, strip_rings = [], [], []
    exits = []          # (net, y, x of the strip's right end)
    m5_exits = {}
    for q in range(TAPPED):
        row = FIRST_ROW + q
        row_y = origins[f"XD{row}A"]
        parts, shapes, hole, lines, m5 = strip(leaf, switches, net, row_y, q)
        if q % 2:
            for part in parts:
                part.x = axis - part.x
                part.mirror = not part.mirror
            shapes = [mirrored_x(s, axis) for s in shapes]
            hole = [axis - hole[2], hole[1], axis - hole[0], hole[3]]
            m5 = [(node, [axis - x for x in xs]) for node, xs in m5]
        devices += [part.device() for part in parts]
        wires += shapes + [s for part in parts for s in part.shapes()]
        ring = rings.ring("nwell", "vdd", hole, thick_oxide=True)
        strip_rings.append(ring)
        for bit, y in lines.items():
            if bit != "m5":
                exits.append((net(bit), y, hole[0] + 2 * PAD))
        (node, xs), = m5
        m5_exits[q] = (node, lines["m5"], min(xs) - PAD)
        exits.append(("vdd", hole[3] + rings.WIDTH // 2, hole[2] + rings.WIDTH // 2))

    # Select bus and column beside the ladder
    ring_right = ladder_ring.hole[2] + rings.WIDTH
    selects = thr_sel.selects(path)
    outline = selects.boundary
    bus_x0 = ring_right + BUS_GAP + max(0, -outline[0])
    order = [f"b{k}{c}" for k in range(BITS) for c in ("", "b")]
    bus = {name: bus_x0 + BUS_PITCH * p for p, name in enumerate(order)}
    vdd_x = bus_x0 + BUS_PITCH * len(order) + VDD_W // 4
    reach = {}

    def to_bus(bit, y, start):
        x = bus[bit] if bit in bus else vdd_x
        wires.append(hline("Metal2", start, x + PAD, y, bit))
        wires.extend(via2(x, y, bit))
        reach.setdefault(bit, []).append(y)

    for bit, y, start in exits:
        if bit == "vdd":
            wires.extend(via1(start, y, "vdd"))
        to_bus(bit, y, start)

    column_hole_left = vdd_x + VDD_W // 2 + COLUMN_GAP + rings.WIDTH
    column_x = column_hole_left + X_MARGIN + leaf.core.width() // 2
    node_y = {}
    column = []
    for q, (node, y, start) in m5_exits.items():
        node_y[(LEVELS, q)] = y
    for level in range(6, BITS + 1):
        for child in range(2 ** (BITS - level + 1)):
            name, d, g, s = switches[(level, child)]
            y = node_y[(level - 1, child)]
            column.append((level, child, name, d, g, s, y))
            parent = child // 2
            if child % 2:
                node_y[(level, parent)] = kit.snap((node_y[(level - 1, child - 1)] + y) // 2)
    tracks = {level: column_x + leaf.core.width() // 2 + X_MARGIN + rings.WIDTH + TRACK_GAP + BUS_PITCH * (level - 6)
              for level in range(6, BITS + 1)}
    column_parts = []
    for level, child, name, d, g, s, y in column:
        nets = {"d": net(d), "g": net(g), "s": net(s), "b": "vdd"}
        centre = y + 300 if level == 6 else y
        switch = Switch(leaf, name, nets, column_x, centre - leaf.w // 2)
        column_parts.append(switch)
        devices.append(switch.device())
        wires.extend(switch.shapes())
        source_y, drain_y = centre - 300, centre + 300
        wires.extend(via1(switch.s, source_y, nets["s"]) + via1(switch.d, drain_y, nets["d"]))
        if level == 6:
            q = child
            node, line_y, start = m5_exits[q]
            wires.append(hline("Metal2", start, switch.s, line_y, nets["s"]))
        else:
            wires.append(hline("Metal2", switch.s, tracks[level - 1] + PAD, source_y, nets["s"]))
            wires.extend(via2(tracks[level - 1], source_y, nets["s"]))
        wires.append(hline("Metal2", switch.d, tracks[level] + PAD, drain_y, nets["d"]))
        wires.extend(via2(tracks[level], drain_y, nets["d"]))
        gate_y = switch.pad_top + 250
        wires.append(vline("Metal1", column_x, switch.pad_top - 10, gate_y, nets["g"], GATE_STUB))
        wires.extend(via1(column_x, gate_y, nets["g"]))
        to_bus(nets["g"], gate_y, column_x)
    for level in range(6, BITS + 1):
        ends = {}
        for wire in wires:
            if wire.layer == "Via2" and (wire.box[0] + wire.box[2]) // 2 == tracks[level]:
                ends.setdefault(wire.net, []).append((wire.box[1] + wire.box[3]) // 2)
        for node, ys in ends.items():
            wires.append(vline("Metal3", tracks[level], min(ys) - PAD, max(ys) + PAD, node))
    low = min(p.y for p in column_parts) - PSD_Y - 200
    high = max(p.poly_top for p in column_parts) + PSD_Y + 200
    column_hole = [column_hole_left, low, column_x + leaf.core.width() // 2 + X_MARGIN, high]
    wires.append(box("pSD", column_x - leaf.core.width() // 2 - PSD_X, low + 200,
                     column_x + leaf.core.width() // 2 + PSD_X, high - 200))
    column_ring = rings.ring("nwell", "vdd", column_hole, thick_oxide=True)
    corner_y = column_hole[1] - rings.WIDTH // 2
    wires.extend(via1(column_hole[0] - rings.WIDTH // 2, corner_y, "vdd"))
    to_bus("vdd", corner_y, column_hole[0] - rings.WIDTH // 2)

    # Select inverters under the bus
    bottom = ladder_ring.hole[1] - rings.WIDTH
    select_part = compose.moved(selects, "sel", bus_x0, bottom - outline[1])
    select_top = bottom - outline[1]

    # Bus lines up from the inverters
    for bit, x in list(bus.items()) + [("vdd", vdd_x)]:
        top = max(reach.get(bit, [select_top]))
        wires.append(vline("Metal3", x, select_top, top + PAD, bit, VDD_W if bit == "vdd" else WIRE))

    # vss of the inverters to the ladder's ring
    vss_pin = next(p for p in select_part.pins if p.net == "vss" and p.layer == "Metal2")
    ring_x = ladder_ring.hole[2] + rings.WIDTH // 2
    wires.append(hline("Metal2", ring_x, vss_pin.x, vss_pin.y, "vss"))
    wires.extend(via1(ring_x, vss_pin.y, "vss"))

    # Outline and edge pins
    drawn = db.Region()
    for shape in wires + [s for r in strip_rings + [column_ring, ladder_ring] for s in r.shapes] + select_part.wires:
        drawn.insert(db.Box(*shape.box))
    extent = drawn.bbox()
    left, right = ladder_ring.hole[0] - rings.WIDTH - EDGE, extent.right + EDGE
    bottom_edge = min(extent.bottom, select_part.boundary[1]) - EDGE
    top_edge = extent.top + EDGE
    pins = []
    for name in ("bot", "top"):
        head = next(p for p in ladder_part.pins if p.net == name)
        wires.extend(via1(head.x, head.y, name))
        wires.append(hline("Metal2", left, head.x, head.y, name))
        pins.append(Pin(name, "Metal2", left + EDGE_PIN, head.y))
    for k in range(BITS):
        x = bus[f"b{k}"]
        wires.append(vline("Metal3", x, bottom_edge, select_part.boundary[1] + PAD, f"b{k}"))
        pins.append(Pin(f"b{k}", "Metal3", x, bottom_edge + EDGE_PIN))
    out_y = node_y[(BITS, 0)]
    out_x = tracks[BITS]
    wires.extend(via2(out_x, out_y, "out"))
    wires.append(hline("Metal2", out_x, right, out_y, "out"))
    pins.append(Pin("out", "Metal2", right - EDGE_PIN, out_y))
    wires.append(vline("Metal3", vdd_x, max(reach["vdd"]), top_edge, "vdd", VDD_W))
    pins.append(Pin("vdd", "Metal3", vdd_x, top_edge - EDGE_PIN))
    wires.append(hline("Metal1", left, ladder_ring.hole[0] - rings.WIDTH, ladder_ring.hole[1] - rings.WIDTH // 2,
                       "vss", rings.WIDTH))
    pins.append(Pin("vss", "Metal1", left + EDGE_PIN, ladder_ring.hole[1] - rings.WIDTH // 2))

    ladder_part.devices += devices
    ladder_part.wires += wires
    ladder_part.rings += strip_rings + [column_ring]
    ladder_part.cell = CELL
    ladder_part.ports = list(ports)
    select_part.pins = []
    merged = compose.merge(CELL, ports, [ladder_part, select_part], pins=pins,
                           boundary=[left, bottom_edge, right, top_edge])
    merged.pins = [p for p in merged.pins if p.net not in ports or p in pins]
    return merged


if __name__ == "__main__":
    main(CELL, dac, COMMAND, NETLISTS)
