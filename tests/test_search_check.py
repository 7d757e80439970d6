# ----------------------------------------------------------------------
# test_search_check.py: offset runs against the trim search's fixture
# ----------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cfd" / "search_check.py"
CASES = ROOT / "tests" / "cases" / "offset_search"
SAMPLES = {"tt": 3, "ss": 2, "ff": 5}

spec = importlib.util.spec_from_file_location("search_check", SCRIPT)
search_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search_check)


def check(fixture, runs):
    done = subprocess.run([sys.executable, SCRIPT, fixture, runs], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "runs", folder)
    return folder


def edit_log(runs, corner, pattern, replacement):
    log = runs / f"{corner}_sample_{SAMPLES[corner]}" / "run.log"
    text, count = re.subn(pattern, replacement, log.read_text(), flags=re.M)
    assert count == 1, pattern
    log.write_text(text)


def shift_trip(runs, corner, microvolts):
    log = runs / f"{corner}_sample_{SAMPLES[corner]}" / "run.log"
    value = float(re.search(r"^vos_mv = (\S+)$", log.read_text(), re.M)[1])
    edit_log(runs, corner, r"^vos_mv = \S+$", f"vos_mv = {value + microvolts * 1e-3:.10e}")


# ----------------------------------------------------------------------
# Same search
# ----------------------------------------------------------------------
def test_same_runs_pass(runs):
    code, output = check(CASES / "small.csv", runs)
    assert code == 0, output
    assert "3 of 3 samples the same" in output


def test_real_fixture_reads():
    fixture = search_check.read_fixture(CASES / "fixture.csv")
    assert len(fixture) == 60
    assert {corner for corner, _ in fixture} == {"tt", "ss", "ff"}


# ----------------------------------------------------------------------
# Another code or trip point
# ----------------------------------------------------------------------
@pytest.mark.parametrize("corner, old, new", [("tt", "3", "4"), ("ss", "1", "0"), ("ff", "2", "3")])
def test_neighbouring_code_fails(runs, corner, old, new):
    edit_log(runs, corner, rf"^trim_code = {old}\.0+e\+00$", f"trim_code = {new}.0000000000e+00")
    code, output = check(CASES / "small.csv", runs)
    assert code == 1
    assert re.search(rf"{corner} sample {SAMPLES[corner]}: code", output), output


def test_other_side_fails(runs):
    edit_log(runs, "tt", r"^trim_side = 0\.0+e\+00$", "trim_side = 1.0000000000e+00")
    code, output = check(CASES / "small.csv", runs)
    assert code == 1
    assert "tt sample 3: code 1/3 against 0/3" in output, output


@pytest.mark.parametrize("microvolts, passes", [(9.5, True), (-9.5, True), (10.5, False), (-10.5, False)])
def test_trip_tolerance(runs, microvolts, passes):
    shift_trip(runs, "ss", microvolts)
    code, output = check(CASES / "small.csv", runs)
    assert (code == 0) == passes, output
    if not passes:
        assert f"ss sample 2: trip {microvolts:+.3f} uV off" in output


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_largest_difference_either_order(runs, first, second):
    shift_trip(runs, "tt", first)
    shift_trip(runs, "ff", -second)
    code, output = check(CASES / "small.csv", runs)
    assert code == 0, output
    worst, where = (first, "tt sample 3") if first > second else (second, "ff sample 5")
    assert f"largest trip difference {worst:.3f} uV ({where})" in output


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------
def test_missing_fixture_fails(runs, tmp_path):
    code, output = check(tmp_path / "none.csv", runs)
    assert code == 1
    assert "can't read the fixture" in output


@pytest.mark.parametrize("text, message", [
    ("corner,sample,code\ntt,3,3\n", "the first row must be"),
    ("corner,sample,trim_code,trim_side,vos_mv\n", "lists no sample"),
    ("corner,sample,trim_code,trim_side,vos_mv\ntt,3,3,0\n", "has 4 fields"),
    ("corner,sample,trim_code,trim_side,vos_mv\nnokit,3,3,0,-1.6\n", "names the corner 'nokit'"),
    ("corner,sample,trim_code,trim_side,vos_mv\ntt,3,3,0,minus\n", "can't read row 2"),
    ("corner,sample,trim_code,trim_side,vos_mv\ntt,3,16,0,-1.6\n", "not a whole number from 0 to 15"),
    ("corner,sample,trim_code,trim_side,vos_mv\ntt,3,3,0,-1.6\ntt,3,3,0,-1.6\n", "listed twice"),
])
def test_garbled_fixture_fails(runs, tmp_path, text, message):
    fixture = tmp_path / "fixture.csv"
    fixture.write_text(text)
    code, output = check(fixture, runs)
    assert code == 1
    assert message in output, output


def test_missing_log_fails(runs):
    shutil.rmtree(runs / "ff_sample_5")
    code, output = check(CASES / "small.csv", runs)
    assert code == 1
    assert "can't read the log" in output


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^vos_mv = \S+$", "", "prints no vos_mv"),
    (r"^vos_mv = \S+$", "vos_mv = failed", "vos_mv is not a number"),
    (r"^vos_mv = (\S+)$", r"vos_mv = \1\nvos_mv = \1", "prints vos_mv twice"),
    (r"^trim_code = \S+$", "trim_code = 2.5", "not a whole number"),
    (r"^trim_side = \S+$", "trim_side = 0 1", "can't parse the line"),
])
def test_garbled_log_fails(runs, pattern, replacement, message):
    edit_log(runs, "ss", pattern, replacement)
    code, output = check(CASES / "small.csv", runs)
    assert code == 1
    assert message in output, output


# ----------------------------------------------------------------------
# A search copy that holds a neighbouring code
# ----------------------------------------------------------------------
# The copy's search ends by flipping bit 0 of the code it found, on the
# source as well as in the printed code, so its trip points move by one
# step. It runs on the extracted comparator of the built GDS.
NEIGHBOUR = """  end
  let low = $code - 2 * floor($code / 2)
  if low > 0.5
    alter Vt0 dc = 0
    let code = $code - 1
  else
    alter Vt0 dc = 3.3
    let code = $code + 1
  end
  set code = "$&code"
  option temp=$corner_temp
"""


def test_neighbouring_code_search_fails(tmp_path):
    layout = ROOT / "build" / "gds" / "cfd_comparator.gds"
    assert layout.is_file(), "make builds the comparator's GDS before the tests"
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".venv", ".git", "build", "__pycache__"))
    shutil.copytree(ROOT / "build" / "gds", tree / "build" / "gds")

    deck = tree / "benches" / "cfd" / "offset.sp"
    text = deck.read_text()
    assert text.count("  end\n  option temp=$corner_temp\n") == 1
    deck.write_text(text.replace("  end\n  option temp=$corner_temp\n", NEIGHBOUR))

    done = subprocess.run(["signoff", "sim", "signoff/cfd.toml", "offset", "--corner", "tt", "--samples", "2"],
                          cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    rows = [line for line in (CASES / "fixture.csv").read_text().splitlines() if re.match(r"tt,[12],", line)]
    fixture = tmp_path / "two.csv"
    fixture.write_text("corner,sample,trim_code,trim_side,vos_mv\n" + "\n".join(rows) + "\n")
    code, output = check(fixture, tree / "build" / "signoff" / "cfd.sim.offset" / "spec" / "offset")
    assert code == 1
    assert re.search(r"tt sample 1: code \d/\d+ against", output), output
    assert re.search(r"tt sample 2: code \d/\d+ against", output), output
