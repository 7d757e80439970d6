# cfd_comparator: five-stage comparator of the CFD front end

## 1. Description

cfd_comparator is an open-loop comparator of five identical differential stages (cfd_stage), a
constant-gm bias (cfd_bias) and an offset trim (cfd_trim). Each stage is a pmos input pair, 4 + 4
fingers of 2.5 um / 0.4 um on a common centroid, with rppd loads of 0.5 um by 16.5 um (two 8.25 um
segments each) and a tail of nine 8 um / 0.5 um fingers. The bias makes a pair finger's gm follow
1/XRS, so that the stage gain is a ratio of rppd resistors, and sets every tail from one pbias. The
trim sinks 0 to 15 steps of a mirrored current from one output of stage 1, chosen by a static code.
The design and its sizing are given in "Comparator sizing study", sections 1 and 6, and the blocks
in their own datasheets ("cfd_bias: constant-gm bias of the comparator" and "cfd_trim: offset trim
of the comparator").

The layout is compiled by `cfd/cfd_comparator.py` from `cfd/cfd_comparator.spice`. The five stages
abut along x. The trim stands under stages 1 and 2, mirrored so that its outputs face stage 1's
output columns, and the bias east of it. The bias's vss, pbias and vdd meet the row's rails on a
spine of Metal3 risers that crosses stage 5 in columns free of the stage's own Metal3. Every
inter-stage net o1p to o4n is labelled ("Comparator sizing study", sections 12 and 14). The cell
measures 170.6 um by 95.3 um, 16,261 um2 (cfd_comparator.area_um2). The corner west of the trim is
left free for the attenuator in the front end.

## 2. Ports

The ports are listed in the order of the subcircuit, each with the edge that holds its pin.

| Port      | Edge  | Description                                                                      |
|-----------|-------|----------------------------------------------------------------------------------|
| inp, inn  | west  | differential input, common mode vdd/2, on Metal2                                 |
| outp, outn| east  | differential output of stage 5, high (outp above outn) when inp is above inn     |
| iref      | south | trim reference current input, 10 uA sunk into the cell from vdd, on Metal3       |
| t0..t3    | south | trim code, magnitude, a step each of weight 1, 2, 4, 8; high (vdd) selects; set on each die for the offset row to hold (section 5) |
| ts        | south | trim side: high sinks the trim current from o1n, low from o1p; set on each die with t0..t3 |
| vdd       | south | supply, 3.3 V +- 10 %, on a 3 um Metal3 riser                                    |
| vss       | south | ground                                                                           |

## 3. Operating conditions

The comparator is specified over the conditions below ("Koral: architecture and plan", section
1.1). The benches drive the inputs about vdd/2 and load each output with 20 fF.

| Condition          | Value                                          |
|--------------------|------------------------------------------------|
| Supply             | 3.0 to 3.6 V                                   |
| Temperature        | -40 to 125 C                                   |
| Input common mode  | vdd/2                                          |
| Trim reference     | 10 uA                                          |
| Output load        | 20 fF a side                                   |

## 4. Performance

The rows below are from `signoff run signoff/cfd.toml` in `bash .ci/run` on a clean clone of
commit dac54cb, which runs every row on the comparator's RC-extracted netlist (the table it leaves
in spec/table.md, with the corners spread out). Each figure is the worst of the edges, supply points
and samples at its corner. The offset is the bound of mean +- 3 sigma farther from zero, with its
sign, over 40 Monte Carlo samples a corner (signoff's 3-sigma statistic), each sample trimmed by the
search of section 5 at 27 C and 3.3 V and then measured at the corner. Its magnitude is abs(mean) + 3
sigma.

| Row                         | tt        | ss        | ff        | Limit            |
|-----------------------------|-----------|-----------|-----------|------------------|
| Offset, trimmed, mean +- 3 sigma | -2.95 mV | -3.39 mV | -4.82 mV | within +-9 mV |
| DC gain                     | 47.70 dB  | 45.30 dB  | 49.84 dB  | 40 dB or more    |
| Delay at 10 mV overdrive    | 2.016 ns  | 2.290 ns  | 1.792 ns  | 3 ns or less     |
| Dispersion, 5 to 100 mV     | 1.313 ns  | 1.468 ns  | 1.178 ns  | 1.5 ns or less   |
| Supply current              | 0.804 mA  | 0.817 mA  | 0.858 mA  | 1.2 mA or less   |
| Delay recomputed (numpy)    | 0.0005 ps | 0.0005 ps | 0.0005 ps | 2 ps or less     |
| Start-up, settled current   | -0.00001 %| 0.00010 % | 0.00085 % | within +-5 %     |
| Noise, input-referred       | 201.5 uV  | 247.3 uV  | 168.4 uV  | none (stretch)   |

The delay against overdrive at the three corners is plotted below, from `signoff sim
signoff/cfd.toml delay --corner tt,ss,ff --samples 0` on commit 74b789d, drawn by
`.venv/bin/python doc/datasheets/cfd_comparator_plots.py` (which writes both plots of this
section).

![Delay against overdrive](cfd_comparator_delay.png)

The trimmed offset of 200 Monte Carlo samples at ss is plotted below, from `signoff sim
signoff/cfd.toml offset --corner ss --samples 200` on commit 74b789d: mean 0.05 mV and sigma 1.11
mV, abs(mean) + 3 sigma 3.39 mV.

![Trimmed offset at ss](cfd_comparator_offset.png)

## 5. Trim

The trim step and range are given below, from `signoff sim signoff/study_comparator.toml op_points
--corner tt,ss,ff --samples 0 --at iref=10u` on the schematic at commit 74b789d. The step is the
current of one code step sunk from o1n, and the input-referred figures divide it by the gm of one
side of stage 1's pair.

| Corner | Step (uA) | Step, input-referred (mV) | Full scale, input-referred (mV) |
|--------|-----------|---------------------------|---------------------------------|
| tt     | 0.624     | 1.74                      | 25.8                            |
| ss     | 0.733     | 2.40                      | 35.6                            |
| ff     | 0.492     | 1.17                      | 17.4                            |

The code is set on each die at 27 C and 3.3 V with the inputs at vdd/2: ts by the sign of the
output at code 0 (low where outp is above outn), then t3 to t0 in turn, each set and kept unless it
flips the sign of the output. The code is then held at every temperature and supply, so the offset
rows of section 4 hold the drift of the trimmed offset (`benches/cfd/offset.sp`).

## 6. Corner crossings

The comparator's gain, delay, supply and start-up on its extracted netlist at the four corner
crossings are given in "Comparator at the corner crossings". Every row is met there, the least
gain 43.09 dB (slow_mos_fast_res) and the largest dispersion 1.402 ns (fast_mos_slow_res).

## 7. Layout and proof

The layout figures are given below, from the run of section 4.

| Check                                 | Result                                  |
|---------------------------------------|-----------------------------------------|
| DRC                                   | no violation                            |
| LVS (against cfd/cfd_comparator.spice)| 172 devices and 12 ports match          |
| Extraction                            | 621.1 fF and 3004 resistors of wiring   |
| Side by side (pairs_side_by_side)     | 92.74 %, at least 90 %                  |
| Centroids (comparator_centroid)       | 0 nm                                    |
| Dummies (comparator_dummies)          | 0                                       |
| Rings (comparator_rings)              | 0                                       |

The DRC row is the kit's deck, which does not report M3.e between two separate lines; Koral's
route check holds M3.e on the comparator, as "cfd_bias: constant-gm bias of the comparator", section
3, gives.

The intent `cfd/cfd_comparator.proof.toml` declares the six pairs (inp/inn, o1p/o1n to o4p/o4n,
outp/outn), the input pair and loads of each stage, the bias's two sets and the trim's two sets,
and the 24 rings.

## 8. Planted faults

Each fault below is a patch in tests/faults/ that signoff applies to a copy of the project, from
the run of section 4.

| Fault             | Patch does                                         | Row                | Result             |
|-------------------|----------------------------------------------------|--------------------|--------------------|
| wide_input_device | one input device of the stage 30 % wider           | offset             | 69.42 mV, caught   |
| pair_apart        | o1n brought down to the trim 3 um from o1p         | pairs_side_by_side | 71.94 %, caught    |
| half_tail         | every tail finger half as wide                     | delay_10mv         | 2.372 ns, not caught |

half_tail is out of reach with rppd loads ("Comparator sizing study", sections 7 and 9).
