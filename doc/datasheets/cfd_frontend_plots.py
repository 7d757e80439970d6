#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cfd_frontend_plots.py: walk plot of the extracted front end
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

AMPLITUDES_MV = [50, 100, 200, 500]

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cfd_comparator_plots import CORNERS, PlotError, summary  # noqa: E402


# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------
def triggers(path):
    """corner -> ([trigger time in ps at each amplitude], walk in ps) from the output of `signoff sim ... walk`."""
    found = {}
    for corner, figures in summary(path, "walk").items():
        try:
            found[corner] = ([figures[f"trig_{mv}mv_ps"] for mv in AMPLITUDES_MV], figures["walk_ps"])
        except KeyError as error:
            raise PlotError(f"the walk run at {corner} gives no {error.args[0]}") from None
    return found


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------
def plot(found, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        times, walk = found[corner]
        axes.plot(AMPLITUDES_MV, times, marker="o", label=f"{corner}, walk {walk:.0f} ps")
    axes.set_xscale("log")
    axes.set_xticks(AMPLITUDES_MV, [str(mv) for mv in AMPLITUDES_MV])
    axes.minorticks_off()
    axes.set_xlabel("pulse amplitude above ref (mV)")
    axes.set_ylabel("trigger after the half-height crossing (ps)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(Path(folder) / "cfd_frontend_walk.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="trigger time against pulse amplitude")
    parser.add_argument("--walk", required=True, help="output of signoff sim signoff/cfd.toml walk --corner tt,ss,ff")
    parser.add_argument("--out", default="doc/datasheets")
    args = parser.parse_args()
    found = triggers(args.walk)
    plot(found, args.out)
    for corner in CORNERS:
        print(f"walk at {corner}: {found[corner][1]:.2f} ps")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"cfd_frontend_plots: {error}")
