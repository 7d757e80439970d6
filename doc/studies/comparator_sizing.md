# Comparator sizing study

The comparator of the CFD front end is five identical open-loop pmos-input stages with rppd loads,
biased by a constant-gm reference and trimmed for offset at its first stage. This study compares it
on the schematic with the candidates it was chosen from, against the go/no-go gate of "Koral:
architecture and plan", section 3, step 4. Every figure below was simulated with the kit's models
by `signoff sim`, on the schematic, at the commit named beside it.

## 1. Chosen design

One stage (`cfd/cfd_stage.spice`) is a pmos differential pair whose n-well sits on the tail, a
pmos tail mirrored from the bias, and one rppd load a side to vss. The devices are listed below.
Every finger is its own instance line (ng = 1).

| Device | Fingers        | Finger size      | Nets (d g s b)             |
|--------|----------------|------------------|----------------------------|
| XT     | 9              | 8u / 0.5u pmos   | tail pbias vdd vdd         |
| XA     | 4              | 2.5u / 0.4u pmos | outn inp tail tail         |
| XB     | 4              | 2.5u / 0.4u pmos | outp inn tail tail         |
| XRA    | 1              | 0.5u x 16.5u rppd | outn vss (body vss)       |
| XRB    | 1              | 0.5u x 16.5u rppd | outp vss (body vss)       |

The comparator (`cfd/cfd_comparator.spice`) holds five stages in cascade, their bias and the
offset trim. Its ports are listed in the following table.

| Port      | Function                                                              |
|-----------|-----------------------------------------------------------------------|
| inp, inn  | differential input, common mode vdd/2                                 |
| outp, outn| fifth stage's outputs; outp - outn is positive above the trip point   |
| iref      | 10 uA reference current into the pin, the trim's reference only       |
| t3..t0    | trim magnitude, binary, static logic levels                           |
| ts        | trim side: high sinks from o1n, low from o1p                          |
| vdd, vss  | 3.3 V supply and ground                                               |

The bias is a pmos beta multiplier. Its diode XG1 is one pair finger, its degenerated side is four
more pair fingers over an rppd of 1u x 80u (XRS), and an nmos mirror closes the loop. A pair
finger's gm therefore follows 1/XRS, and the stage gain is set by the ratio of the load to XRS,
both rppd. The tail reference XP1 carries the loop current, and each tail finger twice that. A
three-device start-up (XK1 to XK3) pulls the loop out of its zero-current state.

The trim sinks 0 to 15 steps of about 0.6 uA, mirrored from iref, from one output of stage 1. The
offset bench finds the code for each Monte Carlo sample at 27 C and 3.3 V (side first, then each
magnitude bit from the top, kept unless it flips the sign of the untrimmed output), holds it, and
measures the trip point at the corner's temperature and supply.

## 2. Candidates

Five candidates were run, across two kinds of bias, two stage sizings and with or without the trim.
They are listed below with their netlists. Candidates A and C share one netlist, as do B and E: the
trim search (`--at search=0` or 1) changes only the offset bench.

| Candidate | Netlist                                  | Bias                          | Stage                                                     | Trim |
|-----------|------------------------------------------|-------------------------------|-----------------------------------------------------------|------|
| A         | cfd/study/cfd_comparator_mirror.spice     | mirrored from 20 uA iref      | 8 + 8 fingers 2u/0.45u, loads 0.5u x 11.5u, tail 10 x 4u/1u | no   |
| B         | cfd/cfd_comparator.spice                 | constant gm, 80 um XRS        | section 1                                                 | no   |
| C         | cfd/study/cfd_comparator_mirror.spice     | mirrored from 20 uA iref      | as A                                                      | yes  |
| D         | cfd/study/cfd_comparator_cgm_l045.spice   | constant gm, 70 um XRS        | as A                                                      | yes  |
| E         | cfd/cfd_comparator.spice                 | constant gm, 80 um XRS        | section 1                                                 | yes  |

Candidate C was the first sizing of the comparator (commit 3f16b15). Its gain fell to 33.2 dB with
ss transistors and bcs resistors at 125 C, because a fixed bias leaves the gain proportional to R to
the fifth power (design review R13). Candidate D holds the gain with a constant-gm bias, but its
current rises with temperature to 1.89 mA at the hot crossings. Shorter pair fingers (0.4 um) gave
about 15 % more gm per unit of capacitance, which let the constant-gm design of candidate E run at
less current and still meet dispersion. The pair has four fingers a side, not five, so that it can
be drawn as a common-centroid grid. The tail fingers are 8u/0.5u, because 4u/1u fingers left the
tail of stage 1 out of saturation at the slow-transistor, fast-resistor crossing (0.40 V across a
device whose saturation voltage was 0.49 V).

## 3. Results

The table below was made by `.venv/bin/python doc/studies/comparator_study.py` (200 samples a
corner, 6 cores) at commit f72a239, whose schematics are those of commits 8801115 and 367e43b, at
which the same command had given the same figures. Gain, delay, dispersion, supply and tail
headroom come from one run a corner without mismatch; the offset from 200 Monte Carlo samples at
tt, ss and ff. Each column gives the worst value at the corner: the least gain and tail headroom,
and the greater of the two edges' delays and dispersions and of the two supply points.

| Candidate | Corner | Gain, least (dB) | Delay 10 mV, worse edge (ns) | Dispersion, worse edge (ns) | Supply, greater (mA) | Tail headroom (V) | Offset sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| A | tt | 45.05 | 1.874 | 1.254 | 1.058 | 0.650 | 4.06 | 12.60 |
| A | ss | 41.48 | 2.124 | 1.372 | 1.040 | 0.487 | 4.51 | 14.00 |
| A | ff | 46.36 | 1.680 | 1.143 | 1.073 | 0.847 | 3.82 | 11.87 |
| A | slow_cold | 51.58 | 1.908 | 1.331 | 1.044 | 0.403 | - | - |
| A | fast_hot_low | 35.59 | 1.848 | 1.149 | 1.053 | 0.630 | - | - |
| A | slow_mos_fast_res | 33.20 | 1.775 | 1.087 | 1.040 | 0.488 | - | - |
| A | fast_mos_slow_res | 54.61 | 2.001 | 1.410 | 1.072 | 0.846 | - | - |
| B | tt | 47.15 | 1.662 | 1.122 | 0.816 | 0.652 | 4.42 | 13.40 |
| B | ss | 44.88 | 1.874 | 1.239 | 0.829 | 0.471 | 4.68 | 14.15 |
| B | ff | 49.13 | 1.495 | 1.022 | 0.870 | 0.845 | 4.37 | 13.25 |
| B | slow_cold | 46.90 | 1.696 | 1.152 | 0.612 | 0.452 | - | - |
| B | fast_hot_low | 44.49 | 1.615 | 1.067 | 1.077 | 0.560 | - | - |
| B | slow_mos_fast_res | 42.68 | 1.571 | 1.015 | 1.107 | 0.395 | - | - |
| B | fast_mos_slow_res | 51.03 | 1.763 | 1.219 | 0.660 | 0.897 | - | - |
| C | tt | 45.05 | 1.874 | 1.254 | 1.058 | 0.650 | 0.72 | 2.25 |
| C | ss | 41.48 | 2.124 | 1.372 | 1.040 | 0.487 | 0.74 | 2.24 |
| C | ff | 46.36 | 1.680 | 1.143 | 1.073 | 0.847 | 0.99 | 3.05 |
| C | slow_cold | 51.58 | 1.908 | 1.331 | 1.044 | 0.403 | - | - |
| C | fast_hot_low | 35.59 | 1.848 | 1.149 | 1.053 | 0.630 | - | - |
| C | slow_mos_fast_res | 33.20 | 1.775 | 1.087 | 1.040 | 0.488 | - | - |
| C | fast_mos_slow_res | 54.61 | 2.001 | 1.410 | 1.072 | 0.846 | - | - |
| D | tt | 50.19 | 1.891 | 1.288 | 1.360 | 0.599 | 0.64 | 1.92 |
| D | ss | 47.52 | 2.134 | 1.420 | 1.408 | 0.425 | 0.85 | 2.63 |
| D | ff | 52.04 | 1.701 | 1.176 | 1.408 | 0.796 | 0.65 | 1.96 |
| D | slow_cold | 50.31 | 1.902 | 1.324 | 1.008 | 0.413 | - | - |
| D | fast_hot_low | 47.26 | 1.847 | 1.236 | 1.847 | 0.496 | - | - |
| D | slow_mos_fast_res | 44.98 | 1.793 | 1.169 | 1.885 | 0.369 | - | - |
| D | fast_mos_slow_res | 53.36 | 1.994 | 1.399 | 1.039 | 0.856 | - | - |
| E | tt | 47.15 | 1.662 | 1.122 | 0.816 | 0.652 | 0.93 | 2.81 |
| E | ss | 44.88 | 1.874 | 1.239 | 0.829 | 0.471 | 1.06 | 3.20 |
| E | ff | 49.13 | 1.495 | 1.022 | 0.870 | 0.845 | 1.26 | 3.87 |
| E | slow_cold | 46.90 | 1.696 | 1.152 | 0.612 | 0.452 | - | - |
| E | fast_hot_low | 44.49 | 1.615 | 1.067 | 1.077 | 0.560 | - | - |
| E | slow_mos_fast_res | 42.68 | 1.571 | 1.015 | 1.107 | 0.395 | - | - |
| E | fast_mos_slow_res | 51.03 | 1.763 | 1.219 | 0.660 | 0.897 | - | - |

## 4. Gate

The gate asks, on the schematic: offset abs(mean) + 3 sigma of 7.5 mV or less with 200 samples at
tt, ss and ff; at the three corners and the four crossings, gain of 41 dB or more, delay at 10 mV
of 2.6 ns or less, dispersion of 1.3 ns or less on both edges, supply of 1.2 mA or less and stage
1's tail in saturation; wide_input_device failing the offset row and half_tail the delay row.

Candidate E passes every row of the gate on the schematic except the half_tail row. Its offset is
3.87 mV at most (ff), its gain 42.68 dB at least (ss transistors, bcs resistors, 125 C), its delay
1.874 ns and its dispersion 1.239 ns at most (ss), its supply 1.107 mA at most, and stage 1's tail
keeps at least 0.12 V above its saturation voltage (op_points, section 5). wide_input_device moves
its offset to 33 mV or more (section 7). half_tail shortens its delay instead of lengthening it, as
it does on every candidate with rppd loads, so it does not fail the delay row.

The other candidates each miss a row. A and C (fixed bias) fall to 33.2 dB at ss transistors with
bcs resistors and miss dispersion at ss, slow_cold and fast_mos_slow_res. D draws 1.89 mA at the
hot crossings and misses dispersion at ss, slow_cold and fast_mos_slow_res. A and B, untrimmed, miss the offset (11.9 to 14.2 mV).
Candidate E is the chosen design, now in `cfd/cfd_stage.spice` and `cfd/cfd_comparator.spice`.

## 5. Estimates

Each kind of figure was compared at one point with an estimate made apart from the bench that
printed it. The operating points come from `benches/cfd/op_points.sp`, run by `signoff sim
signoff/study_comparator.toml op_points --samples 0 --corner ...` at commit 8801115.

| Figure                         | Estimate                                                        | Estimated | Simulated | Ratio |
|--------------------------------|-----------------------------------------------------------------|-----------|-----------|-------|
| Stage gain, tt                 | 4 gm (RL parallel 1/(4 gds)), gm 90.0 uS, RL 8.52 kOhm, gds 1.08 uS | 2.96  | 2.958 (ac) | 1.00 |
| Cascade gain, tt               | 5 x 20 log10 of the stage gain                                   | 47.1 dB   | 47.15 dB  | 1.00  |
| Reference finger gm, tt        | 2 (1 - 1/sqrt(4)) / XRS = 1 / 19.9 kOhm (square law)             | 50.2 uS   | 57.3 uS   | 1.14  |
| Delay at 10 mV, tt             | five single poles, x tau with P(5, x) = 100/110, tau from the stage's 743 MHz pole | 1.75 ns | 1.644 ns (bench) | 1.06 |
| Offset sigma, untrimmed, tt    | kit mismatch terms, below                                        | 4.35 mV   | 4.42 mV (B, 200 samples) | 0.98 |
| wide_input_device offset, tt   | 0.3 / (gm/Id), gm/Id = 4.61 /V (first order)                     | 65 mV     | 71.8 mV (untrimmed) | 1.10 |
| Trim step, tt                  | 0.607 uA / (4 x 90.0 uS)                                         | 1.69 mV   | 1.70 mV (op_points) | 1.01 |
| Input-referred noise, tt       | stage 1's thermal density over five poles of 743 MHz, below      | 171 uV    | 217.5 uV (noise bench) | 1.27 |

The delay estimate takes each stage as a single pole. The cascade output after a step from trip
- 100 mV to trip + Vod crosses zero when P(5, x) = 100 / (100 + Vod), P being the regularized
lower incomplete gamma function, x = t / tau. For 10 mV this gives x = 8.16, and tau = 1 / (2 pi
743 MHz) = 0.214 ns. The estimate leaves out the limiting of the early stages, which makes the
real output recover faster, so it comes out above the simulated delay.

The noise estimate takes stage 1 alone. Its differential input-referred density is twice, for the
two sides, the pair's channel noise 4kT gamma / gm and the load's 4kT / (gm^2 RL), with gm = 4 x
90.0 uS = 360 uS a side, RL = 8.52 kOhm and gamma = 2/3: 3.07e-17 plus 1.50e-17 V^2/Hz a side,
9.56 nV/sqrt(Hz) in all, two thirds of it from the pair. Five real poles at 743 MHz (the stage's
measured pole) have a noise bandwidth of 743 MHz x pi/2 x 35/128 = 319 MHz, which gives 171 uV rms.
The bench (`benches/cfd/noise.sp`: the fifth stage's differential output noise integrated from
10 kHz to 10 GHz, 49.5 mV rms at tt, divided by the 47.15 dB gain at 10 kHz) printed 217.5 uV at
tt, 269.5 uV at ss and 179.9 uV at ff (`signoff sim signoff/cfd.toml noise`, commit f72a239). The
estimate leaves out the later stages, which at the same density, each referred through the gains
before it and shaped by fewer poles, raise it to 183 uV; the fifth stage's pole, which sits higher
in the noise bench because its outputs carry no 20 fF load; channel noise above gamma = 2/3 and
gate resistance noise in the short pair fingers; flicker noise above 10 kHz; and the noise of the
tail and bias, which reaches the output only through the pair's mismatch. The operating point and
the pole are those of the op_points run named above; the same run at commit f72a239 printed the
same figures.

The untrimmed offset estimate adds, for stage 1, the pair's threshold term (4.5 mV um / sqrt(W L)
a finger, 3.18 mV for the pair), its mobility and length terms through Id/gm = 0.217 V (0.61 and
1.15 mV), and the loads' sheet and width terms (0.72 % a resistor, 2.22 mV through Id/gm). The rppd
width and length terms were taken as scaled by the square root of the other dimension, which is
an assumption about the kit's r3_cmc model, not read from its documentation. Stage 1 comes to 4.09
mV, and the later stages, each divided by the gain before it (2.96), raise it to 4.35 mV.

## 6. Trim

The trim's step and full scale, referred to the input through stage 1's gm, are given below for
each corner (op_points, commit 8801115). The search runs at 27 C and 3.3 V within the sample's own
process corner, so only the change of temperature and supply between search and measurement moves
the trimmed offset.

| Corner            | Step (uA) | Step (mV) | Full scale (uA) | Full scale (mV) |
|-------------------|-----------|-----------|-----------------|-----------------|
| tt                | 0.607     | 1.70      | 9.07            | 25.4            |
| ss                | 0.679     | 2.23      | 10.01           | 32.9            |
| ff                | 0.528     | 1.27      | 7.91            | 19.0            |
| slow_cold         | 0.524     | 1.63      | 7.82            | 24.3            |
| fast_hot_low      | 0.686     | 1.84      | 10.23           | 27.5            |
| slow_mos_fast_res | 0.681     | 1.94      | 10.14           | 28.8            |
| fast_mos_slow_res | 0.528     | 1.48      | 7.90            | 22.2            |

The full scale is at least 19.0 mV (ff), against an untrimmed abs(mean) + 3 sigma of 13.3 to 14.2 mV (candidate B). The residual
after the search lies between zero and one step with the sign of the untrimmed offset, so its sigma
is about a step over the square root of 3 (1.0 mV at tt), against 0.93 mV from the 200 samples of
candidate E. The change of temperature and supply between search and measurement widens it to
1.06 mV at ss and 1.26 mV at ff. The trim current is mirrored from the bench's reference, so its
input-referred step follows XRS through the pair's gm and hardly moves with temperature.

## 7. Planted faults

wide_input_device draws every finger of XA 30 % wider (3.25u). Its offset on the schematic without
mismatch is given below, with the trim search held off and on (`signoff sim
signoff/study_comparator.toml offset --samples 0`, with and without `--at search=0`, on a copy of
commit 8801115 with the patch applied). The trim runs to its full code (15) and leaves 33 to 78 mV,
far past the 9 mV limit, so the offset row catches the fault.

| Corner            | Untrimmed (mV) | Trimmed, code 15 (mV) |
|-------------------|----------------|-----------------------|
| tt                | 71.8           | 47.8                  |
| ss                | 89.4           | 58.3                  |
| ff                | 62.8           | 44.8                  |
| slow_cold         | 59.8           | 36.8                  |
| fast_hot_low      | 93.8           | 68.0                  |
| slow_mos_fast_res | 105.4          | 78.3                  |
| fast_mos_slow_res | 54.2           | 33.1                  |

A first-order estimate from gm/Id, 0.3 / 4.61 /V = 65 mV at tt, is 0.91 times the untrimmed
figure; the square law gives 2 / 4.61 /V x (1 - 1 / sqrt(1.3)) = 53 mV. Both sit within a factor of
1.4 of the simulation. In `signoff run signoff/cfd.toml` the fault is caught on the offset row
(73 mV at ss with 40 samples, commit 367e43b).

half_tail draws every tail finger half as wide (4u). Its figures at every corner are below (same
copy, patch half_tail); each delay and dispersion gives the lesser and the greater of the two edges. The stage current halves, the gain falls by 13 to 15 dB, and the delay at
10 mV stays between 1.51 and 1.90 ns, well inside 3 ns, so the delay row does not catch half_tail. With rppd loads the delay is set by R C and a smaller gain
shortens it (design review R7, R14). The gain row would catch it (28.5 to 35.7 dB), but the locked
fault names the delay row. No design of this study meets the binding rows with a delay that
half_tail pushes past 3 ns, so half_tail stays in signoff/pending with these figures; the design is
not slowed to catch it.

| Corner            | Gain (dB) | Delay 10 mV (ns) | Dispersion (ns) | Supply (mA) |
|-------------------|-----------|------------------|-----------------|-------------|
| tt                | 31.99     | 1.673 / 1.691    | 1.048 / 1.073   | 0.442       |
| ss                | 29.91     | 1.885 / 1.901    | 1.153 / 1.175   | 0.447       |
| ff                | 34.07     | 1.505 / 1.523    | 0.959 / 0.984   | 0.474       |
| slow_cold         | 31.32     | 1.755 / 1.775    | 1.105 / 1.132   | 0.330       |
| fast_hot_low      | 29.97     | 1.632 / 1.641    | 0.987 / 1.000   | 0.584       |
| slow_mos_fast_res | 28.47     | 1.581 / 1.591    | 0.946 / 0.960   | 0.598       |
| fast_mos_slow_res | 35.66     | 1.778 / 1.802    | 1.155 / 1.189   | 0.361       |

## 8. Start-up

`benches/cfd/startup.sp` ramps the supply from 0 to its corner value in 1 us and compares the
supply current 2 us later with its DC value. At all seven corners the settled current is within
0.0004 % of DC (0.61 to 1.11 mA; `signoff sim signoff/study_comparator.toml startup --samples 0`,
commit 8801115). With the start-up devices XK1 to XK3 removed the loop still started in this bench,
with a 1 us and with a 100 us ramp (scratch runs at commit ccb0e58): the beta multiplier's loop
gain at very low current exceeds one, so leakage alone starts it in simulation. The start-up is
kept as the usual guard against the zero-current state.

## 9. Loads that follow the tail current

half_tail can't lengthen candidate E's delay (section 7): a resistor-loaded cascade's zero crossing
comes from its poles, and the fault lowers gm without touching R C. A load whose conductance falls
with the stage's current makes the pole follow the tail. Three such loads were tried on E's pair,
tail, bias and trim, each against the gate of section 4 and with the further conditions that its
wiring sensitivity (the change of ss dispersion with 5 fF more from each stage output to vss) is no
worse than E's by more than 10 % and that half_tail pushes its 10 mV delay past 3 ns at tt, ss or
ff, the corners at which the fault is checked. The attempts are listed below; each stage is its own
file beside its comparator.

| Attempt | Netlist                                         | Loads, a side                                                             |
|---------|-------------------------------------------------|---------------------------------------------------------------------------|
| F       | cfd/study/cfd_comparator_diode_bleed.spice       | nmos diode 0.6u/0.45u, bleed of two 2u/2u nmos fingers mirrored from nb    |
| G       | cfd/study/cfd_comparator_diode_rppd.spice        | nmos diode 0.6u/0.45u beside an rppd 0.5u x 36u                             |
| H       | cfd/study/cfd_comparator_diode_rppd_bleed.spice  | nmos diode 0.8u/0.45u beside an rppd 0.5u x 30u, bleed as in F              |

Each attempt was picked from a sizing sweep of its kind, run as `signoff sim
signoff/study_comparator.toml gain delay supply -D candidate=COPY --samples 0` (commit 4b9798f) on
copies outside the project, at tt, ss, slow_cold and the two crossings of mixed process, and with
half_tail at tt, ss and ff: for F the diode from 0.6u/0.45u to 1u/0.6u against a bleed of 17 to 35
uA, for G the diode from 0.6u/0.45u to 1u/0.8u against rppd lengths of 25 to 50 um, for H the diode
and rppd of G's range with a bleed of 17 to 26 uA. F's bleed is two fingers of the bias loop's own
2u/2u size, so that it matches its reference; a single 1.2u/0.5u bleed finger was 7 % faster at ss
with the same common mode. Of the sizings on which half_tail passed 3 ns at ss, G came nearest to
the gate on gain and dispersion together: a longer diode (0.6u/0.6u beside 36 um) kept 45.9 dB but
had 1.57 ns of dispersion at ss, and a wider one (1u/0.6u beside 36 um) met 1.3 ns at ss (1.299 ns)
but fell to 35.6 dB. H has the least dispersion at ss of the sizings with a bleed. The sweeps are
not kept; the figures below come from the committed netlists.

### 9.1 Figures

The table below was made by `.venv/bin/python doc/studies/comparator_study.py --only EFGH
--variants --cores 7` at commit 5e9d380, in the form of section 3. E's rows equal section 3's and
are left out.

| Candidate | Corner | Gain, least (dB) | Delay 10 mV, worse edge (ns) | Dispersion, worse edge (ns) | Supply, greater (mA) | Tail headroom (V) | Offset sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| F | tt | 46.46 | 2.312 | 1.483 | 0.802 | 0.645 | 1.03 | 3.20 |
| F | ss | 47.82 | 2.704 | 1.761 | 0.797 | 0.460 | 1.50 | 4.56 |
| F | ff | 45.25 | 1.970 | 1.242 | 0.858 | 0.840 | 2.16 | 6.66 |
| F | slow_cold | 44.68 | 2.577 | 1.600 | 0.599 | 0.446 | - | - |
| F | fast_hot_low | 47.09 | 2.165 | 1.397 | 1.043 | 0.549 | - | - |
| F | slow_mos_fast_res | 48.73 | 2.447 | 1.639 | 0.956 | 0.380 | - | - |
| F | fast_mos_slow_res | 41.94 | 2.241 | 1.399 | 0.651 | 0.892 | - | - |
| G | tt | 41.59 | 1.870 | 1.179 | 0.811 | 0.649 | 0.91 | 2.74 |
| G | ss | 42.03 | 2.141 | 1.359 | 0.822 | 0.467 | 1.10 | 3.31 |
| G | ff | 39.60 | 1.589 | 0.982 | 0.865 | 0.842 | 1.84 | 5.60 |
| G | slow_cold | 44.25 | 2.147 | 1.339 | 0.607 | 0.449 | - | - |
| G | fast_hot_low | 39.78 | 1.710 | 1.064 | 1.069 | 0.556 | - | - |
| G | slow_mos_fast_res | 41.31 | 1.804 | 1.130 | 1.093 | 0.390 | - | - |
| G | fast_mos_slow_res | 39.61 | 1.882 | 1.163 | 0.657 | 0.894 | - | - |
| H | tt | 45.76 | 2.090 | 1.354 | 0.816 | 0.651 | 1.00 | 3.07 |
| H | ss | 44.82 | 2.382 | 1.546 | 0.829 | 0.469 | 1.22 | 3.69 |
| H | ff | 42.65 | 1.776 | 1.128 | 0.870 | 0.844 | 1.50 | 4.71 |
| H | slow_cold | 62.08 | 2.476 | 1.752 | 0.611 | 0.451 | - | - |
| H | fast_hot_low | 40.16 | 1.863 | 1.169 | 1.078 | 0.559 | - | - |
| H | slow_mos_fast_res | 42.52 | 1.985 | 1.258 | 1.106 | 0.393 | - | - |
| H | fast_mos_slow_res | 45.20 | 2.121 | 1.363 | 0.660 | 0.895 | - | - |

Under half_tail, made by the same run on the study's copy of each netlist with every tail finger
half as wide, the figures are given below.

| Candidate | Corner | Gain, least (dB) | Delay 10 mV, worse edge (ns) | Dispersion, worse edge (ns) | Supply, greater (mA) |
|---|---|---|---|---|---|
| E | tt | 31.99 | 1.691 | 1.073 | 0.442 |
| E | ss | 29.91 | 1.901 | 1.175 | 0.447 |
| E | ff | 34.07 | 1.523 | 0.984 | 0.474 |
| E | slow_cold | 31.32 | 1.774 | 1.132 | 0.330 |
| E | fast_hot_low | 29.97 | 1.641 | 1.000 | 0.584 |
| E | slow_mos_fast_res | 28.47 | 1.591 | 0.960 | 0.598 |
| E | fast_mos_slow_res | 35.66 | 1.802 | 1.189 | 0.361 |
| F | tt | 45.11 | 3.750 | 2.442 | 0.436 |
| F | ss | 48.24 | 4.266 | 2.910 | 0.441 |
| F | ff | 42.20 | 3.173 | 2.017 | 0.469 |
| F | slow_cold | 41.65 | 4.339 | 2.756 | 0.326 |
| F | fast_hot_low | 48.24 | 3.351 | 2.288 | 0.576 |
| F | slow_mos_fast_res | 50.14 | 3.601 | 2.475 | 0.587 |
| F | fast_mos_slow_res | 39.78 | 3.706 | 2.362 | 0.358 |
| G | tt | 51.58 | 2.657 | 1.812 | 0.440 |
| G | ss | 47.76 | 3.009 | 2.019 | 0.445 |
| G | ff | 49.62 | 2.269 | 1.518 | 0.472 |
| G | slow_cold | 63.65 | 3.152 | 2.334 | 0.329 |
| G | fast_hot_low | 41.10 | 2.368 | 1.521 | 0.581 |
| G | slow_mos_fast_res | 44.78 | 2.498 | 1.641 | 0.594 |
| G | fast_mos_slow_res | 55.01 | 2.730 | 1.878 | 0.360 |
| H | tt | 54.30 | 2.932 | 2.114 | 0.442 |
| H | ss | 50.95 | 3.330 | 2.338 | 0.447 |
| H | ff | 57.12 | 2.595 | 1.902 | 0.474 |
| H | slow_cold | 53.84 | 3.116 | 2.246 | 0.330 |
| H | fast_hot_low | 48.59 | 2.718 | 1.859 | 0.584 |
| H | slow_mos_fast_res | 48.80 | 2.806 | 1.937 | 0.598 |
| H | fast_mos_slow_res | 58.92 | 3.046 | 2.248 | 0.361 |

The wiring sensitivity, from the same run with 5 fF from each stage output to vss in the study's
copy, is listed below. On E a hand estimate gives 0.047 ns/fF at ss: 5 fF on a node of 26 fF (the
stage's conductance of 122 uS over its 743 MHz pole at tt) lengthens its time constant by 19 %, and
with it the 1.239 ns dispersion, by 0.24 ns. The run gave 0.043 ns/fF.

| Candidate | Corner | Dispersion, worse edge (ns) | With 5 fF on each stage output (ns) | Sensitivity (ns/fF) |
|---|---|---|---|---|
| E | tt | 1.122 | 1.315 | 0.0386 |
| E | ss | 1.239 | 1.453 | 0.0427 |
| E | ff | 1.022 | 1.193 | 0.0342 |
| E | slow_cold | 1.152 | 1.374 | 0.0445 |
| E | fast_hot_low | 1.067 | 1.237 | 0.0341 |
| E | slow_mos_fast_res | 1.015 | 1.190 | 0.0350 |
| E | fast_mos_slow_res | 1.219 | 1.426 | 0.0415 |
| F | tt | 1.483 | 1.702 | 0.0439 |
| F | ss | 1.761 | 2.023 | 0.0524 |
| F | ff | 1.242 | 1.426 | 0.0366 |
| F | slow_cold | 1.600 | 1.863 | 0.0527 |
| F | fast_hot_low | 1.397 | 1.597 | 0.0400 |
| F | slow_mos_fast_res | 1.639 | 1.882 | 0.0485 |
| F | fast_mos_slow_res | 1.399 | 1.616 | 0.0435 |
| G | tt | 1.179 | 1.376 | 0.0393 |
| G | ss | 1.359 | 1.580 | 0.0442 |
| G | ff | 0.982 | 1.147 | 0.0329 |
| G | slow_cold | 1.339 | 1.602 | 0.0526 |
| G | fast_hot_low | 1.064 | 1.228 | 0.0329 |
| G | slow_mos_fast_res | 1.130 | 1.312 | 0.0364 |
| G | fast_mos_slow_res | 1.163 | 1.370 | 0.0412 |
| H | tt | 1.354 | 1.581 | 0.0454 |
| H | ss | 1.546 | 1.788 | 0.0485 |
| H | ff | 1.128 | 1.323 | 0.0390 |
| H | slow_cold | 1.752 | 2.045 | 0.0587 |
| H | fast_hot_low | 1.169 | 1.339 | 0.0341 |
| H | slow_mos_fast_res | 1.258 | 1.451 | 0.0386 |
| H | fast_mos_slow_res | 1.363 | 1.613 | 0.0498 |

The output common mode of stage 2 and the headroom that stage 1's output leaves stage 2's tail
(`signoff sim signoff/study_comparator.toml op_points -D candidate=NETLIST --samples 0` at all seven
corners, commit 0ef0a7e) are given below. E's stage 1 tail, which runs at 0.47 V of headroom at
ss, keeps 0.22 V above its saturation voltage there, so a tail needs about 0.25 V.

| Corner | E: common mode (V) | E: stage 2 tail headroom (V) | F: common mode (V) | F: stage 2 tail headroom (V) | G: common mode (V) | G: stage 2 tail headroom (V) | H: common mode (V) | H: stage 2 tail headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.666 | 1.643 | 1.459 | 0.838 | 1.065 | 1.237 | 0.833 | 1.473 |
| ss | 0.759 | 1.222 | 1.654 | 0.285 | 1.206 | 0.766 | 0.928 | 1.051 |
| ff | 0.634 | 2.018 | 1.301 | 1.341 | 0.976 | 1.668 | 0.778 | 1.870 |
| slow_cold | 0.540 | 1.420 | 1.345 | 0.603 | 0.970 | 0.984 | 0.749 | 1.218 |
| fast_hot_low | 0.812 | 1.256 | 1.629 | 0.412 | 1.194 | 0.866 | 0.912 | 1.153 |
| slow_mos_fast_res | 0.837 | 1.076 | 1.536 | 0.117 | 1.311 | 0.590 | 1.002 | 0.909 |
| fast_mos_slow_res | 0.584 | 2.121 | 1.189 | 1.504 | 0.912 | 1.784 | 0.735 | 1.965 |

### 9.2 Estimates for G

G is the attempt closest to the gate, so its gain and pole were estimated by hand at tt from the
operating point of `signoff sim signoff/study_comparator.toml load_points -D
candidate=cfd/study/cfd_comparator_diode_rppd.spice --corner tt --samples 0` (commit 0ef0a7e): a
pair finger 89.4 uS and 1.06 uS at 19.28 uA, the diode 76.3 uS and 2.98 uS at 19.34 uA, the output
at 1.065 V. The rppd carries 4 x 19.28 - 19.34 = 57.8 uA, so it is 18.4 kOhm (54.3 uS). The stage
gain is the pair's gm over the load's conductance, 4 x 89.4 / (54.3 + 76.3 + 2.98 + 4 x 1.06) =
2.60, against 2.596 from op_points' ac run.

The output node holds the next stage's four input fingers, each 3.31 fF of channel (two thirds of
2.5u x 0.4u at 4.97 fF/um2, the kit's 6.945 nm pmos oxide), 0.43 fF of gate-source overlap and 0.43
fF of gate-drain overlap (34.7 nm) taken 3.6 times for the next stage's gain, 21.2 fF in all; the
stage's own four drains, 0.56 fF of junction (0.90 fF at zero bias, 1.2 V reverse) and 0.60 fF of
overlap each, 4.6 fF; the diode, 1.45 fF; and half the rppd's 3.45 fF to the substrate (90 aF/um2,
25 aF/um), 1.7 fF. That is 29.0 fF, and with 137.8 uS a pole at 756 MHz, against 803 MHz from the
ac run (0.94). The estimate leaves out the kit's pre-layout gate resistance and the trim's switch
on stage 1.

### 9.3 Outcome

No attempt passes. Each misses the gate as follows.

- F catches half_tail at every corner (3.17 to 4.34 ns), but its bleed leaves the diode a
  current at which its gate-source voltage lifts the output to 1.65 V at ss, past the 1.57 V bound
  of design review R14: stage 2's tail keeps 0.28 V at ss and 0.12 V at the slow-transistor,
  fast-resistor crossing, where it leaves saturation. It is also slow (2.70 ns and 1.76 ns
  dispersion at ss) and 23 % more sensitive to wiring than E. The reading here is that a saturated
  stage's low side, pulled to vss by the bleed, must climb to the common mode (1.65 V at ss) where
  E's climbs to 0.76 V.
- G is nearly as fast as E and no more sensitive to wiring (0.044 against 0.043 ns/fF at ss), but
  it misses the gain at ff, at the fast hot crossing and at fast transistors with slow resistors
  (39.6 to 39.8 dB, under the specification's 40 dB), and its dispersion is 1.34 to 1.36 ns at ss
  and slow_cold. half_tail reaches 3.009 ns at ss, 9 ps past the limit.
- H adds a bleed to G. half_tail is caught more firmly (3.33 ns at ss), but the bleed costs speed
  (1.55 ns dispersion at ss, 1.75 ns at slow_cold) and 14 % of wiring sensitivity.

The attempts show why none can pass. In G and H half_tail lengthens the 10 mV delay at ss only 1.40
to 1.41 times, although G's stage pole falls from 687 to 419 MHz at ss and from 803 to 435 MHz at tt
(op_points on the study's half_tail copy of G, commit 0ef0a7e). The reading here is that a saturated
stage's low side, near vss with its diode off, recovers through its rppd, whose R C the fault does
not touch, and that the higher gain under the fault (2.98 against 2.62 at ss) speeds the early
stages' limiting. For the delay row to fail at ss the design's own delay there must then be at
least 3 / 1.41 = 2.13 ns. The dispersion of every candidate is 0.63 to 0.66 of its 10 mV delay,
which puts it at 1.34 ns or more, past the gate's 1.3 ns, and the gate's margin is what the layout's
wiring needs (about 0.043 ns for each femtofarad, design review R16, R18). A
bleed (F, H) breaks the 1.4 ratio, since the low side must then climb with the pair's current less
the bleed, but it costs the nominal speed by the same mechanism and, in F, the common mode.

E therefore stays the design, and these three attempts stand as the out-of-reach record of the
half_tail fault, which stays in signoff/pending with its best figures (G: caught at ss by 9 ps, at
the cost of 39.6 dB and 1.36 ns).

## 10. The stage drawn for speed

The first stage layout joined every net through a channel of Metal2 tracks above its three arrays,
and its wiring made the extracted cascade miss both speed rows (design review R16). The stage is
now drawn by `cfd/cfd_stage.py` as follows, from the same schematic sizes.

- The input pair is one row, `DAABBBBAAD`, in its n-well ring on tail. The leaves of its even
  columns (counted from 0) are mirrored, so that each drain faces a drain of its own group and each
  source a source, and the slots stand 0.4 um apart.
- The loads (`DABBAD`, each load two 8.25 um segments in series) stand in their p-tap ring beside
  the pair's drains. Both arrays keep 0.8 um from their rows to their rings, so their output
  trunks lie at one height and are joined by straight Metal2 across the gap.
- The tail stands above both, over the pair's west end, and reaches the pair's ring by one Metal3
  riser.
- The inputs come in on the west edge at their gate trunks. The outputs leave on the east edge at
  the same heights, outp beside inp and outn beside inn, after a pair of Metal3 risers beyond the
  loads, so that copies abut.
- The two nets of each pair stand 0.7 um apart edge to edge over their whole length, and the next
  net's track 1.1 um away. The rail of the pair's dummy gates reaches only the ring sides, not
  the middle of the row.
- vdd and pbias run across the cell as rails on the tail's own trunks, vss 1.2 um below the lowest
  ring.

The cell is 34.1 um by 38.4 um (1309 um2, the prBoundary that copies abut on), against 1196 um2 for
the first layout. drc, lvs and pex pass in `signoff run signoff/cfd.toml` at commit 749417c, and the
stage's proof figures are 0.

### 10.1 Capacitance

The capacitance report below is `python -m koral.caps build/extracted/cfd_stage.spice --pair
outp/outn --pair inp/inn --node outp+inp --node outn+inn --budget 14` on the netlist that `signoff
extract signoff/cfd.toml cfd_stage` wrote at commit 749417c. A node is a stage's output with the
next stage's input, which abutment joins; its load counts each pair coupling twice, and a
capacitor between the output and the input of one stage once in each total. Values are wiring
capacitance in fF.

| Node      | Totals | Pair couplings again | Load  | Budget (R18) |
|-----------|--------|----------------------|-------|--------------|
| outp+inp  | 9.53   | 3.33                 | 12.86 | 14           |
| outn+inn  | 9.11   | 3.33                 | 12.44 | 14           |

The nets and pairs behind those loads are given below, with the first layout's (extracted at commit
303cb5e from commit 367e43b's drawing, the same command) beside them.

| Net or pair | Now (fF) | First layout (fF) | Mostly to                                   |
|-------------|----------|-------------------|---------------------------------------------|
| outp        | 6.25     | 16.52             | outn 2.17, tail 2.15, vss 1.50              |
| outn        | 5.55     | 13.85             | outp 2.17, tail 1.56, vss 1.32              |
| inp         | 3.28     | 5.71              | tail 1.68, inn 1.16                         |
| inn         | 3.56     | 7.92              | tail 1.93, inp 1.16                         |
| outp/outn   | 2.17     | 8.06              |                                             |
| inp/inn     | 1.16     | 3.02              |                                             |
| node outp+inp | 12.86  | 33.30             |                                             |

What is left on an output goes mostly to tail (the pair's sources and its n-well) and to vss (the
loads' ring and straps), and to its partner. The coupling of the pair
was compared with the kit's Metal2 sidewall capacitance, 40.98 aF/um over (spacing in um - 0.033):
outn and outp run side by side on Metal2 for 27.5 um at 0.7 um (from the pair's trunks through the
link to the loads' trunks, read from build/records/cfd_stage.json) and on Metal3 for 4.3 um in
their risers. At 61.4 aF/um that is 1.69 fF on Metal2, and with the risers taken at the same rate
1.99 fF, against 2.17 fF extracted (0.92). The estimate leaves out the crossings of outp's drain
straps under outn's trunk and the via landings.

The layout reached these loads in steps, each a scratch build of the working tree between commits
303cb5e and 749417c, extracted and reported as above and run in the cascade as in section 10.2.
They are listed below.

| Step                                                    | outp+inp (fF) | Dispersion at ss (ns) |
|---------------------------------------------------------|---------------|-----------------------|
| First layout, channel above the arrays                  | 33.30         | 2.192                 |
| Loads beside the drains, straight links, edges, one-row pair `DABBAABBAD` | 16.75 | 1.497 |
| Dummy-gate rail in stubs, 0.7 um guard to the next track | 14.92        | 1.427                 |
| Tail moved over the pair's west end (shorter inputs)    | 14.45         | 1.410                 |
| Slots 0.4 um apart, rings 0.8 um from the rows          | 14.01         | not run               |
| Leaves mirrored in `DABBAABBAD` (odd columns)           | 13.13         | 1.367                 |
| `DAABBBBAAD`, even columns mirrored (this layout)       | 12.86         | 1.345                 |

A layout with the loads under the pair, their output heads turned up, gave 15.45 fF, because the
riser from the pair's drains down to the loads was longer than the straight link it replaced.

### 10.2 Extracted stage in the cascade

The extracted stage was put in place of the stage's schematic in the five-stage comparator, whose
bias and trim stay on the schematic, by `.venv/bin/python doc/studies/comparator_study.py --only E
--extracted build/extracted/cfd_stage.spice` at commit 749417c. Its figures at the three corners
and the four crossings are given below, each the worst of the two edges or supply points.

| Candidate | Corner | Gain, least (dB) | Delay 10 mV, worse edge (ns) | Dispersion, worse edge (ns) | Supply, greater (mA) |
| --- | --- | --- | --- | --- | --- |
| E | tt | 47.65 | 1.861 | 1.190 | 0.802 |
| E | ss | 45.31 | 2.125 | 1.345 | 0.817 |
| E | ff | 49.70 | 1.650 | 1.064 | 0.852 |
| E | slow_cold | 47.39 | 1.931 | 1.225 | 0.602 |
| E | fast_hot_low | 45.01 | 1.779 | 1.129 | 1.057 |
| E | slow_mos_fast_res | 43.23 | 1.788 | 1.113 | 1.087 |
| E | fast_mos_slow_res | 51.47 | 1.941 | 1.256 | 0.649 |

At ss the delay at 10 mV is 2.125 ns and the dispersion 1.345 ns, against the 2.3 ns and 1.35 ns
that step 5a of "Koral: architecture and plan" asks, and both rows are met at every corner and
crossing (1.650 to 2.125 ns, 1.064 to 1.345 ns). The first layout gave 3.495 ns and 2.192 ns at ss by
the same command. The 5 ps left under 1.35 ns leaves the compiler's routes about 0.15 ns before the
1.5 ns limit.

The delay bench's current tolerance is 10 pA (`option abstol=1e-11`) from this commit. At 1 pA the
transient of the cascade with the first scratch build of this layout stopped at ff with "timestep
too small" on an rppd's internal node, 108 ns into the run; at 10 pA the same deck ran to the end,
and its delays up to the stop were within 0.1 ps of those at 1 pA.

With each load written as the two segments it is drawn as (design review R19), the schematic gain
at tt is 47.83 dB (`signoff sim signoff/cfd.toml gain --schematic`, commit 749417c), against 47.65 dB
extracted; with the single 16.5 um line it was 47.15 dB against 47.91 dB for the first layout.

## 11. Bias and trim as blocks

The bias and the offset trim are subcircuits of their own, `cfd_bias` and `cfd_trim`, each drawn and
checked alone (their datasheets give the layouts). Two changes of the bias schematic came with the
drawing. The loop mirror and the tail reference (XG6, XG7 and XG8) are each two 1 um / 2 um fingers
instead of one 2 um / 2 um device, so that the three groups can share a centroid. The loop resistor
XRS is four rppd segments of 1 um by 19.8 um in series, whose six extra heads make up for the 0.8 um
of body that they give up against one 80 um line (20.62 kohm at res_typ for both, by an operating
point of each in ngspice at 27 C). The
comparator's figures on the schematic before and after the change are given below, each the
worst over tt, ss and ff.

| Figure                         | Before (4e34285) | After (bfe0036) |
|--------------------------------|------------------|-----------------|
| Offset, mean +- 3 sigma        | -3.96 mV, ff     | -3.88 mV, ff    |
| Gain, least                    | 45.43 dB, ss     | 45.66 dB, ss    |
| Delay at 10 mV, worst          | 1.884 ns, ss     | 1.883 ns, ss    |
| Dispersion, worst              | 1.250 ns, ss     | 1.251 ns, ss    |
| Supply, largest                | 0.869 mA, ff     | 0.887 mA, ff    |
| Noise, vn_in_uv at tt          | 215.1 uV         | 213.7 uV        |
| Start-up, settle_err_pct at tt | -0.0002 %        | 0.0004 %        |

The "before" column is `bash .ci/run` on a clean clone of commit 4e34285 and the "after" column
`signoff run signoff/cfd.toml --only spec` at commit bfe0036. The gain and the supply moved with the
mirror's fingers alone. `op_points` (`signoff sim signoff/study_comparator.toml op_points --corner
tt,ss,ff --at iref=10u`) gives a loop current of 8.657 uA at tt before and 8.789 uA after (1.5 %
more), and 8.792 uA with the new fingers and the single 80 um resistor, so the segments move it by
0.03 %.

The bias's extracted netlist (`signoff extract signoff/cfd.toml cfd_bias`) was put in place of its
schematic in the comparator, with the start-up bench run at ss and ff by `.venv/bin/python
doc/studies/comparator_study.py --only E --extracted build/extracted/cfd_bias.spice --benches startup
--corners ss,ff` at commit 236b897. Both started, and the supply current after the ramp is given
below beside the schematic's (`signoff sim signoff/study_comparator.toml startup --corner ss,ff`).

| Corner | Settled supply, extracted bias (mA) | Settled supply, schematic (mA) | settle_err_pct, extracted |
|--------|-------------------------------------|--------------------------------|---------------------------|
| ss     | 0.8356                              | 0.8372                         | 0.0001 %                  |
| ff     | 0.8835                              | 0.8841                         | 0.0004 %                  |

## 12. The comparator laid out

`cfd/cfd_comparator.py` reads the comparator's schematic for its instances and places the drawn
blocks. The five stages abut along x, so that stage k's outputs meet stage k+1's inputs at the
shared edge and their rails (vdd and pbias over the tails, vss under the rings) join. The trim
stands under stages 2 to 5, mirrored so that its outputs face stage 1, whose two output risers
continue down to them as a pair 0.7 um apart. The bias stands under stage 1, west of those risers.
A spine of three Metal3 risers west of the bias joins the bias's channel tracks to the rails of the
row, and a vdd line under the row feeds the trim's inverter. The cell is 201.3 um by 111.7 um
(22,479 um2).

The first extraction of this floorplan showed the tails at the row's far end starved. vdd reached
the stages through the stage's 0.3 um Metal2 rail, and an operating point of the extracted
comparator at tt put the sources of stage 5's tail 15.7 mV under the vdd port, while the bias's
XP1, which sets pbias, sat near the port. The supply current was 0.769 mA against 0.827 mA on the
schematic. A Metal3 strap 3 um wide over the row's vdd rail, stitched to it east of each stage's
tail, and a 3 um wide vdd riser in the spine bring the drop to 7.0 mV and the current to 0.810 mA
(operating points of `signoff extract` netlists with the supply source at 3.3 V, outside CI).

The comparator's rows on its extracted netlist are given below, from `bash .ci/run` on a clean
clone of commit 08413c5, each the worst over the edges, supply points and samples of a corner.

| Row                          | tt        | ss        | ff        | Limit         |
|------------------------------|-----------|-----------|-----------|---------------|
| Offset, mean +- 3 sigma      | -3.01 mV  | 3.34 mV   | 4.44 mV   | within 9 mV   |
| Gain                         | 47.95 dB  | 45.49 dB  | 50.14 dB  | 40 dB or more |
| Delay at 10 mV               | 2.002 ns  | 2.276 ns  | 1.779 ns  | 3 ns or less  |
| Dispersion                   | 1.303 ns  | 1.458 ns  | 1.169 ns  | 1.5 ns or less |
| Supply                       | 0.812 mA  | 0.824 mA  | 0.868 mA  | 1.2 mA or less |
| Side by side                 | 92.74 %   |           |           | 90 % or more  |

The proof's centroid, dummy and ring figures of the comparator are 0. Against the stage's
extracted netlist in the schematic cascade (section 10.2) the delay at ss grew from 2.125 ns to
2.276 ns and the dispersion from 1.345 ns to 1.458 ns. That difference is the wiring of the
comparator's own routes, bias and trim: every block is extracted now, and the tails run on the
IR drop above. The node that carries the trim is the one over the budget, as the capacitance
report of the comparator's extracted netlist shows below (`python -m koral.caps
build/extracted/cfd_comparator.spice` with the six pairs and the eight inter-stage nodes, `signoff
extract signoff/cfd.toml cfd_comparator` at commit 08413c5).

| Node     | Totals (fF) | Pair coupling again (fF) | Load (fF) | Budget (R18) |
|----------|-------------|--------------------------|-----------|--------------|
| o1p      | 12.96       | 5.25                     | 18.22     | 14, over     |
| o1n      | 12.91       | 5.25                     | 18.16     | 14, over     |
| o2p..o4p | 9.51        | 3.33                     | 12.84     | 14           |
| o2n..o4n | 9.09        | 3.33                     | 12.43     | 14           |

o1p and o1n carry the risers down to the trim and the trim's own output trunks, which stand at the
switch array's minimum track spacing. o1p's wiring goes mostly to o1n (5.25 fF), vss (2.72 fF) and
the two tails (2.29 and 1.83 fF). The dispersion at ss leaves 42 ps under its limit.

The planted faults on the extracted comparator, from the same run, are given below.

| Fault             | Row                | Figure                         | Caught |
|-------------------|--------------------|--------------------------------|--------|
| wide_input_device | offset             | 73.65 mV at ss                 | yes    |
| pair_apart        | pairs_side_by_side | 70.13 %                        | yes    |
| half_tail         | delay_10mv         | 2.358 ns at ss                 | no     |

pair_apart brings o1n down to the trim 3 um west of o1p. half_tail stays out of reach, as the
stage's study found (section 7).

The side-by-side figure was compared with a count of o1n's wires on the layouts of commit 545353f,
with and without the patch (the proof's own length and partner measures, `koral.proof._beside`, per
net and layer). Without the patch o1n runs 76.03 um on Metal2 and Metal3, 72.40 um of it beside
o1p. The patch moves the 17.0 um riser out of reach of o1p's and adds a 3.0 um jog on Metal2, so by
hand (72.40 - 17.0) / (76.03 + 3.0) = 70.1 %, against the 70.13 % of the fault run. The least net of
the clean comparator is a stage's outp or outn (92.74 %, the stage alone gives the same). The CI run took 1881 s on two cores (`taskset -c 0,1 bash
.ci/run`), 684 s of them in the front end's rows and 1092 s in its faults, most of both in the
offset's 120 runs with the trim search on the extracted netlist. With the attenuator added it took
2046 s at commit c5c0abe.

## 13. Out of reach and open

Every row of the gate is met by candidate E on the schematic, and every comparator row after
extraction (section 12). The half_tail fault is out of reach: no candidate with rppd loads lets
half_tail break the delay row (section 7), the three attempts with loads that follow the tail
current (section 9) each miss the gate where they catch it, and on the extracted comparator it
leaves the delay at 2.372 ns at ss (section 14.3).

The first node of the cascade carries 18.6 fF against the 14 fF budget, because of the trim's
connection, after three recorded layouts (section 14.2), and the dispersion at ss keeps 32 ps of
margin. The front end measures 16,261 um2, within the 20,000 um2 stretch row but over its 15,000
um2 goal: the trim's switch row above its sink array and the bias set the depth under the row.

## 14. The front end

The front end (`cfd/cfd_frontend.spice`, drawn by `cfd/cfd_frontend.py`) places the comparator and
the attenuator in one cell, the attenuator in the comparator's south-west corner with its output
carried up to the comparator's negative input on a 27 um Metal3 riser. The comparator was compacted
for it: a shorter trim beside stage 1, the bias east of the trim, and every port a pin on the
cell's edge (inputs west, outputs east, trim code, iref, vdd and vss south). Every figure in this
section is from commit 74b789d unless named otherwise.

### 14.1 Trim

The trim of thirty 0.6 um by 16 um units on a reference of two 1 um by 2 um fingers held 8,208 um2.
Shorter units need a reference divided once, which is a wider or longer-unit ratio between the
reference and each unit. The candidates below were each put in place of `cfd/cfd_trim.spice` beside
copies of the other blocks of commit bedcee5 and run with `signoff sim signoff/study_comparator.toml
op_points --corner tt,ss,ff --samples 0 -D candidate=FOLDER/cfd_comparator.spice`. The step is the
current of one code step sunk from o1n. Every unit is 0.6 um wide.

| Candidate | Reference fingers | Unit length | Step tt (uA) | Step ss (uA) | Step ff (uA) |
|-----------|-------------------|-------------|--------------|--------------|--------------|
| bedcee5   | 2 x 1u/2u         | 16 um       | 0.603        | 0.686        | 0.520        |
| A         | 2 x 8u/2u         | 2 um        | 1.031        | 0.886        | 1.300        |
| B         | 27 x 0.6u/2u      | 2 um        | 0.736        | 0.743        | 0.734        |
| D         | 3 x 6u/2u         | 2 um        | 0.920        | 0.793        | 1.157        |
| E         | 8 x 0.6u/1u       | 4 um        | 0.553        | 0.674        | 0.417        |
| F         | 10 x 0.6u/2u      | 6 um        | 0.476        | 0.589        | 0.355        |
| H         | 6 x 0.6u/1u       | 3 um        | 1.025        | 1.188        | 0.820        |
| M         | 10 x 0.6u/1u      | 3 um        | 0.651        | 0.760        | 0.518        |
| Q         | 10 x 0.6u/1u      | 3.2 um      | 0.599        | 0.708        | 0.469        |
| T, chosen | 10 x 0.6u/1u      | 3.1 um      | 0.624        | 0.733        | 0.492        |

A wide reference against narrow units (A, D) turns the step's spread over the corners around, and
units of the reference's own size (B) hold it flat. Neither keeps the step within 10 % of the old
trim at ss and ff, since the old step rose by 14 % from tt to ss and fell by 14 % to ff. Units three
times the reference's length give that spread back. T keeps step and range within 10 % at every
corner: the step by +3.5 %, +6.9 % and -5.3 %, the input-referred full scale 25.8, 35.6 and 17.4 mV
against 25.1, 33.5 and 18.5 mV. The sinks stand in five rows of ten slots (its datasheet, section
3), and the cell is 2,963 um2. Four rows of twelve slots were drawn first and came to 3,286 um2,
because the switch row above the array set the width.

### 14.2 Trim beside stage 1

The trim is mirrored under stages 1 and 2, so that its o1p and o1n leave on its west edge just
east of stage 1's output columns, and they come down those columns on Metal3. The trim code leaves
west of the trim on Metal2 and goes down to the south edge on Metal3 risers. The first node's load
after each layout is given below (`python -m koral.caps build/extracted/cfd_comparator.spice` with
the six pairs, on `signoff extract signoff/cfd.toml cfd_comparator`).

| Layout                                                        | o1p (fF) | o1n (fF) | Pair (fF) | Trim (um2) |
|---------------------------------------------------------------|----------|----------|-----------|------------|
| Trim under stages 2 to 5 (commit 08413c5, section 12)         | 18.22    | 18.16    | 5.25      | 8,208      |
| 1: beside stage 1, code risers at the metal space from o1p    | 20.36    | 19.30    | 5.66      | 2,947      |
| 2: code risers 1.5 um off, the pair 0.7 um apart, 0.4 um guard | 18.68    | 18.37    | 5.22      | 3,006      |
| 3: as 2 without the guard (committed)                         | 18.57    | 18.46    | 5.19      | 2,963      |

In the first layout the t0 riser ran 5 um beside o1p's column at the metal space and took 1.20 fF
of it. The rest of o1p's wiring goes to o1n (5.19 fF), vss (2.9 fF) and the two tails (2.29 and
1.83 fF). o2p's node carries 12.84 fF with no trim, so the budget leaves 1.16 fF for the trim's
connection, while its 17.7 um of riser pair and 13 um of Metal2 pair alone hold about 1.9 fF of
pair coupling. The budget is out of reach with the trim on o1 at any distance that the switch row
allows, and the node stays over it by 4.6 fF. The rows are met with it: the dispersion at ss is
1.468 ns against 1.458 ns for the earlier layout, over the 1.40 ns goal and 32 ps under the limit.

### 14.3 Rows after extraction

The comparator's rows on its extracted netlist are given below, from `signoff run
signoff/cfd.toml`, each the worst over the edges, supply points and samples of a corner.

| Row                          | tt        | ss        | ff        | Limit         |
|------------------------------|-----------|-----------|-----------|---------------|
| Offset, mean +- 3 sigma      | -2.95 mV  | -3.39 mV  | -4.82 mV  | within 9 mV   |
| Gain                         | 47.70 dB  | 45.30 dB  | 49.84 dB  | 40 dB or more |
| Delay at 10 mV               | 2.016 ns  | 2.290 ns  | 1.792 ns  | 3 ns or less  |
| Dispersion                   | 1.313 ns  | 1.468 ns  | 1.177 ns  | 1.5 ns or less |
| Supply                       | 0.804 mA  | 0.817 mA  | 0.858 mA  | 1.2 mA or less |
| Side by side                 | 92.74 %   |           |           | 90 % or more  |

The front end's area is 16,261 um2 (170.6 um by 95.3 um, the comparator's own outline with the
attenuator inside it) against the 20,000 um2 stretch row, from `signoff run signoff/cfd.toml --only
drc,lvs,pex` at commit 075620c. At 74b789d the pk and ref lines reached 145 nm past the west edge,
and the area was 16,275 um2. LVS matches 176 devices and 13 ports.
wide_input_device gives 69.42 mV at ss and pair_apart 71.94 %, both caught. half_tail leaves the
delay at 2.372 ns at ss, not caught (section 7). The front end's proof holds its centroids,
dummies and rings at 0. Its least side-by-side share is 25.89 %, because dly and att are a declared
pair only inside stage 1 and att reaches the attenuator alone on its riser. No row bounds it.

### 14.4 Walk

`benches/cfd/walk.sp` drives the extracted front end with the MCP pulse of the CFD paper's Eq. (1)
at 50, 100, 200 and 500 mV above ref, an ideal 5 ns delay on dly and an ideal peak detector on pk
(the pulse's running maximum, reset between pulses). The walk is 168.8 ps at tt, 190.9 ps at ss and
152.0 ps at ff, against the 601 ps goal, both in `signoff run signoff/cfd.toml` at 74b789d and in
`signoff sim signoff/cfd.toml walk --corner tt,ss,ff --samples 0` at 075620c. The trigger times are
listed in "Front end at the corner crossings". tests/test_walk.py runs the bench on an ideal front end
without delay (tests/cases/walk/ideal_frontend.spice) whose trip point sits 0, 5 or -5 mV above the
attenuated peak, and holds each trigger time within 0.5 ps of the pulse's own crossing of that
level. Its first run found that the bench's walk was zero when every trigger time was negative,
since ngspice's compose read the list as one difference. The bench now fills its vector one value
at a time; the front end's trigger times are all positive, and its walk is the same before and
after.

The walk was compared at tt with an estimate from the delay bench's delay versus overdrive. The pulse
crosses half its height 201.9 ps after it starts, with a slope of 1.870 A per ns (93.5 mV/ns at 50
mV). A pulse builds up an overdrive of its slope times the comparator's delay, and the delay
follows that overdrive, so each delay was iterated to a fixed point, interpolating the delay in the
logarithm of the overdrive. The extracted comparator's rising delays at tt are 2.334, 1.994,
1.666, 1.284 and 1.058 ns at 5, 10, 20, 50 and 100 mV (`signoff run signoff/cfd.toml`), and 0.956,
0.895, 0.828 and 0.770 ns at 150, 200, 300 and 500 mV, from the same run's deck with those steps in
place of 5 to 50 mV, run once in ngspice outside signoff.

| Amplitude | Slope (mV/ns) | Overdrive (mV) | Delay (ps) | Walk bench (ps) |
|-----------|---------------|----------------|------------|-----------------|
| 50 mV     | 93.5          | 99             | 1061       | 1241.9          |
| 100 mV    | 187.0         | 173            | 926        | 1187.2          |
| 200 mV    | 374.0         | 308            | 825        | 1135.2          |
| 500 mV    | 934.9         | 688            | 735        | 1073.1          |

The 500 mV point lies past the table and was extrapolated on its last interval. The estimated
walk is 326 ps against the bench's 168.8 ps, a ratio of 1.93, within the factor of 2 asked. It
is 291 ps if the 500 mV pulse is given the 500 mV step's delay. The estimate overstates the walk
for two reasons. The overdrive of a large pulse stops growing as the pulse nears its peak, 0.72 ns
after the half-height crossing, while the estimate lets it grow for the whole delay. A large
pulse also starts from deeper saturation (dly sits A/2 under att before it arrives), while the
delay bench always starts 100 mV under the trip point. The bench's trigger times lie 181 to 338 ps
after the estimate, since a ramp reaches a given overdrive later than the delay bench's 50 ps step.
