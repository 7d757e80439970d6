"""koral_ring_p: a standalone p-tap ring around one hv nmos (2 um / 1 um), terminals on ports.

Run: python cells/koral_ring_p.py  (writes build/records, build/gds and build/netlists)
"""

from koral import primitives
from koral.build import build

RECORD = primitives.ring_p("koral_ring_p", w=2000, l=1000)

if __name__ == "__main__":
    build(RECORD)
