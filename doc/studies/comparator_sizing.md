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
corner, 6 cores) at commit COMMIT. Gain, delay, dispersion, supply and tail headroom come from one
run a corner without mismatch; the offset from 200 Monte Carlo samples at tt, ss and ff. Delay and
dispersion are given for the rising and the falling edge.

TABLE

## 4. Gate

The gate asks, on the schematic: offset abs(mean) + 3 sigma of 7.5 mV or less with 200 samples at
tt, ss and ff; at the three corners and the four crossings, gain of 41 dB or more, delay at 10 mV
of 2.6 ns or less, dispersion of 1.3 ns or less on both edges, supply of 1.2 mA or less and stage
1's tail in saturation; wide_input_device failing the offset row and half_tail the delay row.

VERDICT

## 5. Estimates

Each kind of figure was compared at one point with an estimate made apart from the bench that
printed it. The operating points come from `benches/cfd/op_points.sp`, run by `signoff sim
signoff/study_comparator.toml op_points --samples 0 --corner ...` at commit 8801115.

| Figure                         | Estimate                                                        | Estimated | Simulated | Ratio |
|--------------------------------|-----------------------------------------------------------------|-----------|-----------|-------|
| Stage gain, tt                 | 4 gm (RL parallel 1/(4 gds)), gm 90.0 uS, RL 8.52 kOhm, gds 1.08 uS | 2.96  | 2.958 (ac) | 1.00 |
| Cascade gain, tt               | 5 x 20 log10 of the stage gain                                   | 47.1 dB   | 47.15 dB  | 1.00  |
| Reference finger gm, tt        | 2 (1 - 1/sqrt(4)) / XRS = 1 / 19.9 kOhm (square law)             | 50.2 uS   | 57.3 uS   | 1.14  |
| Delay at 10 mV, tt             | five single poles, x tau with P(5, x) = 100/110, tau from the stage's 743 MHz pole | 1.75 ns | 1.64 ns (STAGE_TT) | 1.07 |
| Offset sigma, untrimmed, tt    | kit mismatch terms, below                                        | 4.35 mV   | SIGMA_B mV (B) | RATIO_B |
| wide_input_device offset, tt   | 0.3 / (gm/Id), gm/Id = 4.61 /V (first order)                     | 65 mV     | 71.8 mV (untrimmed) | 1.10 |
| Trim step, tt                  | 0.607 uA / (4 x 90.0 uS)                                         | 1.69 mV   | 1.70 mV (op_points) | 1.01 |

The delay estimate takes each stage as a single pole. The cascade output after a step from trip
- 100 mV to trip + Vod crosses zero when P(5, x) = 100 / (100 + Vod), P being the regularized
lower incomplete gamma function, x = t / tau. For 10 mV this gives x = 8.16, and tau = 1 / (2 pi
743 MHz) = 0.214 ns. The estimate leaves out the limiting of the early stages, which makes the
real output recover faster, so it comes out above the simulated delay.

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

TRIM

The full scale is at least 19.0 mV (ff), against an untrimmed 3 sigma of SIGMA3_B mV. The residual
after the search lies between zero and one step with the sign of the untrimmed offset, so its sigma
is about a step over the square root of 3.

## 7. Planted faults

wide_input_device draws every finger of XA 30 % wider (3.25u). Its offset on the schematic without
mismatch is given below, with the trim search held off and on (`signoff sim
signoff/study_comparator.toml offset --samples 0`, with and without `--at search=0`, on a copy of
commit 8801115 with the patch applied). The trim runs to its full code (15) and leaves 33 to 78 mV,
far past the 9 mV limit, so the offset row catches the fault.

WIDE

half_tail draws every tail finger half as wide (4u). Its figures at every corner are below (same
copy, patch half_tail). The stage current halves and so does the gain of each stage in dB terms
less than the delay grows: the delay at 10 mV stays between 1.51 and 1.90 ns, well inside 3 ns, so
the delay row does not catch half_tail. With rppd loads the delay is set by R C and a smaller gain
shortens it (design review R7, R14). The gain row would catch it (28.5 to 35.7 dB), but the locked
fault names the delay row. No design of this study meets the binding rows with a delay that
half_tail pushes past 3 ns, so half_tail stays in signoff/pending with these figures; the design is
not slowed to catch it.

HALF

## 8. Start-up

`benches/cfd/startup.sp` ramps the supply from 0 to its corner value in 1 us and compares the
supply current 2 us later with its DC value. At all seven corners the settled current is within
0.0004 % of DC (0.61 to 1.11 mA; `signoff sim signoff/study_comparator.toml startup --samples 0`,
commit 8801115). With the start-up devices XK1 to XK3 removed the loop still started in this bench,
with a 1 us and with a 100 us ramp (scratch runs at commit ccb0e58): the beta multiplier's loop
gain at very low current exceeds one, so leakage alone starts it in simulation. The start-up is
kept as the usual guard against the zero-current state.

## 9. Out of reach and open

OPEN
