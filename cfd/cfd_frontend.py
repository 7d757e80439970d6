# ----------------------------------------------------------------------
# cfd_frontend.py: comparator with the attenuator in its corner
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import cfd_attenuator
import cfd_comparator
from cfd_comparator import box_of, metal2, pin, riser
from koral import compose, kit, links, rings, router, schematic
from koral.build import main
from koral.record import Pin

SCHEMATIC = Path(__file__).with_name("cfd_frontend.spice")
CELL      = "cfd_frontend"
COMMAND   = "make cfd"

COMPARATOR, ATTENUATOR = "cfd_comparator", "cfd_attenuator"

ABOVE_RISERS = 1000   # stage 1's output route down to the trim, to the attenuator's outline
EDGE_PIN     = cfd_comparator.EDGE_PIN

FrontendError = schematic.SchematicError


# ---------------------------------------------------------------- schematic

def read_schematic(path=SCHEMATIC):
    """Ports, and the comparator's and the attenuator's instance, each (instance, nodes)."""
    ports, found = schematic.blocks(path, CELL, (COMPARATOR, ATTENUATOR), "the comparator or the attenuator")
    if len(found[COMPARATOR]) != 1 or len(found[ATTENUATOR]) != 1:
        raise FrontendError(f"{path}: the front end places one comparator and one attenuator, the schematic has "
                            f"{len(found[COMPARATOR])} and {len(found[ATTENUATOR])}")
    comparator, attenuator = found[COMPARATOR][0], found[ATTENUATOR][0]
    if attenuator[1][1] != comparator[1][1]:
        raise FrontendError(f"{path}: the attenuator's output {attenuator[1][1]} is not the comparator's negative "
                            f"input {comparator[1][1]}")
    if attenuator[1][3] != comparator[1][-1]:
        raise FrontendError(f"{path}: the attenuator's ground {attenuator[1][3]} is not the comparator's "
                            f"{comparator[1][-1]}")
    return ports, comparator, attenuator


# ---------------------------------------------------------------- the front end

def frontend(path=SCHEMATIC):
    ports, comparator_instance, attenuator_instance = read_schematic(path)
    comparator, attenuator = cfd_comparator.comparator(), cfd_attenuator.attenuator()
    comparator_part = compose.moved(comparator, comparator_instance[0].lower(), 0, 0,
                                    dict(zip(comparator.ports, comparator_instance[1])))
    boundary = db.Box(*comparator_part.boundary)
    pk, att, ref, vss = attenuator_instance[1]
    dly = comparator_instance[1][0]

    # Attenuator in the comparator's south-west corner, under stage 1's output route to the trim
    inner = {f"{comparator_instance[0].lower()}_{net}" for net in ("o1p", "o1n")}
    route = [db.Box(*s.box) for s in comparator_part.wires if s.net in inner
             and s.box[0] < boundary.left + box_of(attenuator).width() + links.EDGE_MARGIN]
    ceiling = min(box.bottom for box in route) - ABOVE_RISERS
    outline = links.outline(attenuator)
    attenuator_part = compose.moved(attenuator, attenuator_instance[0].lower(),
                                    boundary.left + links.EDGE_MARGIN - outline.left, ceiling - outline.top,
                                    dict(zip(attenuator.ports, attenuator_instance[1])))
    wires, pins = [], []

    # Attenuator's output up to the comparator's negative input, on a Metal3 riser
    out = pin(attenuator_part, att)
    inn = [db.Box(*s.box) for s in comparator_part.wires if s.net == att and s.layer == "Metal2"]
    inn_y = max(inn, key=lambda box: box.width()).center().y
    wires += riser(out.x, out.y, inn_y, att)

    # Peak and reference out to the west edge
    for net in (pk, ref):
        stub = pin(attenuator_part, net)
        wires.append(links._metal2(boundary.left, stub.x + router.PAD, stub.y, net))
        pins.append(Pin(net, "Metal2", boundary.left + EDGE_PIN, stub.y))

    # Attenuator's ring to the trim's sinks' ring on Metal2
    ring = next(r for r in attenuator_part.rings if r.kind == "ptap" and r.net == vss)
    sinks = max((r for r in comparator_part.rings if r.kind == "ptap" and r.net == vss
                 and r.hole[0] > ring.hole[2]), key=lambda r: r.hole[2] - r.hole[0])
    strap_y = (ring.hole[1] + ring.hole[3]) // 2 // kit.GRID * kit.GRID
    start = ring.hole[2] + rings.WIDTH // 2
    end = sinks.hole[0] - rings.WIDTH // 2
    wires += router._via1(start, strap_y, vss) + router._via1(end, strap_y, vss)
    wires.append(metal2(start, end, strap_y, vss))

    # Every other port at the comparator's edge pin
    named = {p.net for p in pins}
    for found in comparator_part.pins:
        if found.net in ports and found.net not in named and on_edge(found, boundary):
            pins.append(Pin(found.net, found.layer, found.x, found.y))
    merged = compose.merge(CELL, ports, [comparator_part, attenuator_part], wires,
                           boundary=[boundary.left, boundary.bottom, boundary.right, boundary.top])
    merged.pins = [p for p in merged.pins if p.net not in ports] + pins
    missing = [port for port in ports if port not in {p.net for p in pins}]
    if missing:
        raise FrontendError(f"{CELL}: port {', '.join(missing)} has no pin on the cell's edge")
    return merged


def on_edge(found, boundary):
    return min(found.x - boundary.left, boundary.right - found.x,
               found.y - boundary.bottom, boundary.top - found.y) <= EDGE_PIN


if __name__ == "__main__":
    main("cfd_frontend", frontend, COMMAND)
