# ----------------------------------------------------------------------
# caps.py: wiring capacitance of nets, pairs and nodes
# ----------------------------------------------------------------------
"""Wiring capacitance report on a netlist extracted by Magic (signoff extract).

Every C line of the extraction is wiring capacitance, because the devices
carry their own in their models. The resistance extraction splits a net into
pieces named NET__something (outn__label3xt0 is a piece of outn), and these
are merged back into their net. The nodes 0 and gnd are both read as the
ground net 0.

The report gives three figures, all in fF:

    net total     every capacitor with one end on the net and the other off it
    pair coupling every capacitor between a piece of one net and the other
    node load     the totals of the node's nets, plus each declared pair
                  coupling of each of those nets once more

A node is a list of nets joined in the circuit the cell goes into (outp+inp
for an abutted comparator stage). A pair coupling is added twice to the load
because the two nets of a differential pair swing in opposition. A capacitor
between two nets of one node (outp to inp) is counted in both totals, as if
to ground. That is the conservative reading for a stage alone, where outp
and inp are in fact adjacent nodes of the cascade.

Values are read and summed as decimals, so a load exactly at the budget
compares equal to it and passes.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path


class CapsError(ValueError):
    """The report can't be made: a missing or garbled netlist, or a name it does not hold."""


SUFFIX = {"": 15, "f": 0, "p": 3, "n": 6, "u": 9, "m": 12}     # decimal exponent to fF
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)
GROUND = "0"

# nodes ahead of the first key=value on an element line, by element letter
NODE_COUNT = {"R": 2, "C": 2, "L": 2, "D": 2, "V": 2, "I": 2, "F": 2, "H": 2, "B": 2,
              "M": 4, "E": 4, "G": 4, "Q": 3, "J": 3}


# ---------------------------------------------------------------- netlist

@dataclass
class Capacitor:
    name: str
    first: str          # net, pieces merged
    second: str
    femtofarads: Decimal
    line: int


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    nets: set = field(default_factory=set)
    capacitors: list = field(default_factory=list)


def ground(name):
    return GROUND if name.lower() in ("0", "gnd") else name


def net_of(node):
    return ground(node.split("__", 1)[0] or node)


def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return Decimal(match.group(1)).scaleb(SUFFIX[match.group(2).lower()])


def statements(text):
    # join + continuations onto the statement they extend
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise CapsError(f"line {number}: continuation with no statement before it: {stripped!r}")
            joined[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append([number, stripped])
    return joined


def element_nodes(fields):
    letter = fields[0][0].upper()
    ahead = []
    for token in fields[1:]:
        if "=" in token:
            break
        ahead.append(token)
    if letter == "X":
        return ahead[:-1]
    return ahead[:NODE_COUNT.get(letter, 0)]


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CapsError(f"can't read netlist {path}: {error}") from None

    netlist = None
    cells = []
    capacitors = []
    nets = set()
    for number, statement in statements(text):
        fields = statement.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if len(fields) < 2:
                raise CapsError(f"{path} line {number}: .subckt with no name: {statement!r}")
            ports = [token for token in fields[2:] if "=" not in token and token.lower() != "params:"]
            cells.append(fields[1])
            netlist = Netlist(path, fields[1], [net_of(port) for port in ports])
            nets |= set(netlist.ports)
            continue
        if keyword.startswith("."):
            continue

        if keyword[0] == "c":
            if len(fields) != 4:
                raise CapsError(f"{path} line {number}: capacitor needs name, two nodes and a value, "
                                f"found {len(fields)} fields: {statement!r}")
            try:
                value = parse_value(fields[3])
            except (ValueError, InvalidOperation):
                raise CapsError(f"{path} line {number}: capacitor value {fields[3]!r} is not a number: "
                                f"{statement!r}") from None
            if value < 0:
                raise CapsError(f"{path} line {number}: negative capacitor: {statement!r}")
            capacitors.append(Capacitor(fields[0], net_of(fields[1]), net_of(fields[2]), value, number))

        nets |= {net_of(node) for node in element_nodes(fields)}

    if netlist is None:
        raise CapsError(f"{path} holds no .subckt")
    if len(cells) > 1:
        raise CapsError(f"{path} holds {len(cells)} subcircuits ({', '.join(cells)}), "
                        f"caps reads one flat extraction")
    if not capacitors:
        raise CapsError(f"{path} holds no capacitor")
    netlist.nets = nets
    netlist.capacitors = capacitors
    return netlist


# ---------------------------------------------------------------- figures

def held(netlist, *names):
    for name in names:
        if name not in netlist.nets:
            raise CapsError(f"net {name!r} is not in {netlist.path.name} (cell {netlist.cell})")


def totals(netlist):
    figures = dict.fromkeys(sorted(netlist.nets), Decimal(0))
    for capacitor in netlist.capacitors:
        if capacitor.first != capacitor.second:
            figures[capacitor.first] += capacitor.femtofarads
            figures[capacitor.second] += capacitor.femtofarads
    return figures


def coupling(netlist, first, second):
    first, second = ground(first), ground(second)
    held(netlist, first, second)
    if first == second:
        raise CapsError(f"pair {first}/{second} names one net twice")
    return sum((capacitor.femtofarads for capacitor in netlist.capacitors
                if {capacitor.first, capacitor.second} == {first, second}), Decimal(0))


def node_load(netlist, nets, pairs=()):
    nets = [ground(net) for net in nets]
    pairs = [tuple(ground(net) for net in pair) for pair in pairs]
    held(netlist, *nets)
    for pair in pairs:
        if set(pair) <= set(nets):
            raise CapsError(f"pair {'/'.join(pair)} lies inside node {'+'.join(nets)}, "
                            f"so its nets can't swing in opposition")
    net_totals = totals(netlist)
    load = sum((net_totals[net] for net in nets), Decimal(0))
    for net in nets:
        load += sum((coupling(netlist, *pair) for pair in pairs if net in pair), Decimal(0))
    return load


# ---------------------------------------------------------------- arguments

def parse_pair(text):
    names = text.split("/")
    if len(names) != 2 or not all(names) or any(name != name.strip() for name in names):
        raise CapsError(f"pair {text!r} must be two nets joined by a slash, for example outp/outn")
    names = tuple(ground(name) for name in names)
    if names[0] == names[1]:
        raise CapsError(f"pair {text!r} names one net twice")
    return names


def parse_node(text):
    names = text.split("+")
    if not all(names) or any(name != name.strip() for name in names):
        raise CapsError(f"node {text!r} must be nets joined by a plus, for example outp+inp")
    names = [ground(name) for name in names]
    if len(set(names)) != len(names):
        raise CapsError(f"node {text!r} names a net twice")
    return names


def parse_budget(text):
    try:
        budget = Decimal(text)
    except InvalidOperation:
        raise CapsError(f"budget {text!r} is not a number of fF") from None
    if not budget.is_finite() or budget < 0:
        raise CapsError(f"budget {text!r} must be a finite number of fF, zero or more")
    return budget


# ---------------------------------------------------------------- report

def loads(netlist, nodes, pairs=()):
    return {"+".join(nets): node_load(netlist, nets, pairs) for nets in nodes}


def over_budget(node_loads, budget):
    """Nodes over the budget as (node, excess fF), largest excess first."""
    over = [(name, load - budget) for name, load in node_loads.items() if load > budget]
    return sorted(over, key=lambda item: (-item[1], item[0]))


def fF(value):
    return f"{value:.2f}"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def table(header, rows, align):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    lines = []
    for row in [header, *rows]:
        cells = [cell.ljust(width) if side == "l" else cell.rjust(width)
                 for cell, width, side in zip(row, widths, align)]
        lines.append("  ".join(cells).rstrip())
    return lines


def report(netlist, pairs=(), nodes=(), budget=None):
    pairs = list(pairs)
    nodes = list(nodes)
    for nets in [*pairs, *nodes]:
        held(netlist, *nets)
    if len({frozenset(pair) for pair in pairs}) != len(pairs):
        raise CapsError("a pair is declared twice and would load its nets twice over")
    if len({"+".join(nets) for nets in nodes}) != len(nodes):
        raise CapsError("a node is declared twice")
    if budget is not None and not nodes:
        raise CapsError("a budget needs at least one --node to apply to")
    lines = [f"caps: {netlist.path.name}, cell {netlist.cell}, wiring capacitance in fF"]

    # nets
    net_totals = totals(netlist)
    touched = {net for capacitor in netlist.capacitors for net in (capacitor.first, capacitor.second)}
    listed = sorted((net for net in net_totals if net in touched or net in netlist.ports),
                    key=lambda net: (-net_totals[net], net))
    lines += ["", "1. Nets", ""]
    lines += table(("net", "total"), [(net, fF(net_totals[net])) for net in listed], "lr")

    # pairs
    if pairs:
        couplings = {pair: coupling(netlist, *pair) for pair in pairs}
        ordered = sorted(pairs, key=lambda pair: (-couplings[pair], pair))
        lines += ["", "2. Pairs", ""]
        lines += table(("pair", "coupling"), [("/".join(pair), fF(couplings[pair])) for pair in ordered], "lr")

    # nodes
    over = []
    if nodes:
        node_loads = loads(netlist, nodes, pairs)
        over = over_budget(node_loads, budget) if budget is not None else []
        excess = dict(over)
        rows = []
        for nets in sorted(nodes, key=lambda nets: (-node_loads["+".join(nets)], "+".join(nets))):
            name = "+".join(nets)
            summed = sum((net_totals[net] for net in nets), Decimal(0))
            row = [name, fF(summed), fF(node_loads[name] - summed), fF(node_loads[name])]
            if budget is not None:
                row.append(f"over by {fF(excess[name])}" if name in excess else "within")
            rows.append(row)
        header = ["node", "totals", "pairs", "load"] + (["budget"] if budget is not None else [])
        lines += ["", "3. Nodes", ""]
        lines += table(header, rows, "lrrrl")
        lines += ["",
                  "A node's load is the sum of its net totals (totals) plus each pair coupling of",
                  "its nets once more (pairs). A capacitor between two nets of one node (outp to",
                  "inp) is counted in both totals, as if to ground."]

    # verdict
    lines.append("")
    if budget is None:
        lines.append(f"caps: {plural(len(listed), 'net')}, {plural(len(pairs), 'pair')}, "
                     f"{plural(len(nodes), 'node')}, no budget")
    elif over:
        lines.append("caps: " + ", ".join(f"node {name} over {budget:f} fF by {fF(excess)} fF"
                                          for name, excess in over))
    else:
        lines.append(f"caps: {plural(len(nodes), 'node')} within {budget:f} fF")
    return "\n".join(lines)


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m koral.caps",
        description="Wiring capacitance of nets, pairs and nodes in fF, read from a netlist extracted "
                    "by Magic. Exits 1 when a node is over the budget and 2 when the report can't be made.")
    parser.add_argument("netlist", help="extracted netlist, for example build/extracted/cfd_stage.spice")
    parser.add_argument("--pair", action="append", default=[], metavar="A/B",
                        help="differential pair whose coupling is reported and loads each net twice")
    parser.add_argument("--node", action="append", default=[], metavar="A+B",
                        help="nets joined in the circuit the cell goes into")
    parser.add_argument("--budget", metavar="FF", help="largest node load that passes, in fF")
    args = parser.parse_args(argv)

    try:
        pairs = [parse_pair(text) for text in args.pair]
        nodes = [parse_node(text) for text in args.node]
        budget = parse_budget(args.budget) if args.budget is not None else None
        netlist = read(args.netlist)
        text = report(netlist, pairs, nodes, budget)
    except CapsError as error:
        print(f"caps: {error}", file=sys.stderr)
        return 2

    print(text)
    if budget is not None and over_budget(loads(netlist, nodes, pairs), budget):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
