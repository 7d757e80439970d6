# ----------------------------------------------------------------------
# cfd_attenuator.py: fraction attenuator drawn from its schematic
# ----------------------------------------------------------------------

import re
from pathlib import Path

from spicelib import SpiceEditor

from koral import patterns, primitives, schematic
from koral.build import main
from koral.leaves import RppdLeaf

SCHEMATIC = Path(__file__).with_name("cfd_attenuator.spice")
CELL      = "cfd_attenuator"
COMMAND   = "make cfd"
PORTS     = ["in", "out", "ref", "vss"]
RAIL      = "vss"
MODEL     = "rppd"

# Upper half XRA from in to out, lower half XRB from out to ref
HALVES = {"A": ("XRA", "in", "out"), "B": ("XRB", "out", "ref")}

AttenuatorError = schematic.SchematicError
nm = schematic.nm


# ---------------------------------------------------------------- schematic

def read_schematic(path=SCHEMATIC):
    """Ports and devices of the attenuator subcircuit: {name: (model, nodes, w_nm, l_nm)}."""
    return schematic.read(path, CELL)


def straight(path, names):
    """Refuse a bent segment or an m factor. The layout draws one straight leaf for each line."""
    circuit = SpiceEditor(str(path), include_file=True).get_subcircuit_named(CELL)
    for name in names:
        parameters = {key.lower(): str(value) for key, value in circuit.get_component_parameters(name).items()}
        if parameters.get("b", "0") != "0":
            raise AttenuatorError(f"{name} has b={parameters['b']}: every segment is drawn straight (b=0)")
        if parameters.get("m", "1") != "1":
            raise AttenuatorError(f"{name} has m={parameters['m']}: repeat the line for each segment instead")


def chain(devices, prefix, start, end):
    """Nodes of one half's segments in series, start to end."""
    names = sorted(name for name in devices if re.fullmatch(prefix + r"\d+", name))
    if not names:
        raise AttenuatorError(f"the schematic has no segment {prefix}1 .. from {start} to {end}")
    left = set(names)
    nodes = [start]
    while nodes[-1] != end:
        here = nodes[-1]
        found = [name for name in left if here in devices[name][1][:2]]
        if len(found) != 1:
            raise AttenuatorError(f"the {prefix} chain from {start} to {end} breaks at {here}: "
                                  f"{len(found)} segments run on from it ({', '.join(sorted(found)) or 'none'})")
        name, = found
        left.discard(name)
        first, second = devices[name][1][:2]
        nodes.append(second if first == here else first)
        if nodes[-1] in nodes[:-1] or (nodes[-1] != end and nodes[-1] in PORTS):
            raise AttenuatorError(f"the {prefix} chain from {start} to {end} runs through {nodes[-1]}: "
                                  f"{' to '.join(nodes)}")
    if left:
        raise AttenuatorError(f"{', '.join(sorted(left))} lie off the {prefix} chain from {start} to {end} "
                              f"({' to '.join(nodes)})")
    return nodes


def sizes(path=SCHEMATIC):
    """Ports, the segment size (w, l) and each half's nodes from its end at out."""
    ports, devices = read_schematic(path)
    if ports != PORTS:
        raise AttenuatorError(f"the subcircuit's ports are {' '.join(ports)}, the cell is drawn for {' '.join(PORTS)}")

    # Every device a segment of one half
    known = [name for name in devices if any(re.fullmatch(prefix + r"\d+", name) for prefix, _, _ in HALVES.values())]
    unknown = sorted(set(devices) - set(known))
    if unknown:
        raise AttenuatorError(f"the attenuator does not draw {', '.join(unknown)}: only rppd segments "
                              f"XRA1 .. (in to out) and XRB1 .. (out to ref)")
    for name in known:
        model, nodes, _, _ = devices[name]
        if model != MODEL:
            raise AttenuatorError(f"{name} is {model}, a segment is {MODEL}")
        if len(nodes) != 3 or nodes[2] != RAIL:
            raise AttenuatorError(f"{name} must have its body on {RAIL}, the schematic has {' '.join(nodes)}")
    straight(path, known)

    # One size for every segment
    found = {(devices[name][2], devices[name][3]) for name in known}
    if len(found) != 1:
        listed = ", ".join(f"{w / 1000:g}u x {l / 1000:g}u" for w, l in sorted(found))
        raise AttenuatorError(f"the segments differ in size ({listed}): both halves are drawn of one size")
    (w, l), = found

    # Chains, each given from out so that both halves start beside each other
    halves = {}
    for letter, (prefix, start, end) in HALVES.items():
        nodes = chain(devices, prefix, start, end)
        halves[letter] = nodes[::-1] if end == "out" else nodes

    # Equal halves of an even count share a centroid in one row. A half one segment short is drawn
    # with a dummy in its last slot, so that a schematic that lost a segment still has a layout that
    # LVS matches, and the fraction row, not the build, catches it.
    counts = sorted(len(nodes) - 1 for nodes in halves.values())
    if counts[1] % 2 or counts[1] - counts[0] > 1:
        raise AttenuatorError(f"the halves hold {len(halves['A']) - 1} and {len(halves['B']) - 1} segments: "
                              f"the cell draws two halves of one even count, or one half a segment short")
    return ports, w, l, halves


# ---------------------------------------------------------------- layout

def pattern(halves):
    """ABBA repeated between end dummies, a short half's last slot a dummy."""
    count = max(len(nodes) - 1 for nodes in halves.values())
    slots = list(primitives.string_pattern(count))
    for letter, nodes in halves.items():
        if len(nodes) - 1 < count:
            last = max(k for k, slot in enumerate(slots) if slot == letter)
            slots[last] = patterns.DUMMY
    return "".join(slots)


def units(nodes):
    """Terminal nets of a half's segments in column order, heads alternating so that each link stays
    on one side of the row: every half's first segment has its p head, at the bottom, on out."""
    return [{"p": nodes[k], "n": nodes[k + 1]} if k % 2 == 0 else {"n": nodes[k], "p": nodes[k + 1]}
            for k in range(len(nodes) - 1)]


def attenuator(path=SCHEMATIC):
    ports, w, l, halves = sizes(path)
    leaf = RppdLeaf(w, l)
    groups = {letter: (leaf, units(nodes)) for letter, nodes in halves.items()}
    return primitives.array(CELL, pattern(halves), groups, RAIL, "ptap", ports, gap_x=primitives.GAP_X_RPPD,
                            thick_oxide=False, rail_stubs=True)


if __name__ == "__main__":
    main("cfd_attenuator", attenuator, COMMAND)
