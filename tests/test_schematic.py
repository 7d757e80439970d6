# ----------------------------------------------------------------------
# test_schematic.py: device sizes read from a subcircuit
# ----------------------------------------------------------------------

import pytest

from koral import schematic


def write(tmp_path, text):
    path = tmp_path / "block.spice"
    path.write_text(text)
    return path


def test_sizes_in_nm(tmp_path):
    path = write(tmp_path, "* block\n.subckt block a b vss\nXR1 a b vss rppd w=0.5u l=8.25u b=0\n.ends block\n")
    assert schematic.read(path, "block") == (["a", "b", "vss"], {"XR1": ("rppd", ["a", "b", "vss"], 500, 8250)})


@pytest.mark.parametrize("text, words", [
    (".subckt block a b\nXR1 a b vss rppd w=1u l=2u\n.ends block\n", "first line must be a comment"),
    ("* block\n.subckt other a b\nXR1 a b vss rppd w=1u l=2u\n.ends other\n", "no subcircuit block"),
    ("* block\n.subckt block a b\nXR1 a b vss rppd l=2u\n.ends block\n", "has no w and l"),
    ("* block\n.subckt block a b\nXR1 a b vss rppd w=1.2345u l=2u\n.ends block\n", "whole number of nm"),
])
def test_schematics_that_cant_be_read(tmp_path, text, words):
    with pytest.raises(schematic.SchematicError, match=words):
        schematic.read(write(tmp_path, text), "block")


def test_missing_file_fails(tmp_path):
    with pytest.raises(schematic.SchematicError):
        schematic.read(tmp_path / "none.spice", "block")
