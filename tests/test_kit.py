# ----------------------------------------------------------------------
# test_kit.py: refusal of a kit that is not installed
# ----------------------------------------------------------------------

import pytest

from koral import kit, primitives
from koral.leaves import MosLeaf


def test_kit_not_on_machine_is_refused():
    with pytest.raises(kit.KitError) as caught:
        kit.check_kit("nokit")
    assert "nokit" in str(caught.value)


def test_array_on_nokit_is_refused():
    leaf = MosLeaf("pmos", 2000, 1000)
    with pytest.raises(kit.KitError):
        primitives.array("x", "ABBA", {"A": (leaf, {"d": "a", "g": "g", "s": "s"}),
                                           "B": (leaf, {"d": "b", "g": "g", "s": "s"})},
                             "vdd", "nwell", ["a", "b", "g", "s", "vdd"], kit_name="nokit")
