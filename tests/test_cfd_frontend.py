# ----------------------------------------------------------------------
# test_cfd_frontend.py: front end and the comparator's edge pins
# ----------------------------------------------------------------------

import importlib.util
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cfd" / "cfd_frontend.spice"
BLOCKS    = ("cfd_stage.spice", "cfd_bias.spice", "cfd_trim.spice", "cfd_comparator.spice", "cfd_attenuator.spice")


def load(name):
    sys.path.insert(0, str(ROOT / "cfd"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "cfd" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sys.path.pop(0)
    return module


cfd_frontend = load("cfd_frontend")
cfd_comparator = load("cfd_comparator")


@pytest.fixture(scope="module")
def record():
    return cfd_frontend.frontend()


@pytest.fixture(scope="module")
def comparator():
    return cfd_comparator.comparator()


def edited(tmp_path, old, new):
    for name in BLOCKS:
        (tmp_path / name).write_text((ROOT / "cfd" / name).read_text())
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "cfd_frontend.spice"
    path.write_text(text.replace(old, new))
    return path


def side(pin, boundary):
    """The edge a pin stands on, or None for a pin inside the cell."""
    left, bottom, right, top = boundary
    gaps = {"west": pin.x - left, "east": right - pin.x, "south": pin.y - bottom, "north": top - pin.y}
    edge = min(gaps, key=gaps.get)
    return edge if gaps[edge] <= cfd_comparator.EDGE_PIN else None


def port_sides(record):
    found = {}
    for pin in record.pins:
        if pin.net in record.ports:
            found.setdefault(pin.net, set()).add(side(pin, record.boundary))
    return found


# ---------------------------------------------------------------- edge pins

def test_comparator_ports_on_their_edges(comparator):
    sides = port_sides(comparator)
    assert sides == {"inp": {"west"}, "inn": {"west"}, "outp": {"east"}, "outn": {"east"},
                     **{net: {"south"} for net in ("iref", "t0", "t1", "t2", "t3", "ts", "vdd", "vss")}}


def test_frontend_ports_on_their_edges(record):
    assert record.ports == ["dly", "pk", "ref", "outp", "outn", "iref", "t0", "t1", "t2", "t3", "ts", "vdd", "vss"]
    sides = port_sides(record)
    assert sides == {"dly": {"west"}, "pk": {"west"}, "ref": {"west"}, "outp": {"east"}, "outn": {"east"},
                     **{net: {"south"} for net in ("iref", "t0", "t1", "t2", "t3", "ts", "vdd", "vss")}}


def test_one_pin_a_port(record):
    count = Counter(pin.net for pin in record.pins if pin.net in record.ports)
    assert set(count.values()) == {1}


# ---------------------------------------------------------------- placement

def test_every_device_is_placed(record, comparator):
    mine = Counter(d.name.split("_")[0] for d in record.devices if d.group != "D")
    assert mine == {"Xxcmp": sum(d.group != "D" for d in comparator.devices), "Xxatt": 4}


def test_attenuator_inside_the_comparator_outline(record, comparator):
    attenuator = [d for d in record.devices if d.name.startswith("Xxatt_")]
    left, bottom, right, top = comparator.boundary
    assert record.boundary == comparator.boundary
    assert all(left < d.x < right and bottom < d.y < top for d in attenuator)


def test_attenuator_output_reaches_the_negative_input(record):
    risers = [s for s in record.wires if s.net == "att" and s.layer == "Metal3"]
    assert len(risers) == 1
    inn = [s for s in record.wires if s.net == "att" and s.layer == "Metal2" and s.box[0] == record.boundary[0]]
    assert inn and risers[0].box[3] >= inn[0].box[1]


# ---------------------------------------------------------------- schematics that can't be drawn

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cfd_frontend.FrontendError):
        cfd_frontend.frontend(tmp_path / "none.spice")


@pytest.mark.parametrize("old, new, words", [
    ("XATT pk att ref vss", "XATT pk mid ref vss", "is not the comparator's negative input"),
    ("XATT pk att ref vss", "XATT pk att ref vdd", "ground vdd is not the comparator's vss"),
    ("XATT pk att ref vss cfd_attenuator\n",
     "XATT pk att ref vss cfd_attenuator\nXATT2 pk att ref vss cfd_attenuator\n", "has 1 and 2"),
    ("XCMP dly att", "RX dly att 1k\nXCMP dly att", "is not the comparator or the attenuator"),
])
def test_schematics_that_are_refused(tmp_path, old, new, words):
    with pytest.raises(cfd_frontend.FrontendError, match=words):
        cfd_frontend.frontend(edited(tmp_path, old, new))
