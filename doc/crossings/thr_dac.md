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

## 2. Results

The figures are listed below. INL without mismatch comes from one run a crossing; the row figures
are mean + 3 sigma of 40 samples, computed from the runs' logs with the sample sigma (the same sum
gives signoff's 0.3095 LSB for the study's 200 samples at tt); the settling and decode figures are
nominal, from the study's runs at commit d7f1495. At slow_cold 13 of the 40 samples gave no value
(section 3), so signoff reports the rows there as not measured, and the figures given are those of
the other 27.

| Crossing          | MOS | rppd | Supply | Temperature | INL, nominal (LSB) | INL row (LSB) | DNL row (LSB) | Ladder current (uA) | Settling (ns) | Decode (LSB) |
|-------------------|-----|------|--------|-------------|--------------------|---------------|---------------|---------------------|---------------|--------------|
| slow_cold         | ss  | wcs  | 3.0 V  | -40 C       | 0.00057            | 0.339 (27 of 40) | 0.0357 (27 of 40) | 4.907          | 349.51        | no value    |
| fast_hot_low      | ff  | bcs  | 3.0 V  | 125 C       | 0.0288             | 0.355         | 0.0352        | 5.817               | 310.07        | 0.0378       |
| slow_mos_fast_res | ss  | bcs  | 3.0 V  | 125 C       | 0.0239             | 0.351         | 0.0352        | 5.817               | 316.45        | 0.00894      |
| fast_mos_slow_res | ff  | wcs  | 3.6 V  | -40 C       | 0.00068            | 0.340         | 0.0351        | 5.889               | 353.79        | 6.64e-5      |

At the two hot crossings tap0 sits 0.027 LSB (fast_hot_low) and 0.022 LSB (slow_mos_fast_res) high
without any mismatch, against -0.0006 LSB at the cold ones. That points at current leaking from the
switches' n-wells on vdd into the taps at 125 C; no run here separates it from the rppd's own
temperature terms. It adds to the INL row when hot: the sizing study gives 0.326 LSB at ss against
0.309 LSB at tt.

## 3. Open

The slow_cold crossing (ss, -40 C) is where ngspice struggles with this DAC. In the ladder runs, 13
of the 40 samples' `.op` failed after dynamic and true gmin stepping, source stepping and the
transient `.op` ("Transient op failed, timestep too small"). Sample 1 failed in the same way when
its deck was run with ngspice directly and signoff's start-up file (the kit's four OSDI modules in
file-name order, mosvar, psp103, psp103_nqs, r3_cmc), and with pivots down to 1e-16 or 1e-18 in
place of 1e-20; with 1e-14 or the default pivot tolerance, gmin and source stepping failed within 15
minutes and the transient `.op` was stopped there. With r3_cmc loaded first and the other three after
it, the same deck converged in 2 s (inl_lsb 0.2682). The order changes only the order in which ngspice loads the devices, so the
solution at this crossing is on the edge of what the solver resolves, and the crossing's ladder row
is reported here as not measured. In the decode bench at slow_cold the `.op` of code 17 failed in
the same way ("Threshold DAC sizing study", section 5); with the shunt added to that deck every code converged (17 s a code) and gave 0.0125 LSB, a figure of another bench. The crossings are to be run again on the extracted DAC,
and crossings:thr_dac stays in signoff/pending for slow_cold.
