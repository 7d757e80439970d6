# Threshold DAC at the corner crossings

The threshold DAC (thr_dac: 512 rppd elements of 1 um by 4 um, 510 pmos switches of 1u / 0.4u,
eight inverters) was simulated on its schematic at the four corner crossings of "Koral: architecture
and plan", section 1.1. The DAC is not drawn yet, so no run here is extracted; the crossings will be
run again on the extracted cell. These runs are not part of CI.

## 1. Runs

The crossings are listed in `signoff/study_dac.toml`, which includes the DAC's locked limits and
takes the schematic as its candidate. The shortest bench, the ladder's one `.op`, was run without
and with mismatch, on the files of commit d7f1495, with

    signoff sim signoff/study_dac.toml ladder supply --corner slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 0 -j 2
    signoff sim signoff/study_dac.toml ladder --corner slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 40 -j 2

The settle and decode benches were run at the same crossings for the sizing study ("Threshold DAC
sizing study", sections 4 and 5), and their figures are repeated here.

At slow_cold the ladder lost 13 of its 40 samples and the decode bench gave no value (section 3).
Once the ladder and decode benches solved with KLU (commit f48d9be), the ladder was run again at
slow_cold at commit d80a7d3 with

    signoff sim signoff/study_dac.toml ladder supply --corner slow_cold --samples 0 -j 1
    signoff sim signoff/study_dac.toml ladder --corner slow_cold --samples 40 -j 1

and the decode bench, in the form that holds the complements (commit 849a8d6, "Threshold DAC
sizing study", section 5), at every crossing at commit bf94b35 with

    signoff sim signoff/study_dac.toml decode --corner tt,ss,ff,slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 0 -j 2

## 2. Results

The figures are listed below. INL without mismatch comes from one run a crossing; the row figures
are mean + 3 sigma of 40 samples, computed from the runs' logs with the sample sigma (the same sum
gives signoff's 0.3095 LSB for the study's 200 samples at tt); the settling figures are nominal,
from the study's runs at commit d7f1495, and the decode figures from the run of commit bf94b35
given in section 1. The slow_cold ladder figures are from the runs of commit d80a7d3.

| Crossing          | MOS | rppd | Supply | Temperature | INL, nominal (LSB) | INL row (LSB) | DNL row (LSB) | Ladder current (uA) | Settling (ns) | Decode (LSB) |
|-------------------|-----|------|--------|-------------|--------------------|---------------|---------------|---------------------|---------------|--------------|
| slow_cold         | ss  | wcs  | 3.0 V  | -40 C       | 0.00057            | 0.340         | 0.0351        | 4.907               | 349.51        | 3.22e-7      |
| fast_hot_low      | ff  | bcs  | 3.0 V  | 125 C       | 0.0288             | 0.355         | 0.0352        | 5.817               | 310.07        | 0.0378       |
| slow_mos_fast_res | ss  | bcs  | 3.0 V  | 125 C       | 0.0239             | 0.351         | 0.0352        | 5.817               | 316.45        | 0.00894      |
| fast_mos_slow_res | ff  | wcs  | 3.6 V  | -40 C       | 0.00068            | 0.340         | 0.0351        | 5.889               | 353.79        | 6.69e-5      |

At the two hot crossings tap0 sits 0.027 LSB (fast_hot_low) and 0.022 LSB (slow_mos_fast_res) high
without any mismatch, against -0.0006 LSB at the cold ones. That points at current leaking from the
switches' n-wells on vdd into the taps at 125 C; no run here separates it from the rppd's own
temperature terms. It adds to the INL row when hot: the sizing study gives 0.326 LSB at ss against
0.309 LSB at tt.

## 3. Convergence at slow_cold

At the slow_cold crossing (ss, -40 C) the DAC's `.op` did not converge under Sparse 1.3, the linear
solver that this ngspice uses unless a deck names another. The ladder and decode benches set
`.option klu` since commit f48d9be, and under KLU every ladder sample and every decode code at
slow_cold converges without gmin or source stepping.

The runs at slow_cold before and after the change are compared below. The ladder runs are
`signoff sim signoff/study_dac.toml ladder --corner slow_cold --samples 40`, with `-j 2` on the
files of commit d6bee09 and with `-j 1` at commit d80a7d3. The decode run under Sparse is the
study's ("Threshold DAC sizing study", section 5, commit d7f1495); the run under KLU is the same
bench (a reset and a `.nodeset` a code) on the files of commit d80a7d3.

| Bench              | Sparse 1.3                                                                                                        | KLU                                              |
|--------------------|-------------------------------------------------------------------------------------------------------------------|--------------------------------------------------|
| ladder, 40 samples | 13 samples failed after 155 to 371 s, and 26 of the other 27 went through gmin stepping (14.6 to 20.8 s an `.op`) | 40 samples, 0.17 to 0.25 s an `.op`, no stepping |
| decode, 256 codes  | every code in dynamic gmin stepping (24 s a code), stopped at code 17                                             | 256 codes in 306 s, no stepping                  |

Each failed sample ended with "Transient op failed, timestep too small" after dynamic and true gmin
stepping and source stepping. On the 27 samples that converged under both solvers, tap0_dev_lsb,
inl_lsb and dnl_lsb differ by at most 1e-8 LSB. Over those 27 samples the INL row was 0.339 LSB and
the DNL row 0.0357 LSB, against 0.340 LSB and 0.0351 LSB over all 40 under KLU.

At the sign-off corners the change leaves the figures as they were. Five samples of the ladder were
run at tt, ss and ff before (files of commit d6bee09) and after (commit d80a7d3) with `signoff sim
signoff/study_dac.toml ladder --corner tt,ss,ff --samples 5`, and the decode bench without mismatch
with `signoff sim signoff/study_dac.toml decode --corner tt,ss,ff --samples 0 -j 2`. The figures are
compared below.

| Corner | Largest change of tap0_dev_lsb, inl_lsb, dnl_lsb (LSB) | Ladder `.op`, Sparse (s) | Ladder `.op`, KLU (s) | err_lsb, Sparse (LSB) | err_lsb, KLU (LSB) |
|--------|--------------------------------------------------------|--------------------------|-----------------------|-----------------------|--------------------|
| tt     | 3.5e-8                                                 | 0.25 to 0.43             | 0.12 to 0.13          | 4.3205e-5             | 4.4912e-5          |
| ss     | 6.8e-9                                                 | 0.22 to 0.30             | 0.10 to 0.11          | 0.0089360             | 0.0089360          |
| ff     | 8.1e-8                                                 | 0.36 to 0.56             | 0.16 to 0.18          | 6.6234e-5             | 6.7024e-5          |

The decode figure moves by at most 1.7e-6 LSB (at tt). Under Sparse 8 codes at ff went into
dynamic gmin stepping and none did under KLU, and a corner's decode run took 279 to 315 s under KLU
against 331 to 500 s under Sparse (wall-clock, with other runs on the same cores).

The other three crossings were run again under KLU at commit d80a7d3 (`ladder supply --samples 0`
and `ladder --samples 40`), and their ladder figures in section 2 are unchanged to the digits given.

The pivot tolerance (`.option pivtol=1e-20`), which served Sparse, was then taken out of both
benches. Under KLU, sample 1 at slow_cold and at fast_mos_slow_res gave the same figures with and
without it (ngspice run directly on the decks that signoff wrote), and the ladder without it gave
tap0_dev_lsb -0.00062221 LSB at tt against -0.00062224 LSB with it (`signoff sim signoff/dac.toml
ladder --corner tt,ss,ff --samples 0`, commit bf94b35 and the study's run at commit ab45051).

The decode bench now holds the complements through 1 Mohm and sets them with the bits by `alter`
(commit 849a8d6, "Threshold DAC sizing study", section 5). In that form it gives 3.22e-7 LSB at
slow_cold, 61 s of analysis, where the reset form under KLU gave 3.55e-7 LSB in 306 s.

KLU places a `.nodeset` only on a node that already has a diagonal entry in the matrix. The
complements are the inverters' drains, so the benches are not affected, but the ideal stand-in of
`tests/test_dac.py` drove them from controlled sources alone, and its `.op` stopped with
"doAnalyses: out of memory" (11 of the 32 tests failed). Commit d80a7d3 puts a resistor on each
stand-in inverter's output, and `pytest -q tests/test_dac.py` then passed all 32 tests.

Before KLU, the following was tried under Sparse. Sample 1's deck, run with ngspice directly and
signoff's start-up file (the kit's four OSDI modules in file-name order, mosvar, psp103, psp103_nqs,
r3_cmc), failed in the same way with pivots down to 1e-16 or 1e-18 in place of 1e-20. With 1e-14 or
the default pivot tolerance, gmin and source stepping had not ended after 15 minutes. With r3_cmc
loaded first, the same deck converged in 2 s (inl_lsb 0.2682, where KLU gives 0.26816). The shunt
made every decode code converge (17 s a code, 0.0125 LSB), but it adds an error of its own ("Threshold
DAC sizing study", sections 5 and 6), so it was not adopted.

## 4. Open

No run here is extracted. The crossings are to be run again on the extracted DAC, and
crossings:thr_dac stays in signoff/pending until then.
