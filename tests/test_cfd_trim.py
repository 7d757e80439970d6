# ----------------------------------------------------------------------
# test_cfd_trim.py: offset trim layout follows its schematic
# ----------------------------------------------------------------------

import importlib.util
import re
from collections import Counter
from fractions import Fraction
from pathlib import Path

import pytest

from koral import patterns, proof
from koral.build import build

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
    """The schematic with old replaced by new on every line of devices named prefix."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        if re.match(prefix + r"\s", line):
            assert old in line
            line = line.replace(old, new)
        lines.append(line)
    path = tmp_path / "cfd_trim.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def without(tmp_path, name):
    path = tmp_path / "cfd_trim.spice"
    lines = [line for line in SCHEMATIC.read_text().splitlines() if not line.startswith(name + " ")]
    path.write_text("\n".join(lines) + "\n")
    return path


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


def test_inner_nets_are_labelled_and_outputs_leave_west(record):
    pins = {pin.net: pin for pin in record.pins}
    assert {"sink0", "sink1", "sink2", "sink3", "trim", "tsb"} <= set(pins)
    west = record.boundary[0]
    for net in ("o1p", "o1n"):
        assert pins[net].layer == "Metal2" and pins[net].x - west == 200


# ---------------------------------------------------------------- edits of the schematic move the layout

def unit_slot_width(record):
    xs = sorted({s.x for s in record.slots if s.device.startswith("Xsinks_")})
    return xs[1] - xs[0]


@pytest.mark.parametrize("old, new", [("l=16u", "l=12u"), ("w=0.6u", "w=0.8u")])
def test_unit_edit_moves_the_sinks(tmp_path, record, old, new):
    moved = cfd_trim.trim(edited(tmp_path, r"XU\d+", old, new))
    _, _, w, l = cfd_trim.read_schematic(tmp_path / "cfd_trim.spice")[1]["XU1"]
    assert new in (f"w={um(w)}", f"l={um(l)}")
    assert {(d.params["w"], d.params["l"]) for d in moved.devices if d.group in cfd_trim.BITS} == {(um(w), um(l))}
    if new.startswith("l"):
        assert unit_slot_width(moved) < unit_slot_width(record)


def test_reference_edit_moves_xn1(tmp_path):
    moved = cfd_trim.trim(edited(tmp_path, "XN1", "w=1u l=2u", "w=1.5u l=3u"))
    (reference,) = [d for d in moved.devices if d.group == "R"]
    assert (reference.params["w"], reference.params["l"]) == ("1.5u", "3u")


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
    ("XU5", "sink2 iref", "sink3 iref", "sink2 holds 3 units"),
    ("XU1", "sink0 iref", "sink4 iref", "a unit sink is drawn for"),
    ("XU9", "iref vss vss", "iref vss vdd", "a unit sink is drawn for"),
    ("XU3", "l=16u", "l=15u", "unit sinks differ in size"),
    ("XN1", "iref  iref", "iref  ts", "XN1 is sg13_hv_nmos on iref ts vss vss"),
    ("XS1", "t1 ", "t2 ", "the trim is drawn for"),
    ("XS2", "w=0.6u", "w=0.8u", "switches XS0 to XS3 differ in size"),
    ("XSP", "tsb ", "ts  ", "the trim is drawn for"),
    ("XIP", "sg13_hv_pmos", "sg13_hv_nmos", "the trim is drawn for sg13_hv_pmos"),
])
def test_schematic_edits_that_are_refused(tmp_path, prefix, old, new, words):
    with pytest.raises(cfd_trim.TrimError, match=words):
        cfd_trim.trim(edited(tmp_path, prefix, old, new))


@pytest.mark.parametrize("name, words", [("XU15", "sink3 holds 7 units"), ("XIN", "no device XIN")])
def test_missing_device_refused(tmp_path, name, words):
    with pytest.raises(cfd_trim.TrimError, match=words):
        cfd_trim.trim(without(tmp_path, name))


def test_extra_device_refused(tmp_path):
    path = tmp_path / "cfd_trim.spice"
    extra = "XK1  trim  vss  vss  vss sg13_hv_nmos w=0.6u l=0.45u ng=1\n.ends cfd_trim"
    path.write_text(SCHEMATIC.read_text().replace(".ends cfd_trim", extra))
    with pytest.raises(cfd_trim.TrimError, match="holds 25 devices"):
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
    assert {letter: len(found[letter]) for letter in cfd_trim.BITS} == {"A": 1, "B": 2, "C": 4, "E": 8}

    # B, C and E on the centre, A half a row above it, R half a row below
    for letter in "BCE":
        assert mean(found[letter]) == centre
    assert mean(found["A"]) == (centre[0], centre[1] + Fraction(1, 2))
    assert mean(found["R"]) == (centre[0], centre[1] - Fraction(1, 2))

    # The fifteen units a thirtieth of a row above the centre, 16/30 of a row from R
    units = [point for letter in cfd_trim.BITS for point in found[letter]]
    assert mean(units) == (centre[0], centre[1] + Fraction(1, 30))
    assert mean(units)[1] - mean(found["R"])[1] == Fraction(16, 30)


def test_proof_of_the_built_cell(tmp_path, record):
    paths = build(record, root=str(tmp_path), netlists=str(tmp_path / "netlists"))
    gds, netlist = paths[1], paths[2]
    figures = proof.prove(gds, INTENT, netlist, "cfd_trim")

    # A and R stand half a row pitch from the middle, the units' centroid 1/15 of that above it
    middle = sorted({s.y for s in record.slots if s.letter in "AR"})
    offset = Fraction(middle[1] - middle[0], 2)
    assert figures == {"centroid_nm": proof.snap_nm(float(offset * 16 / 15)), "missing_dummies": 0, "open_rings": 0}
    # Rows 6.25 um apart: 16/15 of 3.125 um is 3.333 um, 3335 nm on the 5 nm grid
    assert figures["centroid_nm"] == 3335
