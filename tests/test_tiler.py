# ----------------------------------------------------------------------
# test_tiler.py: slot positions and centroids from the tiler
# ----------------------------------------------------------------------

from koral import tiler
from koral.leaves import MosLeaf
from koral.patterns import parse
from koral.primitives import GAP_X, pair

UNIT = MosLeaf("pmos", 2000, 1000)       # Activ 1680 nm wide (1 um gate + two 340 nm contact strips)


def centroid(record, letter):
    # Mean gate centre of a group, from the record's devices and their leaves
    xs, ys = [], []
    for device in record.devices:
        if device.group == letter:
            leaf = MosLeaf(device.kind, int(float(device.params["w"][:-1]) * 1000 + 0.5),
                           int(float(device.params["l"][:-1]) * 1000 + 0.5))
            gate = leaf.gate
            xs.append(device.x + gate.center().x)
            ys.append(device.y + gate.center().y)
    return sum(xs) / len(xs), sum(ys) / len(ys)


def test_abba_positions():
    placed = tiler.tile(parse("ABBA", "AB"), {"A": UNIT, "B": UNIT}, GAP_X, 10000)
    pitch = 1680 + GAP_X
    assert [p.letter for p in placed] == list("ABBA")
    assert [p.x for p in placed] == [pitch // 2 + k * pitch for k in range(4)]
    assert {p.y for p in placed} == {1000}
    assert [p.ox for p in placed] == [p.x - 840 for p in placed]


def test_two_row_grid_positions():
    placed = tiler.tile(parse("DABBAD/DBAABD", "AB"), {"A": UNIT, "B": UNIT, "D": UNIT}, GAP_X, 10000)
    top = [p for p in placed if p.row == 0]
    bottom = [p for p in placed if p.row == 1]
    assert "".join(p.letter for p in top) == "DABBAD" and "".join(p.letter for p in bottom) == "DBAABD"
    assert {p.y for p in top} == {10000 + 1000} and {p.y for p in bottom} == {1000}
    assert [p.x for p in top] == [p.x for p in bottom]


def test_unequal_widths_keep_centroids_both_orders():
    for w_a, w_b in ((2000, 3000), (3000, 2000)):
        record = pair("t_pair", w=w_a, w_b=w_b)
        a, b = centroid(record, "A"), centroid(record, "B")
        assert a == b, (w_a, w_b, a, b)
        widths = {d.group: d.params["w"] for d in record.devices}
        assert widths["A"] != widths["B"]


def test_pitch_follows_widest_leaf():
    narrow, wide = MosLeaf("pmos", 2000, 1000), MosLeaf("pmos", 2000, 2000)
    assert tiler.pitch([narrow, wide], GAP_X) == (2680 + GAP_X, 2000)
    assert tiler.pitch([wide, narrow], GAP_X) == (2680 + GAP_X, 2000)
