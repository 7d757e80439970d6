# ----------------------------------------------------------------------
# thr_ladder.py: threshold DAC ladder drawn from its schematic
# ----------------------------------------------------------------------

import re
from pathlib import Path

from koral import schematic
from koral.build import main
from koral.ladder import ladder

SCHEMATIC = Path(__file__).with_name("thr_dac.spice")
CELL      = "thr_ladder"
COMMAND   = "make dac"
NETLISTS  = "build/dac/netlists"
RAIL      = "vss"
MODEL     = "rppd"

LadderError = schematic.SchematicError


def zero_volts(value):
    text = str(value).strip().lower()
    text = text[2:].strip() if text.startswith("dc") else text
    try:
        return float(text) == 0
    except ValueError:
        return False


def read_ladder(path=SCHEMATIC):
    """Count, elements a row, sizes and taps of the schematic's ladder.

    The elements must form one chain from bot to top, XR1 at bot, each of one size; the dummies
    (every terminal on the rail) number two a row. An element drawn in the schematic as a 0 V
    source VRk comes back in the shorted list.
    """
    circuit, ports = schematic.subcircuit(path, CELL)
    if ports[:2] != ["top", "bot"] or ports[-1] != RAIL:
        raise LadderError(f"{path}: {CELL} ports {' '.join(ports)}: top, bot, the taps and {RAIL} expected")

    # A 0 V source VRk stands for element k drawn as a wire
    devices, shorted = {}, {}
    for name in circuit.get_components():
        nodes = list(circuit.get_component_nodes(name))
        wire = re.fullmatch(r"VR(\d+)", name, re.IGNORECASE)
        if wire and zero_volts(circuit.get_component_value(name)):
            shorted[int(wire.group(1))] = nodes[:2]
            continue
        parameters = circuit.get_component_parameters(name)
        if "w" not in parameters or "l" not in parameters:
            raise LadderError(f"{path}: {name} has no w and l")
        devices[name] = (str(circuit.get_component_value(name)), nodes,
                         schematic.nm(parameters["w"]), schematic.nm(parameters["l"]))

    elements, dummies = {}, 0
    for name, (model, nodes, w, l) in devices.items():
        if model != MODEL:
            raise LadderError(f"{path}: {name} is {model}; the ladder is drawn of {MODEL} only")
        if all(node == RAIL for node in nodes):
            dummies += 1
            continue
        found = re.fullmatch(r"XR(\d+)", name, re.IGNORECASE)
        if not found:
            raise LadderError(f"{path}: {name} is neither an element XRk nor a dummy on {RAIL}")
        elements[int(found.group(1))] = (list(nodes[:2]), w, l)
    if not elements:
        raise LadderError(f"{path}: {CELL} holds no element")
    sizes = {(w, l) for _, w, l in elements.values()}
    (w, l) = min(sizes)
    for k, ends in shorted.items():
        if k in elements:
            raise LadderError(f"{path}: element {k} is both XR{k} and the wire VR{k}")
        elements[k] = (ends, w, l)
    count = len(elements)
    if sorted(elements) != list(range(1, count + 1)):
        raise LadderError(f"{path}: the elements are not numbered XR1 to XR{count}")
    if len(sizes) != 1:
        raise LadderError(f"{path}: the elements differ in size: {sorted(sizes)}")

    # Walk the chain from bot
    node, order = "bot", {}
    for k in range(1, count + 1):
        ends = elements[k][0]
        if node not in ends:
            raise LadderError(f"{path}: XR{k} ({' '.join(ends)}) does not continue the chain from {node}")
        node = ends[1] if ends[0] == node else ends[0]
        order[node] = k
    if node != "top":
        raise LadderError(f"{path}: the chain ends at {node}, not at top")

    taps = []
    for port in ports[2:-1]:
        if port not in order or order[port] == count:
            raise LadderError(f"{path}: port {port} is no node between two elements")
        taps.append((port, order[port]))
    rows = dummies // 2
    if dummies % 2 or not rows or count % rows:
        raise LadderError(f"{path}: {dummies} dummies for {count} elements: two a row, the rows of equal count")
    return count, count // rows, w, l, taps, sorted(shorted)


def draw(path=SCHEMATIC):
    count, per_row, w, l, taps, shorted = read_ladder(path)
    return ladder(CELL, count, per_row, taps, w=w, l=l, rail=RAIL, shorted=shorted)


if __name__ == "__main__":
    main(CELL, draw, COMMAND, NETLISTS)
