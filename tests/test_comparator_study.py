# ----------------------------------------------------------------------
# test_comparator_study.py: the study's reading of signoff sim output
# ----------------------------------------------------------------------
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases" / "study"
CASES = tomllib.loads((CASES_DIR / "cases.toml").read_text())
GOOD_SIM = (CASES_DIR / "sim_good.txt").read_text()
GOOD_VALUES = (CASES_DIR / "values_good.csv").read_text()

spec = importlib.util.spec_from_file_location("comparator_study", ROOT / "doc" / "studies" / "comparator_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def changed(text, case):
    if "whole" in case:
        return case["whole"]
    old, new = case["replace"]
    assert old in text, f"case {case['name']} replaces text that sim_good.txt or values_good.csv lacks"
    return text.replace(old, new)


def values_file(folder, text):
    path = folder / "values.csv"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# A good output
# ----------------------------------------------------------------------
def test_good_output(tmp_path):
    runs = study.parse_sim(GOOD_SIM)
    assert len(runs) == 8
    figures = study.corner_figures(runs)
    assert set(figures) == {"tt", "ss"}
    assert figures["ss"]["gain_db"] == [44.878, 44.878]
    assert study.worst("tpd_10mv_ns", figures["tt"]["tpd_10mv_ns"]) == 1.6618
    assert study.worst("idd_ma", figures["tt"]["idd_ma"]) == 0.82011

    spread = study.offset_spread(runs, values_file(tmp_path, GOOD_VALUES))
    assert spread == {"tt": (0.234, 1.715659956845502), "ss": (0.67, 3.1087831469607607)}


def test_table_shows_the_worst(tmp_path):
    runs = study.parse_sim(GOOD_SIM)
    figures = study.corner_figures(runs)
    spread = study.offset_spread(runs, values_file(tmp_path, GOOD_VALUES))
    rows = [("E", corner, figures[corner], *spread[corner]) for corner in ("tt", "ss")]
    lines = study.table(rows).splitlines()
    assert lines[2] == "| E | tt | 47.15 | 1.662 | 1.122 | 0.820 | 0.652 | 0.23 | 1.72 |"
    assert lines[3] == "| E | ss | 44.88 | 1.874 | 1.239 | 0.829 | 0.471 | 0.67 | 3.11 |"


# ----------------------------------------------------------------------
# Worst values in both orders
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name, values, expected", [
    ("gain_db", [44.1, 47.2], 44.1), ("gain_db", [47.2, 44.1], 44.1),
    ("tpd_10mv_ns", [1.66, 1.87], 1.87), ("tpd_10mv_ns", [1.87, 1.66], 1.87),
    ("dispersion_ns", [1.09, 1.24], 1.24), ("dispersion_ns", [1.24, 1.09], 1.24),
    ("idd_ma", [0.816, 0.870], 0.870), ("idd_ma", [0.870, 0.816], 0.870),
    ("tail1_headroom_v", [0.65, 0.47], 0.47), ("tail1_headroom_v", [0.47, 0.65], 0.47),
])
def test_worst_in_both_orders(name, values, expected):
    assert study.worst(name, values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst("gain_db", [])


def test_offset_bound_in_both_orders(tmp_path):
    rows = GOOD_VALUES.splitlines()
    swapped = "\n".join([rows[0], rows[2], rows[1], rows[4], rows[3]]) + "\n"
    forward = study.offset_spread(study.parse_sim(GOOD_SIM), values_file(tmp_path, GOOD_VALUES))
    backward = study.offset_spread(study.parse_sim(GOOD_SIM), values_file(tmp_path, swapped))
    assert forward == backward
    # the negative bound is the larger at ss, the positive one at tt
    assert forward["ss"][1] == 3.1087831469607607
    assert forward["tt"][1] == 1.715659956845502


# ----------------------------------------------------------------------
# Outputs that must fail
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case", CASES["sim"], ids=[case["name"] for case in CASES["sim"]])
def test_unreadable_output_fails(tmp_path, case):
    with pytest.raises(study.StudyError) as error:
        runs = study.parse_sim(changed(GOOD_SIM, case))
        study.offset_spread(runs, values_file(tmp_path, GOOD_VALUES))
    assert case["quoted"] in str(error.value)


@pytest.mark.parametrize("case", CASES["values"], ids=[case["name"] for case in CASES["values"]])
def test_unreadable_values_fail(tmp_path, case):
    with pytest.raises(study.StudyError) as error:
        study.offset_spread(study.parse_sim(GOOD_SIM), values_file(tmp_path, changed(GOOD_VALUES, case)))
    assert case["quoted"] in str(error.value)


def test_missing_values_fail(tmp_path):
    with pytest.raises(study.StudyError) as error:
        study.offset_spread(study.parse_sim(GOOD_SIM), tmp_path / "values.csv")
    assert "no " in str(error.value)


def test_missing_figure_fails(tmp_path):
    text = GOOD_SIM.replace(", tail1_headroom_v=0.47076", "")
    figures = study.corner_figures(study.parse_sim(text))
    spread = study.offset_spread(study.parse_sim(text), values_file(tmp_path, GOOD_VALUES))
    with pytest.raises(study.StudyError):
        study.table([("E", "ss", figures["ss"], *spread["ss"])])


# ----------------------------------------------------------------------
# The study's copies of a candidate
# ----------------------------------------------------------------------
def device_widths(text):
    return {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if "w=" in line}


def copy_case(folder, stage_change=None, comparator_change=None):
    stage = (CASES_DIR / "variant_stage.spice").read_text()
    comparator = (CASES_DIR / "variant_comparator.spice").read_text()
    if stage_change:
        stage = stage.replace(*stage_change)
    if comparator_change:
        comparator = comparator.replace(*comparator_change)
    (folder / "variant_stage.spice").write_text(stage)
    (folder / "variant_comparator.spice").write_text(comparator)
    return folder / "variant_comparator.spice"


def test_half_tail_halves_every_tail_finger_alone(tmp_path):
    copy = study.variant(CASES_DIR / "variant_comparator.spice", "half_tail", tmp_path)
    stage = (tmp_path / "variant_stage_half_tail.spice").read_text()
    assert device_widths(stage) == {"XT1": "4u", "XT2": "3.2u", "XA1": "2.5u", "XB1": "2.5u", "XRA": "0.5u", "XRB": "0.5u"}
    assert ".subckt variant_stage_half_tail " in stage and ".ends variant_stage_half_tail" in stage
    text = copy.read_text()
    assert ".include variant_stage_half_tail.spice" in text
    assert text.count("variant_stage_half_tail") == 3
    assert "variant_stage " not in text


def test_wiring_adds_one_capacitor_a_side(tmp_path):
    study.variant(CASES_DIR / "variant_comparator.spice", "wiring", tmp_path)
    stage = (tmp_path / "variant_stage_wiring.spice").read_text()
    capacitors = [line.split() for line in stage.splitlines() if line.startswith("C")]
    assert capacitors == [["CWIREP", "outp", "vss", f"{study.WIRING_FF}f"], ["CWIREN", "outn", "vss", f"{study.WIRING_FF}f"]]
    assert device_widths(stage)["XT1"] == "8u"


def test_design_is_left_alone(tmp_path):
    before = [(CASES_DIR / name).read_text() for name in ("variant_stage.spice", "variant_comparator.spice")]
    study.variant(CASES_DIR / "variant_comparator.spice", "half_tail", tmp_path)
    assert [(CASES_DIR / name).read_text() for name in ("variant_stage.spice", "variant_comparator.spice")] == before


def test_other_includes_point_at_their_files(tmp_path):
    source = copy_case(tmp_path, comparator_change=(".include variant_stage.spice",
                                                    ".include variant_bias.spice\n.include variant_stage.spice"))
    (tmp_path / "variant_bias.spice").write_text(".subckt variant_bias pbias vdd vss\n.ends variant_bias\n")
    copy = study.variant(source, "half_tail", tmp_path / "out")
    includes = [line.split()[1] for line in copy.read_text().splitlines() if line.startswith(".include")]
    assert includes == [str((tmp_path / "variant_bias.spice").resolve()), "variant_stage_half_tail.spice"]


def with_bias(tmp_path):
    source = copy_case(tmp_path, comparator_change=(".include variant_stage.spice",
                                                    ".include variant_bias.spice\n.include variant_stage.spice"))
    (tmp_path / "variant_bias.spice").write_text(".subckt variant_bias pbias vdd vss\n.ends variant_bias\n")
    return source


def test_extracted_block_takes_the_place_of_its_schematic(tmp_path):
    source = with_bias(tmp_path)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt variant_bias pbias vdd vss\nC1 pbias vss 1f\n.ends variant_bias\n")
    copy = study.variant(source, "extracted", tmp_path / "out", extracted)
    includes = [line.split()[1] for line in copy.read_text().splitlines() if line.startswith(".include")]
    assert includes == ["variant_bias_extracted.spice", str((tmp_path / "variant_stage.spice").resolve())]
    assert "C1 pbias vss 1f" in (tmp_path / "out" / "variant_bias_extracted.spice").read_text()


@pytest.mark.parametrize("text", [".subckt other a b\n.ends other\n", "C1 a b 1f\n",
                                  ".subckt variant_bias a\n.ends\n.subckt variant_stage b\n.ends\n"])
def test_extracted_block_that_is_not_included_fails(tmp_path, text):
    source = with_bias(tmp_path)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(text)
    with pytest.raises(study.StudyError):
        study.variant(source, "extracted", tmp_path / "out", extracted)


@pytest.mark.parametrize("values", [[0.5, -1.25, 0.75], [0.75, -1.25, 0.5]])
def test_range_table_gives_least_and_greatest(values):
    line = study.range_table([("E", "ss", {"settle_err_pct": values}, None, None)]).splitlines()[2]
    assert line == "| E | ss | -1.25 to 0.75 |"


@pytest.mark.parametrize("kind, stage_change, comparator_change", [
    ("half_tail", ("XT", "XQ"), None),
    ("wiring", (".ends variant_stage", ""), None),
    ("half_tail", None, (".include variant_stage.spice", ".include variant_stage.spice\n.include other.spice")),
    ("half_tail", None, (".include variant_stage.spice", "")),
    ("half_tail", None, ("X2   o1p o1n   outp outn pbias vdd vss variant_stage", "")),
    ("wide_tail", None, None),
])
def test_copy_that_cant_be_made_fails(tmp_path, kind, stage_change, comparator_change):
    source = copy_case(tmp_path, stage_change, comparator_change)
    with pytest.raises(study.StudyError):
        study.variant(source, kind, tmp_path / "out")


# ----------------------------------------------------------------------
# Tables of the copies
# ----------------------------------------------------------------------
@pytest.mark.parametrize("plain, wired", [([1.122, 1.089], [1.315, 1.280]), ([1.089, 1.122], [1.280, 1.315])])
def test_wiring_sensitivity_from_the_worse_edges(plain, wired):
    line = study.wiring_table([("E", "tt", plain, wired)]).splitlines()[2]
    assert line == "| E | tt | 1.122 | 1.315 | 0.0386 |"


def test_wiring_without_a_figure_fails():
    with pytest.raises(study.StudyError):
        study.wiring_table([("E", "tt", [1.122], [])])


@pytest.mark.parametrize("delays", [[1.691, 1.673], [1.673, 1.691]])
def test_half_tail_table_shows_the_worst(delays):
    figures = {"gain_db": [32.5, 31.99], "tpd_10mv_ns": delays, "dispersion_ns": [1.048, 1.073], "idd_ma": [0.442]}
    line = study.half_tail_table([("E", "tt", figures)]).splitlines()[2]
    assert line == "| E | tt | 31.99 | 1.691 | 1.073 | 0.442 |"
