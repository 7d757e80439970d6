# ----------------------------------------------------------------------
# test_cfd_comparator_plots.py: inputs of the datasheet plots
# ----------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "datasheets" / "cfd_comparator_plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def test_delays_by_corner_and_edge():
    found = plots.delays(CASES / "delay_good.txt")
    assert found["ss"]["rise"] == pytest.approx([2.6, 2.27, 1.9, 1.5, 1.2])
    assert found["ff"]["fall"][-1] == pytest.approx(0.95)


@pytest.mark.parametrize("old, new", [
    ("tpd_rise_20mv=1.9e-09", "tpd_rise_20mv=1.9e-0x"),
    ("tpd_fall_50mv=1.2e-09, ", ""),
    ("delay ff:", "delay fff:"),
])
def test_delay_output_that_cant_be_read(tmp_path, old, new):
    text = (CASES / "delay_good.txt").read_text()
    assert old in text
    (tmp_path / "delay.txt").write_text(text.replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.delays(tmp_path / "delay.txt")


def test_missing_delay_output_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.delays(tmp_path / "none.txt")


def samples(folder, values, corner="ss"):
    for number, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"trim_code = 1.0e+00\n{value}\n")
    return folder


def test_offsets_of_every_sample(tmp_path):
    found = plots.offsets(samples(tmp_path, ["vos_mv = -1.5e+00", "vos_mv = 2.5e+00"]), "ss")
    assert sorted(found) == [-1.5, 2.5]
    # Hand check of the histogram's title: mean 0.5 mV, sigma sqrt(8) = 2.83 mV
    mean = sum(found) / 2
    assert (mean, math.sqrt(sum((v - mean) ** 2 for v in found))) == (0.5, pytest.approx(2.828, abs=1e-3))


@pytest.mark.parametrize("lines", [["vos_mv = 1.0", "vos_mv = nan"], ["vos_mv = 1.0", "vos_mv = one"],
                                   ["vos_mv = 1.0", "vos_mv = 1.0\nvos_mv = 2.0"], ["vos_mv = 1.0", "no figure"]])
def test_offset_sample_that_cant_be_read(tmp_path, lines):
    with pytest.raises(plots.PlotError):
        plots.offsets(samples(tmp_path, lines), "ss")


def test_offset_at_a_corner_never_run_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offsets(samples(tmp_path, ["vos_mv = 1.0"]), "ff")
