# ----------------------------------------------------------------------
# cfd_comparator.py: five abutted stages, bias and trim
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
from spicelib import SpiceEditor

import cfd_bias
import cfd_stage
import cfd_trim
from koral import compose, kit, links, rings, router
from koral.build import main
from koral.record import Shape
from koral.schematic import SchematicError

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

CompilerError = SchematicError


# ---------------------------------------------------------------- schematic

def read_schematic(path=SCHEMATIC):
    """Ports, the stages in cascade order, the bias and the trim, each (instance, nodes)."""
    try:
        editor = SpiceEditor(str(path), include_file=True)
        circuit = editor.get_subcircuit_named(CELL)
    except (OSError, SyntaxError, KeyError) as error:
        raise CompilerError(f"{path}: {error}") from None
    if circuit is None:
        raise CompilerError(f"{path} holds no subcircuit {CELL}")
    ports = str(circuit.netlist[0]).split()[2:]

    found = {STAGE: [], BIAS: [], TRIM: []}
    for name in circuit.get_components():
        value = str(circuit.get_component_value(name))
        if not name.upper().startswith("X") or value not in found:
            raise CompilerError(f"{path}: {name} ({value}) is not a stage, the bias or the trim; the comparator "
                                f"places drawn blocks only")
        found[value].append((name, list(circuit.get_component_nodes(name))))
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

    # Trim under stage 2, mirrored so that its outputs leave on its west edge, on stage 1's east edge
    wires = []
    o1p, o1n = chain[0][1][2:4]
    pbias, vdd, vss = bias_instance[1]
    top = row.bottom - UNDER_ROW
    trim_mirrored = compose.mirrored(trim)
    trim_box, bias_box = box_of(trim_mirrored), box_of(bias)
    trim_part = compose.moved(trim_mirrored, trim_instance[0].lower(), row.left + stage_box.width() - trim_box.left,
                              top - trim_box.top, dict(zip(trim.ports, trim_instance[1])))

    # Bias under stage 1, clear of stage 1's output risers, which come down to the trim
    columns = {net: risers(first, net) for net in (o1p, o1n)}
    bias_right = min(column.left for column in columns.values()) - links.METAL_SPACE["Metal3"]
    bias_part = compose.moved(bias, bias_instance[0].lower(), bias_right - bias_box.right, top - bias_box.top,
                              dict(zip(bias.ports, bias_instance[1])))
    parts += [trim_part, bias_part]

    # Stage 1's output risers down to the trim's outputs, a pair on the stage's own columns
    for net, column in columns.items():
        stub = pin(trim_part, net)
        x = column.center().x
        wires += riser(x, stub.y, column.bottom + router.PAD, net)
        wires.append(metal2(x, stub.x, stub.y, net))

    # Spine west of the bias: the row's rails and the bias's tracks meet on risers, vdd's wide
    widths = {vss: links.EXIT_W, pbias: links.EXIT_W, vdd: VDD_W}
    edge = links.outline(bias_part).left - SPINE_GAP
    spine = {}
    for net in (vss, pbias, vdd):
        spine[net] = edge - widths[net] // 2
        edge -= widths[net] + SPINE_SPACE
    rails = {net: pin(first, net).y for net in (vss, pbias, vdd)}
    for net, column in spine.items():
        bias_track = track(bias_part, net)
        wires.append(metal2(row.left, column, rails[net], net))
        wires.append(metal2(bias_track.left, column, bias_track.center().y, net))
        wires += riser(column, bias_track.center().y, rails[net], net, widths[net])

    # vdd strap on Metal3 over the row's rail, stitched in each stage east of its tail, so that
    # the tails at the row's far end keep their current
    strap = rails[vdd] - router.TRUNK_W // 2
    wires.append(Shape("Metal3", [spine[vdd] - VDD_W // 2, strap, row.right, strap + VDD_W], vdd))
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

    # The cell's outline: the row, the parts under it and the spine
    boundary = row + box_of(trim_part) + box_of(bias_part)
    boundary.left = spine[vdd] - VDD_W // 2 - links.EDGE_MARGIN
    return compose.merge(CELL, ports, parts, wires,
                         boundary=[boundary.left, boundary.bottom, boundary.right, boundary.top])


if __name__ == "__main__":
    main("cfd_comparator", comparator, COMMAND)
