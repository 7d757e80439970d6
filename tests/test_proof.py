# ----------------------------------------------------------------------
# test_proof.py: geometric proof on layouts of known answer
# ----------------------------------------------------------------------

import itertools
from pathlib import Path

import klayout.db as db
import pytest

from koral import block, gds, netlist, primitives, proof
from koral.leaves import MosLeaf
from test_block import PAIRS, PORTS, input_pair, tail_array

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

W, H, L = 1000, 2000, 500        # device Activ width and height, gate length (nm)
P       = 3000                   # device pitch (nm)
L_ACTIV, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_PSD = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0)

# ---------------------------------------------------------------- drawn layouts

def _box(top, layout, layer, *box):
    top.shapes(layout.layer(*layer)).insert(db.Box(*box))


def draw_row(layout, top, letters, y0, nets, track0, x0=0):
    """nmos-like devices at pitch P, each gate on the Metal2 trunk of its net, trunks 1 um apart."""
    order = sorted(set(letters), key=letters.index)
    tracks = {nets[x]: track0 + 1000 * k for k, x in enumerate(order)}
    spans = {}
    for k, letter in enumerate(letters):
        x = x0 + k * P
        gx = x + (W - L) // 2
        _box(top, layout, L_ACTIV, x, y0, x + W, y0 + H)
        _box(top, layout, L_POLY, gx, y0 - 200, gx + L, y0 + H + 600)
        cx = gx + L // 2
        _box(top, layout, L_CONT, cx - 80, y0 + H + 300, cx + 80, y0 + H + 460)
        y = tracks[nets[letter]]
        _box(top, layout, L_M1, cx - 150, y0 + H + 250, cx + 150, y + 150)
        _box(top, layout, L_V1, cx - 95, y - 95, cx + 95, y + 95)
        lo, hi = spans.get(nets[letter], (cx, cx))
        spans[nets[letter]] = (min(lo, cx), max(hi, cx))
    for net, (lo, hi) in spans.items():
        y = tracks[net]
        _box(top, layout, L_M2, lo - 200, y - 150, hi + 200, y + 150)
        top.shapes(layout.layer(10, 25)).insert(db.Text(net, db.Trans(lo, y)))


def draw_ring(layout, top, hole, net="vss", gap=False):
    l, b, r, t = hole
    sides = [(l - 600, b - 600, l, t + 600), (l, b - 600, r, b), (l, t, r, t + 600)]
    sides += [(r, b - 600, r + 600, (b + t) // 2 - 500), (r, (b + t) // 2 + 500, r + 600, t + 600)] if gap else \
             [(r, b - 600, r + 600, t + 600)]
    for side in sides:
        _box(top, layout, L_ACTIV, *side)
        _box(top, layout, L_M1, *side)
        _box(top, layout, L_PSD, side[0] - 200, side[1] - 200, side[2] + 200, side[3] + 200)
    _box(top, layout, L_CONT, l - 380, b, l - 220, b + 160)
    top.shapes(layout.layer(8, 25)).insert(db.Text(net, db.Trans(l - 300, (b + t) // 2)))


def write_cell(path, rows, ring=None, gap=False):
    """rows is [(letters, nets)] from the top, each row 8 um under the one above."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for k, (letters, nets) in enumerate(rows):
        y0 = -8000 * k
        draw_row(layout, top, letters, y0, nets, y0 + H + 1500)
    if ring:
        draw_ring(layout, top, ring, gap=gap)
    layout.write(str(path))
    return path


def write_intent(path, matched, rails=("vss",), rings=()):
    lines = [f"rails = {list(rails)!r}".replace("'", '"')]
    for name, nets in matched:
        groups = ", ".join(f'{{terminal = "g", net = "{n}"}}' for n in nets)
        lines += ["[[matched]]", f'name = "{name}"', f"groups = [{groups}]"]
    for kind, net in rings:
        lines += ["[[ring]]", f'kind = "{kind}"', f'net = "{net}"']
    path.write_text("\n".join(lines) + "\n")
    return path


def write_netlist(path, nets):
    path.write_text(f".subckt t {' '.join(nets)}\n.ends t\n")
    return path


NETS = {"A": "a", "B": "b", "C": "c", "E": "e", "D": "vss"}
ALL = ["a", "b", "c", "e", "vss"]


def turned(path, rotation):
    """The layout at path with its top cell rotated about the origin, written beside it."""
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cells()[0].transform(db.Trans(rotation, False, 0, 0))
    out = path.with_name(f"{path.stem}_r{90 * rotation}.gds")
    layout.write(str(out))
    return out


def run(tmp_path, rows, matched, rings=(), ring=None, gap=False, nets=ALL, rotation=0):
    layout = write_cell(tmp_path / "t.gds", [(r, NETS) for r in rows], ring, gap)
    if rotation:
        layout = turned(layout, rotation)
    intent = write_intent(tmp_path / "t.proof.toml", matched, rings=rings)
    return proof.prove(layout, intent, write_netlist(tmp_path / "t.spice", nets))


def test_aabb_gives_twice_the_pitch(tmp_path):
    # Hand calculation: A at P and 2P, B at 3P and 4P, equal units: centroids 2P apart.
    assert run(tmp_path, ["DAABBD"], [("ab", "ab")])["centroid_nm"] == 2 * P


def test_abba_gives_zero(tmp_path):
    assert run(tmp_path, ["DABBAD"], [("ab", "ab")])["centroid_nm"] == 0


@pytest.mark.parametrize("order", [[("ab", "ab"), ("ce", "ce")], [("ce", "ce"), ("ab", "ab")]])
def test_larger_of_two_sets_is_reported(tmp_path, order):
    # AABB: 2P apart; CECE: C at P and 3P, E at 2P and 4P, so P apart.
    assert run(tmp_path, ["DAABBD", "DCECED"], order)["centroid_nm"] == 2 * P


def test_dummy_at_one_end_only(tmp_path):
    assert run(tmp_path, ["DABBA"], [("ab", "ab")])["missing_dummies"] == 1


def test_dummies_at_both_ends(tmp_path):
    assert run(tmp_path, ["DABBAD"], [("ab", "ab")])["missing_dummies"] == 0


# ---------------------------------------------------------------- rows along either axis

@pytest.mark.parametrize("rotation", [1, 3])
def test_turned_row_with_dummies(tmp_path, rotation):
    figures = run(tmp_path, ["DABBAD"], [("ab", "ab")], rotation=rotation)
    assert (figures["centroid_nm"], figures["missing_dummies"]) == (0, 0)


@pytest.mark.parametrize("rotation", [1, 3])
def test_turned_row_missing_one_end_dummy(tmp_path, rotation):
    # At 90 degrees the bare end is the column's top, at 270 its bottom.
    assert run(tmp_path, ["DABBA"], [("ab", "ab")], rotation=rotation)["missing_dummies"] == 1


def test_turned_two_rows_count_each_end(tmp_path):
    assert run(tmp_path, ["DABBA", "ABBAD"], [("ab", "ab")], rotation=1)["missing_dummies"] == 2


def test_device_without_channel_direction_fails(tmp_path):
    # Poly over the whole Activ of the first device leaves it a gate with no source or drain.
    layout = db.Layout()
    layout.read(str(write_cell(tmp_path / "t.gds", [("DABBAD", NETS)])))
    top = layout.top_cells()[0]
    _box(top, layout, L_POLY, -100, -300, W + 100, H + 300)
    layout.write(str(tmp_path / "t.gds"))
    intent = write_intent(tmp_path / "t.proof.toml", [("ab", "ab")])
    with pytest.raises(proof.ProofError, match="axis of its row"):
        proof.prove(tmp_path / "t.gds", intent, write_netlist(tmp_path / "t.spice", ALL))


def pair_proof(tmp_path, rotation, pattern="DABBAD/DBAABD"):
    record = primitives.pair("koral_pair", pattern=pattern)
    layout = gds.write(record, tmp_path)
    if rotation:
        layout = turned(layout, rotation)
    return proof.prove(layout, ROOT / "cells" / "koral_pair.proof.toml", netlist.write(record, tmp_path), "koral_pair")


@pytest.mark.parametrize("rotation", [0, 1, 2, 3])
def test_koral_pair_at_every_right_angle(tmp_path, rotation):
    # Unturned, the pair's columns end in matched devices, and they must not count as rows.
    assert pair_proof(tmp_path, rotation) == {"centroid_nm": 0, "missing_dummies": 0, "open_rings": 0}


@pytest.mark.parametrize("rotation", [0, 1])
def test_koral_pair_missing_one_dummy_a_row(tmp_path, rotation):
    figures = pair_proof(tmp_path, rotation, pattern="DABBA/DBAAB")
    assert (figures["centroid_nm"], figures["missing_dummies"]) == (0, 2)


HOLE = (-2000, -2000, 6 * P + 1000, H + 5000)


def test_closed_ring(tmp_path):
    assert run(tmp_path, ["DABBAD"], [("ab", "ab")], rings=[("ptap", "vss")], ring=HOLE)["open_rings"] == 0


def test_ring_with_gap_is_open(tmp_path):
    assert run(tmp_path, ["DABBAD"], [("ab", "ab")], rings=[("ptap", "vss")], ring=HOLE, gap=True)["open_rings"] == 1


def test_no_ring_is_open(tmp_path):
    assert run(tmp_path, ["DABBAD"], [("ab", "ab")], rings=[("ptap", "vss")])["open_rings"] == 1


def test_ring_that_misses_a_device_is_open(tmp_path):
    small = (-2000, -2000, 3 * P + 1000, H + 5000)     # the last two devices stand outside
    assert run(tmp_path, ["DABBAD"], [("ab", "ab")], rings=[("ptap", "vss")], ring=small)["open_rings"] == 1


# ---------------------------------------------------------------- inputs that must fail

def cli(tmp_path, gds=None, intent=None, netlist=None, cell="t"):
    gds = gds or write_cell(tmp_path / "t.gds", [("DABBAD", NETS)])
    intent = intent or write_intent(tmp_path / "t.proof.toml", [("ab", "ab")])
    netlist = netlist or write_netlist(tmp_path / "t.spice", ALL)
    return proof.main([cell, "--gds", str(gds), "--intent", str(intent), "--netlist", str(netlist)])


def test_cli_passes_on_good_inputs(tmp_path, capsys):
    assert cli(tmp_path) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["centroid_nm = 0", "missing_dummies = 0", "open_rings = 0"]


def test_missing_gds_fails(tmp_path):
    assert cli(tmp_path, gds=tmp_path / "none.gds") == 2


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a GDS stream\x00\x01\x02" * 10)
    assert cli(tmp_path, gds=bad) == 2


def test_missing_intent_fails(tmp_path):
    assert cli(tmp_path, intent=tmp_path / "none.toml") == 2


def test_garbled_intent_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("rails = [vss\n")
    assert cli(tmp_path, intent=bad) == 2


def test_intent_net_absent_from_gds_fails(tmp_path):
    assert cli(tmp_path, intent=write_intent(tmp_path / "x.toml", [("aq", "aq")])) == 2


def test_intent_net_absent_from_netlist_fails(tmp_path):
    # R1: the extracted netlist is a second source for the intent's nets.
    assert cli(tmp_path, netlist=write_netlist(tmp_path / "x.spice", ["a", "vss"])) == 2


@pytest.mark.parametrize("cell", ["my cell", "", "pär"])
def test_cli_refuses_a_bad_cell_name(tmp_path, cell):
    assert cli(tmp_path, cell=cell) == 2


def test_no_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    gds = write_cell(tmp_path / "t.gds", [("DABBAD", NETS)])
    intent = write_intent(tmp_path / "t.proof.toml", [("ab", "ab")])
    assert proof.main(["t", "--gds", str(gds), "--intent", str(intent)]) == 2


# ---------------------------------------------------------------- resistor halves

def string_proof(tmp_path, pattern):
    record = primitives.string("t_string", w=2000, l=10000, pattern=pattern)
    layout = gds.write(record, tmp_path)
    return proof.prove(layout, CASES / "string_halves.proof.toml", netlist.write(record, tmp_path))


def test_string_halves_interleaved_give_zero(tmp_path):
    assert string_proof(tmp_path, "DABBAD") == {"centroid_nm": 0, "missing_dummies": 0, "open_rings": 0}


def test_string_halves_side_by_side_give_two_pitches(tmp_path):
    # Hand calculation: bodies 2 um wide at a 3 um pitch (1 um gap); AABB puts the halves' body
    # centroids at 1.5 and 3.5 pitches from the first unit: 2 x 3000 nm apart.
    assert string_proof(tmp_path, "DAABBD")["centroid_nm"] == 6000


def test_intent_for_another_cell_fails(tmp_path):
    intent = write_intent(tmp_path / "x.toml", [("ab", "ab")])
    intent.write_text('cell = "other"\n' + intent.read_text())
    assert cli(tmp_path, intent=intent) == 2


# ---------------------------------------------------------------- arrays side by side

LEFT_X = 30000                   # second array of a line: 10 pitches right of the first


def write_line(path, left, right, holes=(), gaps=()):
    """Two rows on one line, the right one LEFT_X further on, each with its own trunks and p-tap ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    draw_row(layout, top, left, 0, NETS, H + 1500)
    draw_row(layout, top, right, 0, NETS, H + 4500, x0=LEFT_X)
    for hole, gap in itertools.zip_longest(holes, gaps, fillvalue=False):
        draw_ring(layout, top, hole, gap=gap)
    layout.write(str(path))
    return path


def line_proof(tmp_path, left, right, holes=(), gaps=(), rings=()):
    layout = write_line(tmp_path / "t.gds", left, right, holes, gaps)
    intent = write_intent(tmp_path / "t.proof.toml", [("ab", "ab"), ("ce", "ce")], rings=rings)
    return proof.prove(layout, intent, write_netlist(tmp_path / "t.spice", ALL))


@pytest.mark.parametrize("left, right", [("DABBA", "DCEECD"), ("DABBAD", "CEEC" + "D")])
def test_rows_of_two_arrays_on_one_line_count_apart(tmp_path, left, right):
    # Both outer ends hold dummies, so the line as one row would count none.
    assert line_proof(tmp_path, left, right)["missing_dummies"] == 1


def test_rows_of_two_arrays_with_dummies(tmp_path):
    assert line_proof(tmp_path, "DABBAD", "DCEECD")["missing_dummies"] == 0


HOLE_LEFT  = (-2000, -2000, 6 * P + 1000, H + 8000)
HOLE_RIGHT = (LEFT_X - 2000, -2000, LEFT_X + 6 * P + 1000, H + 8000)


def test_two_rings_each_around_its_own_array(tmp_path):
    # One hole around every device of the cell is not there, yet both rings are closed.
    rings = [("ptap", "vss"), ("ptap", "vss")]
    figures = line_proof(tmp_path, "DABBAD", "DCEECD", holes=[HOLE_LEFT, HOLE_RIGHT], rings=rings)
    assert figures == {"centroid_nm": 0, "missing_dummies": 0, "open_rings": 0}


@pytest.mark.parametrize("gaps", [(True, False), (False, True)])
def test_two_rings_one_with_a_gap(tmp_path, gaps):
    rings = [("ptap", "vss"), ("ptap", "vss")]
    figures = line_proof(tmp_path, "DABBAD", "DCEECD", holes=[HOLE_LEFT, HOLE_RIGHT], gaps=gaps, rings=rings)
    assert figures["open_rings"] == 1


@pytest.mark.parametrize("hole", [HOLE_LEFT, HOLE_RIGHT])
def test_array_outside_every_ring_opens_one(tmp_path, hole):
    figures = line_proof(tmp_path, "DABBAD", "DCEECD", holes=[hole], rings=[("ptap", "vss")])
    assert figures["open_rings"] == 1


def test_two_rings_declared_one_drawn(tmp_path):
    rings = [("ptap", "vss"), ("ptap", "vss")]
    figures = line_proof(tmp_path, "DABBAD", "DCEECD", holes=[HOLE_LEFT], rings=rings)
    assert figures["open_rings"] == 1


# ---------------------------------------------------------------- a block of three rings

STAGE_INTENT = CASES / "block_stage.proof.toml"


def block_stage(cell="t_stage"):
    drawn = block.Block(cell, PORTS, pairs=PAIRS, labels=["tail"])
    drawn.add("tail", tail_array(), at=(0, 0))
    drawn.add("pair", input_pair(), right_of="tail")
    drawn.add("loads", block.load_pair("loads", 500, 5750, pattern="DABBAD", series=True), right_of="pair")
    return drawn.record()


def block_proof(tmp_path, record):
    layout = gds.write(record, tmp_path)
    return proof.prove(layout, STAGE_INTENT, netlist.write(record, tmp_path))


def test_block_with_three_rings_is_closed(tmp_path):
    # Tail well on vdd, the pair's well on tail, the loads' p-tap on vss: three separate holes.
    assert block_proof(tmp_path, block_stage()) == {"centroid_nm": 0, "missing_dummies": 0, "open_rings": 0}


@pytest.mark.parametrize("array", [0, 1, 2])
def test_block_ring_with_gap_is_open(tmp_path, array):
    # Cut every layer of one ring's right side in two, as the ring_gap fault does.
    record = block_stage()
    ring = record.rings[array]
    right = ring.hole[2]
    middle = (ring.hole[1] + ring.hole[3]) // 2
    for shape in ring.shapes:
        if shape.box[0] <= right + 300 <= shape.box[2] and shape.box[1] < middle < shape.box[3] and shape.layer != "NWell":
            shape.box = [shape.box[0], shape.box[1], shape.box[2], middle - 500]
    assert block_proof(tmp_path, record)["open_rings"] == 1


# ---------------------------------------------------------------- groups told by all three nets

def mirror_proof(tmp_path, pattern, groups):
    record = primitives.mirror("t_mirror", pattern=pattern, w=2000, l=1000)
    layout = gds.write(record, tmp_path)
    lines = ['rails = ["vss"]', "[[matched]]", 'name = "mirror"', "groups = [" + ", ".join(groups) + "]"]
    (tmp_path / "t.proof.toml").write_text("\n".join(lines) + "\n")
    return proof.prove(layout, tmp_path / "t.proof.toml", netlist.write(record, tmp_path))


DIODE  = '{g = "ref", sd = ["ref", "vss"]}'
OUTPUT = '{g = "ref", sd = ["vss", "out"]}'


def test_mirror_sides_by_all_three_nets_interleaved(tmp_path):
    assert mirror_proof(tmp_path, "DABBAD", [DIODE, OUTPUT])["centroid_nm"] == 0


@pytest.mark.parametrize("groups", [[DIODE, OUTPUT], [OUTPUT, DIODE]])
def test_mirror_sides_by_all_three_nets_apart(tmp_path, groups):
    # Both sides share their gate net, so only the full set of nets tells them apart. AABB puts
    # their centroids two slot pitches apart.
    record = primitives.mirror("t_mirror", pattern="DAABBD", w=2000, l=1000)
    pitch = record.slots[1].x - record.slots[0].x
    assert mirror_proof(tmp_path, "DAABBD", groups)["centroid_nm"] == 2 * pitch


@pytest.mark.parametrize("group", ['{g = "ref", sd = ["ref"]}', '{g = "ref", sd = "ref"}', '{g = 1, sd = ["ref", "vss"]}'])
def test_garbled_three_net_group_fails(tmp_path, group):
    with pytest.raises(proof.ProofError):
        mirror_proof(tmp_path, "DABBAD", [DIODE, group])


def test_three_net_group_with_no_device_fails(tmp_path):
    with pytest.raises(proof.ProofError):
        mirror_proof(tmp_path, "DABBAD", [DIODE, '{g = "ref", sd = ["out", "ref"]}'])


# ---------------------------------------------------------------- union groups

def test_union_of_both_sides_against_one_side(tmp_path):
    # DAABBD: the diode side's centroid stands one pitch from the centre of all four units.
    record = primitives.mirror("t_mirror", pattern="DAABBD", w=2000, l=1000)
    pitch = record.slots[1].x - record.slots[0].x
    both = "{union = [" + DIODE + ", " + OUTPUT + "]}"
    assert mirror_proof(tmp_path, "DAABBD", [DIODE, both])["centroid_nm"] == pitch


@pytest.mark.parametrize("group", ["{union = []}", '{union = "ref"}', '{union = [{g = "ref", sd = ["ref"]}]}',
                                   "{union = [" + DIODE + ", {union = [" + OUTPUT + "]}]}"])
def test_garbled_union_fails(tmp_path, group):
    with pytest.raises(proof.ProofError):
        mirror_proof(tmp_path, "DABBAD", [DIODE, group])


# ---------------------------------------------------------------- a ring crossed by a tie strip

def test_ring_with_a_tie_strip_stays_closed(tmp_path):
    # The strip splits the hole in two, each row still ends in dummies.
    leaf = MosLeaf("nmos", 2000, 1000)
    groups = {"A": (leaf, {"d": "ref", "g": "ref", "s": "vss"}), "B": (leaf, {"d": "out", "g": "ref", "s": "vss"})}
    record = primitives.array("t_tied", "DABD/DBAD", groups, "vss", "ptap", ["ref", "out", "vss"], ties=[0])
    lines = ['rails = ["vss"]', "[[matched]]", 'name = "mirror"', f"groups = [{DIODE}, {OUTPUT}]",
             "[[ring]]", 'kind = "ptap"', 'net = "vss"']
    (tmp_path / "t.proof.toml").write_text("\n".join(lines) + "\n")
    figures = proof.prove(gds.write(record, tmp_path), tmp_path / "t.proof.toml", netlist.write(record, tmp_path))
    assert (figures["missing_dummies"], figures["open_rings"]) == (0, 0)
