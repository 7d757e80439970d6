# ----------------------------------------------------------------------
# record.py: placement record, the one source of GDS and netlist
# ----------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path


# Every coordinate is an integer in nm
@dataclasses.dataclass
class Slot:
    row: int
    col: int
    letter: str          # group letter, or D for a dummy
    device: str          # the device placed in it
    x: int               # slot centre
    y: int


@dataclasses.dataclass
class Device:
    name: str            # instance name in the netlist, e.g. XA1
    group: str           # group letter, D for a dummy
    kind: str            # pmos, nmos, rppd
    model: str           # the kit's model name
    pcell: str           # the SG13_dev PCell
    params: dict         # PCell parameters, strings such as '2u'
    spice: dict          # netlist parameters
    nets: dict           # terminal -> net, in the model's pin order
    x: int               # PCell origin
    y: int
    mirror: bool = False # PCell mirrored about its vertical axis (x to -x) before the move


@dataclasses.dataclass
class Shape:
    layer: str           # a name of kit.LAYERS
    box: list            # [left, bottom, right, top]
    net: str = ""


@dataclasses.dataclass
class Ring:
    kind: str            # "ptap" or "nwell"
    net: str
    hole: list           # the box the ring encloses: [left, bottom, right, top]
    shapes: list         # Shape


@dataclasses.dataclass
class Pin:
    net: str
    layer: str           # a metal of kit.LAYERS
    x: int
    y: int


@dataclasses.dataclass
class Record:
    cell: str
    kit: str
    pattern: str
    ports: list
    devices: list = dataclasses.field(default_factory=list)
    slots: list = dataclasses.field(default_factory=list)
    wires: list = dataclasses.field(default_factory=list)
    rings: list = dataclasses.field(default_factory=list)
    pins: list = dataclasses.field(default_factory=list)
    boundary: list = None  # the cell's outline for abutment, [left, bottom, right, top]

    # JSON under build/records, for inspection
    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        rings = [Ring(**{**ring, "shapes": [Shape(**s) for s in ring["shapes"]]}) for ring in data.pop("rings")]
        return cls(devices=[Device(**d) for d in data.pop("devices")], slots=[Slot(**s) for s in data.pop("slots")],
                   wires=[Shape(**w) for w in data.pop("wires")], rings=rings,
                   pins=[Pin(**p) for p in data.pop("pins")], **data)

    def write(self, folder="build/records"):
        path = Path(folder) / f"{self.cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.to_json() + "\n")
        return path

    @classmethod
    def read(cls, path):
        return cls.from_json(Path(path).read_text())
