"""The geometric proof on small layouts drawn here with klayout.db, whose answers are known."""

import klayout.db as db
import pytest

from koral import proof

W, H, L = 1000, 2000, 500       # device Activ width and height, gate length (nm)
P = 3000                         # device pitch (nm)
L_ACTIV, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_PSD = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0)


def _box(top, layout, layer, *box):
    top.shapes(layout.layer(*layer)).insert(db.Box(*box))


def draw_row(layout, top, letters, y0, nets, track0):
    """A row of nmos-like devices at pitch P; each gate rises to a Metal2 trunk of its net.
    nets: letter -> net; track0: y of the first trunk (one trunk per net, 1 um apart)."""
    order = sorted(set(letters), key=letters.index)
    tracks = {nets[x]: track0 + 1000 * k for k, x in enumerate(order)}
    spans = {}
    for k, letter in enumerate(letters):
        x = k * P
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
    """rows: [(letters, nets)] from the top; each row 8 um under the one above."""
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


def run(tmp_path, rows, matched, rings=(), ring=None, gap=False, nets=ALL):
    gds = write_cell(tmp_path / "t.gds", [(r, NETS) for r in rows], ring, gap)
    intent = write_intent(tmp_path / "t.proof.toml", matched, rings=rings)
    return proof.prove(gds, intent, write_netlist(tmp_path / "t.spice", nets))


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


# ------------------------------------------------ inputs that must fail, with a non-zero exit

def cli(tmp_path, gds=None, intent=None, netlist=None):
    gds = gds or write_cell(tmp_path / "t.gds", [("DABBAD", NETS)])
    intent = intent or write_intent(tmp_path / "t.proof.toml", [("ab", "ab")])
    netlist = netlist or write_netlist(tmp_path / "t.spice", ALL)
    return proof.main(["t", "--gds", str(gds), "--intent", str(intent), "--netlist", str(netlist)])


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


def test_no_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    gds = write_cell(tmp_path / "t.gds", [("DABBAD", NETS)])
    intent = write_intent(tmp_path / "t.proof.toml", [("ab", "ab")])
    assert proof.main(["t", "--gds", str(gds), "--intent", str(intent)]) == 2


# ------------------------------------------------ resistor halves, on strings that koral draws

def string_proof(tmp_path, pattern):
    from koral import gds, netlist, primitives
    record = primitives.string("t_string", w=2000, l=10000, pattern=pattern)
    path = gds.write(record, tmp_path)
    net = netlist.write(record, tmp_path)
    intent = tmp_path / "t.proof.toml"
    intent.write_text('rails = ["vss"]\n[[matched]]\nname = "halves"\n'
                      'groups = [{between = ["top", "tap"]}, {between = ["tap", "bot"]}]\n'
                      '[[ring]]\nkind = "ptap"\nnet = "vss"\n')
    return proof.prove(path, intent, net)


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
