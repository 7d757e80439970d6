# ----------------------------------------------------------------------
# test_cfd_attenuator.py: attenuator layout, bench and fault
# ----------------------------------------------------------------------

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from koral import proof
from koral.build import build

import edits

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cfd" / "cfd_attenuator.spice"
INTENT    = ROOT / "cfd" / "cfd_attenuator.proof.toml"
DECK      = ROOT / "benches" / "cfd" / "fraction.sp"
GUARD     = ROOT / "benches" / "cfd" / "dc_guard.ctl"
FAULT     = ROOT / "tests" / "faults" / "drop_segment.patch"
NGSPICE   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

RSH_TYP   = 260.0    # rppd sheet resistance at res_typ, ohm

GUARD_LINE = "source benches/cfd/dc_guard.ctl"
SHUNT_LINE = "option rshunt=1e12"

_spec = importlib.util.spec_from_file_location("cfd_attenuator", ROOT / "cfd" / "cfd_attenuator.py")
cfd_attenuator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cfd_attenuator)
nm = cfd_attenuator.nm


# ----------------------------------------------------------------------
# Schematic edits
# ----------------------------------------------------------------------
def edited(tmp_path, prefix, old, new):
    return edits.edited(SCHEMATIC, tmp_path, prefix, old, new)


def replaced(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "cfd_attenuator.spice"
    path.write_text(text.replace(old, new))
    return path


def patched(tmp_path):
    """A copy of the schematic with the drop_segment fault applied as signoff applies it."""
    (tmp_path / "cfd").mkdir(parents=True, exist_ok=True)
    shutil.copy(SCHEMATIC, tmp_path / "cfd" / SCHEMATIC.name)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "cfd" / SCHEMATIC.name


def resistors(record):
    # A segment's two heads alternate in the row, so its ends are compared unordered
    return Counter((d.model, tuple(sorted([d.nets["p"], d.nets["n"]])), d.nets["b"], nm(d.params["w"]), nm(d.params["l"]))
                   for d in record.devices if d.group != "D")


# ----------------------------------------------------------------------
# The committed schematic
# ----------------------------------------------------------------------
def test_attenuator_draws_every_schematic_device():
    ports, devices = cfd_attenuator.read_schematic()
    record = cfd_attenuator.attenuator()
    assert record.ports == ports == ["in", "out", "ref", "vss"]
    assert resistors(record) == Counter((model, tuple(sorted(nodes[:2])), nodes[2], w, l)
                                        for model, nodes, w, l in devices.values())
    assert Counter(d.group for d in record.devices) == {"A": 2, "B": 2, "D": 2}


def test_end_dummies_of_one_size_on_vss():
    record = cfd_attenuator.attenuator()
    dummies = [d for d in record.devices if d.group == "D"]
    segments = [d for d in record.devices if d.group != "D"]
    assert {tuple(d.nets.values()) for d in dummies} == {("vss", "vss", "vss")}
    assert {(d.params["w"], d.params["l"]) for d in dummies} == {(d.params["w"], d.params["l"]) for d in segments}
    columns = sorted(record.slots, key=lambda s: s.x)
    assert columns[0].letter == columns[-1].letter == "D"


def test_halves_meet_at_out_in_neighbouring_columns():
    record = cfd_attenuator.attenuator()
    assert record.pattern == "DABBAD"
    column = {s.device: s.col for s in record.slots}
    ends = {net: sorted(column[d.name] for d in record.devices if net in (d.nets["p"], d.nets["n"]))
            for net in ("in", "out", "ref")}
    assert ends == {"out": [1, 2], "ref": [3], "in": [4]}


def test_ports_labelled():
    record = cfd_attenuator.attenuator()
    assert sorted(pin.net for pin in record.pins) == ["in", "out", "ref", "vss"]


def test_p_tap_ring_on_vss():
    record = cfd_attenuator.attenuator()
    assert [(ring.kind, ring.net) for ring in record.rings] == [("ptap", "vss")]


# ----------------------------------------------------------------------
# Edits of the schematic move the layout
# ----------------------------------------------------------------------
def test_longer_narrower_segments(tmp_path):
    before = cfd_attenuator.attenuator()
    record = cfd_attenuator.attenuator(edited(tmp_path, r"XR[AB]\d", "w=4u l=8u", "w=3u l=12u"))
    assert {(d.params["w"], d.params["l"]) for d in record.devices} == {("3u", "12u")}
    height = lambda r: r.rings[0].hole[3] - r.rings[0].hole[1]
    width = lambda r: r.rings[0].hole[2] - r.rings[0].hole[0]
    assert height(record) > height(before) and width(record) < width(before)


def test_four_segments_a_half(tmp_path):
    path = replaced(tmp_path, "XRA2 upper1 out    vss rppd w=4u l=8u b=0",
                    "XRA2 upper1 upper2 vss rppd w=4u l=8u b=0\n"
                    "XRA3 upper2 upper3 vss rppd w=4u l=8u b=0\n"
                    "XRA4 upper3 out    vss rppd w=4u l=8u b=0")
    path.write_text(path.read_text().replace(
        "XRB2 lower1 ref    vss rppd w=4u l=8u b=0",
        "XRB2 lower1 lower2 vss rppd w=4u l=8u b=0\n"
        "XRB3 lower2 lower3 vss rppd w=4u l=8u b=0\n"
        "XRB4 lower3 ref    vss rppd w=4u l=8u b=0"))
    record = cfd_attenuator.attenuator(path)
    assert record.pattern == "DABBAABBAD"
    assert Counter(d.group for d in record.devices) == {"A": 4, "B": 4, "D": 2}


def test_segment_written_backwards_is_drawn(tmp_path):
    record = cfd_attenuator.attenuator(edited(tmp_path, "XRB2", "lower1 ref   ", "ref    lower1"))
    assert resistors(record) == resistors(cfd_attenuator.attenuator())


# ----------------------------------------------------------------------
# The planted fault
# ----------------------------------------------------------------------
def test_fault_patch_says_it_is_a_test_bug():
    lines = FAULT.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    assert lines[2].startswith("# ---") and lines[3].startswith("# drop_segment.patch: ") and lines[4].startswith("# ---")
    assert lines[5:7] == ["--- a/cfd/cfd_attenuator.spice", "+++ b/cfd/cfd_attenuator.spice"]


def test_dropped_segment_is_drawn_with_a_dummy_in_its_slot(tmp_path):
    record = cfd_attenuator.attenuator(patched(tmp_path))
    assert record.pattern == "DABDAD"
    assert Counter(d.group for d in record.devices) == {"A": 2, "B": 1, "D": 3}
    _, devices = cfd_attenuator.read_schematic(patched(tmp_path / "again"))
    assert resistors(record) == Counter((model, tuple(sorted(nodes[:2])), nodes[2], w, l)
                                        for model, nodes, w, l in devices.values())


def test_dropped_segment_fraction_by_hand(tmp_path):
    _, _, _, halves = cfd_attenuator.sizes(patched(tmp_path))
    upper, lower = len(halves["A"]) - 1, len(halves["B"]) - 1
    fraction = lower / (upper + lower)
    assert (upper, lower) == (2, 1)
    assert 100 * (fraction - 0.5) / 0.5 == pytest.approx(-100 / 3)


def test_proof_sees_the_dropped_segment(tmp_path):
    record = cfd_attenuator.attenuator(patched(tmp_path))
    _, gds, spice = build(record, root=str(tmp_path / "build"), command=cfd_attenuator.COMMAND)
    figures = proof.prove(gds, INTENT, spice, "cfd_attenuator")
    pitch = nm(record.devices[0].params["w"]) + 1000
    # Upper half about column 2.5, the lower half's one segment in column 2
    assert figures["centroid_nm"] == proof.snap_nm(pitch / 2)


# ----------------------------------------------------------------------
# Schematics that can't be drawn
# ----------------------------------------------------------------------
def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cfd_attenuator.AttenuatorError):
        cfd_attenuator.attenuator(tmp_path / "none.spice")


def test_schematic_without_ends_fails(tmp_path):
    with pytest.raises(cfd_attenuator.AttenuatorError):
        cfd_attenuator.attenuator(replaced(tmp_path, ".ends cfd_attenuator", ""))


@pytest.mark.parametrize("prefix, old, new, words", [
    ("XRA2", "l=8u", "l=9u", "the segments differ in size (4u x 8u, 4u x 9u)"),
    ("XRB1", "w=4u", "w=3u", "the segments differ in size (3u x 8u, 4u x 8u)"),
    ("XRA2", "upper1 out", "upper2 out", "the XRA chain from in to out breaks at upper1: 0 segments"),
    ("XRB2", "lower1 ref", "lower1 out", "the XRB chain from out to ref breaks at out: 2 segments"),
    ("XRB2", "lower1 ref", "lower1 in ", "the XRB chain from out to ref runs through in"),
    ("XRB1", "rppd", "rhigh", "XRB1 is rhigh, a segment is rppd"),
    ("XRA1", "vss rppd", "ref rppd", "XRA1 must have its body on vss"),
    ("XRA1", "b=0", "b=1", "XRA1 has b=1"),
    ("XRB2", "b=0", "b=0 m=2", "XRB2 has m=2"),
])
def test_schematic_edits_that_are_refused(tmp_path, prefix, old, new, words):
    with pytest.raises(cfd_attenuator.AttenuatorError, match=re.escape(words)):
        cfd_attenuator.attenuator(edited(tmp_path, prefix, old, new))


def test_unknown_device_refused(tmp_path):
    path = replaced(tmp_path, ".ends cfd_attenuator", "XQ1 out in vss vss sg13_hv_nmos w=1u l=1u ng=1\n.ends cfd_attenuator")
    with pytest.raises(cfd_attenuator.AttenuatorError, match="does not draw XQ1"):
        cfd_attenuator.attenuator(path)


def test_schematic_without_a_leading_comment_refused(tmp_path):
    path = tmp_path / "cfd_attenuator.spice"
    path.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("*")) + "\n")
    with pytest.raises(cfd_attenuator.AttenuatorError, match="first line must be a comment"):
        cfd_attenuator.attenuator(path)


def test_ports_in_another_order_refused(tmp_path):
    path = replaced(tmp_path, ".subckt cfd_attenuator in out ref vss", ".subckt cfd_attenuator in ref out vss")
    with pytest.raises(cfd_attenuator.AttenuatorError, match="ports are in ref out vss"):
        cfd_attenuator.attenuator(path)


@pytest.mark.parametrize("upper, lower", [(2, 4), (4, 2), (2, 3), (3, 3), (4, 5)])
def test_halves_of_unequal_or_odd_count_refused(tmp_path, upper, lower):
    lines = ["* halves of other counts", ".subckt cfd_attenuator in out ref vss"]
    for prefix, start, end, inner, count in (("XRA", "in", "out", "upper", upper), ("XRB", "out", "ref", "lower", lower)):
        nodes = [start] + [f"{inner}{k}" for k in range(1, count)] + [end]
        lines += [f"{prefix}{k + 1} {nodes[k]} {nodes[k + 1]} vss rppd w=4u l=8u b=0" for k in range(count)]
    path = tmp_path / "cfd_attenuator.spice"
    path.write_text("\n".join(lines + [".ends cfd_attenuator"]) + "\n")
    with pytest.raises(cfd_attenuator.AttenuatorError, match=f"the halves hold {upper} and {lower} segments"):
        cfd_attenuator.attenuator(path)


def test_script_refuses_with_a_message(tmp_path):
    # Run as make runs it, on a schematic that lost a whole half
    (tmp_path / "cfd").mkdir()
    shutil.copy(ROOT / "cfd" / "cfd_attenuator.py", tmp_path / "cfd")
    (tmp_path / "cfd" / SCHEMATIC.name).write_text(
        "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XRB")) + "\n")
    done = subprocess.run([sys.executable, "cfd/cfd_attenuator.py"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1
    assert done.stderr.startswith("cfd_attenuator: the schematic has no segment XRB1")
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------
# Proof of the built cell
# ----------------------------------------------------------------------
def test_proof_of_the_built_cell(tmp_path):
    # The cell's own netlist stands in for the extracted one, whose nets the proof only looks up.
    _, gds, spice = build(cfd_attenuator.attenuator(), root=str(tmp_path), command=cfd_attenuator.COMMAND)
    assert proof.prove(gds, INTENT, spice, "cfd_attenuator") == {"centroid_nm": 0, "missing_dummies": 0, "open_rings": 0}


# ----------------------------------------------------------------------
# Fraction bench
# ----------------------------------------------------------------------
def control_lines():
    block = DECK.read_text().split(".control", 1)[1].split(".endc", 1)[0]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]


def test_deck_in_the_house_form():
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("cfd_attenuator fraction:")
    assert lines[1].startswith("* ---") and lines[2].startswith("* fraction.sp: ") and lines[3].startswith("* ---")
    assert ".include ../../cfd/cfd_attenuator.spice" in lines
    assert re.search(r"(?m)^Xdut in out ref 0 cfd_attenuator$", DECK.read_text())


def test_deck_guards_every_dc_solution():
    lines = control_lines()
    assert SHUNT_LINE in lines
    assert "set guard_nets = ( in out ref )" in lines
    analyses = [index for index, line in enumerate(lines) if re.match(r"(op|dc|ac|noise|tran|run)\b", line)]
    assert [lines[index].split()[0] for index in analyses] == ["op", "op", "op", "op", "ac"]
    for index in analyses:
        if lines[index].startswith("op"):
            assert lines[index + 1] == GUARD_LINE
        else:
            assert lines[index - 2:index] == ["op", GUARD_LINE]


def test_deck_prints_its_figures():
    printed = [line.split()[1] for line in control_lines() if line.startswith("print ")]
    assert printed == ["ferr_pct", "rin_kohm", "ferr_50mv_pct", "ferr_1v_pct", "tau_ps"]


def run_deck(folder, schematic):
    """The deck by hand from its own folder, in a copy of the tree, the kit's models on the source path."""
    (folder / "benches" / "cfd").mkdir(parents=True)
    (folder / "cfd").mkdir(exist_ok=True)
    shutil.copy(DECK, folder / "benches" / "cfd")
    shutil.copy(GUARD, folder / "benches" / "cfd")
    if schematic != folder / "cfd" / SCHEMATIC.name:
        shutil.copy(schematic, folder / "cfd" / SCHEMATIC.name)
    (folder / ".spiceinit").write_text("set num_threads=1\n"
                                       f"setcs sourcepath = ( $sourcepath {NGSPICE / 'models'} )\n"
                                       f"osdi '{NGSPICE / 'osdi' / 'r3_cmc.osdi'}'\n")
    done = subprocess.run(["ngspice", "-b", "fraction.sp"], cwd=folder / "benches" / "cfd", capture_output=True,
                          text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder),
                                          "OMP_NUM_THREADS": "1"}, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"(?mi)^error", output), output
    figures = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)$", output))
    return {name: float(value) for name, value in figures.items()}


def test_schematic_fraction_at_tt(tmp_path):
    figures = run_deck(tmp_path, SCHEMATIC)
    for name in ("ferr_pct", "ferr_50mv_pct", "ferr_1v_pct"):
        assert abs(figures[name]) < 1e-3, name
    # Four segments of 535.9 ohm, body and heads
    assert figures["rin_kohm"] == pytest.approx(2.1438, abs=1e-3)
    assert 10 < figures["tau_ps"] < 50


def test_dropped_segment_fails_the_row_on_the_schematic(tmp_path):
    figures = run_deck(tmp_path, patched(tmp_path))
    assert figures["ferr_pct"] == pytest.approx(-100 / 3, abs=0.01)
    assert figures["tau_ps"] > 0


# ----------------------------------------------------------------------
# Hand estimate of the fraction's sigma
# ----------------------------------------------------------------------
def mismatch_terms():
    """smm_rsh (%), smm_w and smm_l (um^1.5) and rzspec of rppd, from the kit's mismatch models."""
    text = (NGSPICE / "models" / "resistors_mod_mismatch.lib").read_text()
    section = text.split(".subckt rppd", 1)[1].split(".ends rppd", 1)[0]
    found = {name: float(value) for name, value in re.findall(r"\+(smm_rsh|smm_w|smm_l|rzspec)=([0-9.e-]+)", section)}
    assert set(found) == {"smm_rsh", "smm_w", "smm_l", "rzspec"}
    return found


def hand_sigma_pct(w_nm, l_nm, per_half):
    terms = mismatch_terms()
    width, length = w_nm / 1000 + 0.006, l_nm / 1000        # instance W = w + 6 nm
    effective = width + 0.006                                 # the model's xw
    rsh = terms["smm_rsh"] / math.sqrt(width * length)
    w_term = 100 * terms["smm_w"] / math.sqrt(length) / effective
    l_term = 100 * terms["smm_l"] / math.sqrt(width) / length
    body = RSH_TYP * length / effective
    heads = 2 * terms["rzspec"] / (w_nm * 1e-9)
    unit = math.sqrt(rsh ** 2 + w_term ** 2 + l_term ** 2) * body / (body + heads)
    return unit / math.sqrt(per_half) / math.sqrt(2)


def test_hand_sigma_of_the_chosen_segments():
    _, w, l, halves = cfd_attenuator.sizes()
    sigma = hand_sigma_pct(w, l, len(halves["A"]) - 1)
    assert sigma == pytest.approx(0.138, abs=5e-4)
    assert 3 * sigma < 1

