# ----------------------------------------------------------------------
# cfd_trim.py: comparator offset trim drawn from its schematic
# ----------------------------------------------------------------------

import re
from pathlib import Path

from koral import block, primitives, schematic
from koral.build import main
from koral.leaves import MosLeaf

SCHEMATIC = Path(__file__).with_name("cfd_trim.spice")
CELL      = "cfd_trim"
COMMAND   = "make cfd"

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# Sink groups by bit (D is the dummy letter): A holds the two units on sink0, B the four on sink1,
# C the eight on sink2, E the sixteen on sink3, R the reference's ten fingers. Eight columns between
# end dummies, five rows, every group in pairs of slots point-symmetric about the centre.
BITS         = {"A": 0, "B": 1, "C": 2, "E": 3}
SINK_PATTERN = "DEECRRCEED/DECBRRBCED/DEREAAERED/DECBRRBCED/DEECRRCEED"
SINK_TIES    = []
REFERENCE    = 10    # fingers of the reference

SWITCH_PATTERN = "SSSSNPI"
PAIR_GAP       = 700     # o1n to o1p edge to edge, a quarter of the coupling at the metal space
PAIR_GUARD     = 0       # the next track beside the pair

TrimError = schematic.SchematicError


# ---------------------------------------------------------------- schematic

def read_schematic(path=SCHEMATIC):
    """Ports and devices of the trim subcircuit: {name: (model, nodes, w_nm, l_nm)}."""
    return schematic.read(path, CELL)


def device(devices, name, model, nodes):
    """Size of one device, which must be model on exactly these nodes."""
    return schematic.sized(devices, [name], model, nodes, "trim")


def units(devices):
    """Size of the unit sinks XU*, each on the drain of its bit, 2**(k + 1) units on sink k."""
    mine = {name: d for name, d in devices.items() if re.fullmatch(r"XU\d+", name)}
    counts = {k: 0 for k in BITS.values()}
    for name, (model, nodes, _, _) in mine.items():
        drain = nodes[0]
        bit = re.fullmatch(r"sink(\d)", drain)
        if model != NMOS or not bit or int(bit.group(1)) not in counts or list(nodes[1:]) != ["iref", "vss", "vss"]:
            raise TrimError(f"{name} is {model} on {' '.join(nodes)}, a unit sink is drawn for {NMOS} on "
                            f"sinkK iref vss vss (K from 0 to 3)")
        counts[int(bit.group(1))] += 1
    for k, count in counts.items():
        if count != 2 ** (k + 1):
            raise TrimError(f"sink{k} holds {count} units, a binary group k holds 2**(k + 1) ({2 ** (k + 1)})")
    sizes = {(w, l) for _, _, w, l in mine.values()}
    if len(sizes) != 1:
        raise TrimError(f"unit sinks differ in size: {sorted(sizes)}")
    (w, l), = sizes
    return w, l


# ---------------------------------------------------------------- layout

def sinks(devices):
    names = sorted((name for name in devices if re.fullmatch(r"XN\d+", name)), key=lambda n: int(n[2:]))
    if names != [f"XN{k}" for k in range(1, REFERENCE + 1)]:
        raise TrimError(f"the reference is drawn as {REFERENCE} fingers XN1 to XN{REFERENCE}, the schematic has "
                        f"{', '.join(names) or 'none'}")
    sizes = {device(devices, name, NMOS, ["iref", "iref", "vss", "vss"]) for name in names}
    if len(sizes) != 1:
        raise TrimError(f"the reference's fingers differ in size: {sorted(sizes)}")
    reference = MosLeaf("nmos", *sizes.pop())
    unit = MosLeaf("nmos", *units(devices))
    groups = {"R": (reference, {"d": "iref", "g": "iref", "s": "vss"})}
    for letter, k in BITS.items():
        groups[letter] = (unit, {"d": f"sink{k}", "g": "iref", "s": "vss"})
    return primitives.array("sinks", SINK_PATTERN, groups, "vss", "ptap",
                            ["iref", "sink0", "sink1", "sink2", "sink3", "vss"], dummy=unit, ties=SINK_TIES)


def switches(devices):
    binary = {name: device(devices, name, NMOS, ["trim", f"t{k}", f"sink{k}", "vss"])
              for k, name in enumerate(["XS0", "XS1", "XS2", "XS3"])}
    if len(set(binary.values())) != 1:
        raise TrimError(f"switches XS0 to XS3 differ in size: {sorted(set(binary.values()))}")
    leaf = MosLeaf("nmos", *binary["XS0"])
    groups = {"S": (leaf, [{"d": "trim", "g": f"t{k}", "s": f"sink{k}"} for k in range(4)]),
              "N": (MosLeaf("nmos", *device(devices, "XSN", NMOS, ["o1n", "ts", "trim", "vss"])),
                    {"d": "o1n", "g": "ts", "s": "trim"}),
              "P": (MosLeaf("nmos", *device(devices, "XSP", NMOS, ["o1p", "tsb", "trim", "vss"])),
                    {"d": "o1p", "g": "tsb", "s": "trim"}),
              "I": (MosLeaf("nmos", *device(devices, "XIN", NMOS, ["tsb", "ts", "vss", "vss"])),
                    {"d": "tsb", "g": "ts", "s": "vss"})}
    # ts and tsb lead the track order, so that they take the first track above and below the row, as
    # in the pmos array
    ports = ["ts", "tsb", "o1n", "o1p", "sink0", "sink1", "sink2", "sink3", "t0", "t1", "t2", "t3", "trim", "vss"]
    return primitives.array("switches", SWITCH_PATTERN, groups, "vss", "ptap", ports, pairs=[("o1n", "o1p")],
                            pair_gap=PAIR_GAP, pair_guard=PAIR_GUARD)


def pmos(devices):
    leaf = MosLeaf("pmos", *device(devices, "XIP", PMOS, ["tsb", "ts", "vdd", "vdd"]))
    return primitives.array("pmos", "I", {"I": (leaf, {"d": "tsb", "g": "ts", "s": "vdd"})},
                            "vdd", "nwell", ["ts", "tsb", "vdd"])


def trim(path=SCHEMATIC):
    ports, devices = read_schematic(path)
    sink_array, switch_array, pmos_array = sinks(devices), switches(devices), pmos(devices)
    drawn_devices = sum(d.group != "D" for array in (sink_array, switch_array, pmos_array) for d in array.devices)
    if len(devices) != drawn_devices:
        raise TrimError(f"the schematic holds {len(devices)} devices, the trim is drawn for {drawn_devices}")

    # Switches over the sinks' east end, their sink and vss straps dropped straight onto the sinks
    drawn = block.Block(CELL, ports, labels=["sink0", "sink1", "sink2", "sink3", "trim", "tsb"], routes="direct")
    drawn.add("sinks", sink_array, at=(0, 0))
    drawn.add("switches", switch_array, above="sinks", align="right")

    # pmos west of the switches, its row at their row's height, so that ts and tsb run straight across
    switch_left = drawn.placed_frame("switches").left + block._outline(switch_array).left - \
        block._frame(switch_array).left
    pmos_outline, pmos_frame = block._outline(pmos_array), block._frame(pmos_array)
    ts_y = block._trunks(pmos_array, "ts")[0].center().y
    drawn.add("pmos", pmos_array, at=(switch_left - block.ARRAY_GAP - pmos_outline.right + pmos_frame.left,
                                      drawn.placed_trunk_y("switches", "ts") - ts_y + pmos_frame.bottom))

    # Stage 1's outputs out on the east edge at their own tracks
    drawn.edge("o1n", "east", drawn.placed_trunk_y("switches", "o1n"))
    drawn.edge("o1p", "east", drawn.placed_trunk_y("switches", "o1p"))
    return drawn.record()


if __name__ == "__main__":
    main("cfd_trim", trim, COMMAND)
