# ----------------------------------------------------------------------
# test_lef.py: LEF abstracts of the CFD blocks
# ----------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from koral import kit

ROOT  = Path(__file__).resolve().parents[1]
GDS   = ROOT / "build" / "gds"
VIEWS = ROOT / "views"
CELLS = ["cfd_frontend", "cfd_comparator", "cfd_attenuator"]

_spec = importlib.util.spec_from_file_location("lef", VIEWS / "lef.py")
lef = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lef)


def gds_of(cell):
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, `make cfd` builds it")
    return path


def nm(text):
    return round(float(text) * lef.MICRONS)


def pins_of(text):
    """Each PIN's name with its (layer, box) pieces, in the order of the file."""
    pins, name, layer = [], None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins.append((name, []))
        elif words[:1] == ["OBS"] or words[:2] == ["END", name]:
            name = None
        elif name and words[:1] == ["LAYER"]:
            layer = words[1]
        elif name and words[:1] == ["RECT"]:
            pins[-1][1].append((layer, db.Box(*(nm(word) for word in words[1:5]))))
    return pins


def labels_of(layout, top, port):
    points = []
    for name in lef.METALS:
        layer = lef.label_layer(layout, name)
        if layer is None:
            continue
        points += [(name, label.text_pos) for label in top.shapes(layer).each(db.Shapes.STexts)
                   if label.text_string == port]
    return points


def moved_label(cell, port, shift, tmp_path):
    layout = db.Layout()
    layout.read(str(gds_of(cell)))
    top = layout.cell(cell)
    (name, point), = labels_of(layout, top, port)
    layer = lef.label_layer(layout, name)
    label = next(shape for shape in top.shapes(layer).each(db.Shapes.STexts) if shape.text_string == port)
    label.text_pos = point + db.Vector(*shift)

    # The new place must hold no metal of the label's layer
    metal = top.shapes(lef.metal(layout, name))
    assert not list(metal.each_touching(db.Box(label.text_pos, label.text_pos)))

    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------
# Committed abstracts
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_generated_from_current_gds(cell):
    committed = VIEWS / f"{cell}.lef"
    assert committed.is_file(), f"{committed} is missing, views/lef.py writes it"
    assert committed.read_text() == lef.abstract(cell, gds_of(cell)), \
        f"{committed} differs from the GDS, rerun views/lef.py {cell}"


@pytest.mark.parametrize("cell", CELLS)
def test_each_port_once_on_its_metal(cell):
    layout = db.Layout()
    layout.read(str(gds_of(cell)))
    top = layout.cell(cell)
    ports = lef.ports_of(cell, ROOT / "cfd" / f"{cell}.spice")
    pins = pins_of((VIEWS / f"{cell}.lef").read_text())
    assert [name for name, _ in pins] == ports

    for port, pieces in pins:
        assert pieces, port
        for layer, box in pieces:
            metal = db.Region(top.begin_shapes_rec(lef.metal(layout, layer)))
            assert (db.Region(box) - metal).is_empty(), f"{port}: {box} leaves the {layer}"
        for layer, point in labels_of(layout, top, port):
            assert any(name == layer and box.contains(point) for name, box in pieces), \
                f"{port}: its label at {point} is under no PIN piece"


def test_macro_frame_from_outline():
    text = (VIEWS / "cfd_frontend.lef").read_text()
    layout = db.Layout()
    layout.read(str(gds_of("cfd_frontend")))
    top = layout.cell("cfd_frontend")
    outline = db.Region(top.shapes(layout.find_layer(*kit.LAYERS["prBoundary"]))).bbox()
    origin = re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()
    assert [nm(value) for value in origin] == [-outline.left, -outline.bottom]
    assert [nm(value) for value in size] == [outline.width(), outline.height()]
    assert "CLASS BLOCK ;" in text and "FOREIGN cfd_frontend 0 0 ;" in text


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell, port", [("cfd_attenuator", "in"), ("cfd_comparator", "inp")])
def test_label_off_its_metal_is_refused(cell, port, tmp_path):
    path = moved_label(cell, port, (0, 500), tmp_path)
    with pytest.raises(lef.LefError, match=f"label {port} .* lies on no Metal2"):
        lef.abstract(cell, path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="is missing"):
        lef.abstract("cfd_attenuator", tmp_path / "cfd_attenuator.gds")

    done = subprocess.run([sys.executable, str(VIEWS / "lef.py"), "--gds", str(tmp_path), "--out", str(tmp_path),
                           "cfd_attenuator"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode != 0
    assert "make cfd" in done.stderr
    assert not list(tmp_path.glob("*.lef"))
