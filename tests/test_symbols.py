# ----------------------------------------------------------------------
# test_symbols.py: xschem symbols against their subcircuits' ports
# ----------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
SPICE = ROOT / "cfd"
VIEWS = ROOT / "views"
CELLS = ["cfd_frontend", "cfd_comparator", "cfd_attenuator", "thr_dac"]

OUTPUTS  = {"outp", "outn", "out"}
SUPPLIES = {"vdd", "vss"}
LABELS   = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
PATH     = "/usr/local/bin:/usr/bin:/bin"

_spec = importlib.util.spec_from_file_location("symbols", VIEWS / "symbols.py")
symbols = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(symbols)


def ports(cell):
    return symbols.ports_of(cell, symbols.source(cell))


def pins_of(text):
    """Each pin's name, direction and centre, in the order of the file."""
    pins = []
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", text):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
        pins.append((attributes["name"], attributes["dir"], (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


# ---------------------------------------------------------------- netlist of one instance

def one_instance(symbol):
    """A schematic with the symbol at the origin and each pin on a label named after the pin."""
    lines = [f"v {{{symbols.VERSION}}}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]

    # Inputs go on ipin labels, which drive them. On lab_pin xschem reports them undriven and exits 10.
    for i, (name, kind, x, y) in enumerate(pins_of(symbol.read_text()), 1):
        lines.append(f"C {{{LABELS[kind]}}} {x:g} {y:g} 0 0 {{name=p{i} lab={name}}}")
    return "\n".join(lines) + "\n"


def instance_line(folder, symbol):
    """Nodes and subcircuit of x1 in xschem's SPICE netlist of the one-instance schematic."""
    # A home of its own, so that no user xschemrc changes the netlist
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)

    schematic = folder / "top.sch"
    schematic.write_text(one_instance(symbol))
    log = folder / "xschem.log"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "-o", str(folder), "-l", str(log),
                           "--tcl", "set undo_type memory", str(schematic)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          env={"PATH": PATH, "HOME": str(home)}, timeout=30)
    output = done.stdout + done.stderr + (log.read_text() if log.exists() else "")
    assert done.returncode == 0, output

    netlist = re.sub(r"\n\+", " ", (folder / "top.spice").read_text())
    found = [line.split() for line in netlist.splitlines() if line.split()[:1] == ["x1"]]
    assert len(found) == 1, netlist
    return found[0][1:-1], found[0][-1]


def mismatches(nodes, names):
    if len(nodes) != len(names):
        return [f"{len(nodes)} pins for {len(names)} ports"]
    return [f"pin {i} is on {node}, port {i} is {name}"
            for i, (node, name) in enumerate(zip(nodes, names), 1) if node != name]


def exchanged(text, first, second):
    swap = {first: second, second: first}
    return re.sub(r"(?m)^(B 5 .*\{name=)(\w+)", lambda match: match.group(1) + swap.get(match.group(2), match.group(2)),
                  text)


@pytest.mark.parametrize("cell", CELLS)
def test_the_instance_carries_the_ports_in_order(tmp_path, cell):
    nodes, subcircuit = instance_line(tmp_path, VIEWS / f"{cell}.sym")
    assert subcircuit == cell
    assert mismatches(nodes, ports(cell)) == []


@pytest.mark.parametrize("cell", CELLS)
def test_two_exchanged_pins_are_caught(tmp_path, cell):
    first, second = ports(cell)[:2]
    symbol = tmp_path / f"{cell}.sym"
    symbol.write_text(exchanged((VIEWS / f"{cell}.sym").read_text(), first, second))

    nodes, _ = instance_line(tmp_path, symbol)
    assert mismatches(nodes, ports(cell)) == [f"pin 1 is on {second}, port 1 is {first}",
                                              f"pin 2 is on {first}, port 2 is {second}"]


# ---------------------------------------------------------------- drawing

@pytest.mark.parametrize("cell", CELLS)
def test_pins_sit_on_their_sides(cell):
    text = (VIEWS / f"{cell}.sym").read_text()
    pins = pins_of(text)
    ends = {(x, y) for *_, x, y in pins}
    lines = [tuple(map(float, match)) for match in re.findall(r"(?m)^L 4 (\S+) (\S+) (\S+) (\S+) \{\}$", text)]
    body = [(x1, y1, x2, y2) for x1, y1, x2, y2 in lines if not {(x1, y1), (x2, y2)} & ends]
    left = min(min(x1, x2) for x1, _, x2, _ in body)
    right = max(max(x1, x2) for x1, _, x2, _ in body)
    top = min(min(y1, y2) for _, y1, _, y2 in body)
    bottom = max(max(y1, y2) for _, y1, _, y2 in body)

    assert [name for name, *_ in pins] == ports(cell)
    for name, kind, x, y in pins:
        if name in SUPPLIES:
            assert kind == "inout" and x == 0, name
            assert y < top if name == "vdd" else y > bottom, name
        elif name in OUTPUTS:
            assert kind == "out" and x > right, name
        else:
            assert kind == "in" and x < left, name
        assert x % 20 == 0 and y % 20 == 0, f"{name} is off the grid"
        assert re.search(rf"(?m)^T \{{{name}\}} ", text), f"{name} has no name on the body"

    assert "* generated by views/symbols.py" in "\n".join(text.splitlines()[:3])
    assert 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}' in text


def test_an_unknown_port_is_refused(tmp_path):
    (tmp_path / "cfd_attenuator.spice").write_text("* attenuator\n.subckt cfd_attenuator in out\n+ ref en vss\n.ends\n")
    with pytest.raises(symbols.SymbolError, match="port en"):
        symbols.symbol("cfd_attenuator", tmp_path)


# ---------------------------------------------------------------- committed symbols

def stale(views, spice=None):
    found = []
    for cell in CELLS:
        path = views / f"{cell}.sym"
        if not path.is_file():
            found.append(f"{path.name} is missing")
        elif path.read_text() != symbols.symbol(cell, spice):
            found.append(f"{path.name} is not what views/symbols.py writes")
    return found


def test_committed_symbols_are_generated_now():
    assert stale(VIEWS) == []


def test_a_changed_port_list_leaves_the_symbol_stale(tmp_path):
    for cell in CELLS:
        shutil.copy(symbols.source(cell), tmp_path)
    schematic = tmp_path / "cfd_attenuator.spice"
    schematic.write_text(schematic.read_text().replace(".subckt cfd_attenuator in out ref vss",
                                                       ".subckt cfd_attenuator in ref out vss"))
    assert stale(VIEWS, tmp_path) == ["cfd_attenuator.sym is not what views/symbols.py writes"]


def test_a_missing_symbol_is_caught(tmp_path):
    for cell in CELLS:
        shutil.copy(VIEWS / f"{cell}.sym", tmp_path)
    (tmp_path / "cfd_comparator.sym").unlink()
    assert stale(tmp_path) == ["cfd_comparator.sym is missing"]


def test_the_generator_writes_the_committed_files(tmp_path):
    done = subprocess.run([sys.executable, str(VIEWS / "symbols.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    for cell in CELLS:
        assert (tmp_path / f"{cell}.sym").read_text() == (VIEWS / f"{cell}.sym").read_text(), cell
