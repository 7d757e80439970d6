# ----------------------------------------------------------------------
# test_cfd_trim.py: offset trim layout follows its schematic
# ----------------------------------------------------------------------

import importlib.util
from collections import Counter
from fractions import Fraction
from pathlib import Path

import pytest

from koral import patterns, proof
from koral.build import build

import edits

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cfd" / "cfd_trim.spice"
INTENT    = ROOT / "cfd" / "cfd_trim.proof.toml"

_spec = importlib.util.spec_from_file_location("cfd_trim", ROOT / "cfd" / "cfd_trim.py")
cfd_trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cfd_trim)


@pytest.fixture(scope="module")
def record():
    return cfd_trim.trim()


def edited(tmp_path, prefix, old, new):
    return edits.edited(SCHEMATIC, tmp_path, prefix, old, new)


def without(tmp_path, name):
    return edits.without(SCHEMATIC, tmp_path, name)


def drawn(record):
    """Every device but the dummies as (model, d, g, s, b, w, l), as the schematic writes it."""
    return Counter((d.model, d.nets["d"], d.nets["g"], d.nets["s"], d.nets["b"], d.params["w"], d.params["l"])
                   for d in record.devices if d.group != "D")


def um(value):
    return f"{value / 1000:g}u"


# ---------------------------------------------------------------- the committed schematic

def test_trim_draws_every_schematic_device(record):
    ports, devices = cfd_trim.read_schematic()
    wanted = Counter((model, *nodes, um(w), um(l)) for model, nodes, w, l in devices.values())
    assert drawn(record) == wanted
    assert record.ports == ports
    assert sum(d.group == "D" for d in record.devices) == cfd_trim.SINK_PATTERN.count("D")


def test_inner_nets_are_labelled_and_outputs_leave_east(record):
    pins = {pin.net: pin for pin in record.pins}
    assert {"sink0", "sink1", "sink2", "sink3", "trim", "tsb"} <= set(pins)
    east = record.boundary[2]
    for net in ("o1p", "o1n"):
        assert pins[net].layer == "Metal2" and east - pins[net].x == 200


# ---------------------------------------------------------------- edits of the schematic move the layout

def unit_slot_width(record):
    xs = sorted({s.x for s in record.slots if s.device.startswith("Xsinks_")})
    return xs[1] - xs[0]


@pytest.mark.parametrize("old, new", [("l=3.1u", "l=2u"), ("w=0.6u", "w=0.8u")])
def test_unit_edit_moves_the_sinks(tmp_path, record, old, new):
    moved = cfd_trim.trim(edited(tmp_path, r"XU\d+", old, new))
    _, _, w, l = cfd_trim.read_schematic(tmp_path / "cfd_trim.spice")[1]["XU1"]
    assert new in (f"w={um(w)}", f"l={um(l)}")
    assert {(d.params["w"], d.params["l"]) for d in moved.devices if d.group in cfd_trim.BITS} == {(um(w), um(l))}
    if new.startswith("l"):
        assert unit_slot_width(moved) < unit_slot_width(record)


def test_reference_edit_moves_the_reference(tmp_path):
    moved = cfd_trim.trim(edited(tmp_path, r"XN\d+", "w=0.6u l=1u", "w=1.5u l=3u"))
    assert {(d.params["w"], d.params["l"]) for d in moved.devices if d.group == "R"} == {("1.5u", "3u")}


def test_reference_fingers_of_two_sizes_refused(tmp_path):
    with pytest.raises(cfd_trim.TrimError, match="fingers differ in size"):
        cfd_trim.trim(edited(tmp_path, "XN2", "w=0.6u l=1u", "w=1.5u l=1u"))


def test_reference_of_one_finger_refused(tmp_path):
    with pytest.raises(cfd_trim.TrimError, match="drawn as 10 fingers"):
        cfd_trim.trim(without(tmp_path, "XN2"))


def test_pmos_edit_moves_the_inverter(tmp_path):
    moved = cfd_trim.trim(edited(tmp_path, "XIP", "w=0.6u", "w=1.2u"))
    (inverter,) = [d for d in moved.devices if d.name.startswith("Xpmos_")]
    assert inverter.params["w"] == "1.2u"


# ---------------------------------------------------------------- schematics that can't be drawn

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cfd_trim.TrimError):
        cfd_trim.trim(tmp_path / "none.spice")


def test_schematic_without_ends_fails(tmp_path):
    path = tmp_path / "cfd_trim.spice"
    path.write_text(SCHEMATIC.read_text().replace(".ends cfd_trim", ""))
    with pytest.raises(cfd_trim.TrimError):
        cfd_trim.trim(path)


@pytest.mark.parametrize("prefix, old, new, words", [
    ("XU7", "sink2 iref", "sink3 iref", "sink2 holds 7 units"),
    ("XU1", "sink0 iref", "sink4 iref", "a unit sink is drawn for"),
    ("XU9", "iref vss vss", "iref vss vdd", "a unit sink is drawn for"),
    ("XU3", "l=3.1u", "l=3u", "unit sinks differ in size"),
    ("XN1", "iref  iref", "iref  ts", "XN1 is sg13_hv_nmos on iref ts vss vss"),
    ("XS1", "t1 ", "t2 ", "the trim is drawn for"),
    ("XS2", "w=0.6u", "w=0.8u", "switches XS0 to XS3 differ in size"),
    ("XSP", "tsb ", "ts  ", "the trim is drawn for"),
    ("XIP", "sg13_hv_pmos", "sg13_hv_nmos", "the trim is drawn for sg13_hv_pmos"),
])
def test_schematic_edits_that_are_refused(tmp_path, prefix, old, new, words):
    with pytest.raises(cfd_trim.TrimError, match=words):
        cfd_trim.trim(edited(tmp_path, prefix, old, new))


@pytest.mark.parametrize("name, words", [("XU15", "sink3 holds 15 units"), ("XIN", "no device XIN")])
def test_missing_device_refused(tmp_path, name, words):
    with pytest.raises(cfd_trim.TrimError, match=words):
        cfd_trim.trim(without(tmp_path, name))


def test_extra_device_refused(tmp_path):
    path = tmp_path / "cfd_trim.spice"
    extra = "XK1  trim  vss  vss  vss sg13_hv_nmos w=0.6u l=0.45u ng=1\n.ends cfd_trim"
    path.write_text(SCHEMATIC.read_text().replace(".ends cfd_trim", extra))
    with pytest.raises(cfd_trim.TrimError, match="holds 49 devices"):
        cfd_trim.trim(path)


# ---------------------------------------------------------------- centroids

def slots(pattern):
    """(column, row) of every slot by letter, the row counted upward, in slot pitches."""
    rows = patterns.parse(pattern, set(pattern) - {"/", "D"})
    found = {}
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            found.setdefault(letter, []).append((Fraction(c), Fraction(len(rows) - 1 - r)))
    return rows, found


def mean(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def test_pattern_centroids_by_hand():
    rows, found = slots(cfd_trim.SINK_PATTERN)
    centre = ((len(rows[0]) - 1) / Fraction(2), (len(rows) - 1) / Fraction(2))
    assert all(row[0] == row[-1] == "D" for row in rows)
    assert {letter: len(found[letter]) for letter in cfd_trim.BITS} == {"A": 2, "B": 4, "C": 8, "E": 16}
    assert len(found["R"]) == cfd_trim.REFERENCE

    # Every group, the reference included, in slot pairs point-symmetric about the centre
    for letter, points in found.items():
        if letter != "D":
            assert mean(points) == centre, letter
            assert sorted(points) == sorted((2 * centre[0] - x, 2 * centre[1] - y) for x, y in points), letter


def test_proof_of_the_built_cell(tmp_path, record):
    paths = build(record, root=str(tmp_path), netlists=str(tmp_path / "netlists"))
    gds, netlist = paths[1], paths[2]
    assert proof.prove(gds, INTENT, netlist, "cfd_trim") == {"centroid_nm": 0, "missing_dummies": 0, "open_rings": 0}


def test_proof_sees_two_groups_traded(tmp_path, monkeypatch):
    # One of A's units traded with the R two columns east of it in the middle row puts A's centroid a
    # column pitch east of the centre, the binary set's largest distance. The reference then stands
    # 8/30 of a pitch from the units.
    monkeypatch.setattr(cfd_trim, "SINK_PATTERN", cfd_trim.SINK_PATTERN.replace("DEREAAERED", "DEREAREAED"))
    traded = cfd_trim.trim()
    paths = build(traded, root=str(tmp_path), netlists=str(tmp_path / "netlists"))
    columns = sorted({s.x for s in traded.slots if s.device.startswith("Xsinks_")})
    figures = proof.prove(paths[1], INTENT, paths[2], "cfd_trim")
    assert figures["centroid_nm"] == proof.snap_nm(columns[1] - columns[0])
