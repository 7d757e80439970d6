"""koral_ring_n: a standalone n-well ring around one hv pmos (2 um / 1 um), bulk on the ring, terminals on ports.

Run: python cells/koral_ring_n.py  (writes build/records, build/gds and build/netlists)
"""

from koral import primitives
from koral.build import build

RECORD = primitives.ring_n("koral_ring_n", w=2000, l=1000)

if __name__ == "__main__":
    build(RECORD)
