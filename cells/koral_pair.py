"""koral_pair: common-centroid hv pmos pair, 4 + 4 fingers of 2 um / 1 um, end dummies, n-well ring.

Run: python cells/koral_pair.py  (writes build/records, build/gds and build/netlists)
"""

from koral import primitives
from koral.build import build

RECORD = primitives.pair("koral_pair", pattern="DABBAD/DBAABD", w=2000, l=1000)

if __name__ == "__main__":
    build(RECORD)
