# ----------------------------------------------------------------------
# cfd_stage.py: comparator stage drawn from its schematic
# ----------------------------------------------------------------------

import re
from pathlib import Path

from koral import block, primitives, schematic
from koral.build import main
from koral.leaves import MosLeaf

SCHEMATIC = Path(__file__).with_name("cfd_stage.spice")
CELL      = "cfd_stage"
COMMAND   = "make cfd"

TAIL_PATTERN = "D{fingers}D"
LOAD_PATTERN = "DABBAD"

# The pair in one row, the leaves of its even columns (from 0) mirrored: every drain then faces a
# drain of its own group, not a source on tail. The slots stand 0.4 um apart to shorten the trunks.
PAIR_PATTERN = "DAABBBBAAD"
PAIR_MIRROR  = "even"
PAIR_GAP_X   = 400

# Pairs stand 0.7 um apart edge to edge, under the 0.72 um that would fit another track between them
# and a third of the coupling of a minimum-space pair; the next net's track stands 0.7 um farther.
PAIR_GAP    = 700
PAIR_GUARD  = 700
RING_MARGIN = 800    # array to ring, for the pair and the loads alike, so that their trunks align
RAIL_DROP   = 1200   # the vss rail's centre below the lowest ring frame

# The reader's refusals and the stage's own are one kind of error to the caller.
StageError = schematic.SchematicError
nm = schematic.nm


# ---------------------------------------------------------------- schematic

def read_schematic(path=SCHEMATIC):
    """Ports and devices of the stage subcircuit: {name: (model, nodes, w_nm, l_nm)}."""
    return schematic.read(path, CELL)


def group(devices, prefix, model, nodes):
    """One size for the devices whose names start with prefix, each on the nodes given."""
    mine = {name: d for name, d in devices.items() if re.fullmatch(prefix + r"\d*", name)}
    if not mine:
        raise StageError(f"no device {prefix} in the schematic")
    for name, (found_model, found_nodes, _, _) in mine.items():
        if found_model != model or list(found_nodes) != list(nodes):
            raise StageError(f"{name} is {found_model} on {' '.join(found_nodes)}, the stage is drawn for "
                             f"{model} on {' '.join(nodes)}")
    sizes = {(w, l) for _, _, w, l in mine.values()}
    if len(sizes) != 1:
        raise StageError(f"devices {prefix} differ in size: {sorted(sizes)}")
    (w, l), = sizes
    return len(mine), w, l


# ---------------------------------------------------------------- layout

def load_chain(devices, prefix, output, rail):
    """Size of a load drawn as two equal segments in series, output to middle node to rail."""
    first, second = devices.get(f"{prefix}1"), devices.get(f"{prefix}2")
    mine = sorted(name for name in devices if re.fullmatch(prefix + r"\d*", name))
    if mine != [f"{prefix}1", f"{prefix}2"]:
        raise StageError(f"load {prefix} is drawn as two segments {prefix}1 and {prefix}2, the schematic has "
                         f"{', '.join(mine) or 'none'}")
    for name, (model, nodes, _, _) in ((f"{prefix}1", first), (f"{prefix}2", second)):
        if model != "rppd":
            raise StageError(f"{name} is {model}, a load segment is rppd")
    middle = first[1][1]
    if list(first[1]) != [output, middle, rail] or list(second[1]) != [middle, rail, rail] or middle in (output, rail):
        raise StageError(f"{prefix}1 and {prefix}2 must run {output} to a middle node to {rail}, with the body on "
                         f"{rail}; the schematic has {' '.join(first[1])} and {' '.join(second[1])}")
    if first[2:] != second[2:]:
        raise StageError(f"the segments of load {prefix} differ in size")
    return first[2], first[3]


def stage(path=SCHEMATIC):
    ports, devices = read_schematic(path)

    # Sizes and counts
    tail_count, tail_w, tail_l = group(devices, "XT", "sg13_hv_pmos", ["tail", "pbias", "vdd", "vdd"])
    a_count, a_w, a_l = group(devices, "XA", "sg13_hv_pmos", ["outn", "inp", "tail", "tail"])
    b_count, b_w, b_l = group(devices, "XB", "sg13_hv_pmos", ["outp", "inn", "tail", "tail"])
    ra_w, ra_l = load_chain(devices, "XRA", "outn", "vss")
    rb_w, rb_l = load_chain(devices, "XRB", "outp", "vss")
    if (a_count, b_count) != (4, 4) or a_l != b_l:
        raise StageError(f"the input pair is drawn as 4 + 4 fingers of one length, the schematic has "
                         f"{a_count} x {a_l} nm and {b_count} x {b_l} nm")
    if (ra_w, ra_l) != (rb_w, rb_l):
        raise StageError("the two loads differ in size")
    if len(devices) != tail_count + a_count + b_count + 4:
        raise StageError(f"the schematic holds {len(devices)} devices, more than tail, pair and loads")

    # Tail, its n-well on vdd
    tail_leaf = MosLeaf("pmos", tail_w, tail_l)
    tail = primitives.array("tail", TAIL_PATTERN.format(fingers="T" * tail_count),
                            {"T": (tail_leaf, {"d": "tail", "g": "pbias", "s": "vdd"})},
                            "vdd", "nwell", ["tail", "pbias", "vdd"])

    # Input pair in one row, its n-well on tail
    leaf_a, leaf_b = MosLeaf("pmos", a_w, a_l), MosLeaf("pmos", b_w, b_l)
    groups = {"A": (leaf_a, {"d": "outn", "g": "inp", "s": "tail"}),
              "B": (leaf_b, {"d": "outp", "g": "inn", "s": "tail"})}
    pair = primitives.array("pair", PAIR_PATTERN, groups, "tail", "nwell", ["inp", "inn", "outn", "outp", "tail"],
                            pairs=[("inp", "inn"), ("outn", "outp")], dummy=max(leaf_a, leaf_b, key=lambda x: x.w),
                            gap_x=PAIR_GAP_X, ring_margin=RING_MARGIN, mirror=PAIR_MIRROR,
                            pair_gap=PAIR_GAP, pair_guard=PAIR_GUARD, rail_stubs=True)

    # Loads in a p-tap ring on vss, their output trunks at the height of the pair's drain trunks
    loads = block.load_pair("loads", ra_w, ra_l, pattern=LOAD_PATTERN, series=True, ring_margin=RING_MARGIN,
                            pair_gap=PAIR_GAP, pair_guard=PAIR_GUARD, rail_stubs=True)

    # The loads stand beside the pair's drains, the tail above both, over the pair's west end. The
    # proof finds the pair's well and dummies on tail by its label.
    drawn = block.Block(CELL, ports, pairs=[("outn", "outp"), ("inp", "inn")], labels=["tail"],
                        routes="direct", pair_gap=PAIR_GAP)
    drawn.add("pair", pair, at=(0, 0))
    drawn.add("loads", loads, right_of="pair")
    drawn.add("tail", tail, above="pair", align="left")

    # Inputs in on the west edge at their gate trunks, outputs out on the east edge at the same
    # heights, outp beside inp and outn beside inn, so that stages abut
    inp_y, inn_y = drawn.placed_trunk_y("pair", "inp"), drawn.placed_trunk_y("pair", "inn")
    drawn.edge("inp", "west", inp_y).edge("inn", "west", inn_y)
    drawn.edge("outp", "east", inp_y).edge("outn", "east", inn_y)

    # Rails across the cell: vdd and pbias on the tail's trunks, vss below every ring
    tail_vdd = max(t.center().y for t in block._trunks(tail, "vdd")) + drawn.placed_frame("tail").bottom - \
        block._frame(tail).bottom
    drawn.rail("vdd", tail_vdd).rail("pbias", drawn.placed_trunk_y("tail", "pbias"))
    bottom = min(drawn.placed_frame(name).bottom for name in ("pair", "loads"))
    drawn.rail("vss", bottom - RAIL_DROP)
    return drawn.record()


if __name__ == "__main__":
    main("cfd_stage", stage, COMMAND)
