# ----------------------------------------------------------------------
# build.py: record, GDS and netlist of one cell
# ----------------------------------------------------------------------

from . import gds, netlist


def build(record, root="build", command=netlist.COMMAND, netlists=None):
    paths = [record.write(f"{root}/records"), gds.write(record, f"{root}/gds"),
             netlist.write(record, netlists or f"{root}/netlists", command)]
    for path in paths:
        print(f"wrote {path}")
    return paths
