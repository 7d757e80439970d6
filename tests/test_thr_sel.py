# ----------------------------------------------------------------------
# test_thr_sel.py: the DAC's select inverters, thr_sel
# ----------------------------------------------------------------------

import dataclasses
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from koral import gds, netlist, proof
from koral.leaves import MosLeaf
from koral.router import PAD
from koral.schematic import SchematicError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("thr_sel", ROOT / "dac" / "thr_sel.py")
thr_sel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(thr_sel)

ORDER = [f"b{k}{c}" for k in range(8) for c in ("", "b")]


@pytest.fixture(scope="module")
def record():
    return thr_sel.selects()


def metal3(record, net):
    return [db.Box(*w.box) for w in record.wires if w.layer == "Metal3" and w.net == net]


def top_line(record, net):
    lines = [box for box in metal3(record, net) if box.top == 0]
    assert len(lines) == 1, net
    return lines[0]


# ---------------------------------------------------------------- bus interface

def test_select_lines_end_on_the_top_edge(record):
    for p, net in enumerate(ORDER):
        line = top_line(record, net)
        assert (line.center().x, line.width()) == (500 * p, 200), net
    vdd = top_line(record, "vdd")
    assert vdd.center().x == 8000
    for net in ORDER + ["vdd"]:
        line = top_line(record, net)
        assert any(p.layer == "Metal3" and line.contains(db.Point(p.x, p.y)) for p in record.pins if p.net == net), net


def test_inputs_run_the_whole_height(record):
    left, bottom, right, top = record.boundary
    assert top == 0
    for k in range(8):
        line = top_line(record, f"b{k}")
        assert line.bottom == bottom
        assert any(p.y < bottom + 500 and line.contains(db.Point(p.x, p.y)) for p in record.pins if p.net == f"b{k}")
        output = top_line(record, f"b{k}b")
        stacks = [db.Box(*w.box).center().y for w in record.wires if w.layer == "Via2" and w.net == f"b{k}b"]
        assert len(stacks) == 2
        assert output.bottom == min(stacks) - PAD > bottom


def test_nothing_above_the_top_edge(record):
    layout, top = gds.layout_of(record)
    box = top.bbox()
    assert box.top == 0
    assert db.Box(*record.boundary).contains(box.p1) and db.Box(*record.boundary).contains(box.p2)


def test_metal3_only_on_the_lines(record):
    for wire in record.wires:
        if wire.layer != "Metal3":
            continue
        assert wire.net in ORDER + ["vdd"]
        x = 8000 if wire.net == "vdd" else 500 * ORDER.index(wire.net)
        assert x - 200 <= wire.box[0] and wire.box[2] <= x + 200, wire


def test_vss_reaches_the_left_edge_on_metal2(record):
    pin, = [p for p in record.pins if p.net == "vss"]
    assert pin.layer == "Metal2"
    stubs = [db.Box(*w.box) for w in record.wires if w.layer == "Metal2" and w.net == "vss"]
    assert any(box.left == record.boundary[0] and box.contains(db.Point(pin.x, pin.y)) for box in stubs)


# ---------------------------------------------------------------- devices and rings

def test_each_inverter_on_its_nets(record):
    assert record.ports == [f"b{k}" for k in range(8)] + [f"b{k}b" for k in range(8)] + ["vdd", "vss"]
    devices = {d.name: d for d in record.devices}
    assert len(devices) == 16
    for k in range(8):
        n, p = devices[f"XN{k}"], devices[f"XP{k}"]
        assert (n.model, n.params["w"], n.params["l"]) == ("sg13_hv_nmos", "1u", "0.45u")
        assert (p.model, p.params["w"], p.params["l"]) == ("sg13_hv_pmos", "2u", "0.45u")
        assert n.nets == {"d": f"b{k}b", "g": f"b{k}", "s": "vss", "b": "vss"}
        assert p.nets == {"d": f"b{k}b", "g": f"b{k}", "s": "vdd", "b": "vdd"}
    assert sum(line.startswith("X") for line in netlist.text(record).splitlines()) == 16


def test_rings_hold_their_devices(record):
    rings = {(r.kind, r.net): db.Box(*r.hole) for r in record.rings}
    assert set(rings) == {("nwell", "vdd"), ("ptap", "vss")}
    for device in record.devices:
        core = MosLeaf(device.kind, 2000 if device.kind == "pmos" else 1000, 450).core.moved(device.x, device.y)
        hole = rings[("nwell", "vdd") if device.kind == "pmos" else ("ptap", "vss")]
        assert hole.contains(core.p1) and hole.contains(core.p2), device.name


def test_proof_finds_both_rings_closed(tmp_path, record):
    intent = CASES / "thr_sel.proof.toml"
    figures = proof.prove(gds.write(record, tmp_path), intent, netlist.write(record, tmp_path))
    assert figures["open_rings"] == 0
    bare = dataclasses.replace(record, rings=[r for r in record.rings if r.kind != "ptap"])
    figures = proof.prove(gds.write(bare, tmp_path / "bare"), intent, netlist.write(bare, tmp_path))
    assert figures["open_rings"] == 1


# ---------------------------------------------------------------- schematic

def test_sizes_follow_the_schematic():
    record = thr_sel.selects(CASES / "thr_sel" / "wide.spice")
    sizes = {(d.kind, d.params["w"], d.params["l"]) for d in record.devices}
    assert sizes == {("nmos", "1.3u", "0.5u"), ("pmos", "2.6u", "0.5u")}
    assert top_line(record, "b7b").center().x == 7500


@pytest.mark.parametrize("case, words", [
    ("three_devices", "thr_inv holds 3 devices"),
    ("no_inverter", "holds no subcircuit thr_inv"),
    ("two_fingers", "XP has ng=2"),
    ("missing", "No such file"),
])
def test_schematic_refused(case, words):
    with pytest.raises(SchematicError) as caught:
        thr_sel.selects(CASES / "thr_sel" / f"{case}.spice")
    assert words in str(caught.value)
