#!/usr/bin/env python3
# ----------------------------------------------------------------------
# search_check.py: offset runs against the trim search's fixture
# ----------------------------------------------------------------------
import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("trim_code", "trim_side", "vos_mv")
LINE = re.compile(r"^\s*(trim_code|trim_side|vos_mv)\s*=\s*(\S+)\s*$")
MENTION = re.compile(r"\b(trim_code|trim_side|vos_mv)\b")
COLUMNS = ["corner", "sample", *FIGURES]
CORNERS = ("tt", "ss", "ff")
TRIP_TOLERANCE_MV = 0.010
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

    found = {}
    for line in text.splitlines():
        if not MENTION.search(line) or "=" not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise Unusable(f"{path}: can't parse the line '{line.strip()}'")
        name, value = match[1], match[2]
        if not re.fullmatch(NUMBER, value):
            raise Unusable(f"{path}: {name} is not a number: '{value}'")
        if name in found:
            raise Unusable(f"{path} prints {name} twice")
        found[name] = float(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise Unusable(f"{path} prints no {', '.join(missing)}")
    return code_of(found["trim_code"], "trim_code", 15, path), code_of(found["trim_side"], "trim_side", 1, path), found["vos_mv"]


def code_of(value, name, top, where):
    if value != round(value) or not 0 <= value <= top:
        raise Unusable(f"{where}: {name} = {value} is not a whole number from 0 to {top}")
    return int(value)


def read_fixture(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise Unusable(f"can't read the fixture {path}: {error.strerror}") from None

    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(io.StringIO("\n".join(lines))))
    if not rows or rows[0] != COLUMNS:
        raise Unusable(f"{path}: the first row must be {','.join(COLUMNS)}")

    samples = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise Unusable(f"{path}: row {number} has {len(row)} fields, not {len(COLUMNS)}")
        corner, sample, code, side, vos = row
        if corner not in CORNERS:
            raise Unusable(f"{path}: row {number} names the corner '{corner}'")
        try:
            key = (corner, int(sample))
            values = (code_of(float(code), "trim_code", 15, path), code_of(float(side), "trim_side", 1, path), float(vos))
        except ValueError:
            raise Unusable(f"{path}: can't read row {number}: {','.join(row)}") from None
        if not math.isfinite(values[2]):
            raise Unusable(f"{path}: row {number} holds a trip point that is not finite")
        if key in samples:
            raise Unusable(f"{path}: {corner} sample {sample} is listed twice")
        samples[key] = values
    if not samples:
        raise Unusable(f"{path} lists no sample")
    return samples


def run_log(runs, corner, sample):
    return runs / f"{corner}_sample_{sample}" / LOG_NAME


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def compare(fixture, runs):
    """One line a sample, the misses, and the largest trip difference with its sample."""
    lines, misses = [], []
    worst = (-1.0, None)
    for (corner, sample), (code, side, vos) in sorted(fixture.items()):
        got_code, got_side, got_vos = read_log(run_log(runs, corner, sample))
        difference = got_vos - vos
        if abs(difference) > worst[0]:
            worst = (abs(difference), (corner, sample))
        wrong = []
        if (got_code, got_side) != (code, side):
            wrong.append(f"code {got_side}/{got_code} against {side}/{code}")
        if not abs(difference) <= TRIP_TOLERANCE_MV:
            wrong.append(f"trip {difference * 1e3:+.3f} uV off")
        lines.append(f"{corner} {sample:3d}  {side}/{code:2d}  {got_vos:+.6f} mV  {difference * 1e3:+8.3f} uV  {'; '.join(wrong) or 'same'}")
        if wrong:
            misses.append((corner, sample, "; ".join(wrong)))
    return lines, misses, worst


def write_fixture(path, runs_by_corner, samples, header):
    out = io.StringIO()
    for line in header:
        out.write(f"# {line}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for corner, runs in runs_by_corner:
        for sample in range(1, samples + 1):
            code, side, vos = read_log(run_log(runs, corner, sample))
            writer.writerow([corner, sample, code, side, f"{vos:.6f}"])
    path.write_text(out.getvalue())


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare offset runs with the trim search's fixture.")
    parser.add_argument("fixture", type=Path)
    parser.add_argument("runs", type=Path, nargs="+", help="folders of the offset runs, CORNER_sample_N/run.log")
    parser.add_argument("--write", metavar="CORNER", nargs="+", choices=CORNERS,
                        help="write the fixture from the runs instead, one folder a corner in this order")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--note", action="append", default=[], help="a header line of the written fixture")
    args = parser.parse_args(argv)

    try:
        if args.write:
            if len(args.write) != len(args.runs):
                raise Unusable("--write names one corner a runs folder")
            write_fixture(args.fixture, list(zip(args.write, args.runs)), args.samples, args.note)
            print(f"wrote {args.fixture}")
            return 0
        if len(args.runs) != 1:
            raise Unusable("the comparison reads one runs folder")
        fixture = read_fixture(args.fixture)
        lines, misses, worst = compare(fixture, args.runs[0])
    except Unusable as error:
        print(f"search_check: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    where = f"{worst[1][0]} sample {worst[1][1]}"
    print(f"largest trip difference {worst[0] * 1e3:.3f} uV ({where}); {len(fixture) - len(misses)} of {len(fixture)} samples the same")
    if misses:
        for corner, sample, why in misses:
            print(f"search_check: {corner} sample {sample}: {why}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
