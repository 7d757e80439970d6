# Attenuator at the corner crossings

The attenuator (cfd_attenuator, two rppd segments of 4 um by 8 um a half) was simulated on its
extracted netlist at the four corner crossings of "Koral: architecture and plan", section 1.1,
with the fraction testbench, its only bench. The fraction error meets its locked limit at every
crossing, with and without mismatch. These runs are not part of CI.

## 1. Runs

The crossings were copied from `signoff/study_comparator.toml` into a configuration of their own,
which includes the locked limits of the front end and lists cfd_attenuator (its layout, its
schematic, parasitics "rc") and the fraction bench. It was run on the files of commit c5c0abe with

    signoff sim CONFIG fraction --corner slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 0
    signoff sim CONFIG fraction --corner slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 40

## 2. Results

The figures are listed below beside the three sign-off corners ("cfd_attenuator: fraction
attenuator of the CFD front end", section 6). The row figure is abs(mean) + 3 sigma of 40 samples
and must lie within +-1 %.

| Corner            | rppd | Supply | Temperature | ferr_pct  | Row (40 samples) | rin_kohm | tau_ps |
|-------------------|------|--------|-------------|-----------|------------------|----------|--------|
| tt                | typ  | 3.3 V  | 27 C        | -0.0661 % | 0.485 %          | 2.225    | 19.6   |
| ss                | wcs  | 3.0 V  | 125 C       | -0.0595 % | 0.482 %          | 2.474    | 21.8   |
| ff                | bcs  | 3.6 V  | -40 C       | -0.0734 % | 0.488 %          | 2.004    | 17.7   |
| slow_cold         | wcs  | 3.0 V  | -40 C       | -0.0609 % | 0.481 %          | 2.415    | 21.3   |
| fast_hot_low      | bcs  | 3.0 V  | 125 C       | -0.0717 % | 0.489 %          | 2.051    | 18.1   |
| slow_mos_fast_res | bcs  | 3.0 V  | 125 C       | -0.0717 % | 0.489 %          | 2.051    | 18.1   |
| fast_mos_slow_res | wcs  | 3.6 V  | -40 C       | -0.0609 % | 0.481 %          | 2.415    | 21.3   |

The cell holds no transistor, so only the rppd corner and the temperature reach it, and the supply
only moves the reference level. The crossings therefore fall into two pairs with equal figures.
The fraction error at ref + 50 mV and ref + 1 V stays within 1e-4 % of ferr_pct at every crossing.

## 3. Open

The crossings were run on the attenuator alone. The front end's walk bench, which drives the
attenuator from an ideal peak detector and loads it with the comparator, is reported in "Front end
at the corner crossings".
