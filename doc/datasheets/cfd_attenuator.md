# cfd_attenuator: fraction attenuator of the CFD front end

## 1. Description

cfd_attenuator is an f = 0.5 divider of straight rppd segments between the input in and the
reference node ref, with its output on out. The upper half XRA1, XRA2 runs from in to out and the
lower half XRB1, XRB2 from out to ref. Every segment is 4 um by 8 um with its body on vss, and
each segment is one line of the schematic, so that the schematic's Monte Carlo draws the same
mismatch as the extracted cell. The reference node sits at the preamplifier's rest level (vdd/2 in
the benches), and out drives the comparator's negative input. The schematic is
`cfd/cfd_attenuator.spice`, and `cfd/cfd_attenuator.py` draws the cell from its sizes.

The devices are given in the following table.

| Device     | Model | Size                      | Count | Nets                           |
|------------|-------|---------------------------|-------|--------------------------------|
| XRA1, XRA2 | rppd  | w = 4 um, l = 8 um, b = 0 | 2     | in to upper1 to out, body vss  |
| XRB1, XRB2 | rppd  | w = 4 um, l = 8 um, b = 0 | 2     | out to lower1 to ref, body vss |

A segment is 535.9 ohm at res_typ (518.4 ohm of body and two heads of 8.75 ohm), so the divider
presents 2.144 kohm from in to ref and 536 ohm at out. The two end dummies of the layout are not in
the schematic. Both their heads and their body are on vss, and LVS drops them as shorted devices.

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port | Description                                                      |
|------|------------------------------------------------------------------|
| in   | input, driven by the peak detector in the walk testbench         |
| out  | f = 0.5 output about ref, to the comparator's negative input     |
| ref  | reference node, the preamplifier's rest level                    |
| vss  | p-tap ring, body of every segment, every terminal of the dummies |

## 3. Choice of segment

Three figures set the segment. The kit's rppd mismatch has a sheet term of 1.5 % um / sqrt(l w)
and absolute width and length terms of 0.01 um^1.5 each, so a narrow segment matches worse than a
wide one of the same area. The output drives the comparator's input, taken as 28 fF (about 15 fF
of gate and 13 fF of wiring), and its time constant, R/4 times that load, must stay far under the
MCP pulse's 0.5 ns rise. The front end's area goal of 0.02 mm2 covers the comparator and the
attenuator together, so the attenuator must stay small beside the comparator.

Five candidates were run on the schematic with 40 Monte Carlo samples at tt, ss and ff, with the
results listed below. The row figure is abs(mean) + 3 sigma at the worst of the three corners, the
sigma is that of tt, and the time constant is that of the nominal ss run with 28 fF on out. The
area is the bounding box of the cell drawn by `cfd/cfd_attenuator.py` from each candidate.

| Candidate | Segments a half | w x l (um) | In to ref at tt | Sigma at tt | Row (worst)      | Time constant at ss | Area      |
|-----------|-----------------|------------|-----------------|-------------|------------------|---------------------|-----------|
| A         | 2               | 1 x 4      | 4.391 kohm      | 0.453 %     | 1.398 % (missed) | 35.4 ps             | 201.5 um2 |
| B         | 2               | 2 x 8      | 4.275 kohm      | 0.213 %     | 0.651 %          | 37.3 ps             | 366.7 um2 |
| C, chosen | 2               | 4 x 8      | 2.144 kohm      | 0.144 %     | 0.441 %          | 20.3 ps             | 580.3 um2 |
| D         | 4               | 4 x 4      | 2.214 kohm      | 0.146 %     | 0.452 %          | 21.0 ps             | 873.2 um2 |
| E         | 2               | 6 x 12     | 2.123 kohm      | 0.095 %     | 0.288 %          | 24.0 ps             | 972.3 um2 |

A and B show the width term. A has the squares of B on a quarter of the area and misses the row.
C and D have the same body area and squares, and so the same sigma, but D's four segments a half
need ten slots and take 50 % more area. E lowers the row figure to 0.288 % at 1.7 times C's area
and with a longer time constant. C was chosen. Two segments a half are the fewest that share a
centroid in one row, its row figure leaves more than half of the limit for the wiring and the
sample count, and its time constant is about 25 times shorter than the pulse's rise.

## 4. Layout

The four segments and two dummies stand in one row, `DABBAD` (A upper half, B lower half), in a
p-tap ring on vss. The slot pitch is 5 um (4 um of body and 1 um that keeps the segments' pSD and
SalBlock apart). Each half is chained from out, so that the first segments of the two halves
stand side by side in columns 1 and 2 (counted from 0), both with their p head, at the bottom, on
out. in and ref leave from columns 4 and 3. The links upper1 and lower1 run on Metal2 above the row, and in, out and ref on
Metal2 below it, each with its port label. The vss trunks reach from the dummies to the nearer side
of the ring only.

The script refuses, with a message naming the device or node, a schematic whose segments differ in size,
whose halves do not each form one chain in series (in to out, out to ref), that holds a device
other than the rppd segments XRA and XRB, a bent segment or an m factor, or ports in another order.
Two halves of one even count are drawn on one centroid. A half exactly one segment short is drawn
with a dummy in its last slot, so that a schematic that lost a segment still gives a layout that
LVS matches and the fraction row catches the fault. Any other pair of counts is refused.

The cell measures 32.6 um by 17.8 um. Its layout figures are given in the following table.

| Check                           | Result                                  |
|---------------------------------|-----------------------------------------|
| DRC                             | no violation                            |
| LVS                             | 4 devices and 4 ports match             |
| Extraction                      | 31.58 fF and 62 resistors of wiring     |
| Area (cfd_attenuator.area_um2)  | 580.28 um2                              |

Of the extracted capacitance, 20.9 fF lies between vss and six floating nets, one over each
segment's body, which no port reaches. out carries 1.9 fF to vss.

## 5. Proof

The intent `cfd/cfd_attenuator.proof.toml` matches the segments in series from in to out against
those from out to ref, names vss as the rail and asks for one p-tap ring on vss. The proof figures
are listed below.

| Row                 | Figure                           | Value | Limit     |
|---------------------|----------------------------------|-------|-----------|
| attenuator_centroid | proof_attenuator.centroid_nm     | 0 nm  | at most 0 |
| attenuator_dummies  | proof_attenuator.missing_dummies | 0     | at most 0 |
| attenuator_ring     | proof_attenuator.open_rings      | 0     | at most 0 |

## 6. Fraction

The testbench holds ref at vdd/2 and in at ref + 0.5 V, with out unloaded at DC, and prints
`ferr_pct` = 100 (f - 0.5) / 0.5 with f = (V(out) - V(ref)) / (V(in) - V(ref)). It repeats the
point at ref + 50 mV and ref + 1 V (`ferr_50mv_pct`, `ferr_1v_pct`), the range of MCP pulse
amplitudes. It also prints the resistance from in to ref (`rin_kohm`) and the time constant of out
into 28 fF (`tau_ps`), taken from the -3 dB point of an ac run. Every operating point passes the
cfd benches' DC guard.

The fraction error with mismatch (40 samples) is given in the following table against the locked
row, which allows abs(mean) + 3 sigma within +-1 %.

| Netlist   | Corner | Mean      | Sigma    | abs(mean) + 3 sigma |
|-----------|--------|-----------|----------|---------------------|
| schematic | tt     | -0.0049 % | 0.1445 % | 0.438 %             |
| schematic | ss     | -0.0049 % | 0.1454 % | 0.441 %             |
| schematic | ff     | -0.0048 % | 0.1436 % | 0.436 %             |
| extracted | tt     | -0.0885 % | 0.1320 % | 0.485 %             |
| extracted | ss     | -0.0821 % | 0.1333 % | 0.482 %             |
| extracted | ff     | -0.0956 % | 0.1307 % | 0.488 %             |

The nominal figures of the extracted cell are listed below. On the schematic the fraction error is
under 1e-4 % at every corner and amplitude.

| Corner | ferr_pct  | ferr_50mv_pct | ferr_1v_pct | rin_kohm | tau_ps |
|--------|-----------|---------------|-------------|----------|--------|
| tt     | -0.0661 % | -0.0661 %     | -0.0661 %   | 2.225    | 19.6   |
| ss     | -0.0595 % | -0.0594 %     | -0.0595 %   | 2.474    | 21.8   |
| ff     | -0.0734 % | -0.0734 %     | -0.0734 %   | 2.004    | 17.7   |

The fraction moves by less than 1e-4 % between 50 mV and 1 V, so the rppd's voltage coefficient
does not bear on the fraction over the MCP amplitudes. The corner crossings are reported in
"Attenuator at the corner crossings".

## 7. Hand checks

### 7.1 Sigma of the fraction

The estimate uses the rppd's local variation in the kit's mismatch models with the scaling of the
r3_cmc model. The instance width is w + 6 nm (4.006 um) and the model adds 6 nm more (4.012 um),
with l = 8 um. The terms of one segment are given in the following table.

| Term                                             | Relative sigma |
|--------------------------------------------------|----------------|
| Sheet resistance, 1.5 / sqrt(8 x 4.006)          | 0.265 %        |
| Width, 0.01 / sqrt(8) / 4.012                    | 0.088 %        |
| Length, 0.01 / sqrt(4.006) / 8                   | 0.062 %        |
| Body, in quadrature                              | 0.286 %        |
| Segment, 0.967 of its resistance in the body     | 0.277 %        |
| Half, two segments in series                     | 0.196 %        |
| Fraction error, sqrt(2) x 0.196 / 2              | 0.138 %        |

The heads carry no local variation. The fraction error moves by half the difference of the two
halves' relative errors, which gives the last row. The schematic's Monte Carlo gives 0.1445 % at
tt, 1.04 times the estimate. In the extracted cell the wires and heads hold 0.068 of each half's
resistance, which lowers the estimate to 0.133 % against 0.132 % simulated. With 40 samples a sigma
is uncertain by about 11 %.

### 7.2 Systematic fraction

The extracted netlist gives each path between a port label and a segment head, and each link
between two segments, its own resistor. The wiring of each half is listed below.

| Upper half (in to out) | Resistance | Lower half (out to ref) | Resistance |
|------------------------|------------|-------------------------|------------|
| in to XRA1             | 10.39 ohm  | out to XRB1             | 11.87 ohm  |
| link upper1            | 25.23 ohm  | link lower1             | 22.26 ohm  |
| XRA2 to out            | 10.40 ohm  | XRB2 to ref             | 10.42 ohm  |
| Total                  | 46.02 ohm  | Total                   | 44.55 ohm  |

Most of each path is its one Via1 at 9 ohm. The extracted segments carry heads of 7.625 ohm, the
kit's 8.75 ohm less the contact share that extraction draws itself, so a segment is 533.7 ohm. The
halves are then Ra = 1113.41 ohm and Rb = 1111.94 ohm, and 100 (Rb - Ra) / (Ra + Rb) gives
-0.066 %, the simulated -0.0661 % at tt. The link upper1 spans columns 1 to 4 and lower1 only
columns 2 and 3, which puts 3.0 ohm more in the upper half. out's label sits at the upper half's
head, so the 1.5 ohm of out's trunk between the two heads counts in the lower half, and 1.5 ohm
more remains in the upper half.

### 7.3 Time constant

The resistance seen at out is 556 ohm (Ra in parallel with Rb), which with 28 fF gives 15.6 ps. The
bench's 19.6 ps at tt holds the cell's own capacitance as well, the segment bodies and out's wiring.

## 8. Planted fault

The fault drop_segment removes XRB2 from the schematic and joins its nodes, so the lower half is one
segment (out to ref) and the cell follows it with a dummy in that slot (`DABDAD`). A half of n - 1
segments against n gives f = (n - 1) / (2n - 1), here 1/3, which is a fraction error of -33.33 %.
With the extracted wiring (Rb = 533.7 + 11.87 + 10.40 ohm against the upper half's 1113.41 ohm) the
estimate is -33.39 %. The results on the patched copy are listed below.

| Check                                 | Result                                         |
|---------------------------------------|------------------------------------------------|
| DRC                                   | no violation                                   |
| LVS                                   | 3 devices and 4 ports match                    |
| ferr_pct, extracted, nominal          | -33.393 % (tt), -33.387 % (ss), -33.399 % (ff) |
| fraction_error, extracted, 40 samples | missed, -33.861 % at ff                        |

## 9. Runs

Every figure above was run on the attenuator's files as they stand at commit c5c0abe. The candidates of section 3 are the committed
schematic with the counts and sizes of their row. The signoff runs use configurations outside the
project's sign-off. The first includes the locked limits of the front end and lists cfd_attenuator
(layout `build/gds/cfd_attenuator.gds`, its schematic, parasitics "rc"), the fraction bench and
the proof. The second lists the same cell and bench with the four crossings. The candidates of
section 3 were run with a third that takes the schematic from a variable.

| Figures                        | Command                                                                                   |
|--------------------------------|-------------------------------------------------------------------------------------------|
| Layout                         | `PYTHONPATH=. .venv/bin/python cfd/cfd_attenuator.py`                                     |
| DRC, LVS, extraction, area     | `signoff run CONFIG --only drc,lvs,pex`                                                   |
| Extracted netlist of section 7 | `signoff extract CONFIG cfd_attenuator`                                                   |
| Proof                          | `.venv/bin/python -m koral.proof cfd_attenuator --gds build/gds/cfd_attenuator.gds --intent cfd/cfd_attenuator.proof.toml --netlist build/extracted/cfd_attenuator.spice` |
| Monte Carlo, schematic         | `signoff sim CONFIG fraction --corner tt,ss,ff --samples 40 --schematic`                  |
| Monte Carlo, extracted         | `signoff sim CONFIG fraction --corner tt,ss,ff --samples 40`                              |
| Nominal figures                | the same with `--samples 0`                                                               |
| Candidates                     | `signoff sim CONFIG fraction --corner tt,ss,ff --schematic --samples 40 -D candidate=FILE` |

The planted fault was applied with `patch -p1` to a copy of the tree, which was drawn and run with
the same commands. `bash .ci/run` on a clean clone of commit c5c0abe, whose `signoff run
signoff/cfd.toml` lists the attenuator, gave the same layout figures (DRC clean, 4 devices and 4
ports matched, 31.58 fF of wiring, 580.28 um2), the fraction row at 0.485 % (tt), 0.482 % (ss) and
0.488 % (ff) in magnitude (signoff prints the bound of mean +- 3 sigma farther from zero, here the
negative one), the three proof rows at 0, and drop_segment caught by the fraction row at -33.861 %
(ff).
