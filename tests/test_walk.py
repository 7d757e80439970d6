# ----------------------------------------------------------------------
# test_walk.py: walk bench on an ideal front end
# ----------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "cfd" / "walk.sp"
STANDIN = ROOT / "tests" / "cases" / "walk" / "ideal_frontend.spice"
INCLUDE = ".include ../../cfd/cfd_frontend.spice"
AMPLITUDES = (50, 100, 200, 500)
TRISE, TFALL = 0.5e-9, 2e-9


def pulse(t):
    peak = TRISE * TFALL / (TFALL - TRISE) * math.log(TFALL / TRISE)
    return (math.exp(-t / TFALL) - math.exp(-t / TRISE)) / (math.exp(-peak / TFALL) - math.exp(-peak / TRISE))


def rising(level):
    """Time after the pulse's start at which the rising pulse reaches level of its peak."""
    low, high = 0.0, TRISE * TFALL / (TFALL - TRISE) * math.log(TFALL / TRISE)
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if pulse(middle) < level else (low, middle)
    return low


def expected(vos_mv):
    """Trigger times in ps of an ideal comparator whose trip point is vos above the attenuated peak."""
    ideal = rising(0.5)
    return {amplitude: 1e12 * (rising(0.5 + vos_mv / amplitude) - ideal) for amplitude in AMPLITUDES}


def run(folder, vos_mv, include=None):
    standin = folder / "ideal_frontend.spice"
    standin.write_text(STANDIN.read_text().replace(".param vos = 0", f".param vos = {vos_mv}m"))
    text = DECK.read_text()
    assert INCLUDE in text
    text = text.replace(INCLUDE, f".include {include or standin}")
    text = re.sub(r"(?m)^\.lib .*$", "", text)
    (folder / "walk.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    done = subprocess.run(["ngspice", "-b", "walk.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder), "OMP_NUM_THREADS": "1"},
                          timeout=120)
    figures = {}
    for name, value in re.findall(r"(?m)^(trig_\d+mv_ps|walk_ps)\s*=\s*(\S+)\s*$", done.stdout):
        figures[name] = float(value)
    return done, figures


# ----------------------------------------------------------------------
# Trigger times against the pulse's own crossing
# ----------------------------------------------------------------------
@pytest.mark.parametrize("vos_mv", [0, 5, -5])
def test_trigger_times_of_an_ideal_comparator(tmp_path, vos_mv):
    done, figures = run(tmp_path, vos_mv)
    assert done.returncode == 0, done.stdout + done.stderr
    want = expected(vos_mv)
    for amplitude, ps in want.items():
        assert figures[f"trig_{amplitude}mv_ps"] == pytest.approx(ps, abs=0.5)
    assert figures["walk_ps"] == pytest.approx(max(want.values()) - min(want.values()), abs=1.0)


def test_walk_of_5mv_by_hand():
    # 5 mV over the slope at half height, 1.870 A per ns: 53.5 ps at 50 mV, 5.3 ps at 500 mV
    want = expected(5)
    assert want[50] == pytest.approx(5 / (1.870 * 50) * 1e3, rel=0.1)
    assert want[500] == pytest.approx(5 / (1.870 * 500) * 1e3, rel=0.1)


# ----------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------
def test_trip_point_just_under_the_smallest_peak_triggers(tmp_path):
    done, figures = run(tmp_path, 24.5)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "walk_ps" in figures


def test_trip_point_just_over_the_smallest_peak_fails(tmp_path):
    done, figures = run(tmp_path, 25.5)
    assert done.returncode != 0
    assert "no trigger from the delayed pulse of trig_50mv_ps" in done.stdout + done.stderr
    assert "walk_ps" not in figures


def test_output_high_before_the_pulse_fails(tmp_path):
    done, figures = run(tmp_path, -300)
    assert done.returncode != 0
    assert "is not low" in done.stdout + done.stderr
    assert not figures


def test_missing_front_end_fails(tmp_path):
    done, figures = run(tmp_path, 0, include=tmp_path / "none.spice")
    assert done.returncode != 0
    assert not figures
