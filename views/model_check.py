# ----------------------------------------------------------------------
# model_check.py: Verilog-A model against extracted figures at tt
# ----------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
RUN     = ROOT / "build" / "signoff" / "cfd" / "spec"
CORNER  = "tt"
OSDI    = ROOT / "build" / "views" / "cfd_frontend.osdi"
WRAPPER = ROOT / "views" / "cfd_comparator_model.spice"
FRONT   = ROOT / "views" / "cfd_frontend_model.spice"
BENCHES = ROOT / "benches" / "cfd"
NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
DECKS   = ["gain", "delay", "supply", "walk"]
TIMEOUT = 120
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# figure, printed name, index among its prints, limit, relative, gating.
# The comparator's rows gate. The front-end module's rows (walk.sp on
# cfd_frontend_model, attenuator included) hold each trigger time to the
# delay's 10 % and the walk to the dispersion's 20 %; out of them they are
# misses listed in signoff/pending (handover:cfd_frontend:veriloga), which
# do not fail the check. A missing figure fails on every row.
ROWS = [
    ("gain",            "gain_db",       0, 1.0,  False, True),
    ("delay_10mv_rise", "tpd_10mv_ns",   0, 0.10, True,  True),
    ("delay_10mv_fall", "tpd_10mv_ns",   1, 0.10, True,  True),
    ("dispersion_rise", "dispersion_ns", 0, 0.20, True,  True),
    ("dispersion_fall", "dispersion_ns", 1, 0.20, True,  True),
    ("supply_below",    "idd_ma",        0, 0.05, True,  True),
    ("supply_above",    "idd_ma",        1, 0.05, True,  True),
    ("trigger_50mv",    "trig_50mv_ps",  0, 0.10, True,  False),
    ("trigger_100mv",   "trig_100mv_ps", 0, 0.10, True,  False),
    ("trigger_200mv",   "trig_200mv_ps", 0, 0.10, True,  False),
    ("trigger_500mv",   "trig_500mv_ps", 0, 0.10, True,  False),
    ("walk",            "walk_ps",       0, 0.20, True,  False),
]


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def prepare(folder, osdi):
    """A copy of the decks whose includes of the comparator and the front end read the model's wrappers."""
    (folder / "benches" / "cfd").mkdir(parents=True)
    (folder / "cfd").mkdir()
    for deck in DECKS:
        shutil.copy(BENCHES / f"{deck}.sp", folder / "benches" / "cfd")
    shutil.copy(BENCHES / "dc_guard.ctl", folder / "benches" / "cfd")
    shutil.copy(WRAPPER, folder / "cfd" / "cfd_comparator.spice")
    shutil.copy(FRONT, folder / "cfd" / "cfd_frontend.spice")
    # one thread a run: ngspice's OpenMP threads, one a core, spin against each other on two cores
    (folder / ".spiceinit").write_text("set num_threads=1\n"
                                       f"setcs sourcepath = ( $sourcepath {NGSPICE / 'models'} )\n"
                                       f"osdi '{NGSPICE / 'osdi' / 'r3_cmc.osdi'}'\n"
                                       f"osdi '{osdi.resolve()}'\n")


def run_decks(folder):
    """Every deck at once; the printed lines of each, keyed by deck."""
    environment = {"PATH": os.environ.get("PATH", "/usr/local/bin:/usr/bin:/bin"), "HOME": str(folder),
                   "OMP_NUM_THREADS": "1"}
    started = time.monotonic()
    runs = {deck: subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=folder / "benches" / "cfd",
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
            for deck in DECKS}
    outputs = {}
    for deck, run in runs.items():
        try:
            output, _ = run.communicate(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            run.kill()
            raise CheckError(f"{deck}: ngspice ran past {TIMEOUT} s")
        if run.returncode != 0:
            raise CheckError(f"{deck}: ngspice exit code {run.returncode}\n{output[-2000:]}")
        outputs[deck] = output
    return outputs, time.monotonic() - started


def printed(outputs):
    values = {}
    for output in outputs.values():
        for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", output):
            values.setdefault(name, []).append(float(value))
    return values


def extracted(run):
    """What the same decks printed at tt in the sign-off run of the extracted front end."""
    logs = {}
    for deck in DECKS:
        log = run / deck / CORNER / "run.log"
        if not log.is_file():
            raise CheckError(f"no extracted run log at {log}")
        logs[deck] = log.read_text(errors="replace")
    return printed(logs)


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def compare(values, reference):
    """One row per figure: name, model, extracted, miss, limit, relative, gating and pass; miss None
    for a missing figure."""
    rows = []
    for figure, name, index, limit, relative, gating in ROWS:
        found = values.get(name, [])
        model = found[index] if index < len(found) else None
        found = reference.get(name, [])
        extracted = found[index] if index < len(found) else None
        if model is None or extracted is None or (relative and extracted == 0):
            rows.append((figure, model, extracted, None, limit, relative, gating, False))
            continue
        miss = (model - extracted) / extracted if relative else model - extracted
        rows.append((figure, model, extracted, miss, limit, relative, gating, abs(miss) <= limit))
    return rows


def report(rows):
    print(f"{'figure':<18}{'model':>10}{'extracted':>11}{'miss':>11}{'limit':>9}  verdict")
    for figure, model, extracted, miss, limit, relative, gating, passed in rows:
        if miss is None:
            print(f"{figure:<18}{'-':>10}{str(extracted):>11}{'-':>11}{'':>9}  fail: figure missing")
            continue
        unit = "%" if relative else "dB"
        scale = 100 if relative else 1
        print(f"{figure:<18}{model:>10.4f}{extracted:>11.4f}{miss * scale:>8.2f} {unit:<2}"
              f"{limit * scale:>6.3g} {unit:<2}  {'pass' if passed else 'fail' if gating else 'miss (signoff/pending)'}")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the gain, delay, supply and walk decks on the model at tt "
                                                 "and hold them to the extracted sign-off run's figures.")
    parser.add_argument("--osdi", type=Path, default=OSDI)
    parser.add_argument("--run", type=Path, default=RUN, help="the sign-off run's spec folder")
    parser.add_argument("--keep", type=Path, help="run in this folder and keep it")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.osdi.is_file():
            raise CheckError(f"no compiled model at {arguments.osdi}")
        reference = extracted(arguments.run)
        if arguments.keep:
            shutil.rmtree(arguments.keep, ignore_errors=True)
            arguments.keep.mkdir(parents=True)
            prepare(arguments.keep, arguments.osdi)
            outputs, seconds = run_decks(arguments.keep)
        else:
            with tempfile.TemporaryDirectory(prefix="model_check_") as folder:
                prepare(Path(folder), arguments.osdi)
                outputs, seconds = run_decks(Path(folder))
    except (CheckError, OSError) as error:
        print(f"model check: {error}", file=sys.stderr)
        return 1

    rows = compare(printed(outputs), reference)
    report(rows)
    failed = [row[0] for row in rows if not row[-1] and (row[6] or row[3] is None)]
    missed = [row[0] for row in rows if not row[-1] and not row[6] and row[3] is not None]
    print(f"decks ran in {seconds:.1f} s")
    if failed:
        print("model check: FAIL (" + ", ".join(failed) + ")")
        return 1
    if missed:
        print("model check: open misses of the front-end module, listed in signoff/pending (" + ", ".join(missed) + ")")
    print("model check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
