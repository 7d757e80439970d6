# ----------------------------------------------------------------------
# test_cfd_frontend_plots.py: input of the walk plot
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

_spec = importlib.util.spec_from_file_location("walk_plots", ROOT / "doc" / "datasheets" / "cfd_frontend_plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def test_triggers_by_corner():
    found = plots.triggers(CASES / "walk_good.txt")
    assert found["tt"][0] == pytest.approx([1241.9, 1187.2, 1135.2, 1073.1])
    assert found["ss"][1] == pytest.approx(190.88)
    assert found["ff"][0][-1] == pytest.approx(959.76)


@pytest.mark.parametrize("old, new", [
    ("trig_100mv_ps=1187.2", "trig_100mv_ps=1187.x"),
    ("trig_500mv_ps=959.76, ", ""),
    ("walk ss:", "walk sss:"),
    (", walk_ps=168.77", ""),
])
def test_walk_output_that_cant_be_read(tmp_path, old, new):
    text = (CASES / "walk_good.txt").read_text()
    assert old in text
    path = tmp_path / "walk.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plots.PlotError):
        plots.triggers(path)


def test_missing_walk_output_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no walk output"):
        plots.triggers(tmp_path / "none.txt")
