# ----------------------------------------------------------------------
# test_build.py: a block script's entry
# ----------------------------------------------------------------------

import pytest

from koral import build, primitives
from koral.patterns import PatternError


def test_a_drawn_record_is_built(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    paths = build.main("t_mirror", lambda: primitives.mirror("t_mirror"), "make t", netlists="out/netlists")
    assert [path.name for path in paths] == ["t_mirror.json", "t_mirror.gds", "t_mirror.spice"]
    assert "make t" in paths[2].read_text()


@pytest.mark.parametrize("refusal", [PatternError("pattern 'DAXD': unknown letter X"),
                                     primitives.CellNameError("cell name '1x'")])
def test_a_refusal_exits_1_with_its_message(tmp_path, monkeypatch, capsys, refusal):
    monkeypatch.chdir(tmp_path)

    def draw():
        raise refusal
    with pytest.raises(SystemExit) as stop:
        build.main("t_block", draw, "make t")
    assert stop.value.code == 1
    assert capsys.readouterr().err.strip() == f"t_block: {refusal}"
    assert not (tmp_path / "build").exists()


def test_an_internal_error_is_not_taken_for_a_refusal(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    def draw():
        raise KeyError("pair")
    with pytest.raises(KeyError):
        build.main("t_block", draw, "make t")
