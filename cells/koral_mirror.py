# ----------------------------------------------------------------------
# koral_mirror.py: interdigitated hv nmos 1:1 mirror in a p-tap ring
# ----------------------------------------------------------------------

from koral import primitives
from koral.build import build

RECORD = primitives.mirror("koral_mirror", pattern="DABBAD", w=2000, l=2000)

if __name__ == "__main__":
    build(RECORD)
