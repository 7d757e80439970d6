# ----------------------------------------------------------------------
# test_delay_recompute.py: delay recompute on synthetic waveforms
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cfd" / "delay_recompute.py"
DESCRIPTION = tomllib.loads((ROOT / "tests" / "cases" / "delay_recompute.toml").read_text())
WAVEFORM = DESCRIPTION["waveform"]
CASES = {case["name"]: case for case in DESCRIPTION["case"]}
NODES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------
def piecewise(points, time):
    corners = np.array(points, dtype=float)
    return np.interp(time, corners[:, 0] * 1e-9, corners[:, 1])


def write_raw(path, step_ps, nodes):
    count = int(round(WAVEFORM["stop_ns"] * 1e3 / step_ps)) + 1
    time = np.arange(count) * step_ps * 1e-12
    vin = piecewise(WAVEFORM["vin"], time)
    vout = piecewise(WAVEFORM["vout"], time)
    waves = {
        "v(inp)": WAVEFORM["input_cm_v"] + vin / 2,
        "v(inn)": WAVEFORM["input_cm_v"] - vin / 2,
        "v(outp)": WAVEFORM["output_cm_v"] + vout / 2,
        "v(outn)": WAVEFORM["output_cm_v"] - vout / 2,
    }

    raw = RawWrite(plot_name="Transient Analysis", fastacces=False, numtype="double", encoding="utf_8")
    raw.add_trace(Trace("time", time, whattype="time", numerical_type="double"))
    for node in nodes:
        raw.add_trace(Trace(node, waves[node], whattype="voltage", numerical_type="double"))
    raw.save(path)


def make_run(folder, case):
    raw = case.get("raw", "written")
    if raw == "written":
        write_raw(folder / "delay.raw", case["step_ps"], case.get("nodes", NODES))
    elif raw == "garbled":
        (folder / "delay.raw").write_bytes(b"Title: delay\nNo. Points: many\nBinary:\n" + bytes(range(97)))
    if case.get("log", True):
        head = case.get("head", DESCRIPTION["log"]["head"])
        (folder / "run.log").write_text(head + case.get("measures", ""))


def recompute(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, timeout=120)


def figure(done):
    found = re.findall(r"(?m)^recompute_diff_ps = (\S+)$", done.stdout)
    assert len(found) == 1, done.stdout + done.stderr
    return float(found[0])


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", [name for name, case in CASES.items() if not case.get("fails")])
def test_difference(tmp_path, name):
    case = CASES[name]
    make_run(tmp_path, case)
    done = recompute(tmp_path)
    assert done.returncode == 0, done.stderr
    low, high = case["diff_ps"]
    assert low <= figure(done) <= high


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if case.get("fails")])
def test_unusable_run_fails(tmp_path, name):
    make_run(tmp_path, CASES[name])
    done = recompute(tmp_path)
    assert done.returncode != 0
    assert "recompute_diff_ps" not in done.stdout


def test_folder_from_signoff(tmp_path):
    make_run(tmp_path, CASES["known_edges"])
    done = recompute(environment=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert figure(done) < 0.001


def test_no_folder_fails():
    done = recompute(environment={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert done.returncode != 0
