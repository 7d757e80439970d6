# ----------------------------------------------------------------------
# test_ladder.py: folded ladder and the DAC's thr_ladder
# ----------------------------------------------------------------------

import dataclasses
import importlib.util
import itertools
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from koral import gds, kit, netlist, proof
from koral.ladder import JUMPER_W, ladder
from koral.patterns import PatternError
from koral.schematic import SchematicError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
_spec   = importlib.util.spec_from_file_location("thr_ladder", ROOT / "dac" / "thr_ladder.py")
thr_ladder = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(thr_ladder)

PITCH_X, PITCH_Y = 2000, 5860    # 1 um body and 1 um gap; 4.86 um of poly and 1 um gap
TAPS = [("t2", 2), ("t4", 4), ("t5", 5)]


def small(**changes):
    arguments = {"cell": "t_ladder", "count": 8, "per_row": 4, "taps": TAPS}
    arguments.update(changes)
    return ladder(**arguments)


def slot_of(record):
    return {s.device: s for s in record.slots}


def wires_of(record, net):
    return [db.Box(*w.box) for w in record.wires if w.net == net and w.layer == "Metal1"]


# ---------------------------------------------------------------- folding

def test_rows_run_as_a_serpentine_from_the_bottom():
    slots = slot_of(small())
    assert [(slots[f"XR{k}"].row, slots[f"XR{k}"].col) for k in range(1, 9)] == \
        [(0, 1), (0, 2), (0, 3), (0, 4), (1, 4), (1, 3), (1, 2), (1, 1)]
    assert slots["XR1"].y < slots["XR5"].y


def test_neighbouring_nodes_stay_neighbours():
    # the two elements at a node share a row and stand one pitch apart, or share a column one row apart
    record = small(count=64, per_row=8, taps=())
    slots = slot_of(record)
    for k in range(1, 64):
        a, b = slots[f"XR{k}"], slots[f"XR{k + 1}"]
        assert (abs(a.x - b.x), abs(a.y - b.y)) in ((PITCH_X, 0), (0, PITCH_Y)), k


def test_chain_runs_bot_to_top_through_the_taps():
    record = small()
    nets = {d.name: {d.nets["p"], d.nets["n"]} for d in record.devices if d.group == "R"}
    names = ["bot", "n_1", "t2", "n_3", "t4", "t5", "n_6", "n_7", "top"]
    for k in range(8):
        assert nets[f"XR{k + 1}"] == {names[k], names[k + 1]}
    assert record.ports == ["top", "bot", "t2", "t4", "t5", "vss"]


def test_dummy_at_each_row_end_on_the_rail():
    record = small()
    dummies = [d for d in record.devices if d.group == "D"]
    slots = slot_of(record)
    assert sorted((slots[d.name].row, slots[d.name].col) for d in dummies) == [(0, 0), (0, 5), (1, 0), (1, 5)]
    assert all(set(d.nets.values()) == {"vss"} for d in dummies)


def test_netlist_has_every_element_and_dummy():
    text = netlist.text(small())
    assert sum(line.startswith("XR") for line in text.splitlines()) == 8
    assert sum(line.startswith("XD") for line in text.splitlines()) == 4


# ---------------------------------------------------------------- wires and labels

def test_fold_jumper_climbs_beside_the_last_element():
    # node 4 ends row 0 at column 4: its jumper stands in the gap toward the dummy at column 5 and
    # reaches from row 0's bottom head to row 1's
    record = small(taps=())
    slots = slot_of(record)
    last, dummy = slots["XR4"], next(s for s in record.slots if s.row == 0 and s.col == 5)
    risers = [b for b in wires_of(record, "n_4") if b.height() > b.width()]
    assert len(risers) == 1
    riser = risers[0]
    assert riser.width() == JUMPER_W
    assert last.x + 500 < riser.left and riser.right < dummy.x - 500
    assert riser.height() >= PITCH_Y


def test_no_jumper_on_a_node_inside_a_row():
    record = small(taps=())
    for net in ("n_1", "n_2", "n_3", "n_5"):
        assert all(b.height() < b.width() for b in wires_of(record, net)), net


def test_wires_of_different_nets_keep_the_metal1_space():
    record = small(count=32, per_row=8, taps=[("a", 8), ("b", 9)])
    boxes = [(db.Box(*w.box), w.net) for w in record.wires if w.layer == "Metal1"]
    boxes += [(db.Box(*s.box), s.net) for s in record.rings[0].shapes if s.layer == "Metal1"]
    for (one, net_one), (two, net_two) in itertools.combinations(boxes, 2):
        if net_one != net_two:
            gap = max(one.left - two.right, two.left - one.right, one.bottom - two.top, two.bottom - one.top)
            assert gap >= kit.RULES["M1.b"], (net_one, net_two, one, two)


def test_every_label_sits_on_its_own_net():
    record = small()
    for pin in record.pins:
        if pin.net in ("bot", "top"):
            continue
        point = db.Point(pin.x, pin.y)
        on = [w.net for w in record.wires + record.rings[0].shapes
              if w.layer == "Metal1" and db.Box(*w.box).contains(point)]
        assert on and set(on) == {pin.net}, pin


def test_bot_and_top_labels_on_the_first_and_last_bottom_heads():
    record = small()
    slots = slot_of(record)
    pins = {p.net: p for p in record.pins}
    assert pins["bot"].x == slots["XR1"].x and pins["bot"].y < slots["XR1"].y
    assert pins["top"].x == slots["XR8"].x and pins["top"].y < slots["XR8"].y


def test_dummies_strapped_to_the_ring():
    record = small(taps=())
    hole = record.rings[0].hole
    straps = wires_of(record, "vss")
    assert sum(b.left == hole[0] for b in straps) == 4        # two heads, two rows
    assert sum(b.right == hole[2] for b in straps) == 4


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("changes, words", [
    ({"count": 10}, "don't fill rows of 4"),
    ({"count": 2}, "don't fill rows of 4"),
    ({"per_row": 3, "count": 9}, "even count"),
    ({"taps": [("t2", 2), ("t2", 3)]}, "tap name t2 is used twice"),
    ({"taps": [("top", 3)]}, "tap name top is used twice"),
    ({"taps": [("a", 3), ("b", 3)]}, "node 3 is tapped twice"),
    ({"taps": [("a", 0)]}, "nodes 1 to 7"),
    ({"taps": [("a", 8)]}, "nodes 1 to 7"),
    ({"taps": [("vss", 3)]}, "is the rail"),
    ({"taps": [("2a", 3)]}, "a tap name is a letter"),
    ({"taps": ["a"]}, "(name, node) pair"),
    ({"cell": "bad name"}, "cell name"),
])
def test_refusals(changes, words):
    with pytest.raises((PatternError, ValueError)) as caught:
        small(**changes)
    assert words in str(caught.value)


# ---------------------------------------------------------------- proof

def ladder_proof(tmp_path, record):
    layout = gds.write(record, tmp_path)
    return proof.prove(layout, CASES / "ladder_halves.proof.toml", netlist.write(record, tmp_path))


def test_proof_of_the_small_ladder(tmp_path):
    # halves of four elements, rows 0 and 1: centroids one row pitch apart
    figures = ladder_proof(tmp_path, small(taps=[("t4", 4)]))
    assert figures == {"centroid_nm": PITCH_Y, "missing_dummies": 0, "open_rings": 0}


def test_proof_counts_each_row_end_without_its_dummy(tmp_path):
    record = small(taps=[("t4", 4)])
    kept = [d for d in record.devices if d.name != "XD1B"]
    figures = ladder_proof(tmp_path, dataclasses.replace(record, devices=kept))
    assert figures["missing_dummies"] == 1


# ---------------------------------------------------------------- thr_ladder

def test_schematic_ladder_read():
    count, per_row, w, l, taps, shorted = thr_ladder.read_ladder()
    assert (count, per_row, w, l, shorted) == (512, 32, 1000, 4000, [])
    assert taps[0] == ("tap0", 256) and taps[-1] == ("tap255", 511) and len(taps) == 256


def test_thr_ladder_drawn_whole():
    record = thr_ladder.draw()
    assert sum(d.group == "R" for d in record.devices) == 512
    assert sum(d.group == "D" for d in record.devices) == 32
    assert len(record.pins) == 259
    assert max(s.row for s in record.slots) == 15


def write_schematic(path, lines):
    path.write_text("* test ladder\n.subckt thr_ladder top bot tap0 vss\n" + "\n".join(lines) + "\n.ends thr_ladder\n")
    return path


GOOD = ["XD0A vss vss vss rppd w=1u l=4u b=0", "XR1 bot tap0 vss rppd w=1u l=4u b=0",
        "XR2 tap0 top vss rppd w=1u l=4u b=0", "XD0B vss vss vss rppd w=1u l=4u b=0"]


def test_small_schematic_read(tmp_path):
    assert thr_ladder.read_ladder(write_schematic(tmp_path / "s.spice", GOOD)) == (2, 2, 1000, 4000, [("tap0", 1)], [])


def test_wire_in_the_schematic_is_a_shorted_element(tmp_path):
    lines = GOOD[:2] + ["VR2 tap0 top 0", GOOD[3]]
    assert thr_ladder.read_ladder(write_schematic(tmp_path / "s.spice", lines))[5] == [2]


def test_short_element_patch_draws_a_strap(tmp_path):
    # the planted fault's schematic: element 384 strapped head to head on tap127's net
    copy = tmp_path / "thr_dac.spice"
    copy.write_text((ROOT / "dac" / "thr_dac.spice").read_text())
    patch = (ROOT / "tests" / "faults" / "short_element.patch").read_text()
    done = subprocess.run(["patch", "-s", str(copy)], input=patch, text=True, capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr
    record = thr_ladder.draw(copy)
    device = next(d for d in record.devices if d.name == "XR384")
    assert device.nets["p"] == device.nets["n"] == "tap127"
    slot = slot_of(record)["XR384"]
    straps = [b for b in wires_of(record, "tap127") if b.left <= slot.x <= b.right and b.height() > 4000]
    assert len(straps) == 1
    assert not wires_of(record, "tap128")


def test_shorted_element_out_of_range_refused():
    with pytest.raises(PatternError) as caught:
        small(shorted=[9])
    assert "elements are 1 to 8" in str(caught.value)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: [lines[0], "XR1 bot n_9 vss rppd w=1u l=4u b=0"] + lines[2:], "does not continue the chain"),
    (lambda lines: lines[:2] + ["XR2 tap0 top vss rppd w=2u l=4u b=0", lines[3]], "differ in size"),
    (lambda lines: lines[:3], "two a row"),
    (lambda lines: lines[:2] + ["XR3 tap0 top vss rppd w=1u l=4u b=0", lines[3]], "not numbered XR1 to XR2"),
    (lambda lines: lines + ["XM1 top bot vss vss sg13_hv_nmos w=1u l=1u"], "rppd only"),
])
def test_bad_schematics_refused(tmp_path, edit, words):
    with pytest.raises(SchematicError) as caught:
        thr_ladder.read_ladder(write_schematic(tmp_path / "s.spice", edit(GOOD)))
    assert words in str(caught.value)


def test_missing_schematic_refused(tmp_path):
    with pytest.raises(SchematicError):
        thr_ladder.read_ladder(tmp_path / "absent.spice")


def test_chain_of_one_net_refused(tmp_path):
    intent = tmp_path / "bad.proof.toml"
    intent.write_text((CASES / "ladder_halves.proof.toml").read_text().replace('{chain = ["t4", "top"]}', '{chain = ["t4"]}'))
    with pytest.raises(proof.ProofError) as caught:
        proof.read_intent(intent)
    assert "chain = [net, net]" in str(caught.value)


# ---------------------------------------------------------------- room for a mux

def test_room_lifts_the_rows_above_and_the_jumper_climbs_it():
    plain, roomy = small(), small(room={0: 3000})
    assert slot_of(roomy)["XR5"].y - slot_of(plain)["XR5"].y == 3000
    assert slot_of(roomy)["XR1"].y == slot_of(plain)["XR1"].y
    jumper = max(wires_of(roomy, "t4"), key=lambda b: b.height())
    assert jumper.height() == max(wires_of(plain, "t4"), key=lambda b: b.height()).height() + 3000
    assert roomy.rings[0].hole[3] - plain.rings[0].hole[3] == 3000


def test_room_above_the_top_row_stays_inside_the_ring():
    assert small(room={1: 2000}).rings[0].hole[3] - small().rings[0].hole[3] == 2000


@pytest.mark.parametrize("room", [{2: 1000}, {0: 1002}, {0: -5}])
def test_room_refused(room):
    with pytest.raises(PatternError):
        small(room=room)
