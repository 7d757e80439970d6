# ----------------------------------------------------------------------
# test_router.py: trunks of a differential pair at a chosen gap
# ----------------------------------------------------------------------

import pytest

from koral import kit, primitives, router
from koral.leaves import MosLeaf
from koral.router import RouteError

SPACE = kit.RULES["Mn.b"]
ROOM  = router.TRUNK_W + 2 * SPACE


def pair_array(pattern="DABBAABBAD", gap=700):
    leaf = MosLeaf("pmos", 2500, 400)
    groups = {"A": (leaf, {"d": "outn", "g": "inp", "s": "tail"}), "B": (leaf, {"d": "outp", "g": "inn", "s": "tail"})}
    return primitives.array("pair", pattern, groups, "tail", "nwell", ["inp", "inn", "outn", "outp", "tail"],
                            pairs=[("inp", "inn"), ("outn", "outp")], pair_gap=gap)


def trunks(record, net):
    return sorted((s.box for s in record.wires if s.net == net and s.layer == "Metal2"
                   and s.box[3] - s.box[1] == router.TRUNK_W and s.box[2] - s.box[0] > router.TRUNK_W),
                  key=lambda box: box[1])


# ---------------------------------------------------------------- the gap

@pytest.mark.parametrize("gap, refused", [
    (SPACE - 5, "under"), (SPACE, None), (700, None), (ROOM - 5, None), (ROOM, "room"), (ROOM + 280, "room"),
    (702, "grid"), (700.0, "grid"), ("700", "grid"),
])
def test_gap_limits(gap, refused):
    if refused:
        with pytest.raises(RouteError, match=refused):
            router.check_gap(gap)
    else:
        assert router.check_gap(gap) == gap


@pytest.mark.parametrize("gap", [SPACE, 700, ROOM - 5])
def test_pair_trunks_stand_at_the_gap_and_span_the_same_stretch(gap):
    record = pair_array(gap=gap)
    for first, second in (("inp", "inn"), ("outn", "outp")):
        (a,), (b,) = trunks(record, first), trunks(record, second)
        low, high = sorted((a, b), key=lambda box: box[1])
        assert high[1] - low[3] == gap
        assert (a[0], a[2]) == (b[0], b[2])


def test_other_tracks_keep_the_pitch():
    record = pair_array(gap=700)
    (outp,), = [trunks(record, "outp")]
    tail = [s.box for s in record.wires if s.net == "tail" and s.layer == "Metal2" and s.box[3] - s.box[1] == router.TRUNK_W]
    assert min(outp[1] - box[3] for box in tail if box[3] <= outp[1]) == router.TRACK_PITCH - router.TRUNK_W


def test_no_gap_keeps_the_track_pitch():
    record = pair_array(gap=None)
    (outn,), (outp,) = trunks(record, "outn"), trunks(record, "outp")
    assert abs(outn[1] - outp[1]) == router.TRACK_PITCH


def test_bad_gap_refused_by_the_array():
    with pytest.raises(RouteError, match="room"):
        pair_array(gap=ROOM)


def test_other_net_between_a_pair_refused():
    with pytest.raises(RouteError, match="neighbouring"):
        router.offsets(["outn", "tail", "outp"], [("outn", "outp")], 700)
    assert router.offsets(["outn", "outp", "tail"], [("outn", "outp")], 700) == \
        {"outn": 0, "outp": router.TRUNK_W + 700, "tail": router.TRUNK_W + 700 + router.TRACK_PITCH}


def test_risers_of_a_pair_stand_at_the_gap():
    record = pair_array(pattern="DABBAD/DBAABD", gap=700)
    risers = {s.net: s.box for s in record.wires if s.layer == "Metal3"}
    for first, second in (("inp", "inn"), ("outn", "outp")):
        a, b = sorted((risers[first], risers[second]))
        assert b[0] - a[2] == 700


# ---------------------------------------------------------------- guard and rail stubs

def test_guard_keeps_other_tracks_off_a_pair():
    placed = router.offsets(["outn", "outp", "tail"], [("outn", "outp")], 700, guard=700)
    assert placed == {"outn": 0, "outp": 1000, "tail": 1000 + router.TRACK_PITCH + 700}
    placed = router.offsets(["tail", "outn", "outp"], [("outn", "outp")], 700, guard=700)
    assert placed == {"tail": 0, "outn": router.TRACK_PITCH + 700, "outp": router.TRACK_PITCH + 700 + 1000}
    assert router.offsets(["a", "b"], [], None, guard=700) == {"a": 0, "b": router.TRACK_PITCH}


def test_guarded_array_is_taller_by_the_guard():
    plain = pair_array(gap=700)
    leaf = MosLeaf("pmos", 2500, 400)
    groups = {"A": (leaf, {"d": "outn", "g": "inp", "s": "tail"}), "B": (leaf, {"d": "outp", "g": "inn", "s": "tail"})}
    guarded = primitives.array("pair", "DABBAABBAD", groups, "tail", "nwell", ["inp", "inn", "outn", "outp", "tail"],
                               pairs=[("inp", "inn"), ("outn", "outp")], pair_gap=700, pair_guard=700)
    height = [r.rings[0].hole[3] - r.rings[0].hole[1] for r in (plain, guarded)]
    assert height[1] - height[0] == 2 * 700


def rail_metal2(record, y):
    return sorted(s.box for s in record.wires if s.net == "tail" and s.layer == "Metal2" and s.box[1] < y < s.box[3])


@pytest.mark.parametrize("stubs, pieces", [(False, 1), (True, 2)])
def test_rail_of_dummy_gates_in_stubs(stubs, pieces):
    leaf = MosLeaf("pmos", 2500, 400)
    groups = {"A": (leaf, {"d": "outn", "g": "inp", "s": "tail"}), "B": (leaf, {"d": "outp", "g": "inn", "s": "tail"})}
    record = primitives.array("pair", "DABBAABBAD", groups, "tail", "nwell", ["inp", "inn", "outn", "outp", "tail"],
                              pairs=[("inp", "inn"), ("outn", "outp")], pair_gap=700, rail_stubs=stubs)
    # The dummies' gates are the only straps of the rail above the row
    top = max(s.box[1] for s in record.wires if s.net == "tail" and s.layer == "Metal2")
    found = rail_metal2(record, top + 1)
    assert len(found) == pieces
    hole = record.rings[0].hole
    assert found[0][0] < hole[0] and found[-1][2] > hole[2]
    if stubs:
        (inn,) = trunks(record, "inn")
        assert found[0][2] < inn[0] and found[1][0] > inn[2]


# ---------------------------------------------------------------- tie strips

def mirror_rows(ties=(), kind="nmos"):
    leaf = MosLeaf(kind, 2000, 1000)
    rail, ring = ("vss", "ptap") if kind == "nmos" else ("vdd", "nwell")
    groups = {"A": (leaf, {"d": "ref", "g": "ref", "s": rail}), "B": (leaf, {"d": "out", "g": "ref", "s": rail})}
    return primitives.array("rows", "DABD/DBAD/DABD", groups, rail, ring, ["ref", "out", rail], ties=ties)


def test_tie_strip_crosses_between_two_rows_tracks():
    plain, tied = mirror_rows(), mirror_rows(ties=[0])
    lifts = {s.row: t.y - s.y for s, t in zip(plain.slots, tied.slots)}
    assert lifts == {0: primitives.TIE_ROOM, 1: 0, 2: 0}

    # One strip from side to side of the hole, clear of every other Metal1 by M1.b
    hole = tied.rings[0].hole
    (strip,) = [s.box for s in tied.wires if s.layer == "Activ"]
    assert (strip[0], strip[2], strip[3] - strip[1]) == (hole[0], hole[2], primitives.TIE_W)
    row0, row1 = sorted({s.y for s in tied.slots}, reverse=True)[:2]
    assert row1 < strip[1] < strip[3] < row0
    metal1 = [s.box for s in tied.wires
              if s.layer == "Metal1" and s.box != strip and s.box[0] < strip[2] and s.box[2] > strip[0]]
    assert min(max(strip[1] - box[3], box[1] - strip[3]) for box in metal1) >= kit.RULES["M1.b"]


@pytest.mark.parametrize("ties, kind", [([2], "nmos"), ([-1], "nmos"), (["0"], "nmos"), ([0], "pmos")])
def test_tie_strip_refused(ties, kind):
    with pytest.raises(primitives.patterns.PatternError, match="tie strips"):
        mirror_rows(ties, kind)
