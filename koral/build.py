# ----------------------------------------------------------------------
# build.py: record, GDS and netlist of one cell
# ----------------------------------------------------------------------

import sys

from . import gds, kit, netlist
from .compose import ComposeError
from .leaves import LeafError
from .links import BlockError
from .patterns import PatternError
from .primitives import CellNameError
from .rings import RingError
from .router import RouteError
from .schematic import SchematicError
from .tiler import TilerError

# Every refusal of a drawing, each with a message that names the fault
REFUSALS = (SchematicError, LeafError, PatternError, TilerError, RouteError, RingError, BlockError,
            ComposeError, CellNameError, kit.KitError)

# The primitives' [[rebuilt]] check compares every netlist under build/netlists with the committed
# ones, so a block's own netlist, which LVS does not read, goes apart.
BLOCK_NETLISTS = "build/cfd/netlists"


def build(record, root="build", command=netlist.COMMAND, netlists=None):
    paths = [record.write(f"{root}/records"), gds.write(record, f"{root}/gds"),
             netlist.write(record, netlists or f"{root}/netlists", command)]
    for path in paths:
        print(f"wrote {path}")
    return paths


def main(name, draw, command, netlists=BLOCK_NETLISTS):
    """A block script's entry: draw the record and build it, or print the refusal and exit 1."""
    try:
        record = draw()
    except REFUSALS as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    return build(record, command=command, netlists=netlists)
