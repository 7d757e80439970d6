# ----------------------------------------------------------------------
# koral_ring_p.py: p-tap ring around one hv nmos
# ----------------------------------------------------------------------

from koral import primitives
from koral.build import build

RECORD = primitives.ring_p("koral_ring_p", w=2000, l=1000)

if __name__ == "__main__":
    build(RECORD)
