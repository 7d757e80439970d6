# ----------------------------------------------------------------------
# schematic.py: device sizes read from a SPICE subcircuit
# ----------------------------------------------------------------------

import re
from decimal import Decimal

from spicelib import SpiceEditor
from spicelib.utils.detect_encoding import EncodingDetectError

SCALE = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"), "u": Decimal("1e-6"),
         "m": Decimal("1e-3"), "": Decimal(1)}


class SchematicError(ValueError):
    """A schematic that a layout can't be drawn from."""


def nm(value):
    """A length such as 2.5u in whole nm."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", str(value).strip().lower())
    if not match:
        raise SchematicError(f"size {value!r} is not a length such as 2.5u")
    metres = Decimal(match.group(1)) * SCALE[match.group(2)]
    length = metres * Decimal("1e9")
    if length != length.to_integral_value():
        raise SchematicError(f"size {value!r} is not a whole number of nm")
    return int(length)


def subcircuit(path, cell):
    try:
        editor = SpiceEditor(str(path), include_file=True)
        circuit = editor.get_subcircuit_named(cell)
    except (OSError, SyntaxError, KeyError) as error:
        raise SchematicError(f"{path}: {error}") from None
    except EncodingDetectError:
        # spicelib takes a netlist only if it begins with a comment or a .title line
        raise SchematicError(f"{path}: the first line must be a comment (*) or .title") from None
    if circuit is None:
        raise SchematicError(f"{path} holds no subcircuit {cell}")
    return circuit, str(circuit.netlist[0]).split()[2:]


def ports(path, cell):
    """A subcircuit's ports in order."""
    return subcircuit(path, cell)[1]


def blocks(path, cell, kinds, what):
    """Ports and the instances of a composed cell by subcircuit: (ports, {kind: [(name, nodes)]}).

    Every element must be an X instance of one of kinds; what names the cell in the refusal.
    """
    circuit, ports = subcircuit(path, cell)
    found = {kind: [] for kind in kinds}
    for name in circuit.get_components():
        value = str(circuit.get_component_value(name))
        if not name.upper().startswith("X") or value not in found:
            raise SchematicError(f"{path}: {name} ({value}) is not {what}; {cell} places drawn blocks only")
        found[value].append((name, list(circuit.get_component_nodes(name))))
    return ports, found


def read(path, cell):
    """Ports and devices of a subcircuit: (ports, {name: (model, nodes, w_nm, l_nm)})."""
    circuit, ports = subcircuit(path, cell)

    devices = {}
    for name in circuit.get_components():
        parameters = circuit.get_component_parameters(name)
        model = str(circuit.get_component_value(name))
        nodes = circuit.get_component_nodes(name)
        if "w" not in parameters or "l" not in parameters:
            raise SchematicError(f"{path}: {name} has no w and l")
        devices[name] = (model, nodes, nm(parameters["w"]), nm(parameters["l"]))
    return ports, devices


def sized(devices, names, model, nodes, block):
    """The one (w, l) in nm of the devices named, each of the model on exactly these nodes."""
    if not names:
        raise SchematicError(f"the schematic has no device for {model} on {' '.join(nodes)}")
    for name in names:
        if name not in devices:
            raise SchematicError(f"no device {name} in the schematic")
        found_model, found_nodes, _, _ = devices[name]
        if found_model != model or list(found_nodes) != list(nodes):
            raise SchematicError(f"{name} is {found_model} on {' '.join(found_nodes)}, the {block} is drawn for "
                                 f"{model} on {' '.join(nodes)}")
    sizes = {devices[name][2:] for name in names}
    if len(sizes) != 1:
        raise SchematicError(f"devices {', '.join(names)} differ in size: {sorted(sizes)}")
    (w, l), = sizes
    return w, l
