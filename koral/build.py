# ----------------------------------------------------------------------
# build.py: record, GDS and netlist of one cell
# ----------------------------------------------------------------------

from . import gds, netlist


def build(record, root="build"):
    paths = [record.write(f"{root}/records"), gds.write(record, f"{root}/gds"), netlist.write(record, f"{root}/netlists")]
    for path in paths:
        print(f"wrote {path}")
    return paths
