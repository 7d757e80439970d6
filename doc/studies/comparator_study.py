#!/usr/bin/env python3
# ----------------------------------------------------------------------
# comparator_study.py: runs and tabulates the comparator candidates
# ----------------------------------------------------------------------
import argparse
import csv
import re
import subprocess
import sys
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
}

FIGURE = re.compile(r"^(\w+) (\S+)(?: \w+=\S+)*: (.*)$")
SPREAD = re.compile(r"^offset (\w+)(?: \w+=\S+)* mismatch: .*vos_mv=(\S+?)\.\.(\S+?)\(sigma (\S+)\)")


def sim(out, netlist, bench, extra, reuse=False):
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "-D", f"candidate={netlist}",
               "--out", str(out / "runs"), *extra]

    # an earlier run of the same command, kept with its output
    kept = out / "sim.txt"
    if reuse and kept.is_file() and (out / "runs" / "spec" / "values.csv").is_file():
        text = kept.read_text()
        if text.splitlines()[0] == " ".join(command):
            return text
    result = subprocess.run(command, capture_output=True, text=True)
    (out / "sim.txt").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    # signoff sim exits 1 when a row is missed, which the study reports
    if result.returncode not in (0, 1) or "gave no value" in result.stdout or "runs failed" in result.stdout:
        sys.exit(f"comparator_study: {' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = out / "runs" / "spec" / "values.csv"
    if not values.is_file():
        sys.exit(f"comparator_study: no {values}")
    return result.stdout


def corner_figures(text):
    """corner -> {figure: [values]} from the lines signoff sim prints for each run."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(2) not in CORNERS:
            continue
        figures = found.setdefault(match.group(2), {})
        for pair in match.group(3).split(", "):
            name, _, value = pair.partition("=")
            # a figure printed twice in one run shows as least..greatest
            figures.setdefault(name, []).extend(float(v) for v in value.split(".."))
    return found


def offset_spread(text, folder):
    """corner -> (sigma, abs(mean) + 3 sigma) of vos_mv from signoff's summary and values.csv."""
    spread = {}
    for line in text.splitlines():
        match = SPREAD.match(line.strip())
        if match:
            spread[match.group(1)] = [float(match.group(4))]
    with open(folder / "runs" / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split(",")[0].split()[0]
            if row["row"] == "offset" and corner in spread:
                spread[corner].append(abs(float(row["value"])))
    return {corner: (values[0], max(values[1:])) for corner, values in spread.items() if len(values) > 1}


def main():
    parser = argparse.ArgumentParser(description="comparator candidates on the schematic")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--out", default="build/study/comparator")
    parser.add_argument("--only", default="ABCDE")
    parser.add_argument("--reuse", action="store_true", help="read runs already in --out made by the same command")
    args = parser.parse_args()
    root = Path(args.out)
    jobs = ["-j", str(args.cores)]
    rows = []
    dynamics = {}
    for name in args.only:
        netlist, iref, search = CANDIDATES[name]
        folder = root / name
        corners = ",".join(CORNERS)

        # the trim search touches the offset bench alone
        if (netlist, iref) not in dynamics:
            dynamic = dynamics[(netlist, iref)] = {}
            for bench in ("gain", "delay", "supply"):
                text = sim(folder / bench, netlist, bench,
                           ["--corner", corners, "--samples", "0", "--at", f"iref={iref}", *jobs], args.reuse)
                for corner, figures in corner_figures(text).items():
                    dynamic.setdefault(corner, {}).update(figures)
        dynamic = dynamics[(netlist, iref)]
        text = sim(folder / "offset", netlist, "offset",
                   ["--samples", str(args.samples), "--at", f"iref={iref}", "--at", f"search={search}", *jobs],
                   args.reuse)
        spread = offset_spread(text, folder / "offset")
        for corner in CORNERS:
            figures = dynamic.get(corner, {})
            sigma, worst = spread.get(corner, (None, None))
            rows.append((name, corner, figures, sigma, worst))

    def show(values, scale=1.0, digits=2):
        return "/".join(f"{v * scale:.{digits}f}" for v in values) if values else "-"

    print("| Candidate | Corner | Gain (dB) | Delay 10 mV, rise/fall (ns) | Dispersion, rise/fall (ns) "
          "| Supply (mA) | Tail headroom (V) | Offset sigma (mV) | abs(mean) + 3 sigma (mV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, corner, figures, sigma, worst in rows:
        print(f"| {name} | {corner} | {show(figures.get('gain_db'))} | {show(figures.get('tpd_10mv_ns'), digits=3)} "
              f"| {show(figures.get('dispersion_ns'), digits=3)} | {show(figures.get('idd_ma')[:1] if figures.get('idd_ma') else None, digits=3)} "
              f"| {show(figures.get('tail1_headroom_v'), digits=3)} "
              f"| {'-' if sigma is None else f'{sigma:.2f}'} | {'-' if worst is None else f'{worst:.2f}'} |")


if __name__ == "__main__":
    main()
