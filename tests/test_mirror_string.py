# ----------------------------------------------------------------------
# test_mirror_string.py: mirror, string and ring generators
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from koral import netlist, primitives, rings
from koral.leaves import LeafError, RppdLeaf
from koral.patterns import PatternError


def gate_centroid(record, letter):
    slots = [s for s in record.slots if s.letter == letter]
    return sum(s.x for s in slots) / len(slots), sum(s.y for s in slots) / len(slots)


def test_mirror_pattern_interleaves_and_centres():
    record = primitives.mirror()
    assert "".join(s.letter for s in sorted(record.slots, key=lambda s: s.col)) == "DABBAD"
    assert gate_centroid(record, "A") == gate_centroid(record, "B")


def test_mirror_odd_count_sets_the_ratio():
    # The ratio is B's unit count over A's, and DABAD is one output unit to two reference units.
    record = primitives.mirror("odd_mirror", pattern="DABAD")
    counts = {x: sum(d.group == x for d in record.devices) for x in "AB"}
    assert counts == {"A": 2, "B": 1}
    assert gate_centroid(record, "A") == gate_centroid(record, "B")


def test_string_pattern_is_interleaved_with_dummies():
    assert primitives.string_pattern(2) == "DABBAD"
    assert primitives.string_pattern(4) == "DABBAABBAD"


@pytest.mark.parametrize("units, words", [(3, "odd count"), (1, "odd count"), (0, "one unit a half or more"),
                                          (-2, "one unit a half or more")])
def test_string_bad_unit_counts(units, words):
    with pytest.raises(PatternError) as caught:
        primitives.string("bad_string", units_per_half=units)
    assert words in str(caught.value)


def test_string_unequal_halves_refused():
    with pytest.raises(PatternError, match="equal halves"):
        primitives.string("bad_string", pattern="DABBABD")


@pytest.mark.parametrize("w, l, words", [(2000, 10003, "off the 5 nm grid"), (2002, 10000, "off the 5 nm grid"),
                                         (400, 10000, "under the kit's minimum"), (2000, 0, "under the kit's minimum")])
def test_resistor_bad_sizes(w, l, words):
    with pytest.raises(LeafError) as caught:
        RppdLeaf(w, l)
    assert words in str(caught.value)


def test_string_netlist_is_two_series_chains():
    record = primitives.string("t_string", units_per_half=4)
    lines = netlist.text(record).splitlines()
    assert ".subckt t_string top tap bot vss" in lines
    units = [line.split() for line in lines if line.startswith("X")]
    assert all(u[4] == "rppd" and u[3] == "vss" for u in units)
    dummies = [u for u in units if u[0].startswith("XD")]
    assert len(dummies) == 2 and all(u[1:3] == ["vss", "vss"] for u in dummies)

    def chain(start, end, group):
        mine = [u for u in units if u[0].startswith("X" + group)]
        node, seen = start, []
        while node != end:
            step = [u for u in mine if node in u[1:3] and u[0] not in seen]
            assert len(step) == 1, (node, step)      # series chain, one way on from every node
            seen.append(step[0][0])
            node = step[0][2] if step[0][1] == node else step[0][1]
        return seen

    assert len(chain("top", "tap", "A")) == 4
    assert len(chain("tap", "bot", "B")) == 4


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_generators_close(kind):
    ring = rings.ring(kind, "n", [0, 0, 5000, 4000])
    layers = {s.layer for s in ring.shapes}
    for layer in ("Activ", "Metal1"):
        merged = db.Region([db.Box(*s.box) for s in ring.shapes if s.layer == layer]).merged()
        assert merged.count() == 1
        polygon = next(merged.each())
        assert polygon.holes() == 1
        assert polygon.bbox() == db.Box(-600, -600, 5600, 4600)
    assert ("pSD" in layers) == (kind == "ptap")
    assert ("NWell" in layers) == (kind == "nwell")
    assert any(s.layer == "Cont" for s in ring.shapes)


@pytest.mark.parametrize("kind, hole, words", [("xtap", [0, 0, 5000, 4000], "only 'ptap' or 'nwell'"),
                                               ("ptap", [0, 0, 5002, 4000], "off the 5 nm grid"),
                                               ("nwell", [0, 0, 500, 4000], "under 1 um")])
def test_ring_bad_inputs(kind, hole, words):
    with pytest.raises(rings.RingError, match=words):
        rings.ring(kind, "n", hole)


def test_standalone_rings_hold_one_device():
    for record, model, rail in ((primitives.ring_p(), "sg13_hv_nmos", "vss"), (primitives.ring_n(), "sg13_hv_pmos", "vdd")):
        assert [d.model for d in record.devices] == [model]
        assert record.devices[0].nets == {"d": "d", "g": "g", "s": "s", "b": rail}
        assert record.ports == ["d", "g", "s", rail]
