# ----------------------------------------------------------------------
# leaves.py: MOS and rppd leaves on SG13_dev PCells
# ----------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import kit


class LeafError(ValueError):
    """A leaf size that is off the grid or under the kit's minimum."""


def _check_size(what, value, minimum, step=kit.GRID):
    if not isinstance(value, int):
        raise LeafError(f"{what} = {value!r}: a size is an integer in nm")
    if value % kit.GRID:
        raise LeafError(f"{what} = {value} nm is off the {kit.GRID} nm grid")
    if value < minimum:
        raise LeafError(f"{what} = {value} nm is under the kit's minimum of {minimum} nm")
    if value % step:
        raise LeafError(f"{what} = {value} nm is not a multiple of {step} nm")


# ---------------------------------------------------------------- PCell geometry

_GEOMETRY = {}


def _pcell_shapes(pcell, params):
    # {layer name: [boxes]} as drawn by the kit's PCell, cached by parameters
    key = (pcell, tuple(sorted(params.items())))
    if key not in _GEOMETRY:
        layout = db.Layout()
        layout.dbu = kit.DBU_UM
        layout.technology_name = "sg13g2"
        kit.pcell_library()
        cell = layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise kit.KitError(f"the kit has no PCell {pcell}")
        found = {}
        for name, (number, datatype) in kit.LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index))
            found[name] = [box for box in (p.bbox() for p in region.each())]
            found[name + "_merged"] = region.merged().bbox()
        _GEOMETRY[key] = found
    return _GEOMETRY[key]


# ---------------------------------------------------------------- leaves

# Leaf coordinates are local, in nm. The core box (Activ, or the resistor
# body with its heads) sets the slot pitch.
@dataclasses.dataclass(frozen=True)
class Tap:
    x: int         # strap centre
    y: int         # where the strap leaves the leaf
    width: int
    sense: int     # +1 runs up, -1 runs down


@dataclasses.dataclass(frozen=True)
class MosLeaf:
    """One thick-oxide finger (ng = 1), source strap left, drain right, gate contact above."""
    kind: str      # "pmos" or "nmos"
    w: int         # finger width, nm
    l: int         # gate length, nm

    def __post_init__(self):
        if self.kind not in ("pmos", "nmos"):
            raise LeafError(f"MOS leaf kind {self.kind!r}: only pmos or nmos (the kit's hv devices)")
        minimum = kit.MOS_MIN[self.kind]
        _check_size(f"{self.kind} finger width w", self.w, max(minimum["w"], kit.FINGER_MIN), kit.FINGER_STEP)
        _check_size(f"{self.kind} length l", self.l, minimum["l"])

    terminals = ("d", "g", "s", "b")

    @property
    def model(self):
        return kit.MODELS[self.kind]

    @property
    def pcell(self):
        return kit.PCELLS[self.kind]

    @property
    def params(self):
        return {"w": kit.um(self.w), "l": kit.um(self.l), "ng": "1"}

    def spice_params(self):
        return {"w": kit.um(self.w), "l": kit.um(self.l), "ng": "1", "m": "1"}

    def _shapes(self):
        return _pcell_shapes(self.pcell, self.params)

    @property
    def core(self):
        # Activ, x 0 to its width, y 0 to w
        return self._shapes()["Activ_merged"]

    @property
    def gate(self):
        # Channel, the gate poly over Activ
        box = self._shapes()["GatPoly_merged"]
        return db.Box(box.left, 0, box.right, self.w)

    def _strips(self):
        strips = sorted((box for box in self._shapes()["Metal1"] if box.height() >= self.w // 2), key=lambda b: b.left)
        return strips[0], strips[-1]

    def extra_shapes(self):
        # Gate contact, poly raised above Activ with one contact and a Metal1 pad
        gate = self._shapes()["GatPoly_merged"]
        cx = gate.center().x
        half_cont = kit.RULES["Cnt.a"] // 2
        cont_y0 = self.w + 250          # 250 nm from Activ, over Cnt.f (110)
        cont_y1 = cont_y0 + kit.RULES["Cnt.a"]
        poly_top = cont_y1 + kit.RULES["Cnt.d"]
        pad = 130                       # Metal1 pad half width, 50 nm over the contact (M1.c1)
        return [
            ("GatPoly", db.Box(gate.left, gate.top, gate.right, poly_top)),
            ("GatPoly", db.Box(cx - half_cont - kit.RULES["Cnt.d"], self.w, cx + half_cont + kit.RULES["Cnt.d"], poly_top)),
            ("Cont", db.Box(cx - half_cont, cont_y0, cx + half_cont, cont_y1)),
            ("Metal1", db.Box(cx - pad, cont_y0 - 50, cx + pad, cont_y1 + 50)),
        ]

    def taps(self):
        gate = self._shapes()["GatPoly_merged"]
        source, drain = self._strips()
        cont_y1 = self.w + 250 + kit.RULES["Cnt.a"]
        return {
            "g": Tap(gate.center().x, cont_y1 + 50, 260, +1),
            "s": Tap(source.center().x, 0, source.width(), -1),
            "d": Tap(drain.center().x, 0, drain.width(), -1),
        }


@dataclasses.dataclass(frozen=True)
class RppdLeaf:
    """One straight rppd body (b = 0), terminal 1 head at the bottom, terminal 2 at the top."""
    w: int
    l: int
    kind: str = "rppd"

    def __post_init__(self):
        _check_size("rppd width w", self.w, kit.RPPD_MIN["w"])
        _check_size("rppd length l", self.l, kit.RPPD_MIN["l"])

    terminals = ("p", "n", "b")

    @property
    def model(self):
        return kit.MODELS["rppd"]

    @property
    def pcell(self):
        return kit.PCELLS["rppd"]

    @property
    def params(self):
        return {"w": kit.um(self.w), "l": kit.um(self.l), "b": "0"}

    def spice_params(self):
        return {"w": kit.um(self.w), "l": kit.um(self.l), "b": "0", "m": "1"}

    def _shapes(self):
        return _pcell_shapes(self.pcell, self.params)

    @property
    def core(self):
        # Body and both heads, the poly's extent
        return self._shapes()["GatPoly_merged"]

    @property
    def gate(self):
        # Body between the heads
        return db.Box(0, 0, self.w, self.l)

    def extra_shapes(self):
        return []

    def taps(self):
        heads = sorted(self._shapes()["Metal1"], key=lambda b: b.bottom)
        low, high = heads[0], heads[-1]
        return {"p": Tap(low.center().x, low.bottom, low.width(), -1),
                "n": Tap(high.center().x, high.top, high.width(), +1)}
