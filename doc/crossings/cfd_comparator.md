# Comparator at the corner crossings

The comparator (cfd_comparator, the constant-gm design of "Comparator sizing study", section 1)
was simulated on its RC-extracted netlist at the four corner crossings of "Koral: architecture and
plan", section 1.1, beside the three sign-off corners. Every figure meets its locked limit at every
crossing. These runs are not part of CI. Section 2 gives the runs of the schematic made before the
comparator was drawn, kept for comparison.

## 1. Extracted comparator

The crossings are defined in `signoff/crossings_cfd.toml`, which includes the locked limits of the
front end and lists the comparator's layout with RC extraction. The gain, supply, start-up and
delay benches were run with `signoff sim signoff/crossings_cfd.toml BENCH --corner
slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 0 -j 2`, on the layout of
commit 08413c5 with that configuration as committed at c5c0abe. The three sign-off corners are
from `bash .ci/run` on a clean clone of commit 08413c5. Delay and dispersion give the two edges,
the lesser first.

| Corner            | Gain (dB) | Delay 10 mV (ns) | Dispersion (ns) | Supply (mA) | Tail headroom (V) | Start-up error (%) |
|-------------------|-----------|------------------|-----------------|-------------|-------------------|--------------------|
| Limit             | 40 or more | 3 or less       | 1.5 or less     | 1.2 or less | -                 | within +-5         |
| tt                | 47.95     | 1.981 / 2.002    | 1.269 / 1.303   | 0.812       | -                 | -0.0001            |
| ss                | 45.49     | 2.265 / 2.276    | 1.443 / 1.458   | 0.824       | -                 | 0.0002             |
| ff                | 50.14     | 1.757 / 1.779    | 1.134 / 1.169   | 0.868       | -                 | 0.0012             |
| slow_cold         | 47.78     | 2.052 / 2.097    | 1.295 / 1.373   | 0.612       | 0.448             | -0.0006            |
| fast_hot_low      | 45.15     | 1.898 / 1.900    | 1.209 / 1.218   | 1.063       | 0.556             | 0.0001             |
| slow_mos_fast_res | 43.30     | 1.904 / 1.909    | 1.197 / 1.201   | 1.090       | 0.392             | 0.0001             |
| fast_mos_slow_res | 52.08     | 2.071 / 2.101    | 1.343 / 1.391   | 0.665       | 0.890             | 0.0006             |

The least gain and the largest supply current fall at slow_mos_fast_res, as on the schematic. The
delay and the dispersion are largest at ss and, among the crossings, at fast_mos_slow_res, where the
loads are slowest; the dispersion keeps 42 ps and 109 ps of margin there. The bias starts from a
1 us supply ramp at every crossing.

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
