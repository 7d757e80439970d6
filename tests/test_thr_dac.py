# ----------------------------------------------------------------------
# test_thr_dac.py: the drawn DAC against its schematic
# ----------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

from koral.schematic import SchematicError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "dac"))
_spec = importlib.util.spec_from_file_location("thr_dac", ROOT / "dac" / "thr_dac.py")
thr_dac = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(thr_dac)

SCHEMATIC = ROOT / "dac" / "thr_dac.spice"


@pytest.fixture(scope="module")
def drawn():
    return thr_dac.dac()


def test_every_device_drawn(drawn):
    kinds = [d.kind for d in drawn.devices]
    assert kinds.count("rppd") == 544
    assert kinds.count("pmos") == 510 + 8
    assert kinds.count("nmos") == 8


def test_switch_nets_follow_the_schematic(drawn):
    (_, switches) = thr_dac.read_mux(SCHEMATIC)
    found = {d.name: d.nets for d in drawn.devices}
    for key in [(1, 0), (1, 1), (1, 255), (2, 17), (5, 15), (6, 3), (7, 2), (8, 1)]:
        name, d, g, s = switches[key]
        assert found[name] == {"d": d, "g": g, "s": s, "b": "vdd"}, name


def test_level_one_switches_beside_their_taps(drawn):
    pins = {p.net: p for p in drawn.pins}
    by_name = {d.name: d for d in drawn.devices}
    for tap, name in (("tap1", "XS1_0B"), ("tap64", "XS1_32A"), ("tap255", "XS1_127B")):
        switch = by_name[name]
        centre = switch.x - 540 if switch.mirror else switch.x + 540
        assert abs(centre - pins[tap].x) <= 100
        assert 0 < switch.y - pins[tap].y < 20000


def test_every_port_pinned_on_the_edge(drawn):
    left, bottom, right, top = drawn.boundary
    for port in drawn.ports:
        pins = [p for p in drawn.pins if p.net == port]
        assert pins, port
        assert any(min(p.x - left, right - p.x, p.y - bottom, top - p.y) <= thr_dac.EDGE_PIN for p in pins), port


def test_swapped_select_follows_into_the_layout(tmp_path):
    text = SCHEMATIC.read_text()
    swapped = text.replace("+ b0 b1 b2 b3 b4 b5 b6 b7\n+ b0b b1b", "+ b1 b0 b2 b3 b4 b5 b6 b7\n+ b1b b0b")
    assert swapped != text
    path = tmp_path / "thr_dac.spice"
    path.write_text(swapped)
    found = {d.name: d.nets.get("g") for d in thr_dac.dac(path).devices}
    assert (found["XS1_0A"], found["XS1_0B"], found["XS2_0A"]) == ("b1", "b1b", "b0")


@pytest.mark.parametrize("edit", [
    ("Xinv7 b7 b7b vdd vss thr_inv\n", ""),
    ("Xinv7 b7 b7b vdd vss thr_inv\n", "Xinv7 b7 b6b vdd vss thr_inv\n"),
    (".subckt thr_dac top bot", ".subckt thr_dac bot top"),
    ("XS8_0B out b7b m7_1 vdd", "XS8_0B out b7b m7_1 vss"),
    ("XS3_0A m3_0", "XS3_0C m3_0"),
    ("XS5_1B m5_1 b4b m4_3 vdd sg13_hv_pmos w=1u", "XS5_1B m5_1 b4b m4_3 vdd sg13_hv_pmos w=2u"),
])
def test_refused(tmp_path, edit):
    text = SCHEMATIC.read_text()
    assert edit[0] in text
    path = tmp_path / "thr_dac.spice"
    path.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(SchematicError):
        thr_dac.dac(path)


def test_missing_schematic_refused(tmp_path):
    with pytest.raises(SchematicError):
        thr_dac.dac(tmp_path / "none.spice")
