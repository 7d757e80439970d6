# ----------------------------------------------------------------------
# test_cfd_bias.py: bias layout follows its schematic
# ----------------------------------------------------------------------

import importlib.util
import re
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from koral import kit, links, proof
from koral.build import build

import edits

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cfd" / "cfd_bias.spice"
INTENT    = ROOT / "cfd" / "cfd_bias.proof.toml"

_spec = importlib.util.spec_from_file_location("cfd_bias", ROOT / "cfd" / "cfd_bias.py")
cfd_bias = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cfd_bias)


def edited(tmp_path, prefix, old, new):
    return edits.edited(SCHEMATIC, tmp_path, prefix, old, new)


def without(tmp_path, name):
    return edits.without(SCHEMATIC, tmp_path, name)


def signature(model, nets, w, l):
    # Resistor heads alternate in the folded chain, so a resistor's two ends are compared unordered.
    nets = [re.sub(r"^resistor_", "", net) for net in nets]
    if model == "rppd":
        return model, tuple(sorted(nets[:2])), nets[2], w, l
    return model, tuple(nets), w, l


def drawn_devices(record):
    return Counter(signature(d.model, list(d.nets.values()), cfd_bias.nm(d.params["w"]), cfd_bias.nm(d.params["l"]))
                   for d in record.devices if d.group != "D")


def sizes(record, array, group="B"):
    return {(d.params["w"], d.params["l"]) for d in record.devices
            if d.name.startswith(f"X{array}_") and d.group == group}


# ---------------------------------------------------------------- the committed schematic

def test_bias_draws_every_schematic_device():
    ports, devices = cfd_bias.read_schematic()
    record = cfd_bias.bias()
    assert record.ports == ports == ["pbias", "vdd", "vss"]
    assert drawn_devices(record) == Counter(signature(*device) for device in devices.values())
    groups = Counter((d.name.split("_")[0], d.group) for d in record.devices)
    assert groups == {("Xloopwest", "B"): 2, ("Xloopwest", "D"): 2, ("Xloopeast", "B"): 2, ("Xloopeast", "D"): 2,
                      ("Xloopref", "A"): 1, ("Xloopref", "D"): 2,
                      ("Xmirror", "A"): 2, ("Xmirror", "B"): 2, ("Xmirror", "C"): 2, ("Xmirror", "D"): 2,
                      ("Xresistor", "R"): 4, ("Xresistor", "D"): 2,
                      ("Xtail", "A"): 1, ("Xpullup", "A"): 1, ("Xstartup", "A"): 1, ("Xstartup", "B"): 1}


def test_wells_follow_the_schematic_bodies():
    record = cfd_bias.bias()
    rings = {ring.net for ring in record.rings if ring.kind == "nwell"}
    assert rings == {"vdd", "rs"}
    for device in record.devices:
        if device.kind == "pmos" and device.group != "D":
            ring = next(r for r in record.rings if r.hole[0] < device.x < r.hole[2] and r.hole[1] < device.y < r.hole[3])
            assert ring.kind == "nwell" and ring.net == device.nets["b"], device.name


def test_reference_finger_on_the_axis_of_the_loop_side():
    record = cfd_bias.bias()
    reference = [d for d in record.devices if d.name.startswith("Xloopref_A")]
    side = [d for d in record.devices if d.name.startswith(("Xloopwest_B", "Xloopeast_B"))]
    assert len(reference) == 1 and len(side) == 4
    assert Fraction(sum(d.x for d in side), len(side)) == reference[0].x
    assert {d.y for d in side} == {reference[0].y}


def test_risers_keep_the_wide_line_space(monkeypatch):
    # Metal3 risers 400 nm wide keep Mn.e's 240 nm to their neighbours; at Mn.b's 210 nm, as
    # drawn at commit 1bbf7b9, the bias is refused
    record = cfd_bias.bias()
    risers = [db.Box(*s.box) for s in record.wires if s.layer == "Metal3"]
    gaps = [b.left - a.right for a in risers for b in risers
            if 0 <= b.left - a.right < 240 and min(a.top, b.top) - max(a.bottom, b.bottom) > 1000]
    assert gaps == []
    monkeypatch.setattr(links, "RISER_SPACE", kit.RULES["Mn.b"])
    with pytest.raises(links.BlockError, match=r"Metal3 of net nb runs within 240 nm .*\(Mn.e\)"):
        cfd_bias.bias()


# ---------------------------------------------------------------- edits of the schematic move the layout

def test_wider_loop_pair_moves_all_five(tmp_path):
    record = cfd_bias.bias(edited(tmp_path, r"XG[1-5]", "w=2.5u", "w=3u"))
    assert sizes(record, "loopwest") == sizes(record, "loopeast") == {("3u", "0.4u")}
    assert sizes(record, "loopref", "A") == {("3u", "0.4u")}


def resistor_x(record):
    return min(d.x for d in record.devices if d.name.startswith("Xresistor_"))


def test_longer_pullup_moves_the_resistor(tmp_path):
    before = cfd_bias.bias()
    after = cfd_bias.bias(edited(tmp_path, "XK1", "l=20u", "l=30u"))
    assert sizes(after, "pullup", "A") == {("0.6u", "30u")}
    assert resistor_x(after) > resistor_x(before)


def test_shorter_resistor_segments(tmp_path):
    record = cfd_bias.bias(edited(tmp_path, r"XRS\d", "l=19.8u", "l=12u"))
    assert sizes(record, "resistor", "R") == {("1u", "12u")}


def test_longer_mirror_fingers(tmp_path):
    record = cfd_bias.bias(edited(tmp_path, r"XG[678][AB]", "l=2u", "l=3u"))
    assert {size for group in "ABC" for size in sizes(record, "mirror", group)} == {("1u", "3u")}


# ---------------------------------------------------------------- schematics that can't be drawn

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cfd_bias.BiasError):
        cfd_bias.bias(tmp_path / "none.spice")


def test_schematic_without_ends_fails(tmp_path):
    path = tmp_path / "cfd_bias.spice"
    path.write_text(SCHEMATIC.read_text().replace(".ends cfd_bias", ""))
    with pytest.raises(cfd_bias.BiasError):
        cfd_bias.bias(path)


@pytest.mark.parametrize("prefix, old, new, words", [
    ("XG3", "rs  rs", "vdd vdd", "XG3 is sg13_hv_pmos on nb pb vdd vdd"),
    ("XG1", "pb    pb", "nb    pb", "drawn for"),
    ("XK3", "pb    su    nb", "pb    su    vss", "XK3 is sg13_hv_nmos on pb su vss vss"),
    ("XP1", "sg13_hv_pmos", "sg13_hv_nmos", "XP1 is sg13_hv_nmos"),
    ("XG7B", "pb    nb", "nb    nb", "XG7B is sg13_hv_nmos on nb nb"),
    ("XG1", "w=2.5u", "w=3u", "matched set XG1, XG2, XG3, XG4, XG5 differs in size"),
    ("XG4", "l=0.4u", "l=0.5u", "devices XG2, XG3, XG4, XG5 differ in size"),
    ("XG6B", "w=1u", "w=1.5u", "devices XG6A, XG6B differ in size"),
    ("XG8A|XG8B", "l=2u", "l=2.5u", "matched set XG6A, XG6B, XG7A, XG7B, XG8A, XG8B differs in size"),
    ("XRS3", "l=19.8u", "l=20u", "matched set XRS1, XRS2, XRS3, XRS4 differs in size"),
    ("XRS3", "rsm2  rsm3", "rsm1  rsm3", "XRS3 must run on from rsm2"),
    ("XRS4", "rsm3  rs ", "rsm3  vss", "must run vdd to rs"),
    ("XRS2", "rppd", "rhigh", "XRS2 is rhigh, a loop resistor segment is rppd"),
])
def test_schematic_edits_that_are_refused(tmp_path, prefix, old, new, words):
    with pytest.raises(cfd_bias.BiasError, match=re.escape(words)):
        cfd_bias.bias(edited(tmp_path, prefix, old, new))


def test_unknown_device_refused(tmp_path):
    path = tmp_path / "cfd_bias.spice"
    path.write_text(SCHEMATIC.read_text().replace(".ends cfd_bias",
                                                  "XQ1 su su vss vss sg13_hv_nmos w=1u l=1u ng=1\n.ends cfd_bias"))
    with pytest.raises(cfd_bias.BiasError, match="does not draw XQ1"):
        cfd_bias.bias(path)


@pytest.mark.parametrize("name, words", [
    ("XG5", "half of them are drawn on each side"),
    ("XG8B", "XG8 is drawn as two fingers"),
    ("XK2", "no device XK2"),
    ("XRS2", "are not numbered XRS1 onward"),
])
def test_missing_device_refused(tmp_path, name, words):
    with pytest.raises(cfd_bias.BiasError, match=words):
        cfd_bias.bias(without(tmp_path, name))


# ---------------------------------------------------------------- proof of the built cell

def test_proof_of_the_built_cell(tmp_path):
    # The cell's own netlist stands in for the extracted one, whose nets the proof only looks up.
    _, gds, spice = build(cfd_bias.bias(), root=str(tmp_path), command=cfd_bias.COMMAND)
    figures = proof.prove(gds, INTENT, spice, "cfd_bias")
    assert figures == {"centroid_nm": 0, "missing_dummies": 0, "open_rings": 0}
