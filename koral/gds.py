# ----------------------------------------------------------------------
# gds.py: placement record to GDS
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from . import kit


def layout_of(record):
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    layout.technology_name = "sg13g2"
    kit.pcell_library(record.kit)
    top = layout.create_cell(record.cell)
    layers = {name: layout.layer(*spec) for name, spec in kit.LAYERS.items()}

    # Kit PCells, one variant a parameter set
    variants = {}
    for device in record.devices:
        key = (device.pcell, tuple(sorted(device.params.items())))
        if key not in variants:
            variants[key] = layout.create_cell(device.pcell, "SG13_dev", dict(device.params))
            if variants[key] is None:
                raise kit.KitError(f"the kit has no PCell {device.pcell}")
        turn = db.Trans.M90 if device.mirror else db.Trans.R0
        top.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(turn, device.x, device.y)))

    # Wires and rings
    for shape in record.wires + [s for ring in record.rings for s in ring.shapes]:
        if shape.layer not in layers:
            raise kit.KitError(f"{record.cell}: layer {shape.layer!r} is not one of the kit's layers Koral draws")
        top.shapes(layers[shape.layer]).insert(db.Box(*shape.box))

    # Outline for abutment
    if record.boundary:
        top.shapes(layers["prBoundary"]).insert(db.Box(*record.boundary))

    # Port labels on their metal, in the top cell
    for pin in record.pins:
        number, _ = kit.LAYERS[pin.layer]
        label = layout.layer(number, kit.LABEL_PURPOSE)
        top.shapes(label).insert(db.Text(pin.net, db.Trans(pin.x, pin.y)))
    return layout, top


def write(record, folder="build/gds"):
    layout, top = layout_of(record)
    path = Path(folder) / f"{record.cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # Written without time stamps to keep rebuilds byte-identical
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
