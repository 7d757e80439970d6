# ----------------------------------------------------------------------
# test_links.py: direct links, edges, rails and mirrored leaves
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from koral import block, gds, links, primitives, proof, router
from koral.block import ARRAY_GAP, Block, BlockError
from koral.leaves import MosLeaf, RppdLeaf

PORTS = ["inp", "inn", "outp", "outn", "pbias", "vdd", "vss"]
PAIRS = [("outn", "outp"), ("inp", "inn")]
GAP = 700


# ---------------------------------------------------------------- arrays of a small stage

def tail_array():
    leaf = MosLeaf("pmos", 4000, 1000)
    return primitives.array("tail", "DTTD", {"T": (leaf, {"d": "tail", "g": "pbias", "s": "vdd"})},
                            "vdd", "nwell", ["tail", "pbias", "vdd"])


def input_pair(pattern="DABBAD", margin=primitives.RING_MARGIN, mirror=None):
    leaf = MosLeaf("pmos", 2000, 450)
    groups = {"A": (leaf, {"d": "outn", "g": "inp", "s": "tail"}), "B": (leaf, {"d": "outp", "g": "inn", "s": "tail"})}
    return primitives.array("pair", pattern, groups, "tail", "nwell", ["inp", "inn", "outn", "outp", "tail"],
                            pairs=[("inp", "inn"), ("outn", "outp")], pair_gap=GAP, ring_margin=margin, mirror=mirror)


def loads(margin=primitives.RING_MARGIN):
    return block.load_pair("loads", 500, 4000, pattern="DABBAD", series=True, pair_gap=GAP, ring_margin=margin)


def stage(margin=primitives.RING_MARGIN):
    drawn = Block("t_direct", PORTS, pairs=PAIRS, labels=["tail"], routes="direct", pair_gap=GAP)
    drawn.add("pair", input_pair(), at=(0, 0))
    drawn.add("loads", loads(margin), right_of="pair")
    drawn.add("tail", tail_array(), above="pair", align="left")
    return drawn


def metal(record, layer, net):
    return [db.Box(*s.box) for s in record.wires if s.layer == layer and s.net == net]


def probe(path, record, layer, point):
    layout = db.Layout()
    layout.read(str(path))
    extracted = proof.Extracted(layout, layout.top_cells()[0])
    found = extracted.l2n.probe_net(extracted.l2n.layer_by_name(layer), db.Point(*point))
    return found.expanded_name() if found else None


def device_nets(path, record):
    """(record net, extracted net) for every strapped terminal, probed on Metal1 at the strap."""
    layout = db.Layout()
    layout.read(str(path))
    extracted = proof.Extracted(layout, layout.top_cells()[0])
    found = []
    for device in record.devices:
        leaf = RppdLeaf(*(int(round(float(device.params[k][:-1]) * 1000)) for k in "wl")) if device.kind == "rppd" \
            else MosLeaf(device.kind, *(int(round(float(device.params[k][:-1]) * 1000)) for k in "wl"))
        for terminal, tap in leaf.taps().items():
            x = device.x - tap.x if device.mirror else device.x + tap.x
            net = extracted.l2n.probe_net(extracted.metal1, db.Point(x, device.y + tap.y - 20 * tap.sense))
            assert net is not None, (device.name, terminal)
            found.append((device.nets[terminal], net.expanded_name()))
    return found


def assert_same_connectivity(found, ports):
    forward, backward = {}, {}
    for mine, theirs in found:
        assert forward.setdefault(mine, theirs) == theirs, f"{mine} is split in the GDS"
        assert backward.setdefault(theirs, mine) == mine, f"{mine} and {backward[theirs]} are shorted in the GDS"
    for port in ports:
        if port in forward:
            assert forward[port] == port


# ---------------------------------------------------------------- links between neighbours

def test_neighbours_are_joined_without_a_channel(tmp_path):
    drawn = stage()
    record = drawn.record()
    assert drawn.routes == []

    # outn and outp: one straight Metal2 each, across the gap at their trunks' height
    pair, loads_frame = drawn.placed_frame("pair"), drawn.placed_frame("loads")
    for net in ("outn", "outp"):
        across = [box for box in metal(record, "Metal2", net) if box.left < pair.right and box.right > loads_frame.left]
        assert len(across) == 1 and across[0].height() == router.TRUNK_W

    # tail: one Metal3 riser from the tail array down to the pair's ring
    (riser,) = metal(record, "Metal3", "tail")
    assert riser.top > drawn.placed_frame("tail").bottom and riser.bottom < pair.top

    path = gds.write(record, tmp_path)
    assert_same_connectivity(device_nets(path, record), PORTS + ["tail"])


def test_pair_trunks_cross_the_gap_side_by_side():
    record = stage().record()
    pair = stage().placed_frame("pair")
    outn, outp = ([box for box in metal(record, "Metal2", net) if box.left < pair.right < box.right]
                  for net in ("outn", "outp"))
    assert (outn[0].left, outn[0].right) == (outp[0].left, outp[0].right)
    assert outn[0].bottom - outp[0].top == GAP


def test_misaligned_trunks_take_the_channel():
    drawn = stage(margin=primitives.RING_MARGIN + 200)
    drawn.record()
    assert sorted(route.net for route in drawn.routes) == ["outn", "outp"]


def test_pair_linked_from_above_on_neighbouring_risers():
    drawn = Block("t_stacked", ["inp", "inn", "outn", "outp", "tail", "vss"], pairs=PAIRS, routes="direct", pair_gap=GAP)
    drawn.add("loads", loads(), at=(0, 0))
    drawn.add("pair", input_pair(), above="loads", align="left")
    record = drawn.record()
    (outn,), (outp,) = metal(record, "Metal3", "outn"), metal(record, "Metal3", "outp")
    assert abs(outn.center().x - outp.center().x) == router.RISER_W + GAP
    assert drawn.routes == []


def test_routes_must_be_known():
    with pytest.raises(BlockError, match="routes='diagonal'"):
        Block("t_bad", PORTS, routes="diagonal")
    with pytest.raises(BlockError, match="room"):
        Block("t_bad", PORTS, pair_gap=800)


# ---------------------------------------------------------------- placement above

@pytest.mark.parametrize("align", ["left", "right"])
def test_above_clears_every_array_under_it(align):
    drawn = stage()
    drawn.record()
    tail = block._outline(tail_array()).moved(*drawn._shift(drawn._find("tail")))
    pair = block._outline(input_pair()).moved(*drawn._shift(drawn._find("pair")))
    under = [block._outline(a.source).moved(*drawn._shift(a)) for a in drawn.placed if a.name != "tail"]
    assert min(tail.bottom - box.top for box in under if box.left < tail.right and box.right > tail.left) == ARRAY_GAP
    assert tail.left == pair.left

    other = Block("t_right", ["tail", "pbias", "vdd", "inp", "inn", "outn", "outp"])
    other.add("pair", input_pair(), at=(0, 0))
    other.add("tail", tail_array(), above="pair", align=align)
    moved = block._outline(tail_array()).moved(*other._shift(other._find("tail")))
    edge = (moved.left, pair.left) if align == "left" else (moved.right, pair.right)
    assert edge[0] == edge[1]


def test_bad_alignment_refused():
    drawn = Block("t_align", ["tail", "pbias", "vdd"])
    drawn.add("pair", input_pair(), at=(0, 0))
    with pytest.raises(BlockError, match="align='middle'"):
        drawn.add("tail", tail_array(), above="pair", align="middle")


# ---------------------------------------------------------------- edges and rails

def edged():
    drawn = stage()
    inp_y, inn_y = drawn.placed_trunk_y("pair", "inp"), drawn.placed_trunk_y("pair", "inn")
    drawn.edge("inp", "west", inp_y).edge("inn", "west", inn_y)
    drawn.edge("outp", "east", inp_y).edge("outn", "east", inn_y)
    bottom = drawn.placed_frame("pair").bottom - 1200
    drawn.rail("pbias", drawn.placed_trunk_y("tail", "pbias")).rail("vss", bottom)
    return drawn, drawn.record(), (inp_y, inn_y)


def test_inputs_and_outputs_meet_the_edges_at_one_height(tmp_path):
    drawn, record, (inp_y, inn_y) = edged()
    left, _, right, _ = record.boundary
    for net, x, y in (("inp", left, inp_y), ("inn", left, inn_y), ("outp", right, inp_y), ("outn", right, inn_y)):
        stubs = [box for box in metal(record, "Metal2", net) if x in (box.left, box.right)]
        assert [box.center().y for box in stubs] == [y], net
    path = gds.write(record, tmp_path)
    for net, x, y in (("inp", left + 50, inp_y), ("outp", right - 50, inp_y), ("outn", right - 50, inn_y)):
        assert probe(path, record, "Metal2", (x, y)) == net
    assert_same_connectivity(device_nets(path, record), PORTS + ["tail"])


def test_output_risers_stand_at_the_gap_and_cross_nothing():
    _, record, (inp_y, inn_y) = edged()
    (outn,), (outp,) = metal(record, "Metal3", "outn"), metal(record, "Metal3", "outp")
    assert abs(outn.center().x - outp.center().x) == router.RISER_W + GAP
    inner, outer = sorted((outn, outp), key=lambda box: box.left)
    outer_net = "outn" if outer is outn else "outp"
    # the outer net's Metal2 passes the inner riser only outside its span, and the reverse
    for box in metal(record, "Metal2", outer_net):
        if box.left < inner.center().x < box.right:
            assert not inner.bottom < box.center().y < inner.top


def test_rail_spans_the_boundary_and_meets_its_net(tmp_path):
    drawn, record, _ = edged()
    left, bottom, right, top = record.boundary
    for net in ("pbias", "vss"):
        assert any(box.left == left and box.right == right for box in metal(record, "Metal2", net))
    assert bottom < drawn.placed_frame("pair").bottom - 1200
    path = gds.write(record, tmp_path)
    rail_y = drawn.placed_frame("pair").bottom - 1200
    assert probe(path, record, "Metal2", (left + 50, rail_y)) == "vss"


def test_boundary_is_written_as_pr_boundary(tmp_path):
    _, record, _ = edged()
    layout = db.Layout()
    layout.read(str(gds.write(record, tmp_path)))
    index = layout.find_layer(189, 0)
    boxes = [shape.box for shape in layout.top_cells()[0].shapes(index).each()]
    assert [[b.left, b.bottom, b.right, b.top] for b in boxes] == [record.boundary]


@pytest.mark.parametrize("call, words", [
    (lambda d: d.edge("inp", "north", 0), "edge side 'north'"),
    (lambda d: d.edge("inp", "west", 7), "on the 5 nm grid"),
    (lambda d: d.edge("inp", "west", 0).edge("inp", "west", 5), "twice"),
    (lambda d: d.rail("vss", 3), "on the 5 nm grid"),
    (lambda d: d.rail("vss", 0).rail("vss", 5), "twice"),
])
def test_bad_edges_refused(call, words):
    with pytest.raises(BlockError, match=words):
        call(stage())


def test_edge_of_a_missing_net_refused():
    drawn = stage()
    drawn.edge("vcc", "east", 0)
    with pytest.raises(BlockError, match="'vcc', a net that no array has"):
        drawn.record()


def test_no_edges_no_boundary():
    assert stage().record().boundary is None


# ---------------------------------------------------------------- mirrored leaves

@pytest.mark.parametrize("mirror, flipped", [("even", [0, 2, 4, 6, 8]), ("odd", [1, 3, 5, 7, 9])])
def test_mirrored_columns(tmp_path, mirror, flipped):
    record = input_pair("DAABBBBAAD", mirror=mirror)
    by_column = {s.col: s.device for s in record.slots}
    mirrored = sorted(col for col, name in by_column.items() if next(d for d in record.devices if d.name == name).mirror)
    assert mirrored == flipped
    path = gds.write(record, tmp_path)
    assert_same_connectivity(device_nets(path, record), ["inp", "inn", "outn", "outp", "tail"])


def test_mirroring_keeps_the_gates_in_their_slots(tmp_path):
    plain, mirrored = input_pair("DAABBBBAAD"), input_pair("DAABBBBAAD", mirror="even")

    def gates(record, folder):
        layout = db.Layout()
        layout.read(str(gds.write(record, folder)))
        extracted = proof.Extracted(layout, layout.top_cells()[0])
        return sorted((d["polygon"].bbox().center().x, d["polygon"].bbox().center().y) for d in extracted.devices)

    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    assert gates(plain, tmp_path / "a") == gates(mirrored, tmp_path / "b")


def test_same_group_drains_face_each_other():
    record = input_pair("DAABBBBAAD", mirror="even")
    taps = {}
    for device in record.devices:
        leaf = MosLeaf("pmos", 2000, 450)
        for terminal in "sd":
            tap = leaf.taps()[terminal]
            taps[(device.name, terminal)] = device.x - tap.x if device.mirror else device.x + tap.x
    order = sorted(record.slots, key=lambda s: s.col)
    for left, right in zip(order, order[1:]):
        facing = ("d" if taps[(left.device, "d")] > taps[(left.device, "s")] else "s",
                  "d" if taps[(right.device, "d")] < taps[(right.device, "s")] else "s")
        if "D" not in (left.letter, right.letter) and facing == ("d", "d"):
            assert left.letter == right.letter


def test_bad_mirror_refused():
    with pytest.raises(Exception, match="mirror='both'"):
        input_pair("DAABBBBAAD", mirror="both")
