# ----------------------------------------------------------------------
# test_patterns.py: pattern and leaf size errors
# ----------------------------------------------------------------------

import pytest

from koral import primitives
from koral.build import build
from koral.leaves import LeafError, MosLeaf
from koral.patterns import PatternError, parse


def test_two_row_grid_parses_with_spaces():
    assert parse(" DABBAD / DBAABD ", "AB") == [list("DABBAD"), list("DBAABD")]


@pytest.mark.parametrize("pattern, words", [
    ("DACBAD", "unknown letter C"),
    ("DABBAD/DBAAB", "unequal length"),
    ("", "is empty"),
    (" / ", "is empty"),
    ("DABBAD//DBAABD", "row 1 is empty"),
    ("DAAD", "group B has a leaf but no slot"),
])
def test_bad_pattern_names_pattern_and_fault(pattern, words):
    with pytest.raises(PatternError) as caught:
        parse(pattern, "AB")
    assert words in str(caught.value)
    assert repr(pattern) in str(caught.value)


@pytest.mark.parametrize("w, l, words", [
    (2003, 1000, "off the 5 nm grid"),
    (2000, 1002, "off the 5 nm grid"),
    (500, 1000, "under the kit's minimum"),
    (2000, 300, "under the kit's minimum"),
    (2055, 1000, "not a multiple of 10 nm"),
])
def test_bad_leaf_size(w, l, words):
    with pytest.raises(LeafError) as caught:
        MosLeaf("pmos", w, l)
    assert words in str(caught.value)


def test_bad_input_writes_nothing(tmp_path):
    with pytest.raises(PatternError):
        build(primitives.pair("bad_pair", pattern="DABXAD"), root=tmp_path)
    assert not any(tmp_path.iterdir())
