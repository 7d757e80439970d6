# ----------------------------------------------------------------------
# test_block.py: placed arrays, shared rings and routes between them
# ----------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from koral import block, gds, netlist, primitives, proof, rings, router
from koral.block import ARRAY_GAP, Block, BlockError
from koral.build import build
from koral.leaves import MosLeaf, RppdLeaf
from koral.record import Record, Shape

PORTS = ["inp", "inn", "outp", "outn", "pbias", "vdd", "vss"]
PAIRS = [("outn", "outp"), ("inp", "inn")]


# ---------------------------------------------------------------- arrays of a small stage

def tail_array(fingers=2):
    leaf = MosLeaf("pmos", 4000, 1000)
    return primitives.array("tail", "D" + "T" * fingers + "D", {"T": (leaf, {"d": "tail", "g": "pbias", "s": "vdd"})},
                            "vdd", "nwell", ["tail", "pbias", "vdd"])


def input_pair(pattern="DABBAD"):
    # Bulk on the tail, so the pair sits in its own n-well ring on tail
    leaf = MosLeaf("pmos", 2000, 450)
    groups = {"A": (leaf, {"d": "outn", "g": "inp", "s": "tail"}), "B": (leaf, {"d": "outp", "g": "inn", "s": "tail"})}
    return primitives.array("pair", pattern, groups, "tail", "nwell", ["inp", "inn", "outn", "outp", "tail"],
                            pairs=[("inp", "inn"), ("outn", "outp")])


def loads():
    return block.load_pair("loads", 500, 11500, pattern="DABD")


def stage(order=("tail", "pair", "loads")):
    made = {"tail": tail_array, "pair": input_pair, "loads": loads}
    drawn = Block("t_stage", PORTS, pairs=PAIRS)
    drawn.add(order[0], made[order[0]](), at=(0, 0))
    for left, name in zip(order, order[1:]):
        drawn.add(name, made[name](), right_of=left)
    return drawn


# ---------------------------------------------------------------- connectivity of the written GDS

def _nm(value):
    return int(round(float(value[:-1]) * 1000))


def leaf_of(device):
    if device.kind == "rppd":
        return RppdLeaf(_nm(device.params["w"]), _nm(device.params["l"]))
    return MosLeaf(device.kind, _nm(device.params["w"]), _nm(device.params["l"]))


def gds_nets(path, record):
    """(record net, extracted net) for every strapped terminal, probed on Metal1 at the strap."""
    layout = db.Layout()
    layout.read(str(path))
    extracted = proof.Extracted(layout, layout.top_cells()[0])
    found = []
    for device in record.devices:
        for terminal, tap in leaf_of(device).taps().items():
            point = db.Point(device.x + tap.x, device.y + tap.y - 20 * tap.sense)
            net = extracted.l2n.probe_net(extracted.metal1, point)
            assert net is not None, (device.name, terminal)
            found.append((device.nets[terminal], net.expanded_name()))
    return found


def assert_same_connectivity(found, ports):
    forward, backward = {}, {}
    for mine, theirs in found:
        assert forward.setdefault(mine, theirs) == theirs, f"{mine} is split in the GDS"
        assert backward.setdefault(theirs, mine) == mine, f"{mine} and {backward[theirs]} are shorted in the GDS"
    for port in ports:
        assert forward[port] == port


# ---------------------------------------------------------------- positions and route ends

def test_two_arrays_positions_and_route_ends():
    # Both cells hold one 2u/1u finger, hole [-745, -2400, 3235, 4150], trunks d [1635, -700, 2235, -400],
    # g [945, 2850, 1545, 3150], s [255, -1400, 855, -1100], NWell or ThickGateOx 620 nm outside the frame.
    two = Block("t_two", ["d", "g", "s", "vdd", "vss"])
    two.add("n", primitives.ring_n("n"), at=(0, 0))
    two.add("p", primitives.ring_p("p"), right_of="n")
    record = two.record()

    # n frame corner at the origin: shift (1345, 3000). p outline 1800 nm right of n's outline,
    # whose right edge is 4455 + 1345 = 5800, so p's frame starts at 5800 + 1800 + 620 = 8220.
    assert [(p.name, p.at) for p in two.placed] == [("n", (0, 0)), ("p", (8220, 0))]
    assert [ring.hole for ring in record.rings] == [[600, 600, 4580, 7150], [8820, 600, 12800, 7150]]
    assert [(d.name, d.x, d.y) for d in record.devices] == [("Xn_A1", 1645, 3000), ("Xp_A1", 9865, 3000)]

    # Tracks from the ring top (7150 + 600) plus 1000, 700 apart, in port order. Each exit is the
    # rightmost column 145 nm inside its trunk and 610 nm clear of the risers already placed:
    # d at 2235 + 1345 - 145 = 3435, g at 1545 + 1345 - 145 = 2745, s at 855 + 1345 - 145 = 2055.
    ends = {r.net: (r.y, r.left, r.right, [(e.array, e.x, e.y) for e in r.exits]) for r in two.routes}
    assert ends == {
        "d": (8750, 3240, 11850, [("n", 3435, 2450), ("p", 11655, 2450)]),
        "g": (9450, 2550, 11160, [("n", 2745, 6000), ("p", 10965, 6000)]),
        "s": (10150, 1860, 10470, [("n", 2055, 1750), ("p", 10275, 1750)]),
    }
    assert {p.net: (p.layer, p.x, p.y) for p in record.pins if p.net in "dgs"} == \
        {"d": ("Metal2", 3440, 8750), "g": ("Metal2", 2750, 9450), "s": ("Metal2", 2060, 10150)}


def test_channel_sits_over_the_taller_array_in_both_orders():
    short, tall = primitives.ring_p("short"), primitives.pair("tall", pattern="DABBAD/DBAABD")
    height = block._frame(tall).height()
    assert height > block._frame(short).height()
    for first, second in (("short", "tall"), ("tall", "short")):
        two = Block("t_order", ["dp", "vdd", "vss"])
        made = {"short": (short, {"d": "dp"}), "tall": (tall, {})}
        two.add(first, made[first][0], at=(0, 0), nets=made[first][1])
        two.add(second, made[second][0], right_of=first, nets=made[second][1])
        two.record()
        assert [r.y for r in two.routes] == [height + block.CHANNEL_GAP]


def test_exit_leaves_from_the_highest_trunk_in_both_orders():
    pair = primitives.pair("p2", pattern="DABBAD/DBAABD")
    highest = max(t.center().y for t in block._trunks(pair, "dp"))
    lowest = min(t.center().y for t in block._trunks(pair, "dp"))
    assert highest > lowest
    for wires in (pair.wires, pair.wires[::-1]):
        turned = copy.deepcopy(pair)
        turned.wires = list(wires)
        two = Block("t_high", ["dp", "vdd"])
        two.add("a", turned, at=(0, 0))
        two.add("b", primitives.ring_n("n"), right_of="a", nets={"d": "dp"})
        two.record()
        route = next(r for r in two.routes if r.net == "dp")
        shift = two._shift(two.placed[0])[1]
        assert [e.y for e in route.exits if e.array == "a"] == [highest + shift]


# ---------------------------------------------------------------- differential pairs

def test_declared_pair_runs_on_adjacent_tracks_along_the_whole_route():
    the_stage = stage()
    record = the_stage.record()
    routes = {r.net: r for r in the_stage.routes}
    outn, outp = routes["outn"], routes["outp"]

    # Channel tracks: adjacent, same span
    assert outp.y - outn.y == router.TRACK_PITCH
    assert (outn.left, outn.right) == (outp.left, outp.right)
    tracks = {net: [w.box for w in record.wires if w.net == net and w.layer == "Metal2"
                    and w.box[1] < routes[net].y < w.box[3] and w.box[2] - w.box[0] > router.MIN_TRUNK]
              for net in ("outn", "outp")}
    assert [(b[0], b[2]) for b in tracks["outn"]] == [(b[0], b[2]) for b in tracks["outp"]]

    # Risers: adjacent columns in every array, same height
    assert sorted(e.array for e in outn.exits) == sorted(e.array for e in outp.exits) == ["loads", "pair"]
    for a, b in zip(sorted(outn.exits, key=lambda e: e.array), sorted(outp.exits, key=lambda e: e.array)):
        assert b.x - a.x == block.EXIT_PITCH
        riser_a = [w.box for w in record.wires if w.layer == "Metal3" and w.net == "outn" and w.box[0] + 200 == a.x]
        riser_b = [w.box for w in record.wires if w.layer == "Metal3" and w.net == "outp" and w.box[0] + 200 == b.x]
        assert len(riser_a) == len(riser_b) == 1
        assert (riser_a[0][1], riser_a[0][3]) == (riser_b[0][1], riser_b[0][3])
        assert riser_b[0][0] - riser_a[0][2] == block.EXIT_PITCH - block.EXIT_W


def test_pair_joining_different_arrays_is_refused():
    two = Block("t_apart", ["a", "b", "vdd"], pairs=[("a", "b")])
    two.add("one", primitives.ring_n("n1"), at=(0, 0), nets={"d": "a"})
    two.add("two", primitives.ring_n("n2"), at=(20000, 0), nets={"d": "a", "s": "b", "g": "g2"})
    with pytest.raises(BlockError, match="pair a/b joins different arrays"):
        two.record()


def test_pair_on_a_ring_net_is_refused():
    two = Block("t_ring_pair", ["d", "vdd"], pairs=[("d", "vdd")])
    two.add("one", primitives.ring_n("n1"), at=(0, 0))
    with pytest.raises(BlockError, match="vdd is the ring net of one"):
        two.record()


# ---------------------------------------------------------------- nets in both orders

def test_both_orders_of_placement_give_the_same_nets(tmp_path):
    lines = []
    for order in (("tail", "pair", "loads"), ("loads", "pair", "tail")):
        record = stage(order).record()
        path = gds.write(record, tmp_path / "_".join(order))
        assert_same_connectivity(gds_nets(path, record), PORTS)
        lines.append(sorted(line for line in netlist.text(record).splitlines() if line.startswith("X")))
    assert lines[0] == lines[1]
    assert len(lines[0]) == 4 + 6 + 4


def test_order_of_adding_does_not_change_the_record():
    first, second = Block("t_add", PORTS, pairs=PAIRS), Block("t_add", PORTS, pairs=PAIRS)
    first.add("tail", tail_array(), at=(0, 0)).add("pair", input_pair(), at=(22000, 0)).add("loads", loads(), at=(44000, 0))
    second.add("loads", loads(), at=(44000, 0)).add("pair", input_pair(), at=(22000, 0)).add("tail", tail_array(), at=(0, 0))
    assert first.record().to_json() == second.record().to_json()


def test_block_record_round_trip_and_netlist():
    record = stage().record()
    assert Record.from_json(record.to_json()) == record
    text = netlist.text(record)
    assert ".subckt t_stage inp inn outp outn pbias vdd vss" in text.splitlines()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len({d[0] for d in devices}) == len(devices)
    assert ["Xpair_A1", "outn", "inp", "tail", "tail", "sg13_hv_pmos"] in [d[:6] for d in devices]


# ---------------------------------------------------------------- shared rings

@pytest.mark.parametrize("first, second", [("tail", "pair"), ("pair", "tail")])
def test_rings_of_one_kind_and_net_share_a_side(tmp_path, first, second):
    # The two-row pair is the taller, and both rings take its height in either order.
    made = {"tail": tail_array(), "pair": primitives.pair("p", pattern="DABBAD/DBAABD", w=2000, l=450)}
    height = block._frame(made["pair"]).height()
    two = Block("t_shared", ["tail", "pbias", "inp", "inn", "dp", "dn", "vdd"])
    two.add(first, made[first], at=(0, 0))
    two.add(second, made[second], right_of=first)
    record = two.record()
    left, right = sorted(ring.hole for ring in record.rings)
    assert right[0] == left[2] + rings.WIDTH
    assert left[3] - left[1] == right[3] - right[1] == height - 2 * rings.WIDTH
    assert (left[1], left[3]) == (right[1], right[3])
    assert "vdd" not in {r.net for r in two.routes}

    # One Metal1 ring with two holes
    metal1 = db.Region([db.Box(*s.box) for ring in record.rings for s in ring.shapes if s.layer == "Metal1"]).merged()
    assert metal1.count() == 1 and next(metal1.each()).holes() == 2

    path = gds.write(record, tmp_path)
    assert_same_connectivity(gds_nets(path, record), ["tail", "pbias", "inp", "inn", "dp", "dn", "vdd"])


def test_rings_on_different_nets_stand_apart():
    the_stage = stage()
    record = the_stage.record()
    outlines = [block._outline(Record("x", "k", "", [], rings=[ring])) for ring in record.rings]
    outlines.sort(key=lambda box: box.left)
    assert [b.left - a.right for a, b in zip(outlines, outlines[1:])] == [ARRAY_GAP, ARRAY_GAP]


# ---------------------------------------------------------------- bad blocks

def test_overlap_refused_and_nothing_written(tmp_path):
    two = Block("t_overlap", ["d", "g", "s", "vdd"])
    two.add("one", primitives.ring_n("n1"), at=(0, 0))
    two.add("two", primitives.ring_n("n2"), at=(3000, 500), nets={"vdd": "vpp"})
    with pytest.raises(BlockError, match="arrays one and two overlap"):
        build(two.record(), root=tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("gap, refused", [(ARRAY_GAP - 5, True), (ARRAY_GAP, False)])
def test_gap_between_separate_rings(gap, refused):
    # ring_n's outline runs 620 nm past its frame, which is 5180 nm wide
    two = Block("t_gap", ["d", "g", "s", "vdd", "vpp"])
    two.add("one", primitives.ring_n("n1"), at=(0, 0))
    two.add("two", primitives.ring_n("n2"), at=(5180 + 620 + gap + 620, 0), nets={"vdd": "vpp"})
    if refused:
        with pytest.raises(BlockError, match=f"stand {gap} nm apart"):
            two.record()
    else:
        assert len(two.record().devices) == 2


def test_unknown_net_refused(tmp_path):
    two = Block("t_unknown", ["d", "g", "s", "vdd", "vcc"])
    two.add("one", primitives.ring_n("n1"), at=(0, 0))
    with pytest.raises(BlockError, match="port 'vcc' is a net that no array has"):
        build(two.record(), root=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_pair_on_missing_net_refused():
    two = Block("t_pair_missing", ["d", "g", "s", "vdd"], pairs=[("d", "dn")])
    two.add("one", primitives.ring_n("n1"), at=(0, 0))
    with pytest.raises(BlockError, match="pair d/dn names 'dn', a net that no array has"):
        two.record()


def test_port_on_no_metal_refused(tmp_path):
    bare = primitives.ring_n("n1")
    bare.wires = [w for w in bare.wires if w.net != "g" or w.layer not in block.METALS]
    bare.pins = [p for p in bare.pins if p.net != "g"]
    two = Block("t_bare", ["d", "g", "s", "vdd"])
    two.add("one", bare, at=(0, 0))
    with pytest.raises(BlockError, match="port g is on no metal"):
        build(two.record(), root=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_routed_net_without_trunk_refused():
    bare = primitives.ring_n("n1")
    bare.wires = [w for w in bare.wires if w.net != "g" or w.layer != "Metal2"]
    two = Block("t_no_trunk", ["g", "vdd"])
    two.add("one", bare, at=(0, 0))
    two.add("two", primitives.ring_p("p1"), at=(20000, 0))
    with pytest.raises(BlockError, match="net g has no Metal2 trunk in array one"):
        two.record()


@pytest.mark.parametrize("name, kwargs, words", [
    ("one", {"at": (0, 0)}, "placed twice"),
    ("two", {"at": (3, 0)}, "on the 5 nm grid"),
    ("two", {}, "exactly one of"),
    ("two", {"at": (0, 0), "right_of": "one"}, "exactly one of"),
    ("two", {"right_of": "three"}, "no array 'three'"),
    ("two_b", {"at": (0, 0)}, "a letter followed by letters or digits"),
    ("two", {"at": (0, 0), "nets": {"dp": "x"}}, "has no port dp"),
    ("two", {"at": (0, 0), "nets": {"d": "s"}}, "two ports would join one net"),
])
def test_bad_placements(name, kwargs, words):
    two = Block("t_bad", ["d", "vdd"])
    two.add("one", primitives.ring_n("n1"), at=(0, 0))
    with pytest.raises(BlockError, match=words):
        two.add(name, primitives.ring_n("n2"), **kwargs)


def test_private_nets_stay_apart():
    two = Block("t_strings", ["top", "tap", "bot", "vss"])
    two.add("one", primitives.string("s1"), at=(0, 0))
    two.add("two", primitives.string("s2"), right_of="one")
    record = two.record()
    nets = {n for d in record.devices for n in d.nets.values()}
    assert {"one_upper1", "two_upper1", "one_lower1", "two_lower1"} <= nets
    assert not any(r.net.endswith("upper1") for r in two.routes)


def test_empty_block_and_wrong_kit_refused():
    with pytest.raises(BlockError, match="no array is placed"):
        Block("t_empty", ["vdd"]).record()
    foreign = primitives.ring_n("n1")
    foreign.kit = "nokit"
    with pytest.raises(BlockError, match="drawn for kit 'nokit'"):
        Block("t_kit", ["vdd"]).add("one", foreign, at=(0, 0))


# ---------------------------------------------------------------- the block's own checks

def _record(*shapes):
    return Record("t_check", "ihp-sg13g2", "", [], wires=[Shape(*s) for s in shapes])


@pytest.mark.parametrize("space, refused", [(205, True), (210, False)])
def test_metal2_space_between_nets(space, refused):
    record = _record(("Metal2", [0, 0, 1000, 300], "a"), ("Metal2", [0, 300 + space, 1000, 600 + space], "b"))
    if refused:
        with pytest.raises(BlockError, match="Metal2 of net a comes within 210 nm"):
            block._check_spacing(record)
    else:
        block._check_spacing(record)


@pytest.mark.parametrize("offset, words", [(100, "is not one 190 nm square"), (405, "closer than 220 nm"), (410, None)])
def test_vias_of_one_net(offset, words):
    record = _record(("Via1", [0, 0, 190, 190], "a"), ("Via1", [offset, 0, offset + 190, 190], "a"))
    if words:
        with pytest.raises(BlockError, match=words):
            block._check_spacing(record)
    else:
        block._check_spacing(record)


@pytest.mark.parametrize("left, column", [(5000 + 440, 5000), (5000 + 435, 4995), (5000 - 435, None)])
def test_free_column_keeps_metal3_space(left, column):
    # A riser 400 nm wide, over Mn.e's 390, keeps 240 nm to a blocked box beside it: centre at most 440 nm left of it.
    starts = [("trunk", "a", (4000, 5000), 0)]
    blocked = [db.Box(left, -1000, left + 400, 1000)]
    if column is None:
        starts = [("trunk", "a", (4600, 5000), 0)]
        with pytest.raises(BlockError, match="no free Metal3 column"):
            block._free_column(blocked, starts, -145, 2000, "t", "a")
    else:
        assert block._free_column(blocked, starts, -145, 2000, "t", "a") == column


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
@pytest.mark.parametrize("widths, space, run, refused", [
    ((400, 400), 240, 2000, False), ((400, 400), 235, 2000, True),     # space
    ((390, 390), 210, 2000, False), ((395, 300), 210, 2000, True),     # width
    ((300, 395), 210, 2000, True),
    ((400, 400), 210, 1000, False), ((400, 400), 210, 1005, True),     # parallel run
])
def test_wide_line_space_between_nets(layer, widths, space, run, refused):
    # Mn.e: 240 nm beside a line wider than 390 nm over a run of more than 1 um, either net the wide one
    (wa, wb), start = widths, 3000 - run
    record = _record((layer, [0, 0, wa, 3000], "a"), (layer, [wa + space, start, wa + space + wb, 3000 + start], "b"))
    if refused:
        with pytest.raises(BlockError, match=f"{layer} of net a runs within 240 nm .* wider than 390 nm.*Mn.e"):
            block._check_spacing(record)
    else:
        block._check_spacing(record)


def test_free_column_ignores_boxes_out_of_height():
    starts = [("trunk", "a", (4000, 5000), 0)]
    blocked = [db.Box(5000, 2000 + 210, 5400, 3000)]
    assert block._free_column(blocked, starts, -145, 2000, "t", "a") == 5000
    blocked = [db.Box(5000, 2000 + 205, 5400, 3000)]
    assert block._free_column(blocked, starts, -145, 2000, "t", "a") < 5000


# ---------------------------------------------------------------- load resistors

def test_load_pair_is_interleaved_in_a_ptap_ring():
    record = block.load_pair("t_loads", 500, 11500)
    assert "".join(s.letter for s in sorted(record.slots, key=lambda s: s.col)) == "DABBAD"
    assert [r.kind for r in record.rings] == ["ptap"] and record.rings[0].net == "vss"
    assert not any(s.layer == "ThickGateOx" for s in record.rings[0].shapes)
    nets = {(d.group, d.nets["p"], d.nets["n"]) for d in record.devices}
    assert nets == {("A", "outn", "vss"), ("B", "outp", "vss"), ("D", "vss", "vss")}


def test_load_pair_in_series_chains_each_half():
    record = block.load_pair("t_series", 500, 5750, pattern="DABBAD", series=True)
    nets = sorted((d.group, d.nets["p"], d.nets["n"]) for d in record.devices if d.group != "D")
    # The second unit of a half is turned, its p head on the rail
    assert nets == [("A", "outn", "mida1"), ("A", "vss", "mida1"), ("B", "outp", "midb1"), ("B", "vss", "midb1")]


# ---------------------------------------------------------------- labels of inner nets

def test_label_of_an_inner_net_is_written_but_is_no_port(tmp_path):
    drawn = stage()
    drawn.labels = ["tail"]
    record = drawn.record()
    assert "tail" not in record.ports
    assert [p.net for p in record.pins].count("tail") == 1
    layout = db.Layout()
    layout.read(str(gds.write(record, tmp_path)))
    texts = {s.text_string for layer in layout.layer_indexes()
             for s in layout.top_cells()[0].shapes(layer).each() if s.is_text()}
    assert "tail" in texts
    assert ".subckt t_stage inp inn outp outn pbias vdd vss" in netlist.text(record).splitlines()


@pytest.mark.parametrize("labels, words", [(["vcc"], "label 'vcc' is a net that no array has"),
                                           (["vdd"], "label 'vdd' is a port"),
                                           (["tail", "tail"], "label 'tail' is a port or is given twice")])
def test_bad_labels_refused(labels, words):
    drawn = stage()
    drawn.labels = labels
    with pytest.raises(BlockError, match=words):
        drawn.record()
