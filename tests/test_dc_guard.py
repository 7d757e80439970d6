# ----------------------------------------------------------------------
# test_dc_guard.py: DC range guard on forced operating points
# ----------------------------------------------------------------------
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"
CASES = tomllib.loads((CASES_DIR / "dc_guard.toml").read_text())["case"]
BENCHES = ROOT / "benches" / "cfd"
GUARD_LINE = "source benches/cfd/dc_guard.ctl"
SHUNT_LINE = "option rshunt=1e12"

# every cfd deck that solves a DC point, and the nets it can reach
COMPARATOR = ["offset.sp", "gain.sp", "supply.sp", "noise.sp", "delay.sp", "op_points.sp", "startup.sp", "load_points.sp"]
GUARDED = COMPARATOR + ["fraction.sp"]
STAGE_NETS = [f"xdut.o{stage}{side}" for stage in range(1, 5) for side in "pn"]

# transients that start from no DC solution, with the reason
UNGUARDED_TRANSIENTS = {"startup.sp": "the supply ramps from 0 V, so every node starts at zero"}


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------
def deck_for(case):
    text = (CASES_DIR / case["deck"]).read_text()
    for name, value in case.get("params", {}).items():
        text, count = re.subn(rf"(?m)^\.param {name}\s*=.*$", f".param {name} = {value!r}", text)
        assert count == 1, f"{case['deck']} has no .param {name}"
    nets = case.get("nets")
    if nets is not None:
        line = "" if nets == "none" else f"set guard_nets = ( {nets} )"
        text, count = re.subn(r"(?m)^set guard_nets = .*$", line, text)
        assert count == 1
    return text


def run_case(folder, case):
    (folder / "case.sp").write_text(deck_for(case))
    # the project's root on the source path, as signoff's start-up file has it
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    return subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder), "OMP_NUM_THREADS": "1"},
                          timeout=60)


# ----------------------------------------------------------------------
# Forced points
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_guard_case(tmp_path, case):
    done = run_case(tmp_path, case)
    output = done.stdout + done.stderr
    if case["expect"] == "pass":
        assert done.returncode == 0, output
        assert "dc_guard passed" in output
        assert "Error" not in output
    else:
        assert done.returncode != 0, output
        assert "dc_guard passed" not in output
        assert re.search(r"(?m)^Error: dc_guard: ", output), output


def test_cases_cover_each_bound():
    expected = {case["name"]: case["expect"] for case in CASES}
    for inside, outside in [("top_inside", "top_outside"), ("bottom_inside", "bottom_outside"),
                            ("supply_inside", "supply_outside"),
                            ("supply_reversed_inside", "supply_reversed_outside")]:
        assert (expected[inside], expected[outside]) == ("pass", "fail")


# ----------------------------------------------------------------------
# The benches
# ----------------------------------------------------------------------
def control_lines(deck):
    text = (BENCHES / deck).read_text()
    block = text.split("\n.control", 1)[1].split("\n.endc", 1)[0]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]


@pytest.mark.parametrize("deck", GUARDED)
def test_bench_guards_every_dc_solution(deck):
    lines = control_lines(deck)
    assert any(line == SHUNT_LINE or line.startswith(SHUNT_LINE + " ") for line in lines)
    analyses = [index for index, line in enumerate(lines) if re.match(r"(op|dc|ac|noise|tran|run)\b", line)]
    assert analyses
    for index in analyses:
        line = lines[index]
        if re.match(r"(op|dc)\b", line):
            assert lines[index + 1] == GUARD_LINE, f"{deck}: '{line}' is not followed by the guard"
        elif re.match(r"(ac|noise)\b", line):
            # the analysis solves its own point, so the same point is solved and guarded just before
            assert lines[index - 2:index] == ["op", GUARD_LINE], f"{deck}: '{line}' has no guarded op before it"
        elif deck not in UNGUARDED_TRANSIENTS:
            assert lines[index + 1] == GUARD_LINE, f"{deck}: '{line}' is not followed by the guard"


@pytest.mark.parametrize("deck", COMPARATOR)
def test_bench_names_every_labelled_net(deck):
    lines = control_lines(deck)
    nets = [line for line in lines if line.startswith("set guard_nets")]
    assert nets, f"{deck} sets no guard_nets"
    named = nets[0].split("(", 1)[1].rstrip(")").split()
    assert {"outp", "outn", *STAGE_NETS} <= set(named)


def test_fraction_bench_names_the_divider_nets():
    named = [line for line in control_lines("fraction.sp") if line.startswith("set guard_nets")]
    assert named and {"in", "out", "ref"} <= set(named[0].split("(", 1)[1].rstrip(")").split())
