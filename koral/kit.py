# ----------------------------------------------------------------------
# kit.py: IHP SG13G2 layers, rules and PCell library
# ----------------------------------------------------------------------

import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU_UM = 0.001       # 1 nm database unit, every length below is an integer in nm
GRID = 5             # every coordinate and size is a multiple of 5 nm

# ---------------------------------------------------------------- layers

# (layer, datatype) in the kit's GDS map
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock":    (111, 0),
    "prBoundary":  (189, 0),
}
LABEL_PURPOSE = 25   # net labels sit on their metal's layer with this datatype

# ---------------------------------------------------------------- rules

# Only the rules the generators need, in nm, named as in "SG13G2 Layout Rules".
# The kit's DRC deck, run by signoff, checks the full set, but reports no Mn.e between two separate
# lines: links.check_spacing holds Mn.e.
RULES = {
    "Act.b":  210,  # Activ space
    "Gat.c":  180,  # GatPoly extension over Activ (end cap)
    "Cnt.a":  160,  # Cont size
    "Cnt.b":  180,  # Cont space
    "Cnt.c":  70,   # Activ enclosure of Cont
    "Cnt.d":  70,   # GatPoly enclosure of Cont
    "Cnt.f":  110,  # Cont on GatPoly space to Activ
    "M1.a":   160,  # Metal1 width
    "M1.b":   180,  # Metal1 space
    "M1.c1":  50,   # Metal1 end-of-line enclosure of Cont
    "V1.a":   190,  # Via1 size
    "V1.b":   220,  # Via1 space
    "V1.c1":  50,   # Metal1 end-of-line enclosure of Via1
    "Vn.a":   190,  # Via2 size
    "Mn.a":   200,  # Metal2/3 width
    "Mn.b":   210,  # Metal2/3 space
    "Mn.c1":  50,   # Metaln end-of-line enclosure of Via(n-1)
    "Mn.e":   240,  # Metal2/3 space beside a line wider than 390 nm, over a run of more than 1 um
    "NW.c1":  620,  # NWell enclosure of p+ Activ (thick oxide)
    "NW.e1":  620,  # NWell enclosure of n+ Activ tie (thick oxide)
    "NW.d1":  620,  # NWell space to n+ Activ outside (thick oxide)
    "pSD.c":  180,  # pSD enclosure of p+ Activ
    "pSD.d":  180,  # pSD space to n+ Activ
    "TGO.a":  270,  # ThickGateOx extension over Activ
    "Rppd.c": 200,  # rppd: SalBlock space to Cont
}

# ---------------------------------------------------------------- devices

# PCell minima of the thick-oxide devices, nm
MOS_MIN = {"pmos": {"w": 300, "l": 400}, "nmos": {"w": 300, "l": 450}}
RPPD_MIN = {"w": 500, "l": 500}

# Schematics give finger widths in multiples of 0.1 um, at least 0.6 um, so a
# 30 % wider or a half-width device (the planted faults) still has fingers of
# 0.3 um or more on the 10 nm grid, which is what the leaves accept.
FINGER_STEP = 10
FINGER_MIN = 600

MODELS = {"pmos": "sg13_hv_pmos", "nmos": "sg13_hv_nmos", "rppd": "rppd"}
PCELLS = {"pmos": "pmosHV", "nmos": "nmosHV", "rppd": "rppd"}


class KitError(ValueError):
    """A kit that is not on this machine, or a size the kit can't draw."""


# ---------------------------------------------------------------- kit and PCells

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check_kit(name=KIT):
    if name != KIT:
        raise KitError(f"kit {name!r} is not one Koral draws for: only {KIT} (thick-oxide devices)")
    folder = pdk_root() / name
    if not (folder / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit {name!r} is not on this machine: no {folder}/libs.tech/klayout (set PDK_ROOT)")
    return folder


_LIBRARY = None


def pcell_library(name=KIT):
    global _LIBRARY
    if _LIBRARY is None:
        python = check_kit(name) / "libs.tech" / "klayout" / "python"
        for path in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(path) not in sys.path:
                sys.path.append(str(path))
        os.environ.setdefault("KLAYOUT_PATH", str(python.parent))

        # The kit's library writes preprocessed modules under fixed names in the temporary
        # folder. A private folder keeps builds that run side by side (signoff's faults) apart.
        saved, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="koral-pcells-")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = saved

        _LIBRARY = db.Library.library_by_name("SG13_dev")
        if _LIBRARY is None:
            raise KitError("the kit's SG13_dev PCell library did not load")
    return _LIBRARY


# ---------------------------------------------------------------- units

def um(value_nm):
    # nm to the '2u' form of PCell and netlist parameters
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def snap(value_nm):
    return int(round(value_nm / GRID)) * GRID
