# Comparator at the corner crossings

The comparator (cfd_comparator, the constant-gm design of the comparator sizing study, section 1)
was simulated on its schematic at the four corner crossings of "Koral: architecture and plan",
section 1.1, beside the three sign-off corners. Every figure meets its locked limit and the
schematic gate of the study at every crossing. The comparator is not drawn yet, so these runs
stand for its schematic only. They are not part of CI.

## 1. Runs

The crossings are defined in `signoff/study_comparator.toml`, which includes the locked limits of
the front end. The gain, delay and supply benches were run without mismatch at all seven corners
by `.venv/bin/python doc/studies/comparator_study.py --samples 200 --cores 6` at commit 8801115
(candidate E; the runner calls `signoff sim signoff/study_comparator.toml BENCH --corner ...
--samples 0 --at iref=10u`). The stage 1 tail's saturation margin comes from `signoff sim
signoff/study_comparator.toml op_points --samples 0` at the same commit.

## 2. Results

The figures are listed below against the locked limits. Delay and dispersion give the rising and
the falling edge.

| Corner            | Gain (dB) | Delay 10 mV (ns) | Dispersion (ns) | Supply (mA) | Tail headroom (V) | Tail saturation margin (V) |
|-------------------|-----------|------------------|-----------------|-------------|-------------------|----------------------------|
| Limit             | 40 or more | 3 or less       | 1.5 or less     | 1.2 or less | -                 | above 0                    |
| tt                | 47.15     | 1.644 / 1.662    | 1.089 / 1.122   | 0.816       | 0.652             | 0.444                      |
| ss                | 44.88     | 1.865 / 1.874    | 1.224 / 1.239   | 0.829       | 0.471             | 0.221                      |
| ff                | 49.13     | 1.478 / 1.495    | 0.990 / 1.022   | 0.870       | 0.845             | 0.659                      |
| slow_cold         | 46.90     | 1.656 / 1.696    | 1.078 / 1.152   | 0.612       | 0.452             | 0.283                      |
| fast_hot_low      | 44.49     | 1.612 / 1.615    | 1.059 / 1.067   | 1.077       | 0.560             | 0.294                      |
| slow_mos_fast_res | 42.68     | 1.568 / 1.571    | 1.011 / 1.015   | 1.107       | 0.395             | 0.119                      |
| fast_mos_slow_res | 51.03     | 1.737 / 1.763    | 1.172 / 1.219   | 0.660       | 0.897             | 0.728                      |

The least gain, the largest supply current and the least tail margin all fall at ss transistors
with bcs resistors and 125 C, where the constant-gm loop runs its largest current. The first
sizing on a fixed bias gave 33.2 dB there (comparator sizing study, section 3, candidate C), which
is why the bias follows the resistors now. The bias starts from a 1 us supply ramp at every
crossing (comparator sizing study, section 8).

## 3. Open

The offset was run with mismatch at tt, ss and ff only, as the specification asks. The crossings
must be run again on the extracted comparator once it is drawn.
