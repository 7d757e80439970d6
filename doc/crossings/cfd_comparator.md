# Comparator at the corner crossings

The comparator (cfd_comparator, the constant-gm design of "Comparator sizing study", section 1)
was simulated on its RC-extracted netlist at the four corner crossings of "Koral: architecture and
plan", section 1.1, beside the three sign-off corners. Every figure meets its locked limit at every
crossing. These runs are not part of CI. Section 2 gives the runs of the schematic made before the
comparator was drawn, kept for comparison.

## 1. Extracted comparator

The crossings are defined in `signoff/crossings_cfd.toml`, which includes the locked limits of the
front end and lists the comparator's and the front end's layouts with RC extraction. The gain,
supply, start-up and delay benches were run with `signoff sim signoff/crossings_cfd.toml BENCH
--corner slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 0` on commit
dac54cb, the layout with the trim beside stage 1 ("Comparator sizing study", section 14). The
three sign-off corners are from `signoff run signoff/cfd.toml` on the same commit. Delay and
dispersion give the two edges, the lesser first.

| Corner            | Gain (dB) | Delay 10 mV (ns) | Dispersion (ns) | Supply (mA) | Tail headroom (V) | Start-up error (%) |
|-------------------|-----------|------------------|-----------------|-------------|-------------------|--------------------|
| Limit             | 40 or more | 3 or less       | 1.5 or less     | 1.2 or less | -                 | within +-5         |
| tt                | 47.70     | 1.994 / 2.016    | 1.276 / 1.313   | 0.804       | 0.655             | -0.00001           |
| ss                | 45.30     | 2.279 / 2.290    | 1.451 / 1.468   | 0.817       | 0.474             | 0.00010            |
| ff                | 49.84     | 1.770 / 1.792    | 1.142 / 1.178   | 0.858       | 0.847             | 0.00085            |
| slow_cold         | 47.55     | 2.067 / 2.113    | 1.305 / 1.386   | 0.606       | 0.453             | 0.00041            |
| fast_hot_low      | 44.91     | 1.910 / 1.912    | 1.216 / 1.225   | 1.052       | 0.565             | 0.00057            |
| slow_mos_fast_res | 43.09     | 1.916 / 1.921    | 1.203 / 1.208   | 1.080       | 0.401             | 0.00037            |
| fast_mos_slow_res | 51.82     | 2.086 / 2.116    | 1.352 / 1.402   | 0.658       | 0.896             | 0.00073            |

The least gain and the largest supply current fall at slow_mos_fast_res, as on the schematic. The
delay and the dispersion are largest at ss and, among the crossings, at fast_mos_slow_res, where the
loads are slowest; the dispersion keeps 32 ps and 98 ps of margin there. The bias starts from a
1 us supply ramp at every crossing. The layout of commit 08413c5, with the trim under stages 2 to
5, gave 1.458 ns of dispersion at ss and 1.391 ns at fast_mos_slow_res on the same benches.

## 2. Schematic, before the layout

The crossings are defined in `signoff/study_comparator.toml`, which includes the locked limits of
the front end. The gain, delay and supply benches were run without mismatch at all seven corners
by `.venv/bin/python doc/studies/comparator_study.py --samples 200 --cores 6` at commit 8801115
(candidate E; the runner calls `signoff sim signoff/study_comparator.toml BENCH --corner ...
--samples 0 --at iref=10u`). The stage 1 tail's saturation margin comes from `signoff sim
signoff/study_comparator.toml op_points --samples 0` at the same commit.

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
sizing on a fixed bias gave 33.2 dB there ("Comparator sizing study", section 3, candidate C), which
is why the bias follows the resistors now. The bias starts from a 1 us supply ramp at every
crossing ("Comparator sizing study", section 8).
