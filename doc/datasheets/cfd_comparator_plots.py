#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cfd_comparator_plots.py: datasheet plots of the extracted comparator
# ----------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

OVERDRIVES_MV = [5, 10, 20, 50, 100]
CORNERS = ["tt", "ss", "ff"]
VOS = re.compile(r"(?m)^vos_mv\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"(?P<name>\w+)=(?P<value>-?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\.\.-?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)?")


class PlotError(Exception):
    """An input the plots can't be drawn from."""


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
def summary(path, bench):
    """corner -> {figure: value} from the output of `signoff sim ... BENCH`, one line a corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"no {bench} output: {error}") from None
    line_of = re.compile(rf"{bench} (?P<corner>\w+): (?P<figures>.*)")
    found = {}
    for line in text.splitlines():
        match = line_of.fullmatch(line.strip())
        if not match:
            continue
        figures = {}
        for pair in match["figures"].split(", "):
            figure = FIGURE.fullmatch(pair)
            if not figure:
                raise PlotError(f"a {bench} figure that can't be read ('{pair}'): '{line.strip()}'")
            figures[figure["name"]] = float(figure["value"])
        found[match["corner"]] = figures
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise PlotError(f"{path} has no {bench} run at {', '.join(missing)}")
    return found


def delays(path):
    """corner -> {edge: [ns at each overdrive]} from the output of `signoff sim ... delay`."""
    found = {}
    for corner, figures in summary(path, "delay").items():
        try:
            found[corner] = {edge: [1e9 * figures[f"tpd_{edge}_{mv}mv"] for mv in OVERDRIVES_MV]
                             for edge in ("rise", "fall")}
        except KeyError as error:
            raise PlotError(f"the delay run at {corner} gives no {error.args[0]}") from None
    return found


def offsets(folder, corner):
    """The trimmed offset of every sample at one corner, in mV, from the run folders of `signoff sim
    ... offset --samples N` (each sample's run.log prints vos_mv once)."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"))
    if not runs:
        raise PlotError(f"{folder} holds no offset sample at {corner}")
    values = []
    for run in runs:
        found = VOS.findall(run.read_text(errors="replace"))
        if len(found) != 1:
            raise PlotError(f"{run} prints vos_mv {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise PlotError(f"{run} gives vos_mv = {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{run} gives no number for vos_mv")
        values.append(value)
    return values


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------
def plot(delay_runs, offset_values, corner, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name in CORNERS:
        for edge, style in (("rise", "-o"), ("fall", "--s")):
            axes.plot(OVERDRIVES_MV, delay_runs[name][edge], style, markersize=3, label=f"{name}, {edge}")
    axes.set_xscale("log")
    axes.set_xlabel("Overdrive (mV)")
    axes.set_ylabel("Delay (ns)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(folder / "cfd_comparator_delay.png")
    plt.close(figure)

    mean = sum(offset_values) / len(offset_values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in offset_values) / (len(offset_values) - 1))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(offset_values, bins=20, color="0.5", edgecolor="black", linewidth=0.4)
    axes.set_xlabel(f"Trimmed offset at {corner} (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"{len(offset_values)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "cfd_comparator_offset.png")
    plt.close(figure)
    return mean, sigma


def main():
    parser = argparse.ArgumentParser(description="delay against overdrive and the offset histogram")
    parser.add_argument("--delay", required=True, help="output of signoff sim signoff/cfd.toml delay --corner tt,ss,ff")
    parser.add_argument("--offset", required=True,
                        help="offset run folder of signoff sim signoff/cfd.toml offset, for example RUNS/spec/offset")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", default="doc/datasheets")
    args = parser.parse_args()
    mean, sigma = plot(delays(args.delay), offsets(args.offset, args.corner), args.corner, args.out)
    print(f"offset at {args.corner}: mean {mean:.3f} mV, sigma {sigma:.3f} mV")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"cfd_comparator_plots: {error}")
