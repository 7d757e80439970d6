"""koral_string: rppd ladder, f = 0.5, 4 + 4 units of 2 um x 10 um, interleaved ABBAABBA, end dummies, p-tap ring.

Run: python cells/koral_string.py  (writes build/records, build/gds and build/netlists)
"""

from koral import primitives
from koral.build import build

RECORD = primitives.string("koral_string", units_per_half=4, w=2000, l=10000)

if __name__ == "__main__":
    build(RECORD)
