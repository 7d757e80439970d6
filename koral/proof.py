# ----------------------------------------------------------------------
# proof.py: geometric proof of a cell, read from its GDS
# ----------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import kit


# Layers above Metal3, which Koral never draws; the pair proof can't judge a wire on them.
UPPER = {"Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
BESIDE_NM = 1000     # partner's wire edge to edge, at most


class ProofError(Exception):
    """The proof can't run: a missing or unreadable input, or an intent the GDS does not bear out."""


# ---------------------------------------------------------------- inputs

def read_intent(path):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no intent file {path}")
    try:
        intent = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ProofError(f"intent {path} is not readable TOML: {error}") from None

    known = {"cell", "rails", "matched", "ring", "pairs"}
    if unknown := set(intent) - known:
        raise ProofError(f"intent {path}: unknown keys {sorted(unknown)}")
    if not isinstance(intent.get("rails"), list) or not intent["rails"]:
        raise ProofError(f"intent {path}: 'rails' must list the rail nets that dummies tie to")
    for matched in intent.get("matched", []):
        groups = matched.get("groups")
        if not isinstance(groups, list) or len(groups) < 2:
            raise ProofError(f"intent {path}: matched set {matched.get('name')!r} needs two groups or more")
        for group in groups:
            if "union" in group and (not isinstance(group["union"], list) or not group["union"] or
                                     any(not isinstance(part, dict) or "union" in part for part in group["union"])):
                raise ProofError(f"intent {path}: group {group}: union = [group, ...] lists plain groups")
            for part in _parts(group):
                if not (("net" in part and part.get("terminal") in ("g", "sd", "d", "s")) or
                        (isinstance(part.get("between"), list) and len(part["between"]) == 2) or
                        (isinstance(part.get("chain"), list) and len(part["chain"]) == 2) or
                        (isinstance(part.get("g"), str) and isinstance(part.get("sd"), list) and len(part["sd"]) == 2)):
                    raise ProofError(f"intent {path}: group {part} needs terminal (g, d, s, sd) and net, between = "
                                     f"[net, net], chain = [net, net], or g = net and sd = [net, net]")
    for ring in intent.get("ring", []):
        if ring.get("kind") not in ("ptap", "nwell") or not isinstance(ring.get("net"), str):
            raise ProofError(f"intent {path}: ring {ring} needs kind 'ptap' or 'nwell' and a net")
    pairs = intent.get("pairs", [])
    if not isinstance(pairs, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, str) for n in pair) and pair[0] != pair[1]
            for pair in pairs):
        raise ProofError(f"intent {path}: 'pairs' must list differential pairs as [net, net]")
    if not intent.get("matched") and not intent.get("ring"):
        raise ProofError(f"intent {path} declares neither a matched set nor a ring")
    return intent


def _parts(group):
    # A union group stands for the devices of all its parts
    return group["union"] if "union" in group else [group]


def intent_nets(intent):
    nets = set(intent["rails"])
    for matched in intent.get("matched", []):
        for group in (part for group in matched["groups"] for part in _parts(group)):
            nets |= set(group.get("between", [])) | set(group.get("chain", [])) | ({group["net"]} if "net" in group else set())
            nets |= set(group.get("sd", [])) | ({group["g"]} if "g" in group else set())
    nets |= {ring["net"] for ring in intent.get("ring", [])}
    nets |= {net for pair in intent.get("pairs", []) for net in pair}
    return nets


def netlist_nets(path):
    if not path:
        raise ProofError("no extracted netlist: $SIGNOFF_NETLIST is not set and --netlist was not given")
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no extracted netlist {path}")

    # Ports and element nodes
    text = path.read_text(errors="replace").replace("\n+", " ")
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets |= set(words[2:])
        elif words[0][0].lower() in "rcxmd":
            nets |= {w for w in words[1:] if "=" not in w}
    if not nets:
        raise ProofError(f"extracted netlist {path} holds no nets")

    # R-C extraction splits a net into pieces named NET__..., each of which stands for NET.
    return {n.split("__")[0].lower() for n in nets} | {n.lower() for n in nets}


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ProofError(f"GDS {path} is not readable: {str(error).splitlines()[0][:200]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ProofError(f"GDS {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


# ---------------------------------------------------------------- extraction

class Extracted:
    """Devices (gate or body polygons with their terminal nets) and nets of a flattened cell."""

    def __init__(self, layout, top):
        top.flatten(True)
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n.threads = 1

        def layer(name):
            return l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)

        def labels(name):
            number, _ = kit.LAYERS[name]
            return l2n.make_text_layer(layout.layer(number, kit.LABEL_PURPOSE), name + "_label")

        # Layers
        activ, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
        psd, nwell = layer("pSD"), layer("NWell")
        polyres = l2n.make_layer(layout.layer(128, 0), "PolyRes")
        metals = [layer(m) for m in ("Metal1", "Metal2", "Metal3")]
        vias = [layer("Via1"), layer("Via2")]
        self.gate = (poly & activ)
        self.sd = activ - poly
        # The rppd body is drawn on PolyRes with GatPoly only at its heads, so the heads stay two nets.
        self.poly = poly
        self.body = polyres
        self.activ, self.psd, self.nwell, self.metal1 = activ, psd, nwell, metals[0]
        self.metals = dict(zip(("Metal1", "Metal2", "Metal3"), metals))
        self.upper = []
        for name, (number, datatype) in UPPER.items():
            index = layout.find_layer(number, datatype)
            if index is not None and not top.begin_shapes_rec(index).at_end():
                self.upper.append(name)
        self.top = top.name
        for name, region in (("gate", self.gate), ("sd", self.sd)):
            l2n.register(region, name)

        # Connectivity
        l2n.connect(self.sd)
        l2n.connect(self.poly)
        l2n.connect(cont)
        l2n.connect(self.sd, cont)
        l2n.connect(self.poly, cont)
        l2n.connect(cont, metals[0])
        for lower, via, upper in zip(metals, vias, metals[1:]):
            l2n.connect(lower)
            l2n.connect(via)
            l2n.connect(lower, via)
            l2n.connect(via, upper)
        l2n.connect(metals[-1])

        # Top-cell labels
        self.label_nets = set()
        for name, metal in zip(("Metal1", "Metal2", "Metal3"), metals):
            text = labels(name)
            l2n.connect(metal, text)
            for shape in top.shapes(layout.layer(kit.LAYERS[name][0], kit.LABEL_PURPOSE)).each():
                if shape.is_text():
                    self.label_nets.add(shape.text_string)

        l2n.extract_netlist()
        self.devices = self._mos() + self._resistors()
        if not self.devices:
            raise ProofError("the GDS holds no device that the proof recognises (hv MOS gate or rppd body)")

    def net_shapes(self, name, layer):
        """The merged shapes of a labelled net on one metal."""
        circuit = self.l2n.netlist().circuit_by_name(self.top)
        net = circuit.net_by_name(name) if circuit is not None else None
        if net is None:
            raise ProofError(f"net {name} is not one net of its own in the GDS (a short to another label, or no label)")
        return db.Region(list(self.l2n.shapes_of_net(net, self.metals[layer], True).merged().each()))

    def net_at(self, region, polygon):
        point = _inside(polygon)
        net = self.l2n.probe_net(region, point)
        return net.expanded_name() if net is not None else ""

    def _mos(self):
        found = []
        for gate in self.gate.merged().each():
            sds = list(self.sd.interacting(db.Region(gate)).each())
            nets = sorted(self.net_at(self.sd, sd) for sd in sds)
            gate_net = self.net_at(self.poly, gate)
            kind = "pmos" if not db.Region(gate).inside(self.nwell).is_empty() else "nmos"
            found.append({"kind": kind, "polygon": gate, "g": gate_net, "sd": nets,
                          "terminals": [gate_net, *nets], "row_axis": _current_axis(gate, sds)})
        return found

    def _resistors(self):
        found = []
        for body in self.body.merged().each():
            heads = list(self.poly.interacting(db.Region(body)).each())
            nets = sorted(self.net_at(self.poly, head) for head in heads)
            along = _current_axis(body, heads)
            row_axis = {"x": "y", "y": "x"}.get(along)
            found.append({"kind": "rppd", "polygon": body, "g": "", "sd": nets, "terminals": nets,
                          "row_axis": row_axis})
        return found


def _current_axis(polygon, terminals):
    """The axis ("x" or "y") along which the terminals meet the polygon away from its centre, or None."""
    border = db.Region(polygon).sized(1)
    centre = polygon.bbox().center()
    along_x = along_y = 0
    for terminal in terminals:
        touch = (border & db.Region(terminal)).bbox()
        if touch.empty():
            continue
        along_x += abs(touch.center().x - centre.x)
        along_y += abs(touch.center().y - centre.y)
    if along_x == along_y:
        return None
    return "x" if along_x > along_y else "y"


def _inside(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        if polygon.inside(piece.bbox().center()):
            return piece.bbox().center()
    raise ProofError(f"no point found inside {polygon}")


def centroid(polygons):
    """Area-weighted centroid (x, y) in nm of the polygons' hulls."""
    area = sx = sy = 0.0
    for polygon in polygons:
        points = [(p.x, p.y) for p in polygon.each_point_hull()]
        a = cx = cy = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            a += cross
            cx += (x0 + x1) * cross
            cy += (y0 + y1) * cross
        a /= 2
        if a == 0:
            continue
        area += a
        sx += cx / 6
        sy += cy / 6
    if area == 0:
        raise ProofError("a group has no gate area")
    return sx / area, sy / area


def snap_nm(distance):
    return int(math.floor(distance / kit.GRID + 0.5)) * kit.GRID


# ---------------------------------------------------------------- figures

def members(extracted, group, labelled):
    if "union" in group:
        found = {}
        for part in group["union"]:
            found.update((id(d), d) for d in members(extracted, part, labelled))
        return list(found.values())
    if "g" in group:
        # A MOS device told by all three nets, where one terminal net is shared by other devices
        return [d for d in extracted.devices if d["kind"] != "rppd" and d["g"] == group["g"] and
                d["sd"] == sorted(group["sd"])]
    if "net" in group:
        net, terminal = group["net"], group["terminal"]
        if terminal == "g":
            return [d for d in extracted.devices if d["g"] == net and d["kind"] != "rppd"]
        # Source and drain can't be told apart by geometry, so d, s and sd all match either.
        return [d for d in extracted.devices if net in d["sd"]]
    if "chain" in group:
        # every resistor from start to end, across the labelled taps between them
        start, end = group["chain"]
        return _series(extracted.devices, start, end, {start, end})
    start, end = group["between"]
    return _series(extracted.devices, start, end, labelled)


def _series(devices, start, end, labelled):
    """Resistors on a series path from start to end that crosses no other labelled net."""
    resistors = [d for d in devices if d["kind"] == "rppd" and len(d["sd"]) == 2]

    def reach(origin, goal):
        seen_nets, used, waiting = {origin}, set(), [origin]
        while waiting:
            net = waiting.pop()
            for index, r in enumerate(resistors):
                if net in r["sd"] and index not in used:
                    used.add(index)
                    other = r["sd"][1] if r["sd"][0] == net else r["sd"][0]
                    if other not in seen_nets and (other == goal or other not in labelled):
                        seen_nets.add(other)
                        if other != goal:
                            waiting.append(other)
        return used

    both = reach(start, end) & reach(end, start)
    return [resistors[i] for i in sorted(both)]


def centroid_nm(extracted, intent, labelled):
    worst = 0
    for matched in intent.get("matched", []):
        centres = []
        for group in matched["groups"]:
            mine = members(extracted, group, labelled)
            if not mine:
                raise ProofError(f"matched set {matched.get('name')!r}: group {group} has no device in the GDS")
            centres.append(centroid([d["polygon"] for d in mine]))
        for (x0, y0), (x1, y1) in itertools.combinations(centres, 2):
            worst = max(worst, snap_nm(math.hypot(x1 - x0, y1 - y0)))
    return worst


def is_dummy(device, rails):
    if device["kind"] == "rppd":
        return all(net in rails for net in device["sd"])
    return device["g"] in rails


def missing_dummies(extracted, intent, labelled):
    rails = set(intent["rails"])
    matched = set()
    for one in intent.get("matched", []):
        for group in one["groups"]:
            matched |= {id(d) for d in members(extracted, group, labelled)}

    # Rows along either axis
    # A MOS row runs along its channel and a resistor row across its body, so that in both the
    # poly stripes stand side by side. A cell drawn at 90 degrees then has its rows as columns.
    lines = {}
    for device in extracted.devices:
        x, y = centroid([device["polygon"]])
        if device["row_axis"] is None:
            raise ProofError(f"the {device['kind']} at ({x:.0f}, {y:.0f}) nm meets its terminals on no clear "
                             f"axis, so the axis of its row is unknown")
        across, along = (y, x) if device["row_axis"] == "x" else (x, y)
        lines.setdefault((device["kind"], device["row_axis"], snap_nm(across)), []).append((along, (x, y), device))

    # Both ends of each row
    taps = _flat(_taps(extracted))
    missing = 0
    for line in lines.values():
        line.sort(key=lambda item: item[0])
        for row in _split(line, taps):
            for end in (row[0][2], row[-1][2]):
                if id(end) in matched and not is_dummy(end, rails):
                    missing += 1
    return missing


def _taps(extracted):
    gates = extracted.gate + extracted.body
    return extracted.activ.merged().not_interacting(gates)


def _flat(region):
    # A flat region tested against a deep one (from LayoutToNetlist) can come back empty, so the
    # deep results are copied out before such tests.
    return db.Region(list(region.each()))


def _split(line, taps):
    """Rows of one line, cut where the spacing jumps past the line's least pitch or a tap stands between.

    Arrays of a block can stand at one height, so their devices fall on one line. Their rows are
    told apart by the ring diffusion between them, or failing that by a gap wider than the pitch.
    """
    if len(line) < 2:
        return [line]
    steps = [b[0] - a[0] for a, b in zip(line, line[1:])]
    pitch = min(steps)
    rows, row = [], [line[0]]
    for step, before, after in zip(steps, line, line[1:]):
        (x0, y0), (x1, y1) = before[1], after[1]
        between = db.Region(db.Box(db.Point(round(x0), round(y0)), db.Point(round(x1), round(y1))).enlarged(1, 1))
        if 2 * step > 3 * pitch or not taps.interacting(between).is_empty():
            rows.append(row)
            row = []
        row.append(after)
    rows.append(row)
    return rows


def side_by_side_pct(extracted, intent):
    """The least share, over the declared pairs and both their nets, of a net's centre-line length on
    Metal2 and Metal3 that runs beside its partner on the same layer, BESIDE_NM or less edge to edge."""
    if extracted.upper:
        raise ProofError(f"the GDS holds shapes on {', '.join(extracted.upper)}, above the metals the pair proof reads")
    least = None
    for pair in intent.get("pairs", []):
        for net, partner in (pair, pair[::-1]):
            length = beside = 0
            for layer in ("Metal2", "Metal3"):
                mine, theirs = extracted.net_shapes(net, layer), extracted.net_shapes(partner, layer)
                run, covered = _beside(mine, theirs)
                length += run
                beside += covered
            if length == 0:
                raise ProofError(f"net {net} of pair {'/'.join(pair)} has no wire on Metal2 or Metal3")
            share = 100 * beside / length
            least = share if least is None else min(least, share)
    return None if least is None else round(least, 2)


def _beside(mine, theirs):
    """Centre-line length of a net's wires on one layer, and the part of it with the partner alongside."""
    length = covered = 0
    strips = mine.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    for box in (polygon.bbox() for polygon in strips.each()):
        # A band one nm past the limit, so that a wire at the limit overlaps it
        along_x, reach = box.width() >= box.height(), BESIDE_NM + 1
        if along_x:
            bands = [db.Box(box.left, box.top, box.right, box.top + reach),
                     db.Box(box.left, box.bottom - reach, box.right, box.bottom)]
        else:
            bands = [db.Box(box.right, box.bottom, box.right + reach, box.top),
                     db.Box(box.left - reach, box.bottom, box.left, box.top)]
        near = db.Region()
        for band in bands:
            near += theirs & db.Region(band)
        spans = sorted((p.bbox().left, p.bbox().right) if along_x else (p.bbox().bottom, p.bbox().top)
                       for p in near.each())
        length += box.width() if along_x else box.height()
        covered += _union(spans)
    return length, covered


def _union(spans):
    total, end = 0, None
    for low, high in spans:
        if end is None or low > end:
            total += high - low
            end = high
        elif high > end:
            total += high - end
            end = high
    return total


def open_rings(extracted, intent):
    declared = intent.get("ring", [])
    if not declared:
        return 0
    psd, nwell = extracted.psd, extracted.nwell
    taps = _taps(extracted)
    metal1 = extracted.metal1.merged()
    wells = nwell.merged()

    # Every ring of the layout that is closed around its own devices
    closed = {}
    for kind in ("ptap", "nwell"):
        candidates = taps.inside(psd).outside(nwell) if kind == "ptap" else taps.inside(nwell).outside(psd)
        for tap in candidates.each():
            net = extracted.net_at(extracted.sd, tap)
            mine = _own_devices(extracted, kind, tap, wells)
            if not mine or not _in_holes(tap, mine):
                continue
            if any(_in_holes(m1, mine) for m1 in metal1.interacting(db.Region(tap)).each()):
                closed.setdefault((kind, net), []).append({id(d) for d in mine})

    # Each declared ring takes one of them. A shared ring is one ring, declared once.
    count, held = 0, set()
    for ring in declared:
        found = closed.get((ring["kind"], ring["net"]), [])
        if found:
            held |= found.pop(0)
        else:
            count += 1

    # Devices that no closed ring holds count as one open ring, unless a declared ring is already
    # missing, which is then taken to be theirs.
    if not count and any(id(d) not in held for d in extracted.devices):
        count = 1
    return count


def _own_devices(extracted, kind, tap, wells):
    """The devices a ring must hold: for an n-well ring the pmos of its well, for a p-tap ring the
    other devices inside its outline."""
    if kind == "nwell":
        well = _flat(wells.interacting(db.Region(tap)))
        return [d for d in extracted.devices if d["kind"] == "pmos" and not db.Region(d["polygon"]).inside(well).is_empty()]
    outline = db.Region(db.Polygon(list(tap.each_point_hull())))
    return [d for d in extracted.devices if d["kind"] != "pmos" and not db.Region(d["polygon"]).inside(outline).is_empty()]


def _in_holes(polygon, devices):
    holes = db.Region()
    for h in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(h))))
    return (db.Region([d["polygon"] for d in devices]) - holes).is_empty()


# ---------------------------------------------------------------- command

def prove(gds, intent_path, netlist, cell=None):
    intent = read_intent(intent_path)
    if cell and intent.get("cell", cell) != cell:
        raise ProofError(f"intent {intent_path} is for cell {intent['cell']!r}, not {cell!r}")
    wanted = intent_nets(intent)
    in_netlist = netlist_nets(netlist)
    layout, top = read_gds(gds)
    extracted = Extracted(layout, top)

    # Intent nets, both in the GDS labels and the extracted netlist
    missing_gds = sorted(n for n in wanted if n not in extracted.label_nets)
    if missing_gds:
        raise ProofError(f"the intent names nets that no label of the GDS's top cell carries: {', '.join(missing_gds)}")
    missing_netlist = sorted(n for n in wanted if n.lower() not in in_netlist)
    if missing_netlist:
        raise ProofError(f"the intent names nets that the extracted netlist {netlist} lacks: {', '.join(missing_netlist)}")

    labelled = set(extracted.label_nets)
    figures = {"centroid_nm": centroid_nm(extracted, intent, labelled),
               "missing_dummies": missing_dummies(extracted, intent, labelled),
               "open_rings": open_rings(extracted, intent)}
    if intent.get("pairs"):
        figures["side_by_side_pct"] = side_by_side_pct(extracted, intent)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m koral.proof",
        description="Prints centroid_nm, missing_dummies and open_rings of a cell, and side_by_side_pct where its "
                    "intent declares pairs, read from its GDS "
                    "with klayout.db. Exits with status 2 and prints no figure when the proof can't run.")
    parser.add_argument("cell", help="cell name, for example koral_pair")
    parser.add_argument("--gds", help="layout (default build/gds/CELL.gds)")
    parser.add_argument("--intent", help="matched groups, rails and rings (default cells/CELL.proof.toml)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist that must hold every net of the intent (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", args.cell, re.ASCII):
        print(f"proof: {args.cell!r} is not a cell name", file=sys.stderr)
        return 2

    try:
        figures = prove(args.gds or f"build/gds/{args.cell}.gds", args.intent or f"cells/{args.cell}.proof.toml",
                        args.netlist, args.cell)
    except ProofError as error:
        print(f"proof: {args.cell}: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # noqa: BLE001
        # An internal error is a failed check, never a figure of zero.
        import traceback
        traceback.print_exc()
        print(f"proof: {args.cell}: internal error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
