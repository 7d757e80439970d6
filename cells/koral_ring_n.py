# ----------------------------------------------------------------------
# koral_ring_n.py: n-well ring around one hv pmos
# ----------------------------------------------------------------------

from koral import primitives
from koral.build import build

RECORD = primitives.ring_n("koral_ring_n", w=2000, l=1000)

if __name__ == "__main__":
    build(RECORD)
