# ----------------------------------------------------------------------
# test_cell_names.py: cell names the generators accept or refuse
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from koral import primitives
from koral.build import build
from koral.primitives import CellNameError

GENERATORS = [primitives.pair, primitives.mirror, primitives.string, primitives.ring_p, primitives.ring_n]


@pytest.mark.parametrize("cell", ["my cell", "", "pair-a", "1pair", "_pair", "pär", "a" * 33, None])
def test_bad_name_is_refused_and_nothing_written(tmp_path, cell):
    with pytest.raises(CellNameError, match="cell name"):
        build(primitives.pair(cell), root=tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("generator", GENERATORS)
def test_every_generator_refuses_a_space(generator):
    with pytest.raises(CellNameError):
        generator("my cell")


@pytest.mark.parametrize("cell", ["pair_2", "P" + "a" * 31])
def test_good_name_names_gds_and_subckt(tmp_path, cell):
    build(primitives.pair(cell), root=tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{cell}.gds"))
    assert [top.name for top in layout.top_cells()] == [cell]
    subckt = [line for line in (tmp_path / "netlists" / f"{cell}.spice").read_text().splitlines()
              if line.startswith(".subckt")]
    assert subckt == [f".subckt {cell} inp inn dp dn tail vdd"]
