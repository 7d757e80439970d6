"""koral_mirror: interdigitated hv nmos 1:1 mirror, 2 + 2 fingers of 2 um / 2 um, end dummies, p-tap ring.

Run: python cells/koral_mirror.py  (writes build/records, build/gds and build/netlists)
"""

from koral import primitives
from koral.build import build

RECORD = primitives.mirror("koral_mirror", pattern="DABBAD", w=2000, l=2000)

if __name__ == "__main__":
    build(RECORD)
