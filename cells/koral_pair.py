# ----------------------------------------------------------------------
# koral_pair.py: common-centroid hv pmos pair in an n-well ring
# ----------------------------------------------------------------------

from koral import primitives
from koral.build import build

RECORD = primitives.pair("koral_pair", pattern="DABBAD/DBAABD", w=2000, l=1000)

if __name__ == "__main__":
    build(RECORD)
