# ----------------------------------------------------------------------
# test_proof_pairs.py: side-by-side share of differential pairs
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from koral import proof
from test_proof import NETS, draw_row, write_netlist

W_WIRE = 300                     # Metal2 wire width (nm)
L_M2, L_M3, L_M4 = (10, 0), (30, 0), (50, 0)


def wire(layout, top, layer, net, box, label=True):
    top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    if label:
        top.shapes(layout.layer(layer[0], 25)).insert(db.Text(net, db.Trans(box[0] + 100, (box[1] + box[3]) // 2)))


def beside(layout, top, p, n, gap, together, y=0, length=20000):
    """p a straight Metal2 wire of length nm, n beside it, gap nm edge to edge, over its first together nm."""
    wire(layout, top, L_M2, p, (0, y, length, y + W_WIRE))
    wire(layout, top, L_M2, n, (0, y + W_WIRE + gap, together, y + 2 * W_WIRE + gap))


def pair_proof(tmp_path, pairs, draw, extra=""):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    draw_row(layout, top, "DABBAD", -30000, NETS, -30000 + 3500)
    draw(layout, top)
    path = tmp_path / "t.gds"
    layout.write(str(path))

    nets = sorted({net for pair in pairs for net in pair})
    listed = ", ".join(f'["{a}", "{b}"]' for a, b in pairs)
    intent = tmp_path / "t.proof.toml"
    intent.write_text(f'rails = ["vss"]\npairs = [{listed}]\n{extra}[[matched]]\nname = "ab"\n'
                      'groups = [{terminal = "g", net = "a"}, {terminal = "g", net = "b"}]\n')
    return proof.prove(path, intent, write_netlist(tmp_path / "t.spice", ["a", "b", "vss", *nets]))


# ---------------------------------------------------------------- straight runs

@pytest.mark.parametrize("gap, share", [(900, 100.0), (1000, 100.0), (1005, 0.0), (1100, 0.0)])
def test_straight_pair_at_a_gap(tmp_path, gap, share):
    figures = pair_proof(tmp_path, [("p", "n")], lambda l, t: beside(l, t, "p", "n", gap, 20000))
    assert figures["side_by_side_pct"] == share


@pytest.mark.parametrize("together, share", [(17800, 89.0), (18200, 91.0)])
def test_pair_together_over_part_of_its_length(tmp_path, together, share):
    # By hand: p runs 20 um, n runs beside it 0.9 um away over its first 18.2 um and no farther, so n
    # has its partner beside it over all of its own length (100 %) and p over 18.2 / 20 = 91 %; the
    # least is p's. With 17.8 um it is 89 %, under the row's 90 %.
    figures = pair_proof(tmp_path, [("p", "n")], lambda l, t: beside(l, t, "p", "n", 900, together))
    assert figures["side_by_side_pct"] == share


@pytest.mark.parametrize("pairs", [[("p", "n"), ("q", "m")], [("q", "m"), ("p", "n")]])
def test_least_of_two_pairs(tmp_path, pairs):
    def draw(layout, top):
        beside(layout, top, "p", "n", 900, 18200)
        beside(layout, top, "q", "m", 900, 19000, y=10000)
    assert pair_proof(tmp_path, pairs, draw)["side_by_side_pct"] == 91.0


def test_vertical_riser_pair_on_metal3(tmp_path):
    # Two Metal3 risers 10 um long and 0.7 um apart, joined by the Metal2 wires of a full run
    def draw(layout, top):
        beside(layout, top, "p", "n", 900, 20000)
        wire(layout, top, L_M3, "p", (30000, 0, 30300, 10000), label=False)
        wire(layout, top, L_M3, "n", (31000, 0, 31300, 10000), label=False)
        wire(layout, top, L_M2, "p", (19700, 0, 30300, 300), label=False)
        top.shapes(layout.layer(29, 0)).insert(db.Box(30055, 55, 30245, 245))
        wire(layout, top, L_M2, "n", (19700, 1200, 31300, 1500), label=False)
        top.shapes(layout.layer(29, 0)).insert(db.Box(31055, 1255, 31245, 1445))
    assert pair_proof(tmp_path, [("p", "n")], draw)["side_by_side_pct"] >= 95.0


# ---------------------------------------------------------------- inputs that can't be judged

def test_declared_net_missing_from_the_layout_fails(tmp_path):
    with pytest.raises(proof.ProofError):
        pair_proof(tmp_path, [("p", "x")], lambda l, t: beside(l, t, "p", "n", 900, 20000))


@pytest.mark.parametrize("pairs", ['pairs = "p/n"', 'pairs = [["p"]]', 'pairs = [["p", "p"]]', 'pairs = [["p", 1]]'])
def test_garbled_pairs_fail(tmp_path, pairs):
    layout = db.Layout()
    top = layout.create_cell("t")
    beside(layout, top, "p", "n", 900, 20000)
    intent = tmp_path / "t.proof.toml"
    intent.write_text(f'rails = ["vss"]\n{pairs}\n[[ring]]\nkind = "ptap"\nnet = "vss"\n')
    with pytest.raises(proof.ProofError):
        proof.read_intent(intent)


def test_wire_above_metal3_fails(tmp_path):
    def draw(layout, top):
        beside(layout, top, "p", "n", 900, 20000)
        wire(layout, top, L_M4, "p", (0, 5000, 5000, 5300), label=False)
    with pytest.raises(proof.ProofError, match="Metal4"):
        pair_proof(tmp_path, [("p", "n")], draw)


def test_short_between_the_nets_of_a_pair_fails(tmp_path):
    def draw(layout, top):
        beside(layout, top, "p", "n", 900, 20000)
        wire(layout, top, L_M2, "p", (0, 0, 300, 1500), label=False)
    with pytest.raises(proof.ProofError):
        pair_proof(tmp_path, [("p", "n")], draw)
