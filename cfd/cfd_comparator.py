# ----------------------------------------------------------------------
# cfd_comparator.py: five abutted stages, bias and trim
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import cfd_bias
import cfd_stage
import cfd_trim
from koral import compose, kit, links, rings, router, schematic
from koral.build import main
from koral.record import Pin, Shape

SCHEMATIC = Path(__file__).with_name("cfd_comparator.spice")
CELL      = "cfd_comparator"
COMMAND   = "make cfd"

STAGE, BIAS, TRIM = "cfd_stage", "cfd_bias", "cfd_trim"
STAGES = 5

UNDER_ROW  = 1200    # stage row's boundary to the bias's and trim's boundaries, room for the vdd line
VDD_LINE   = 600     # vdd line's centre under the stage row's boundary
SPINE_GAP   = 600    # bias outline to the nearest spine riser's edge
SPINE_SPACE = 400    # spine risers edge to edge
VDD_W       = 3000   # vdd's spine riser and strap
STITCH      = 2500   # Via2 pitch from the vdd strap down to the row's rail
EDGE_PIN    = 200    # pin label inside the cell's edge
CODE_GAP    = 1500   # stage 1's output column to the first trim code riser, edge to edge

CompilerError = schematic.SchematicError


# ---------------------------------------------------------------- schematic

def read_schematic(path=SCHEMATIC):
    """Ports, the stages in cascade order, the bias and the trim, each (instance, nodes)."""
    ports, found = schematic.blocks(path, CELL, (STAGE, BIAS, TRIM), "a stage, the bias or the trim")
    if len(found[STAGE]) != STAGES or len(found[BIAS]) != 1 or len(found[TRIM]) != 1:
        raise CompilerError(f"{path}: the comparator places {STAGES} stages, one bias and one trim, the schematic "
                            f"has {len(found[STAGE])}, {len(found[BIAS])} and {len(found[TRIM])}")

    # Stages in cascade order, each one's outputs the next one's inputs
    chain, inputs = [], ports[0:2]
    waiting = list(found[STAGE])
    while waiting:
        following = [stage for stage in waiting if stage[1][0:2] == inputs]
        if len(following) != 1:
            raise CompilerError(f"{path}: {len(following)} stages take {' and '.join(inputs)} as their inputs, "
                                f"the cascade needs one")
        chain.append(following[0])
        waiting.remove(following[0])
        inputs = following[0][1][2:4]
    if inputs != ports[2:4]:
        raise CompilerError(f"{path}: the last stage drives {' and '.join(inputs)}, not the outputs "
                            f"{' and '.join(ports[2:4])}")
    supplies = {tuple(nodes[4:]) for _, nodes in chain}
    bias, trim = found[BIAS][0], found[TRIM][0]
    if len(supplies) != 1 or list(supplies.pop()) != bias[1]:
        raise CompilerError(f"{path}: every stage and the bias share pbias, vdd and vss")
    if trim[1][6:8] != chain[0][1][2:4]:
        raise CompilerError(f"{path}: the trim's outputs {' and '.join(trim[1][6:8])} are not stage 1's outputs "
                            f"{' and '.join(chain[0][1][2:4])}")
    return ports, chain, bias, trim


# ---------------------------------------------------------------- geometry of the parts

def box_of(record):
    """A part's boundary, or its outline with the edge margin where it has none."""
    if record.boundary:
        return db.Box(*record.boundary)
    return links.outline(record).enlarged(links.EDGE_MARGIN, links.EDGE_MARGIN)


def pin(record, net):
    found = [p for p in record.pins if p.net == net]
    if len(found) != 1:
        raise CompilerError(f"{record.cell} has {len(found)} pins of {net}, the comparator needs one")
    return found[0]


def track(record, net):
    """The highest Metal2 wire of a net: a block's channel track."""
    found = [s for s in record.wires if s.net == net and s.layer == "Metal2"
             and s.box[3] - s.box[1] == router.TRUNK_W and s.box[2] - s.box[0] > router.TRUNK_W]
    if not found:
        raise CompilerError(f"{record.cell} has no Metal2 track of {net}")
    return db.Box(*max(found, key=lambda s: (s.box[3], s.box[2] - s.box[0])).box)


def risers(record, net):
    found = [db.Box(*s.box) for s in record.wires if s.net == net and s.layer == "Metal3"]
    if len(found) != 1:
        raise CompilerError(f"{record.cell} has {len(found)} Metal3 risers of {net}, the comparator needs one")
    return found[0]


def ring_top(record, kind, net):
    """Centre of the top side of a part's one ring of that kind and net."""
    found = [ring for ring in record.rings if ring.kind == kind and ring.net == net]
    if len(found) != 1:
        raise CompilerError(f"{record.cell} has {len(found)} {kind} rings on {net}, the comparator needs one")
    hole = found[0].hole
    return (hole[0] + hole[2]) // 2 // kit.GRID * kit.GRID, hole[3] + rings.WIDTH // 2


# ---------------------------------------------------------------- wires

def metal2(left, right, y, net):
    return links._metal2(min(left, right) - router.PAD, max(left, right) + router.PAD, y, net)


def riser(x, low, high, net, width=links.EXIT_W):
    """A Metal3 riser with a Via2 landing at each end."""
    low, high = min(low, high), max(low, high)
    return [Shape("Metal3", [x - width // 2, low - router.PAD, x + width // 2, high + router.PAD], net)] + \
        router._via2(x, low, net) + router._via2(x, high, net)


# ---------------------------------------------------------------- the comparator

def spine_x(left, widths, blocked):
    """West edge of the first spine, left or east of it, whose risers keep Metal3 space to blocked."""
    space = links.METAL_SPACE["Metal3"]
    x = left
    while True:
        edge, spans = x, []
        for width in widths:
            spans.append((edge, edge + width))
            edge += width + SPINE_SPACE
        hit = [box for box in blocked for low, high in spans
               if box.left < high + space and box.right > low - space]
        if not hit:
            return x
        x = max(box.right for box in hit) + space
        x = -(-x // kit.GRID) * kit.GRID


def comparator(path=SCHEMATIC):
    ports, chain, bias_instance, trim_instance = read_schematic(path)
    stage, bias, trim = cfd_stage.stage(), cfd_bias.bias(), cfd_trim.trim()
    stage_box = box_of(stage)

    # Abutting stages need each one's outputs at its inputs' heights
    for inner, outer in (("inp", "outp"), ("inn", "outn")):
        if pin(stage, inner).y != pin(stage, outer).y:
            raise CompilerError(f"{STAGE}'s {outer} leaves at {pin(stage, outer).y} nm, its {inner} comes in at "
                                f"{pin(stage, inner).y} nm, so copies can't abut")

    # Stages along x, each boundary on the last
    parts = []
    for k, (name, nodes) in enumerate(chain):
        parts.append(compose.moved(stage, name.lower(), k * stage_box.width(), 0, dict(zip(stage.ports, nodes))))
    row = db.Box(stage_box.left, stage_box.bottom, stage_box.left + STAGES * stage_box.width(), stage_box.top)
    first = parts[0]
    wires = []
    o1p, o1n = chain[0][1][2:4]
    pbias, vdd, vss = bias_instance[1]
    iref, *code = trim_instance[1][0:6]
    top = row.bottom - UNDER_ROW
    space = links.METAL_SPACE["Metal3"]

    # Trim code risers east of stage 1's output columns, down to the south edge
    columns = {net: risers(first, net) for net in (o1p, o1n)}
    code_x = [max(c.right for c in columns.values()) + CODE_GAP + links.EXIT_W // 2 + k * links.EXIT_PITCH
              for k in range(len(code))]

    # Trim under stages 1 and 2, mirrored so that its outputs face stage 1's output columns
    trim_mirrored = compose.mirrored(trim)
    trim_box, bias_box = box_of(trim_mirrored), box_of(bias)
    trim_left = code_x[-1] + links.EXIT_W // 2 + space
    trim_part = compose.moved(trim_mirrored, trim_instance[0].lower(), trim_left - trim_box.left,
                              top - trim_box.top, dict(zip(trim.ports, trim_instance[1])))

    # Bias east of the trim, its top on the trim's
    bias_left = links.outline(trim_part).right + 2 * links.EDGE_MARGIN
    bias_part = compose.moved(bias, bias_instance[0].lower(), bias_left - bias_box.left, top - bias_box.top,
                              dict(zip(bias.ports, bias_instance[1])))
    parts += [trim_part, bias_part]
    south = min(box_of(trim_part).bottom, box_of(bias_part).bottom)

    # Stage 1's output risers down to the trim's outputs, a pair on the stage's own columns
    for net, column in columns.items():
        stub = pin(trim_part, net)
        x = column.center().x
        wires += riser(x, stub.y, column.bottom + router.PAD, net)
        wires.append(metal2(x, stub.x, stub.y, net))

    # Trim code out west of the trim on Metal2, then down to the south edge
    pins = []
    for net, x in zip(code, code_x):
        stub = pin(trim_part, net)
        wires.append(metal2(x, stub.x, stub.y, net))
        wires += router._via2(x, stub.y, net)
        wires.append(Shape("Metal3", [x - links.EXIT_W // 2, south, x + links.EXIT_W // 2, stub.y + router.PAD], net))
        pins.append(Pin(net, "Metal3", x, south + EDGE_PIN))

    # iref's riser in the trim carried on to the south edge
    iref_riser = risers(trim_part, iref)
    wires.append(Shape("Metal3", [iref_riser.left, south, iref_riser.right, iref_riser.bottom], iref))
    pins.append(Pin(iref, "Metal3", iref_riser.center().x, south + EDGE_PIN))

    # Spine east of the bias, in a stage's free Metal3 columns: the row's rails and the bias's tracks
    # meet on risers, and vdd and vss go on down to the south edge
    order = (vss, pbias, vdd)
    widths = {vss: links.EXIT_W, pbias: links.EXIT_W, vdd: VDD_W}
    blocked = [db.Box(*s.box) for part in parts[:STAGES] for s in part.wires if s.layer == "Metal3"]
    edge = spine_x(links.outline(bias_part).right + SPINE_GAP, [widths[net] for net in order], blocked)
    spine = {}
    for net in order:
        spine[net] = edge + widths[net] // 2
        edge += widths[net] + SPINE_SPACE
    rails = {net: pin(first, net).y for net in (vss, pbias, vdd)}
    for net, column in spine.items():
        bias_track = track(bias_part, net)
        wires.append(metal2(bias_track.right, column, bias_track.center().y, net))
        wires += riser(column, bias_track.center().y, rails[net], net, widths[net])
        if net != pbias:
            low = bias_track.center().y
            wires.append(Shape("Metal3", [column - widths[net] // 2, south, column + widths[net] // 2, low], net))
            pins.append(Pin(net, "Metal3", column, south + EDGE_PIN))

    # vdd strap on Metal3 over the row's rail, stitched in each stage east of its tail, so that
    # the tails at the row's ends keep their current
    strap = rails[vdd] - router.TRUNK_W // 2
    wires.append(Shape("Metal3", [row.left + links.EDGE_MARGIN, strap, row.right - links.EDGE_MARGIN,
                                  strap + VDD_W], vdd))
    tail = next(ring for ring in stage.rings if ring.kind == "nwell" and ring.net == "vdd")
    for k in range(STAGES):
        shift = k * stage_box.width()
        for x in range(tail.hole[2] + rings.WIDTH + STITCH // 2, stage_box.right - STITCH // 2, STITCH):
            wires += router._via2(x + shift, rails[vdd], vdd)

    # vdd line under the row, from the trim's pmos ring to the spine
    line = row.bottom - VDD_LINE
    ring_x, ring_y = ring_top(trim_part, "nwell", vdd)
    wires += links.stack("ring", ring_x, ring_y, vdd)
    wires += riser(ring_x, ring_y, line, vdd)
    wires.append(metal2(ring_x, spine[vdd], line, vdd))
    wires += router._via2(spine[vdd], line, vdd)

    # Trim's vss up to the row's rail, from the sinks' ring beside the switches and the pmos
    sinks = max((ring for ring in trim_part.rings if ring.kind == "ptap" and ring.net == vss),
                key=lambda ring: ring.hole[2] - ring.hole[0])
    above = [s.box for s in trim_part.wires + [s for ring in trim_part.rings for s in ring.shapes]
             if s.box[1] > sinks.hole[3] + rings.WIDTH]
    vss_x = (max(box[2] for box in above) + sinks.hole[2]) // 2 // kit.GRID * kit.GRID
    vss_y = sinks.hole[3] + rings.WIDTH // 2
    wires += links.stack("ring", vss_x, vss_y, vss)
    wires += riser(vss_x, vss_y, rails[vss], vss)

    # The cell's outline: the row and the parts under it
    boundary = row + box_of(trim_part) + box_of(bias_part)
    boundary.bottom = south

    # Ports only at the edges: inputs west, outputs east, the rest south
    for net, part in ((ports[0], first), (ports[1], first), (ports[2], parts[STAGES - 1]),
                      (ports[3], parts[STAGES - 1])):
        found = pin(part, net)
        pins.append(Pin(net, found.layer, found.x, found.y))
    merged = compose.merge(CELL, ports, parts, wires, boundary=[boundary.left, boundary.bottom, boundary.right,
                                                                 boundary.top])
    merged.pins = [p for p in merged.pins if p.net not in ports] + pins
    return merged


if __name__ == "__main__":
    main("cfd_comparator", comparator, COMMAND)
