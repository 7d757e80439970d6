#!/usr/bin/env python3
# ----------------------------------------------------------------------
# comparator_study.py: runs and tabulates the comparator candidates
# ----------------------------------------------------------------------
import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/study_comparator.toml"
CORNERS = ["tt", "ss", "ff", "slow_cold", "fast_hot_low", "slow_mos_fast_res", "fast_mos_slow_res"]

# name: (netlist, reference current, trim search)
CANDIDATES = {
    "A": ("cfd/study/cfd_comparator_mirror.spice", "20u", 0),
    "B": ("cfd/cfd_comparator.spice", "10u", 0),
    "C": ("cfd/study/cfd_comparator_mirror.spice", "20u", 1),
    "D": ("cfd/study/cfd_comparator_cgm_l045.spice", "20u", 1),
    "E": ("cfd/cfd_comparator.spice", "10u", 1),
    "F": ("cfd/study/cfd_comparator_diode_bleed.spice", "10u", 1),
    "G": ("cfd/study/cfd_comparator_diode_rppd.spice", "10u", 1),
    "H": ("cfd/study/cfd_comparator_diode_rppd_bleed.spice", "10u", 1),
}

# wiring added to each stage output in the study's copy, for the sensitivity
WIRING_FF = 5

# worst value of each tabulated figure over the runs and edges of a corner
WORST = {
    "gain_db":          min,
    "tpd_10mv_ns":      max,
    "dispersion_ns":    max,
    "idd_ma":           max,
    "tail1_headroom_v": min,
}

# ----------------------------------------------------------------------
# Lines of `signoff sim`
# ----------------------------------------------------------------------
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
RUN = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*)(?P<mismatch> mismatch)?: (?P<summary>.*)")
PAIR = re.compile(rf"(?P<name>[A-Za-z_]\w*)=(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER})(?:\(sigma (?P<sigma>{NUMBER})\))?)?",
                  re.I)
# lines that carry no figure: a row's verdict, the closing line, blank lines
PLAIN = re.compile(r"row \w+, .*|Not a sign-off\. .*|")


class StudyError(Exception):
    """A run, a line or a file that the study can't read."""


@dataclass
class Figure:
    least: float
    greatest: float
    sigma: float = None


@dataclass
class Run:
    bench: str
    corner: str
    mismatch: bool
    figures: dict = field(default_factory=dict)


def parse_sim(text):
    """Every run line of a `signoff sim` output; any other line must carry no figure."""
    runs = []
    for line in text.splitlines():
        stripped = line.strip()
        match = RUN.fullmatch(stripped)
        if not match:
            if PLAIN.fullmatch(stripped):
                continue
            raise StudyError(f"a line of signoff sim that is no run and no verdict: '{stripped}'")
        if match["corner"] not in CORNERS:
            raise StudyError(f"a run at a corner the study does not know: '{stripped}'")
        run = Run(match["bench"], match["corner"], bool(match["mismatch"]))
        for pair in match["summary"].split(", "):
            figure = PAIR.fullmatch(pair)
            if not figure:
                raise StudyError(f"a run whose figures can't be read ('{pair}'): '{stripped}'")
            low = float(figure["low"])
            high = float(figure["high"]) if figure["high"] is not None else low
            sigma = float(figure["sigma"]) if figure["sigma"] is not None else None
            if figure["name"] in run.figures:
                raise StudyError(f"a figure named twice in one run: '{stripped}'")
            run.figures[figure["name"]] = Figure(low, high, sigma)
        runs.append(run)
    if not runs:
        raise StudyError("signoff sim printed no run")
    return runs


def corner_figures(runs):
    """corner -> {figure: [values]} of the runs without mismatch, each figure's least and greatest."""
    found = {}
    for run in runs:
        if run.mismatch:
            continue
        figures = found.setdefault(run.corner, {})
        for name, figure in run.figures.items():
            figures.setdefault(name, []).extend([figure.least, figure.greatest])
    return found


def worst(name, values):
    """The worst of a figure's values, in the sense its row is judged."""
    if not values:
        raise StudyError(f"no value of {name}")
    return WORST[name](values)


def offset_spread(runs, values_csv):
    """corner -> (sigma, abs(mean) + 3 sigma) of vos_mv, from the mismatch runs and values.csv."""
    sigma = {}
    for run in runs:
        if run.mismatch and run.bench == "offset":
            figure = run.figures.get("vos_mv")
            if figure is None or figure.sigma is None:
                raise StudyError(f"the offset runs at {run.corner} give no sigma of vos_mv")
            sigma[run.corner] = figure.sigma

    bounds = {}
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise StudyError(f"no {values_csv}") from None
    for number, row in enumerate(rows, start=2):
        try:
            if row["row"] != "offset":
                continue
            corner = row["where"].split(",")[0].split()[0]
            value = float(row["value"])
        except (KeyError, AttributeError, IndexError, TypeError, ValueError):
            raise StudyError(f"{values_csv}, line {number} can't be read: {row}") from None
        if not math.isfinite(value):
            raise StudyError(f"{values_csv}, line {number} holds no number: {row}")
        bounds.setdefault(corner, []).append(abs(value))

    if set(bounds) != set(sigma):
        raise StudyError(f"offset corners differ between the runs ({sorted(sigma)}) and {values_csv} ({sorted(bounds)})")
    return {corner: (sigma[corner], max(bounds[corner])) for corner in sigma}


# ----------------------------------------------------------------------
# Copies of a candidate
# ----------------------------------------------------------------------
def variant(netlist, kind, folder, extracted=None):
    """A copy of a candidate and its stage, the tail halved, wiring added or a block extracted.

    half_tail draws every tail finger (XT) half as wide, as tests/faults/half_tail.patch does to the
    design. wiring puts WIRING_FF femtofarads from each stage output to vss. extracted puts a
    block's extracted netlist (signoff extract) in place of the schematic of the same subcircuit,
    the stage or another included block. The changed subcircuit is renamed in the copy, so that it
    can't be taken for the design's.
    """
    source = Path(netlist)
    text = source.read_text()
    includes = re.findall(r"(?m)^\.include[ \t]+(\S+)[ \t]*$", text)
    if not includes:
        raise StudyError(f"{netlist} includes no stage file")

    # The stage is the one included subcircuit that the comparator places more than once
    held = {}
    for include in includes:
        try:
            included = (source.parent / include).read_text()
        except OSError as error:
            raise StudyError(f"{netlist} includes {include}, which can't be read: {error}") from None
        names = re.findall(r"(?m)^\.subckt\s+(\S+)", included)
        if len(names) != 1:
            raise StudyError(f"{include} must hold exactly one subcircuit, not {len(names)}")
        held[include] = (names[0], included)
    stages = [include for include, (name, _) in held.items()
              if len(re.findall(rf"(?m)^X\S*\s.*\s{re.escape(name)}\s*$", text)) > 1]
    if len(stages) != 1:
        raise StudyError(f"{netlist} must place exactly one included subcircuit more than once, "
                         f"not {len(stages)}")
    stage_include = stages[0]
    name, stage_text = held[stage_include]

    # An extracted block takes the place of the include that holds its subcircuit
    if kind == "extracted":
        try:
            extracted_text = Path(extracted).read_text()
        except (TypeError, OSError) as error:
            raise StudyError(f"no extracted block to copy: {error}") from None
        found = re.findall(r"(?m)^\.subckt\s+(\S+)", extracted_text)
        homes = [include for include, (held_name, _) in held.items() if found == [held_name]]
        if len(found) != 1 or not homes:
            raise StudyError(f"{extracted} must hold one subcircuit that {netlist} includes "
                             f"({', '.join(held_name for held_name, _ in held.values())}), not {', '.join(found) or 'none'}")
        stage_include = homes[0]
        name, stage_text = held[stage_include][0], extracted_text
    renamed = f"{name}_{kind}"

    if kind == "half_tail":
        def halve(match):
            width = float(match["width"]) / 2
            return f"{match['head']}w={width:g}u"
        stage_text, count = re.subn(r"(?m)^(?P<head>XT\w*\s.*?)w=(?P<width>[\d.]+)u", halve, stage_text)
        if count == 0:
            raise StudyError(f"{stage_include} has no tail finger XT to halve")
    elif kind == "wiring":
        stage_text, count = re.subn(rf"(?m)^\.ends\b.*$",
                                    f"CWIREP outp vss {WIRING_FF}f\nCWIREN outn vss {WIRING_FF}f\n.ends {renamed}",
                                    stage_text)
        if count != 1:
            raise StudyError(f"{stage_include} has no single .ends")
    elif kind != "extracted":
        raise StudyError(f"no variant {kind}")

    stage_text = re.sub(rf"\b{re.escape(name)}\b", renamed, stage_text)

    # The stage's copy beside the comparator's, every other include from where it is
    def include(match):
        if match[1] == stage_include:
            return f".include {renamed}.spice"
        return f".include {(source.parent / match[1]).resolve()}"
    text = re.sub(r"(?m)^\.include[ \t]+(\S+)[ \t]*$", include, text)
    text = re.sub(rf"\b{re.escape(name)}\b", renamed, text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{renamed}.spice").write_text(stage_text)
    copy = folder / f"{source.stem}_{kind}.spice"
    copy.write_text(text)
    return copy


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def sim(out, netlist, bench, extra, reuse=False):
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "-D", f"candidate={netlist}",
               "--out", str(out / "runs"), *extra]

    # an earlier run of the same command, kept with its output
    kept = out / "sim.txt"
    if reuse and kept.is_file() and (out / "runs" / "spec" / "values.csv").is_file():
        head, _, text = kept.read_text().partition("\n")
        if head == " ".join(command):
            return text
    result = subprocess.run(command, capture_output=True, text=True)
    kept.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    # signoff sim exits 1 when a row is missed, which the study reports
    if result.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} ended with exit code {result.returncode}:\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def show(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def table(rows):
    lines = ["| Candidate | Corner | Gain, least (dB) | Delay 10 mV, worse edge (ns) | Dispersion, worse edge (ns) "
             "| Supply, greater (mA) | Tail headroom (V) | Offset sigma (mV) | abs(mean) + 3 sigma (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, corner, figures, sigma, bound in rows:
        picked = {figure: worst(figure, figures.get(figure, [])) for figure in WORST}
        lines.append(f"| {name} | {corner} | {show(picked['gain_db'], 2)} | {show(picked['tpd_10mv_ns'], 3)} "
                     f"| {show(picked['dispersion_ns'], 3)} | {show(picked['idd_ma'], 3)} "
                     f"| {show(picked['tail1_headroom_v'], 3)} | {show(sigma, 2)} | {show(bound, 2)} |")
    return "\n".join(lines)


def half_tail_table(rows):
    lines = ["| Candidate | Corner | Gain, least (dB) | Delay 10 mV, worse edge (ns) | Dispersion, worse edge (ns) "
             "| Supply, greater (mA) |",
             "|---|---|---|---|---|---|"]
    for name, corner, figures in rows:
        picked = {figure: worst(figure, figures.get(figure, [])) for figure in ("gain_db", "tpd_10mv_ns", "dispersion_ns", "idd_ma")}
        lines.append(f"| {name} | {corner} | {show(picked['gain_db'], 2)} | {show(picked['tpd_10mv_ns'], 3)} "
                     f"| {show(picked['dispersion_ns'], 3)} | {show(picked['idd_ma'], 3)} |")
    return "\n".join(lines)


def wiring_table(rows):
    lines = [f"| Candidate | Corner | Dispersion, worse edge (ns) | With {WIRING_FF} fF on each stage output (ns) "
             "| Sensitivity (ns/fF) |",
             "|---|---|---|---|---|"]
    for name, corner, plain, wired in rows:
        before, after = worst("dispersion_ns", plain), worst("dispersion_ns", wired)
        lines.append(f"| {name} | {corner} | {show(before, 3)} | {show(after, 3)} | {show((after - before) / WIRING_FF, 4)} |")
    return "\n".join(lines)


def range_table(rows):
    names = sorted({figure for _, _, figures, _, _ in rows for figure in figures})
    lines = ["| Candidate | Corner | " + " | ".join(f"{figure}, least to greatest" for figure in names) + " |",
             "|---|---|" + "---|" * len(names)]
    for name, corner, figures, _, _ in rows:
        cells = [f"{min(figures[figure]):.4g} to {max(figures[figure]):.4g}" if figures.get(figure) else "-"
                 for figure in names]
        lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def dynamic_figures(folder, netlist, iref, benches, jobs, reuse, corners=CORNERS):
    """corner -> {figure: [values]} of the benches at the corners, without mismatch."""
    found = {}
    for bench in benches:
        text = sim(folder / bench, netlist, bench,
                   ["--corner", ",".join(corners), "--samples", "0", "--at", f"iref={iref}", *jobs], reuse)
        for corner, figures in corner_figures(parse_sim(text)).items():
            for figure, values in figures.items():
                found.setdefault(corner, {}).setdefault(figure, []).extend(values)
    if missing := [corner for corner in corners if corner not in found]:
        raise StudyError(f"{netlist} has no run at {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="comparator candidates on the schematic")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--out", default="build/study/comparator")
    parser.add_argument("--only", default="ABCDE")
    parser.add_argument("--variants", action="store_true",
                        help=f"also each candidate with its tail halved, and with {WIRING_FF} fF on each stage output")
    parser.add_argument("--extracted", metavar="NETLIST",
                        help="only the candidates' dynamic benches with this extracted block (signoff extract)")
    parser.add_argument("--benches", default="gain,delay,supply",
                        help="the benches of an --extracted run; other than the default, each figure's range is printed")
    parser.add_argument("--corners", default=",".join(CORNERS), help="the corners of an --extracted run")
    parser.add_argument("--reuse", action="store_true", help="read runs already in --out made by the same command")
    args = parser.parse_args()
    root = Path(args.out)
    jobs = ["-j", str(args.cores)]
    rows, half_rows, wiring_rows = [], [], []
    dynamics = {}
    if args.extracted:
        benches, corners = args.benches.split(","), args.corners.split(",")
        if unknown := [corner for corner in corners if corner not in CORNERS]:
            raise StudyError(f"no corner {', '.join(unknown)} in the study")
        for name in args.only:
            netlist, iref, _ = CANDIDATES[name]
            copy = variant(netlist, "extracted", root / name / "variants", args.extracted)
            block = Path(args.extracted).stem
            figures = dynamic_figures(root / name / f"extracted_{block}", str(copy), iref, benches, jobs, args.reuse, corners)
            rows += [(name, corner, figures[corner], None, None) for corner in corners]
        print(table(rows) if benches == ["gain", "delay", "supply"] else range_table(rows))
        return
    for name in args.only:
        netlist, iref, search = CANDIDATES[name]
        folder = root / name

        # the trim search touches the offset bench alone
        if (netlist, iref) not in dynamics:
            dynamics[(netlist, iref)] = dynamic_figures(folder, netlist, iref, ("gain", "delay", "supply"), jobs, args.reuse)
        dynamic = dynamics[(netlist, iref)]
        text = sim(folder / "offset", netlist, "offset",
                   ["--samples", str(args.samples), "--at", f"iref={iref}", "--at", f"search={search}", *jobs],
                   args.reuse)
        spread = offset_spread(parse_sim(text), folder / "offset" / "runs" / "spec" / "values.csv")
        for corner in CORNERS:
            sigma, bound = spread.get(corner, (None, None))
            rows.append((name, corner, dynamic[corner], sigma, bound))

        if args.variants:
            half = variant(netlist, "half_tail", folder / "variants")
            figures = dynamic_figures(folder / "half_tail", str(half), iref, ("gain", "delay", "supply"), jobs, args.reuse)
            half_rows += [(name, corner, figures[corner]) for corner in CORNERS]
            wired = variant(netlist, "wiring", folder / "variants")
            figures = dynamic_figures(folder / "wiring", str(wired), iref, ("delay",), jobs, args.reuse)
            wiring_rows += [(name, corner, dynamic[corner].get("dispersion_ns", []), figures[corner].get("dispersion_ns", []))
                            for corner in CORNERS]

    print(table(rows))
    if args.variants:
        print("\nhalf_tail\n\n" + half_tail_table(half_rows))
        print("\nwiring\n\n" + wiring_table(wiring_rows))


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"comparator_study: {error}")
