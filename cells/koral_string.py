# ----------------------------------------------------------------------
# koral_string.py: interleaved rppd half divider in a p-tap ring
# ----------------------------------------------------------------------

from koral import primitives
from koral.build import build

RECORD = primitives.string("koral_string", units_per_half=4, w=2000, l=10000)

if __name__ == "__main__":
    build(RECORD)
