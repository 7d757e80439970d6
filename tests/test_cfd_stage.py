# ----------------------------------------------------------------------
# test_cfd_stage.py: comparator stage layout follows its schematic
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

import edits

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cfd" / "cfd_stage.spice"

_spec = importlib.util.spec_from_file_location("cfd_stage", ROOT / "cfd" / "cfd_stage.py")
cfd_stage = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cfd_stage)


def edited(tmp_path, prefix, old, new):
    return edits.edited(SCHEMATIC, tmp_path, prefix + r"\d*", old, new)


def sizes(record, group, array):
    return {(d.params["w"], d.params["l"]) for d in record.devices
            if d.group == group and d.name.startswith(f"X{array}_")}


# ---------------------------------------------------------------- sizes

@pytest.mark.parametrize("text, value", [("2.5u", 2500), ("16.5u", 16500), ("400n", 400), ("3.25U", 3250)])
def test_lengths(text, value):
    assert cfd_stage.nm(text) == value


@pytest.mark.parametrize("text", ["2.5q", "u", "1.2345u", ""])
def test_bad_lengths_fail(text):
    with pytest.raises(cfd_stage.StageError):
        cfd_stage.nm(text)


# ---------------------------------------------------------------- the committed schematic

def test_stage_draws_every_schematic_device():
    ports, devices = cfd_stage.read_schematic()
    record = cfd_stage.stage()
    assert record.ports == ports == ["inp", "inn", "outp", "outn", "pbias", "vdd", "vss"]
    counts = {(name.split("_")[0], d.group) for name, d in ((d.name, d) for d in record.devices)}
    assert counts == {("Xtail", "T"), ("Xtail", "D"), ("Xpair", "A"), ("Xpair", "B"), ("Xpair", "D"),
                      ("Xloads", "A"), ("Xloads", "B"), ("Xloads", "D")}
    _, _, w, l = devices["XA1"]
    assert sizes(record, "A", "pair") == {(f"{w / 1000:g}u", f"{l / 1000:g}u")}
    _, _, w, l = devices["XRA1"]
    assert sizes(record, "A", "loads") == {(f"{w / 1000:g}u", f"{l / 1000:g}u")}
    assert len([d for d in record.devices if d.name.startswith("Xloads_") and d.group in "AB"]) == 4
    assert len([d for d in record.devices if d.group == "T"]) == len([n for n in devices if n.startswith("XT")])


# ---------------------------------------------------------------- edits of the schematic move the layout

def test_half_tail_edit_moves_the_tail(tmp_path):
    _, devices = cfd_stage.read_schematic()
    _, _, w, l = devices["XT1"]
    half = f"w={w / 2000:g}u"
    record = cfd_stage.stage(edited(tmp_path, "XT", f"w={w / 1000:g}u", half))
    assert sizes(record, "T", "tail") == {(half[2:], f"{l / 1000:g}u")}


def test_wide_input_edit_moves_one_half(tmp_path):
    record = cfd_stage.stage(edited(tmp_path, "XA", "w=2.5u", "w=3.25u"))
    assert sizes(record, "A", "pair") == {("3.25u", "0.4u")}
    assert sizes(record, "B", "pair") == {("2.5u", "0.4u")}


# ---------------------------------------------------------------- schematics that can't be drawn

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cfd_stage.StageError):
        cfd_stage.stage(tmp_path / "none.spice")


def test_schematic_without_ends_fails(tmp_path):
    path = tmp_path / "cfd_stage.spice"
    path.write_text(SCHEMATIC.read_text().replace(".ends cfd_stage", ""))
    with pytest.raises(cfd_stage.StageError):
        cfd_stage.stage(path)


@pytest.mark.parametrize("prefix, old, new, words", [
    ("XA", "outn inp", "outp inp", "drawn for"),
    ("XRB", "l=8.25u", "l=8.5u", "the two loads differ"),
    ("XRA2", "l=8.25u", "l=8.5u", "segments of load XRA differ"),
    ("XRA2", "mida vss", "midb vss", "must run outn to a middle node"),
    ("XRB1", "outp midb", "outp outp", "must run outp to a middle node"),
    ("XRA1", "rppd", "rhigh", "a load segment is rppd"),
])
def test_schematic_edits_that_are_refused(tmp_path, prefix, old, new, words):
    with pytest.raises(cfd_stage.StageError, match=words):
        cfd_stage.stage(edited(tmp_path, prefix, old, new))


def test_load_in_one_segment_refused(tmp_path):
    path = tmp_path / "cfd_stage.spice"
    path.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XRA2")) + "\n")
    with pytest.raises(cfd_stage.StageError, match="two segments"):
        cfd_stage.stage(path)


def test_three_fingers_a_side_refused(tmp_path):
    path = tmp_path / "cfd_stage.spice"
    path.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XA4")) + "\n")
    with pytest.raises(cfd_stage.StageError, match="4 \\+ 4 fingers"):
        cfd_stage.stage(path)
