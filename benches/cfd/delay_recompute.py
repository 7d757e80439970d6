#!/usr/bin/env python3
# ----------------------------------------------------------------------
# delay_recompute.py: comparator delays recomputed from the raw waveform
# ----------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(tpd_(rise|fall)_(\d+)mv)\s*=\s*({NUMBER})\s+targ=\s*({NUMBER})\s+trig=\s*({NUMBER})\s*$")
MENTION = re.compile(r"tpd_(?:rise|fall)_\d+mv")
TRIP = re.compile(rf"^trip\s*=\s*({NUMBER})(?:\s|$)")
NODES = ("v(inp)", "v(inn)", "v(outp)", "v(outn)")
RAW_NAME = "delay.raw"
LOG_NAME = "run.log"


class Unusable(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
def read_log(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise Unusable(f"can't read the log {path}: {error.strerror}") from None

    trips = [float(match[1]) for match in map(TRIP.match, text.splitlines()) if match]
    if len(trips) != 1:
        raise Unusable(f"{path} holds {len(trips)} lines 'trip = number', not one")

    measures = []
    for line in text.splitlines():
        line = line.strip()
        if not MENTION.search(line):
            continue
        match = MEASURE.match(line)
        if not match:
            raise Unusable(f"can't parse the measure line '{line}'")
        measures.append((match[1], match[2], int(match[3]), float(match[4])))
    if not measures:
        raise Unusable(f"{path} holds no delay measure")

    names = [measure[0] for measure in measures]
    if len(set(names)) != len(names):
        raise Unusable(f"{path} holds a delay measure twice")
    return trips[0], measures


def read_raw(path):
    if not path.is_file():
        raise Unusable(f"no raw file {path}")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = [name.lower() for name in raw.get_trace_names()]
        missing = [node for node in ("time", *NODES) if node not in names]
        if missing:
            raise Unusable(f"{path} has no trace {', '.join(missing)}")
        time = np.asarray(raw.get_trace("time").get_wave(), dtype=float)
        waves = {node: np.asarray(raw.get_trace(node).get_wave(), dtype=float) for node in NODES}
    except Unusable:
        raise
    except Exception as error:
        raise Unusable(f"can't read {path}: {error}") from None

    if len(time) < 3 or any(len(wave) != len(time) for wave in waves.values()):
        raise Unusable(f"{path} holds too few points or traces of unequal length")
    return time, waves


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
def crossings(time, wave, level, sense):
    """Times at which wave passes level in one sense, counted as ngspice's meas counts them."""
    # ngspice sets the side from the second point and looks for crossings
    # from the third on. A point exactly on the level flips the side.
    above = wave > level
    above[1] = wave[1] >= level
    for index in np.flatnonzero(wave == level):
        if index >= 2:
            above[index] = not above[index - 1]

    changes = np.flatnonzero(above[2:] != above[1:-1]) + 2
    after = changes[above[changes]] if sense == "rise" else changes[~above[changes]]
    before = after - 1
    return time[before] + (level - wave[before]) * (time[after] - time[before]) / (wave[after] - wave[before])


def recompute(folder):
    trip, measures = read_log(folder / LOG_NAME)
    time, waves = read_raw(folder / RAW_NAME)
    vin = waves["v(inp)"] - waves["v(inn)"]
    vout = waves["v(outp)"] - waves["v(outn)"]

    # The deck applies the overdrives in ascending order, so edge k of a
    # sense is the one with the k-th smallest overdrive.
    worst = 0.0
    for sense in ("rise", "fall"):
        edges = sorted((overdrive, name, value) for name, edge, overdrive, value in measures if edge == sense)
        inputs = crossings(time, vin, trip, sense)
        outputs = crossings(time, vout, 0.0, sense)
        for k, (overdrive, name, value) in enumerate(edges):
            if k >= len(inputs) or k >= len(outputs):
                raise Unusable(f"{name}: the waveform has no {sense} crossing number {k + 1} of the "
                               f"{'input through the trip point' if k >= len(inputs) else 'output through zero'}")
            delay = outputs[k] - inputs[k]
            if not np.isfinite(delay):
                raise Unusable(f"{name}: the recomputed delay is not a finite number")
            difference = abs(delay - value) * 1e12
            print(f"{name}: ngspice {value * 1e9:.6f} ns, numpy {delay * 1e9:.6f} ns, apart {difference:.4f} ps")
            worst = max(worst, difference)
    return worst


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Recompute the delay bench's delays from its raw waveform.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"run folder holding {RAW_NAME} and {LOG_NAME} (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("delay_recompute: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        worst = recompute(Path(args.folder))
    except Unusable as error:
        print(f"delay_recompute: {error}", file=sys.stderr)
        return 1
    print(f"recompute_diff_ps = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
