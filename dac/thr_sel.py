# ----------------------------------------------------------------------
# thr_sel.py: threshold DAC select inverters under the bit bus
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from koral import kit, rings, schematic
from koral.build import main
from koral.leaves import MosLeaf
from koral.record import Device, Pin, Record, Shape, Slot
from koral.router import PAD, _via1, _via2

SCHEMATIC = Path(__file__).with_name("thr_dac.spice")
CELL      = "thr_sel"
INVERTER  = "thr_inv"
COMMAND   = "make dac"
NETLISTS  = "build/dac/netlists"
BITS      = 8

SelectError = schematic.SchematicError

INVERTER_PORTS = ["in", "out", "vdd", "vss"]
NODES          = {"nmos": ["out", "in", "vss", "vss"], "pmos": ["out", "in", "vdd", "vdd"]}
KINDS          = {model: kind for kind, model in kit.MODELS.items() if kind in NODES}
PORTS          = [f"b{k}" for k in range(BITS)] + [f"b{k}b" for k in range(BITS)] + ["vdd", "vss"]

# ---------------------------------------------------------------- geometry

LINE_PITCH = 500     # select lines b0 b0b b1 b1b ... from x = 0
LINE_W     = 200
VDD_X      = 8000
# vdd is drawn 380 wide, not 400. At 400 it stands 200 nm from b7b's line, under Mn.b (210)
# and Mn.e (240 beside a line of 390 or more).
VDD_W      = 380
COLUMN     = 2 * LINE_PITCH
ROW_GAP    = 600     # Activ to Activ between a ring's two rows, clear of the lower gate heads
MARGIN     = 600     # Activ and gate heads to the ring's hole, pSD 200 nm clear of the n+ tap
PSD_OVER   = 400     # pSD over the pmos Activ and gate heads
RING_GAP   = 620     # n-well ring's NWell to the p-tap ring (NW.f1)
STACK_H    = 500     # Metal2 of a via stack, 0.145 um2 at 290 wide (M2.d 0.144)
HEAD_H     = 330     # gate's Metal1 pad, 0.096 um2 at 290 wide (M1.d 0.09)
STUB_W     = 300
PIN_IN     = 100     # pins this far inside the line ends
# Activ of one finger, so that a row of every other inverter keeps Act.b and
# its drain strap still meets the pad on the output line
CORE_MAX   = 1750


# ---------------------------------------------------------------- schematic

def read_inverter(path=SCHEMATIC):
    """(w, l) in nm of the inverter's nmos and pmos, by kind."""
    circuit, ports = schematic.subcircuit(path, INVERTER)
    if ports != INVERTER_PORTS:
        raise SelectError(f"{path}: {INVERTER} ports {' '.join(ports)}: {' '.join(INVERTER_PORTS)} expected")
    names = list(circuit.get_components())
    if len(names) != 2:
        raise SelectError(f"{path}: {INVERTER} holds {len(names)} devices; the select inverter is drawn of "
                          f"one nmos and one pmos")

    sizes = {}
    for name in names:
        model = str(circuit.get_component_value(name))
        nodes = [str(n).lower() for n in circuit.get_component_nodes(name)]
        parameters = {str(k).lower(): v for k, v in circuit.get_component_parameters(name).items()}
        kind = KINDS.get(model)
        if kind is None:
            raise SelectError(f"{path}: {name} is {model}; the select inverter is drawn of "
                              f"{' and '.join(sorted(KINDS))}")
        if kind in sizes:
            raise SelectError(f"{path}: {INVERTER} holds two {model}; one nmos and one pmos expected")
        if nodes != NODES[kind]:
            raise SelectError(f"{path}: {name} is on {' '.join(nodes)}, the inverter is drawn for "
                              f"{model} on {' '.join(NODES[kind])}")
        if "w" not in parameters or "l" not in parameters:
            raise SelectError(f"{path}: {name} has no w and l")
        for key in ("ng", "m"):
            if str(parameters.get(key, 1)).strip() not in ("1", "1.0"):
                raise SelectError(f"{path}: {name} has {key}={parameters[key]}; each inverter is drawn as one finger")
        sizes[kind] = (schematic.nm(parameters["w"]), schematic.nm(parameters["l"]))
    return sizes


# ---------------------------------------------------------------- shapes

def _shape(layer, left, bottom, right, top, net=""):
    return Shape(layer, [left, bottom, right, top], net)


def _stack(x, y, net):
    # Metal1 to Metal3, the Metal2 pad stretched for its area
    return (_via1(x, y, net) + _via2(x, y, net)
            + [_shape("Metal2", x - PAD, y - STACK_H // 2, x + PAD, y + STACK_H // 2, net),
               _shape("Metal3", x - PAD, y - PAD, x + PAD, y + PAD, net)])


def line_x(net):
    if net == "vdd":
        return VDD_X
    k = int(net[1:].rstrip("b"))
    return COLUMN * k + (LINE_PITCH if net.endswith("b") else 0)


# ---------------------------------------------------------------- banks

def _bank(record, leaf, letter, rail, hole_top):
    """Eight devices of one kind in two rows, b0 b2 b4 b6 below and b1 b3 b5 b7 above, each gate
    under its input line; returns the ring's hole and the (net, y) of every via stack."""
    w = leaf.w
    gate = leaf.gate
    offset = (gate.left + gate.right) // 2
    offset -= offset % kit.GRID
    head = max(box.top for _, box in leaf.extra_shapes())
    taps = leaf.taps()
    gate_y = taps["g"].y - 130              # gate pad centre

    # Rows from the hole's top
    upper_y = hole_top - MARGIN - head
    lower_y = upper_y - ROW_GAP - w
    hole = [-offset + leaf.core.left - MARGIN, lower_y - MARGIN,
            COLUMN * (BITS - 1) - offset + leaf.core.right + MARGIN, hole_top]

    stacks, drawn = [], db.Region()
    for k in range(BITS):
        row = k % 2
        x, y = COLUMN * k - offset, (upper_y if row else lower_y)
        nets = {"d": f"b{k}b", "g": f"b{k}", "s": rail, "b": rail}
        name = f"X{letter}{k}"
        record.devices.append(Device(name, letter, leaf.kind, leaf.model, leaf.pcell, leaf.params,
                                     leaf.spice_params(), nets, x, y))
        record.slots.append(Slot(row, k // 2, letter, name, COLUMN * k, y + w // 2))
        drawn.insert(leaf.core.moved(x, y))

        # Gate head
        for layer, box in leaf.extra_shapes():
            moved = box.moved(x, y)
            record.wires.append(_shape(layer, moved.left, moved.bottom, moved.right, moved.top, nets["g"]))
            drawn.insert(moved)

        # Source to the nearer ring side
        source = taps["s"]
        sx = x + source.x
        if row:
            span = (y, hole_top + rings.WIDTH // 2)
        else:
            span = (hole[1] - rings.WIDTH // 2, y + w)
        record.wires.append(_shape("Metal1", sx - source.width // 2, span[0], sx + source.width // 2, span[1], rail))

        # Gate and drain onto their lines, the gate pad grown upward for its area
        gx = line_x(nets["g"])
        record.wires.append(_shape("Metal1", gx - PAD, y + gate_y - PAD, gx + PAD, y + gate_y - PAD + HEAD_H, nets["g"]))
        record.wires += _stack(gx, y + gate_y, nets["g"])
        record.wires += _stack(line_x(nets["d"]), y + w // 2, nets["d"])
        stacks += [(nets["g"], y + gate_y), (nets["d"], y + w // 2)]

    if leaf.kind == "pmos":
        # One pSD over both rows, no gaps between the devices
        box = drawn.bbox().enlarged(PSD_OVER, PSD_OVER)
        record.wires.append(_shape("pSD", box.left, box.bottom, box.right, box.top))
    return [kit.snap(v) for v in hole], stacks


# ---------------------------------------------------------------- cell

def selects(path=SCHEMATIC):
    sizes = read_inverter(path)
    leaves = {kind: MosLeaf(kind, *sizes[kind]) for kind in ("pmos", "nmos")}
    for kind, leaf in leaves.items():
        if leaf.core.width() > CORE_MAX:
            raise SelectError(f"{path}: {INVERTER} {kind} l = {leaf.l} nm gives {leaf.core.width()} nm of Activ; "
                              f"the select column holds {CORE_MAX} nm at most")

    record = Record(cell=CELL, kit=kit.KIT, pattern="eight inverters, pmos over nmos, two rows each", ports=PORTS)

    # pmos under the top edge, its well reaching y = 0
    well = rings.NWELL_OVER + rings.WIDTH
    pmos_hole, pmos_stacks = _bank(record, leaves["pmos"], "P", "vdd", -well)
    record.rings.append(rings.ring("nwell", "vdd", pmos_hole, thick_oxide=True))

    # nmos below
    nmos_top = pmos_hole[1] - rings.WIDTH - rings.NWELL_OVER - RING_GAP - rings.WIDTH
    nmos_hole, nmos_stacks = _bank(record, leaves["nmos"], "N", "vss", nmos_top)
    record.rings.append(rings.ring("ptap", "vss", nmos_hole, thick_oxide=True))

    # vdd from the top edge onto the n-well ring
    vdd_y = pmos_hole[3] + rings.WIDTH // 2
    record.wires += _via1(VDD_X, vdd_y, "vdd") + _via2(VDD_X, vdd_y, "vdd")
    record.wires.append(_shape("Metal2", VDD_X - PAD, vdd_y - STACK_H // 2, VDD_X + PAD, vdd_y + STACK_H // 2, "vdd"))
    record.wires.append(_shape("Metal3", VDD_X - VDD_W // 2, vdd_y - PAD, VDD_X + VDD_W // 2, 0, "vdd"))
    record.pins.append(Pin("vdd", "Metal3", VDD_X, -PIN_IN))

    # Outline, every shape but the input lines
    drawn = db.Region()
    for shape in record.wires + [s for ring in record.rings for s in ring.shapes]:
        drawn.insert(db.Box(*shape.box))
    extent = drawn.bbox()
    left, bottom, right = extent.left, extent.bottom, extent.right

    # vss out to the left edge
    vss_x = nmos_hole[0] - rings.WIDTH // 2
    vss_y = kit.snap((nmos_hole[1] + nmos_hole[3]) // 2)
    record.wires += _via1(vss_x, vss_y, "vss")
    record.wires.append(_shape("Metal2", left, vss_y - STUB_W // 2, vss_x + PAD, vss_y + STUB_W // 2, "vss"))
    record.pins.append(Pin("vss", "Metal2", left + PIN_IN, vss_y))

    # Select lines: inputs the whole height, outputs down to their lowest stack
    lowest = {}
    for net, y in pmos_stacks + nmos_stacks:
        lowest[net] = min(lowest.get(net, 0), y)
    for k in range(BITS):
        x = line_x(f"b{k}")
        record.wires.append(_shape("Metal3", x - LINE_W // 2, bottom, x + LINE_W // 2, 0, f"b{k}"))
        record.pins += [Pin(f"b{k}", "Metal3", x, -PIN_IN), Pin(f"b{k}", "Metal3", x, bottom + PIN_IN)]
        net = f"b{k}b"
        x = line_x(net)
        record.wires.append(_shape("Metal3", x - LINE_W // 2, lowest[net] - PAD, x + LINE_W // 2, 0, net))
        record.pins.append(Pin(net, "Metal3", x, -PIN_IN))

    record.boundary = [left, bottom, right, 0]
    return record


if __name__ == "__main__":
    main(CELL, selects, COMMAND, NETLISTS)
