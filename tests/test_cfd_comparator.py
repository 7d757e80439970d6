# ----------------------------------------------------------------------
# test_cfd_comparator.py: the compiler places the drawn blocks
# ----------------------------------------------------------------------

import importlib.util
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cfd" / "cfd_comparator.spice"

sys.path.insert(0, str(ROOT / "cfd"))
_spec = importlib.util.spec_from_file_location("cfd_comparator", ROOT / "cfd" / "cfd_comparator.py")
cfd_comparator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cfd_comparator)
sys.path.pop(0)


@pytest.fixture(scope="module")
def record():
    return cfd_comparator.comparator()


def edited(tmp_path, old, new):
    """A copy of the comparator schematic beside copies of the blocks it includes, old put as new."""
    for name in ("cfd_stage.spice", "cfd_bias.spice", "cfd_trim.spice"):
        (tmp_path / name).write_text((ROOT / "cfd" / name).read_text())
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "cfd_comparator.spice"
    path.write_text(text.replace(old, new))
    return path


# ---------------------------------------------------------------- the committed schematic

def test_cascade_in_order():
    ports, chain, bias, trim = cfd_comparator.read_schematic()
    assert ports == ["inp", "inn", "outp", "outn", "iref", "t0", "t1", "t2", "t3", "ts", "vdd", "vss"]
    assert [name for name, _ in chain] == ["X1", "X2", "X3", "X4", "X5"]
    assert bias[0] == "XBIAS" and trim[0] == "XTRIM"


def test_every_device_of_the_blocks_is_placed(record):
    found = Counter(d.name.split("_")[0] for d in record.devices if d.group != "D")
    assert found == {"Xx1": 21, "Xx2": 21, "Xx3": 21, "Xx4": 21, "Xx5": 21, "Xxbias": 19, "Xxtrim": 48}


def test_stages_abut_and_inter_stage_nets_are_labelled(record):
    labels = {pin.net for pin in record.pins}
    assert {"inp", "inn", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n", "outp", "outn"} <= labels
    # Stage k's outputs and stage k + 1's inputs are one label each, at the shared edge
    for k in range(1, 5):
        at = sorted({(p.x, p.y) for p in record.pins if p.net == f"o{k}p"})
        assert len({x for x, _ in at if abs(x - at[0][0]) < 1000}) == 2


def test_trim_outputs_come_down_as_a_pair(record):
    risers = {net: [s.box for s in record.wires if s.net == net and s.layer == "Metal3" and s.box[1] < 0]
              for net in ("o1p", "o1n")}
    (p,), (n,) = risers["o1p"], risers["o1n"]
    assert p[0] - n[2] == 700 or n[0] - p[2] == 700


# ---------------------------------------------------------------- schematics that can't be compiled

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cfd_comparator.CompilerError):
        cfd_comparator.read_schematic(tmp_path / "none.spice")


@pytest.mark.parametrize("old, new, words", [
    ("X3   o2p o2n", "X3   o2n o2p", "take o2p and o2n"),
    ("X5   o4p o4n   outp outn", "X5   o4p o4n   outn outp", "not the outputs"),
    ("XTRIM iref t0 t1 t2 t3 ts o1p o1n", "XTRIM iref t0 t1 t2 t3 ts o2p o2n", "not stage 1's outputs"),
    ("X4   o3p o3n   o4p o4n   pbias vdd vss", "X4   o3p o3n   o4p o4n   vdd vdd vss", "share pbias"),
    ("X2   o1p o1n   o2p o2n   pbias vdd vss cfd_stage\n", "", "the comparator places 5 stages"),
    ("XBIAS pbias vdd vss cfd_bias", "XBIAS pbias vdd vss cfd_trim", "the comparator places"),
])
def test_schematics_that_are_refused(tmp_path, old, new, words):
    with pytest.raises(cfd_comparator.CompilerError, match=words):
        cfd_comparator.read_schematic(edited(tmp_path, old, new))


def test_a_device_of_its_own_is_refused(tmp_path):
    path = edited(tmp_path, ".ends cfd_comparator", "XR1 inp vss vss rppd w=1u l=10u b=0\n.ends cfd_comparator")
    with pytest.raises(cfd_comparator.CompilerError, match="drawn blocks only"):
        cfd_comparator.read_schematic(path)
