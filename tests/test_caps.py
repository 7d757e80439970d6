# ----------------------------------------------------------------------
# test_caps.py: capacitance report on hand-made extractions
# ----------------------------------------------------------------------

import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from koral import caps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "caps"
PIECES = CASES / "pieces.spice"
LIMITS = CASES / "limits.spice"

# pieces.spice, added up from its C lines (fF)
PIECES_TOTALS = {"outp": "7.0", "outn": "5.5", "inp": "4.0", "inn": "2.0",
                 "vss": "13.0", "0": "3.0", "tail": "12.5", "pbias": "0"}
PAIRS = [("outp", "outn"), ("inp", "inn")]


def run(*argv):
    return caps.main([str(argument) for argument in argv])


def body_lines(text, title):
    """Data rows of the table under a numbered title."""
    lines = text.splitlines()
    start = lines.index(title) + 3
    rows = []
    for line in lines[start:]:
        if not line:
            break
        rows.append(line.split()[0])
    return rows


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def test_pieces_merge_into_their_nets():
    netlist = caps.read(PIECES)
    assert netlist.cell == "pieces"
    assert caps.totals(netlist) == {net: Decimal(value) for net, value in PIECES_TOTALS.items()}


def test_capacitor_inside_one_net_counts_nowhere():
    netlist = caps.read(PIECES)
    inside = [capacitor for capacitor in netlist.capacitors if capacitor.name == "Cw2"]
    assert inside[0].first == inside[0].second == "outp"
    assert sum(caps.totals(netlist).values()) == 2 * Decimal("23.5")


@pytest.mark.parametrize("name, femtofarads", [
    ("Cw0", "2"), ("Cw1", "1.5"), ("Cw3", "1"), ("Cw6", "2"), ("Cw7", "1"), ("Cw8", "2.5"), ("Cw9", "10")])
def test_values_with_and_without_suffix(name, femtofarads):
    netlist = caps.read(PIECES)
    capacitor = next(capacitor for capacitor in netlist.capacitors if capacitor.name == name)
    assert capacitor.femtofarads == Decimal(femtofarads)


def test_continuation_lines_join_their_capacitor():
    netlist = caps.read(PIECES)
    capacitor = next(capacitor for capacitor in netlist.capacitors if capacitor.name == "Cw8")
    assert (capacitor.first, capacitor.second) == ("inp", "tail")
    assert capacitor.line == 27


def test_gnd_and_0_are_one_ground_net():
    netlist = caps.read(PIECES)
    assert "gnd" not in netlist.nets and "GND" not in netlist.nets
    assert caps.coupling(netlist, "inn", "gnd") == Decimal("1")


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def test_pair_coupling_both_ways():
    netlist = caps.read(PIECES)
    assert caps.coupling(netlist, "outp", "outn") == caps.coupling(netlist, "outn", "outp") == Decimal("3.5")
    assert caps.coupling(netlist, "inp", "inn") == Decimal("1")


def test_pair_coupling_counts_twice_in_node_load():
    netlist = caps.read(PIECES)
    # outp+inp: totals 7.0 + 4.0, then outp/outn 3.5 and inp/inn 1.0 once more
    assert caps.node_load(netlist, ["outp", "inp"], PAIRS) == Decimal("15.5")
    # outn+inn: totals 5.5 + 2.0, then the same two couplings
    assert caps.node_load(netlist, ["outn", "inn"], PAIRS) == Decimal("12.0")
    assert caps.node_load(netlist, ["outp", "inp"]) == Decimal("11.0")


def test_port_with_no_capacitor_loads_nothing():
    netlist = caps.read(PIECES)
    assert caps.node_load(netlist, ["pbias"]) == 0


def test_pair_inside_a_node_is_refused():
    netlist = caps.read(PIECES)
    with pytest.raises(caps.CapsError, match="outp/inp"):
        caps.node_load(netlist, ["outp", "inp"], [("outp", "inp")])


# ----------------------------------------------------------------------
# Budget limits
# ----------------------------------------------------------------------
@pytest.mark.parametrize("node, code", [("at", 0), ("under", 0), ("over", 1)])
def test_budget_edges(node, code, capsys):
    assert run(LIMITS, "--node", node, "--budget", 14) == code
    last = capsys.readouterr().out.splitlines()[-1]
    if code:
        assert last == "caps: node over over 14 fF by 0.01 fF"
    else:
        assert last == "caps: 1 node within 14 fF"


def test_node_exactly_at_budget_compares_equal():
    netlist = caps.read(LIMITS)
    assert caps.node_load(netlist, ["at"]) == Decimal("14")
    assert caps.over_budget(caps.loads(netlist, [["at"], ["under"], ["over"]]), Decimal("14")) == \
        [("over", Decimal("0.01"))]


# ----------------------------------------------------------------------
# Ordering
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case", ["order_first.spice", "order_last.spice"])
@pytest.mark.parametrize("nodes", [["big", "small"], ["small", "big"]])
def test_largest_first(case, nodes, capsys):
    argv = [CASES / case, "--budget", 3]
    for node in nodes:
        argv += ["--node", node]
    assert run(*argv) == 1
    text = capsys.readouterr().out
    assert body_lines(text, "1. Nets") == ["vss", "big", "mid", "small"]
    assert body_lines(text, "3. Nodes") == ["big", "small"]
    assert text.splitlines()[-1] == "caps: node big over 3 fF by 6.00 fF, node small over 3 fF by 1.00 fF"


@pytest.mark.parametrize("pairs", [["outp/outn", "inp/inn"], ["inp/inn", "outp/outn"]])
def test_pairs_and_nodes_largest_first(pairs, capsys):
    argv = [PIECES, "--node", "outn+inn", "--node", "outp+inp", "--budget", 20]
    for pair in pairs:
        argv += ["--pair", pair]
    assert run(*argv) == 0
    text = capsys.readouterr().out
    assert body_lines(text, "2. Pairs") == ["outp/outn", "inp/inn"]
    assert body_lines(text, "3. Nodes") == ["outp+inp", "outn+inn"]
    assert "outp+inp   11.00   4.50  15.50  within" in text
    assert "as if to ground" in text
    assert text.splitlines()[-1] == "caps: 2 nodes within 20 fF"


def test_totals_alone_without_budget(capsys):
    assert run(PIECES) == 0
    text = capsys.readouterr().out
    assert "2. Pairs" not in text and "3. Nodes" not in text
    assert text.splitlines()[-1] == "caps: 8 nets, 0 pairs, 0 nodes, no budget"


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("missing.spice", "can't read netlist"),
    ("garbled_value.spice", r"line 6: capacitor value '1\.2\.3e-15' is not a number: 'Cw1 a b 1\.2\.3e-15'"),
    ("short_line.spice", r"line 6: capacitor needs name, two nodes and a value, found 3 fields: 'Cw1 a 1e-15'"),
    ("negative.spice", r"line 5: negative capacitor: 'Cw0 a b -1e-15'"),
    ("no_subckt.spice", "holds no .subckt"),
    ("no_capacitor.spice", "holds no capacitor"),
])
def test_bad_netlist_fails(case, message, capsys):
    with pytest.raises(caps.CapsError, match=message):
        caps.read(CASES / case)
    assert run(CASES / case) == 2
    error = capsys.readouterr().err
    assert error.startswith("caps: ") and error.count("\n") == 1


@pytest.mark.parametrize("argv, message", [
    (["--pair", "outp/vout"], "net 'vout' is not in pieces.spice"),
    (["--node", "outp+vin"], "net 'vin' is not in pieces.spice"),
    (["--pair", "outp"], "must be two nets joined by a slash"),
    (["--pair", "outp/"], "must be two nets joined by a slash"),
    (["--pair", "outp/outn/inp"], "must be two nets joined by a slash"),
    (["--pair", "outp/outp"], "names one net twice"),
    (["--node", "outp+"], "must be nets joined by a plus"),
    (["--node", "outp+outp"], "names a net twice"),
    (["--node", "outp", "--budget", "14fF"], "is not a number of fF"),
    (["--node", "outp", "--budget", "-1"], "zero or more"),
    (["--budget", "14"], "needs at least one --node"),
    (["--pair", "outp/outn", "--pair", "outn/outp"], "pair is declared twice"),
    (["--node", "outp+inp", "--node", "outp+inp"], "node is declared twice"),
    (["--pair", "outp/inp", "--node", "outp+inp"], "lies inside node outp+inp"),
])
def test_bad_argument_fails(argv, message, capsys):
    assert run(PIECES, *argv) == 2
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1


def test_module_runs_as_a_command():
    result = subprocess.run([sys.executable, "-m", "koral.caps", str(LIMITS), "--node", "over", "--budget", "14"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "caps: node over over 14 fF by 0.01 fF"
