# ----------------------------------------------------------------------
# cfd_bias.py: constant-gm bias drawn from its schematic
# ----------------------------------------------------------------------

import re
from fractions import Fraction
from pathlib import Path

from koral import block, kit, primitives, schematic
from koral.build import main
from koral.leaves import MosLeaf, RppdLeaf

SCHEMATIC = Path(__file__).with_name("cfd_bias.spice")
CELL      = "cfd_bias"
COMMAND   = "make cfd"

# XG1 sits in the middle of the loop pair's row in a well on vdd, and half of XG2..XG5 on each side
# in wells on rs. The two side arrays are drawn alike and placed symmetric about XG1's gate.
LOOP_SIDE_PATTERN = "D{fingers}D"
LOOP_MIDDLE       = "DAD"
MIRROR_PATTERN    = "DABCCBAD"
RESISTOR_PATTERN  = "D{segments}D"

BiasError = schematic.SchematicError
nm = schematic.nm

PMOS, NMOS, RPPD = "sg13_hv_pmos", "sg13_hv_nmos", "rppd"


# ---------------------------------------------------------------- schematic

def read_schematic(path=SCHEMATIC):
    """Ports and devices of the bias subcircuit: {name: (model, nodes, w_nm, l_nm)}."""
    return schematic.read(path, CELL)


def named(devices, prefix):
    return sorted((name for name in devices if re.fullmatch(prefix, name)), key=lambda n: (len(n), n))


def check(devices, names, model, nodes):
    """The devices named, each a model on the nodes given, all of one size: (w, l)."""
    return schematic.sized(devices, names, model, nodes, "bias")


def matched(devices, names):
    """One size for a matched set told apart by their nets."""
    sizes = {devices[name][2:] for name in names}
    if len(sizes) != 1:
        raise BiasError(f"the matched set {', '.join(names)} differs in size: {sorted(sizes)}")
    (w, l), = sizes
    return w, l


def resistor_chain(devices, start, end, rail):
    """Segments of the loop resistor, start to end in series, bodies on the rail: (count, w, l, nodes)."""
    names = named(devices, r"XRS\d+")
    if not names:
        raise BiasError("the schematic has no loop resistor segment XRS1 ..")
    if names != [f"XRS{k}" for k in range(1, len(names) + 1)]:
        raise BiasError(f"loop resistor segments {', '.join(names)} are not numbered XRS1 onward")
    nodes = [start]
    for name in names:
        model, found, _, _ = devices[name]
        if model != RPPD:
            raise BiasError(f"{name} is {model}, a loop resistor segment is rppd")
        if len(found) != 3 or found[0] != nodes[-1] or found[2] != rail:
            raise BiasError(f"{name} must run on from {nodes[-1]} with its body on {rail}, the schematic has "
                            f"{' '.join(found)}")
        nodes.append(found[1])
    inner = nodes[1:-1]
    if nodes[-1] != end or len(set(nodes)) != len(nodes) or {start, end, rail} & set(inner):
        raise BiasError(f"the loop resistor must run {start} to {end} through nodes of its own, the schematic "
                        f"has {' to '.join(nodes)}")
    w, l = matched(devices, names)
    return len(names), w, l, nodes


def sizes(path=SCHEMATIC):
    """Ports, and the size and count of every group the layout draws."""
    ports, devices = read_schematic(path)
    found = {}

    # Loop pair, XG1 against XG2..XG5
    reference = ["XG1"]
    loop = [name for name in named(devices, r"XG\d+") if name not in reference]
    check(devices, reference, PMOS, ["pb", "pb", "vdd", "vdd"])
    check(devices, loop, PMOS, ["nb", "pb", "rs", "rs"])
    if len(loop) % 2:
        raise BiasError(f"the loop side has {len(loop)} fingers, half of them are drawn on each side of XG1")
    found["loop"] = (len(loop), *matched(devices, reference + loop))

    # Loop mirror and tail reference, two fingers a device
    mirror = {}
    for letter, prefix, drain in (("A", "XG6", "nb"), ("B", "XG7", "pb"), ("C", "XG8", "pbias")):
        names = named(devices, prefix + r"[A-Z]")
        if names != [prefix + "A", prefix + "B"]:
            raise BiasError(f"{prefix} is drawn as two fingers {prefix}A and {prefix}B, the schematic has "
                            f"{', '.join(names) or 'none'}")
        check(devices, names, NMOS, [drain, "nb", "vss", "vss"])
        mirror[letter] = names
    found["mirror"] = matched(devices, [name for names in mirror.values() for name in names])

    # Loop resistor
    found["resistor"] = resistor_chain(devices, "vdd", "rs", "vss")

    # Tail diode and start-up, each on its own
    found["XP1"] = check(devices, ["XP1"], PMOS, ["pbias", "pbias", "vdd", "vdd"])
    found["XK1"] = check(devices, ["XK1"], PMOS, ["su", "vss", "vdd", "vdd"])
    found["XK2"] = check(devices, ["XK2"], NMOS, ["su", "su", "vss", "vss"])
    found["XK3"] = check(devices, ["XK3"], NMOS, ["pb", "su", "nb", "vss"])

    drawn = set(reference + loop + [n for names in mirror.values() for n in names] + named(devices, r"XRS\d+"))
    drawn |= {"XP1", "XK1", "XK2", "XK3"}
    unknown = sorted(set(devices) - drawn)
    if unknown:
        raise BiasError(f"the bias does not draw {', '.join(unknown)}")
    return ports, found


# ---------------------------------------------------------------- arrays

def one(cell, leaf, nets, rail, kind):
    ports = list(dict.fromkeys(list(nets.values()) + [rail]))
    return primitives.array(cell, "A", {"A": (leaf, nets)}, rail, kind, ports)


def arrays(found):
    made = {}

    # Loop pair
    fingers, w, l = found["loop"]
    leaf = MosLeaf("pmos", w, l)
    side = LOOP_SIDE_PATTERN.format(fingers="B" * (fingers // 2))
    for name in ("loopwest", "loopeast"):
        made[name] = primitives.array(name, side, {"B": (leaf, {"d": "nb", "g": "pb", "s": "rs"})},
                                      "rs", "nwell", ["nb", "pb", "rs"])
    made["loopref"] = primitives.array("loopref", LOOP_MIDDLE, {"A": (leaf, {"d": "pb", "g": "pb", "s": "vdd"})},
                                       "vdd", "nwell", ["pb", "vdd"])

    # Mirror
    leaf = MosLeaf("nmos", *found["mirror"])
    groups = {"A": (leaf, {"d": "nb", "g": "nb", "s": "vss"}),
              "B": (leaf, {"d": "pb", "g": "nb", "s": "vss"}),
              "C": (leaf, {"d": "pbias", "g": "nb", "s": "vss"})}
    made["mirror"] = primitives.array("mirror", MIRROR_PATTERN, groups, "vss", "ptap", ["nb", "pb", "pbias", "vss"])

    # Loop resistor, folded with its heads alternating so that each link stays on one side of the row
    count, w, l, nodes = found["resistor"]
    units = [{"p": nodes[k], "n": nodes[k + 1]} if k % 2 == 0 else {"n": nodes[k], "p": nodes[k + 1]}
             for k in range(count)]
    made["resistor"] = primitives.array("resistor", RESISTOR_PATTERN.format(segments="R" * count),
                                        {"R": (RppdLeaf(w, l), units)}, "vss", "ptap", ["vdd", "rs", "vss"],
                                        gap_x=primitives.GAP_X_RPPD, thick_oxide=False)

    # Tail diode and start-up
    made["tail"] = one("tail", MosLeaf("pmos", *found["XP1"]), {"d": "pbias", "g": "pbias", "s": "vdd"}, "vdd", "nwell")
    made["pullup"] = one("pullup", MosLeaf("pmos", *found["XK1"]), {"d": "su", "g": "vss", "s": "vdd"}, "vdd", "nwell")
    groups = {"A": (MosLeaf("nmos", *found["XK2"]), {"d": "su", "g": "su", "s": "vss"}),
              "B": (MosLeaf("nmos", *found["XK3"]), {"d": "pb", "g": "su", "s": "nb"})}
    made["startup"] = primitives.array("startup", "AB", groups, "vss", "ptap", ["su", "pb", "nb", "vss"])
    return made


# ---------------------------------------------------------------- placement

def gate_centre(record, letter):
    """Mean gate centre (x, y) of a group, in the array's own nm, as a fraction."""
    xs, ys = [], []
    for device in (d for d in record.devices if d.group == letter):
        centre = MosLeaf(device.kind, nm(device.params["w"]), nm(device.params["l"])).gate.center()
        xs.append(device.x + centre.x)
        ys.append(device.y + centre.y)
    return Fraction(sum(xs), len(xs)), Fraction(sum(ys), len(ys))


def grid(value, what):
    if value.denominator != 1 or value % kit.GRID:
        raise BiasError(f"{what} falls at {float(value)} nm, off the {kit.GRID} nm grid")
    return int(value)


def outline(drawn, made, name):
    """A placed array's outline (wells and implants included), in block nm."""
    frame = drawn.placed_frame(name)
    own = block._frame(made[name])
    return block._outline(made[name]).moved(frame.left - own.left, frame.bottom - own.bottom)


def corner(record, left, bottom):
    """The frame corner that puts an array's outline corner at (left, bottom)."""
    frame, own = block._frame(record), block._outline(record)
    return left + frame.left - own.left, bottom + frame.bottom - own.bottom


def new_row(drawn, made, name, under):
    """An array above every array placed so far, its outline's left edge on that of array under."""
    top = max(outline(drawn, made, placed.name).top for placed in drawn.placed)
    drawn.add(name, made[name], at=corner(made[name], outline(drawn, made, under).left, top + block.ARRAY_GAP))


def loop_row(drawn, made, under):
    """The loop pair's three arrays in a new row, XG1's gate on the mirror axis of the side arrays' gates."""
    west, middle, east = made["loopwest"], made["loopref"], made["loopeast"]
    new_row(drawn, made, "loopwest", under)
    west_frame = drawn.placed_frame("loopwest")

    # Gate centroids and outlines against the frame corners
    side_x, side_y = gate_centre(west, "B")
    middle_x, middle_y = gate_centre(middle, "A")
    side_x -= block._frame(west).left
    side_y -= block._frame(west).bottom
    middle_x -= block._frame(middle).left
    middle_y -= block._frame(middle).bottom
    west_out = block._outline(west).right - block._frame(west).left
    middle_in = block._frame(middle).left - block._outline(middle).left
    middle_out = block._outline(middle).right - block._frame(middle).left
    east_in = block._frame(east).left - block._outline(east).left

    # XG1 halfway between the side centroids, each gap ARRAY_GAP or more
    x_middle = west_frame.left + west_out + block.ARRAY_GAP + middle_in
    x_east = 2 * (x_middle + middle_x - side_x) - west_frame.left
    short = x_middle + middle_out + block.ARRAY_GAP + east_in - x_east
    if short > 0:
        x_middle += -(-short // (2 * kit.GRID)) * kit.GRID
        x_east = 2 * (x_middle + middle_x - side_x) - west_frame.left
    y_middle = west_frame.bottom + side_y - middle_y
    drawn.add("loopref", middle, at=(grid(Fraction(x_middle), "loopref"), grid(Fraction(y_middle), "loopref")))
    drawn.add("loopeast", east, at=(grid(Fraction(x_east), "loopeast"), west_frame.bottom))


def bias(path=SCHEMATIC):
    ports, found = sizes(path)
    made = arrays(found)

    # Mirror and start-up nmos in one p-tap ring, the loop pair above, then XP1 and XK1
    drawn = block.Block(CELL, ports, labels=["pb", "nb", "rs"], routes="channel")
    drawn.add("mirror", made["mirror"], at=(0, 0))
    drawn.add("startup", made["startup"], right_of="mirror")
    loop_row(drawn, made, "mirror")
    new_row(drawn, made, "tail", "mirror")
    drawn.add("pullup", made["pullup"], right_of="tail")

    # Loop resistor east of every row, its ring on thin oxide and so not shared
    right = max(outline(drawn, made, placed.name).right for placed in drawn.placed)
    drawn.add("resistor", made["resistor"],
              at=corner(made["resistor"], right + block.ARRAY_GAP, outline(drawn, made, "mirror").bottom))
    return drawn.record()


if __name__ == "__main__":
    main("cfd_bias", bias, COMMAND)
