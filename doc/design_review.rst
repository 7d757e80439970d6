===================
Koral design review
===================

The table below holds the twenty-nine findings of "Design review of the Koral plan": R1 to R10 from
the first round, R11 to R15 from the second, R16 to R19 from the third on the comparator's layout,
R20 to R24 from the fourth on the front end's views, the threshold DAC and the peak detector, and
R25 to R29 from the fifth on the anode pixel array. Each row gives the failing case, its severity,
the fix made in "Koral: architecture and plan" and the test or run that covers it now, or, where
the part is not built yet, the step of that plan (section 3) that will.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - \#
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The proof as a signoff command bench never read ``$SIGNOFF_NETLIST``, so signoff errored
       every proof row and no planted fault could be caught.
     - high
     - The proof opens ``$SIGNOFF_NETLIST`` and fails unless every net named by its intent is a net
       of the extracted cell ("Koral: architecture and plan", section 1.4).
     - tests/test_proof.py (``test_intent_net_absent_from_netlist_fails``,
       ``test_no_netlist_fails``). Bench proof_pair gives values for pair_centroid, pair_dummies
       and pair_ring (commit 194598d).
   * - R2
     - A standalone ring cell held no device, and signoff's LVS refuses an analog cell whose
       schematic holds no device.
     - high
     - Each standalone ring encloses one device, an hv nmos in the p-tap ring and an hv pmos in the
       n-well ring (section 1.3).
     - LVS passed for koral_ring_p and koral_ring_n with 1 device and 4 ports each (commit 10ff89a).
       tests/test_mirror_string.py (``test_standalone_rings_hold_one_device``).
   * - R3
     - The wide_input_device patch makes leaves 30 % wider, which a fixed-pitch tiler refuses.
       half_tail can push fingers under 0.3 um or off the 10 nm grid. A +-50 mV trip search misses
       the patched offset (-77 to -99 mV on the schematic), so the measurement fails instead of the
       row.
     - high
     - The slot pitch is taken from the widest leaf and each leaf is centred in its slot. Finger
       widths are multiples of 0.1 um (0.2 um in the tail, at least 0.6 um). The trip search is
       coarse over +-400 mV (sections 1.2, 2.3).
     - tests/test_tiler.py (equal centroids for unequal widths in both orders, pitch from the
       widest leaf), tests/test_patterns.py (finger width off the 10 nm grid refused) and
       tests/test_cfd_stage.py (both stage patches build and move the layout). The offset bench
       sweeps +-400 mV coarse, then 0.5 mV, then 10 uV, and prints 71.8 mV untrimmed for
       wide_input_device at tt (commit 8801115, "Comparator sizing study", section 7).
   * - R4
     - signoff plants a patch in a copy that keeps file times, so a Makefile rule that trusts
       timestamps keeps the clean GDS and the fault is never caught.
     - high
     - ``make primitives`` and ``make cfd`` are phony and always rebuild (section 2.4).
     - The faults check caught aabb_tiler, ring_gap and no_dummies, each rebuilt by
       ``make primitives`` in signoff's copy (commit 194598d). ``make cfd`` is phony and draws
       cfd_stage; signoff rebuilt it in its copy for wide_input_device, which the offset row
       caught (commit 367e43b).
   * - R5
     - Cells listed with a layout path before they are drawn make drc, lvs and pex error, and the
       locked pending list allows no drc or lvs row, so every step before layout ends in SIGNOFF
       FAIL.
     - high
     - A cell not drawn yet carries ``layout = ""`` and its rows run on the schematic as
       ROW/schematic with pending rows (section 2.4).
     - signoff/primitives.toml listed only drawn cells in each step: SIGNOFF OPEN at commits
       57700c7 and 194598d, SIGNOFF PASS at commit 10ff89a with all five primitives drawn.
       signoff/cfd.toml lists cfd_comparator with ``layout = ""``, and its rows end met on the
       schematic with pending rows: SIGNOFF OPEN (commit 3f16b15 onwards).
   * - R6
     - With each trunk spanning only its own net's pins, side by side at 90 % is out of reach. In
       D A B B A D, net A spans three pitches and net B one, about 33 % paired.
     - high
     - Both trunks of a declared pair span the union of both nets' taps, and their risers run as
       pairs on Metal3 (section 2.3).
     - Open: step 5 of the plan (proof_comparator.side_by_side_pct, the pair_apart fault).
       koral/router.py already spans a declared pair's trunks over both nets' taps, and no test or
       proof measures it yet.
   * - R7
     - With resistor loads the delay is set by R C. Halving the tail moved the 10 mV delay from
       1.68 to 1.72 ns (tt) and from 1.89 to 1.90 ns (ss), so half_tail can never fail the delay row.
     - high
     - Superseded by the Loads paragraph of section 2.1 after the second round. The binding rows
       choose the loads, and among designs that meet every row one on which half_tail breaks the
       delay row is chosen. The design is never slowed to catch the fault. If no design does both,
       half_tail is listed in signoff/pending with its figures.
     - The sizing study applied half_tail at all seven corners: the 10 mV delay stays at 1.51 to
       1.90 ns (commit 8801115, "Comparator sizing study", section 7). Three attempts with
       loads that follow the tail current (a diode with a bleed, a diode beside the rppd, both)
       each miss the gate where half_tail breaks their delay row
       (``comparator_study.py --only EFGH --variants`` at commit 5e9d380, section 9), so
       cfd:faults:half_tail stays pending as out of reach with G's figures.
   * - R8
     - The kit's length mismatch is 3 nm per instance, not scaled by area, and dominates at
       L = 0.45 um. The extracted netlist has one instance per finger, so the Monte Carlo depends on
       the finger count, and 40 fixed seeds leave about 11 % of sigma uncertain. At 16u/0.45u with
       one instance a side the offset was 13.3 mV (200 samples).
     - medium
     - The stage schematic writes one line per drawn finger. The sizing study uses 200 samples or
       more and targets 7.5 mV, as a go/no-go gate before layout (sections 2.1, 3).
     - cfd/cfd_stage.spice writes one line per finger. The study's 200-sample offset at tt, ss and
       ff for five candidates ("Comparator sizing study", section 3). The chosen design
       carries an offset trim, searched for each sample.
   * - R9
     - With the inputs at vdd/2, a pmos first stage keeps 0.35 V for its tail at 3.0 V (ss). Its
       current drops to 176 uA and the gain falls to 39.5 dB.
     - medium
     - Stage 1's operating point at vdd/2 and ss is a sizing constraint, with 41 dB or more at ss on
       the schematic. The supply bench prints ``tail1_headroom_v`` from a labelled net
       (sections 1.2, 3).
     - The supply bench prints ``tail1_headroom_v`` and op_points.sp the tail's saturation margin,
       0.12 V least, at ss transistors with bcs resistors (commit 8801115). Gain 42.7 dB least over
       the corners and crossings ("Comparator sizing study", section 3).
   * - R10
     - On 2 cores the cfd sign-off was estimated at about 50 min and CI at about 70 min, over the
       60 minutes allowed for CI. A delay deck that saves every node of the extracted cascade
       would hold gigabytes.
     - medium
     - The target is 45 minutes on 2 cores, measured with ``taskset -c 0,1`` at each landing that
       adds runs. Decks save only the nodes they measure, and the offset sweep runs coarse then
       fine. Where the estimate passes 40 minutes the benches are shortened, never the rows, samples
       or corners (section 2.5).
     - Whole CI on an 8-core machine: about 1 minute at commit 57700c7, 35 s at commit 10ff89a.
       Held to two cores with ``taskset -c 0,1``: 57 s at commit 9d1be8e, 2 min 20 s at commit
       73905ce (the machine shared with other jobs). With the cfd sign-off on the schematic: 39 min
       at commit 3f16b15 and 8 min 5 s at commit 367e43b, both held to two cores on a machine
       busy with study runs, and 13 min 43 s at commit 3b5a9aa held to two cores with the cfd_stage
       layout in the faults' builds. 6 min 49 s at commit 4b9798f, held to two cores, with the DC
       range guard in every cfd bench; 6 min 38 s at commit 4e34285 and 7 min 4 s at commit
       01dd2b3. With every comparator row on the extracted comparator: 31 min 21 s at commit
       08413c5, held to two cores, after the offset's sweeps were made coarser (20 mV, 1 mV,
       50 uV), and 34 min 6 s at commit c5c0abe with the attenuator. With the offset bench's
       nodeset and narrower middle and fine sweeps: 32 min 5 s at commit 049436d (cfd spec 763 s,
       of it the offset's 120 runs 446 s; faults 979 s, set by wide_input_device's 120 offset
       runs on one core, 977 s), where the offset's runs took 1202 s at commit c5a4d63 on a
       shared machine. The 20-minute goal for the cfd sign-off is not met yet. Open: read at each
       landing.
   * - R11
     - No resistor-loaded sizing passes the gate at ss. 10 fingers with 2 um loads gave 7.55 mV and
       1.59 ns, 12 fingers 6.83 mV and 1.72 ns, 10 fingers with 1 um loads 8.32 mV (200 samples) and
       1.501 ns, which the plan had read as met.
     - high
     - Section 2.1 records this, and step 4b starts from a change of topology or sizing axis rather
       than a choice among these sizings.
     - The study changed the bias and the pair length instead (doc/studies/comparator_sizing.md,
       sections 2 and 3): a constant-gm bias and 0.4 um pair fingers, with an offset trim.
   * - R12
     - The gate left nothing for wiring on the binding speed row. 5 fF more on each stage output
       moved dispersion at ss from 1.50 to 1.64 ns and delay from 2.31 to 2.53 ns, and 10 fF gave
       1.77 ns.
     - medium
     - The schematic gate asks for dispersion of 1.3 ns or less and delay of 2.6 ns or less
       (section 3, step 4).
     - The study's delay runs (dispersion 1.239 ns worst on the schematic). The extracted
       cfd_stage in a schematic cascade gave 3.06 ns delay and 1.95 ns dispersion at tt, 3.49 and
       2.19 ns at ss (commit 367e43b): its wiring (14 to 17 fF on each output) misses both rows,
       so the stage's layout must shorten its output routes. Open: step 5.
   * - R13
     - With rppd loads and a fixed bias the gain goes as R to the fifth power. It was 41.5 dB at ss,
       33.0 dB with ss transistors and bcs resistors at 3.0 V and 125 C, and 35.3 dB with ff
       transistors and bcs resistors at 3.0 V and 125 C.
     - high
     - The four crossings are part of the gate for gain, delay, dispersion and the tail. A stage's
       gain must be a ratio of like devices, or its tail current must follow 1/R (section 2.1).
     - The study's crossing runs: candidate C (fixed bias) 33.2 dB at ss transistors with bcs
       resistors, the chosen constant-gm design 42.7 to 51.0 dB over all seven corners
       ("Comparator sizing study", section 3).
   * - R14
     - With rppd loads half_tail cannot fail the delay row (2.455 to 2.465 ns at ss). Diode loads
       sized for the gain lift the output common mode past the next stage's headroom at ss (1.98 V
       against a 1.57 V bound with 2 x 3u/4u loads, leaving the stage-2 tail 0.16 V).
     - high
     - Among designs that meet every row, one on which half_tail breaks the delay row is chosen. The
       common-mode bound and the bleed current enter the sizing of MOS loads (section 2.1). The
       design is never slowed to catch a fault.
     - Both faults in the study (section 7) and in ``signoff run signoff/cfd.toml``:
       wide_input_device is caught on the schematic; half_tail is not (its delay stays under 1.9 ns)
       and stays in signoff/pending. The diode loads of the half_tail study (section 9, commit
       5e9d380) ran into this bound: the diode with a bleed lifts the output to 1.65 V at ss and
       leaves stage 2's tail 0.12 V at ss transistors with bcs resistors (op_points, commit
       0ef0a7e). Open: step 6 on the extracted cascade.
   * - R15
     - ``itail1_ua`` cannot be printed on an extracted netlist. signoff renumbers devices, a device
       reference gives "no such device", and the error voids the supply run at every corner.
     - high
     - The supply bench prints the stage-1 tail headroom from a labelled net instead of a device
       current (section 1.2).
     - benches/cfd/supply.sp prints ``tail1_headroom_v`` from the labelled net xdut.x1.tail and
       no device current; it runs on the schematic in ``signoff run signoff/cfd.toml``. Open: step 5
       (values on the extracted netlist).
   * - R16
     - Pair couplings set the extracted speed. outp-outn (8.1 fF) and inp-inn (3.0 fF) ran on
       neighbouring minimum-pitch Metal2 for about 25 um, and the extracted stage in a schematic
       cascade gave 3.50 ns delay and 2.19 ns dispersion at ss (schematic 1.87 and 1.24 ns), 1.99
       and 1.26 ns with only those two couplings removed.
     - high
     - The two nets of a pair run parallel 0.6 to 1 um apart, the loads sit beside the pair's
       drains and the stages abut, within a wiring budget (section 2.1, Wiring; section 3, step 5a).
     - The stage drawn for speed ("Comparator sizing study", section 10): pairs 0.7 um apart
       edge to edge, loads beside the drains, abutting edges. outp-outn 2.17 fF and inp-inn 1.16 fF
       (``python -m koral.caps`` on ``signoff extract``, commit 749417c); its extracted netlist in
       the schematic cascade gives 2.125 ns and 1.345 ns at ss and meets both rows at every corner
       and crossing (``comparator_study.py --only E --extracted``, commit 749417c). The whole
       comparator after extraction gives 2.276 ns and 1.458 ns at ss, with side_by_side_pct 92.74 %
       (commit 08413c5, "Comparator sizing study", section 12), and with the trim beside stage 1
       2.290 ns and 1.468 ns at ss, 92.74 % (``signoff run signoff/cfd.toml``, commit 74b789d,
       section 14).
       tests/test_router.py (pair gap limits), tests/test_links.py (links, edges, mirrored leaves),
       tests/test_proof_pairs.py (the pair proof).
   * - R17
     - At ss, 4 of 120 Monte Carlo samples of the extracted stage in the cascade, in a trip search
       without a shunt, solved their DC points on a non-physical branch (outp 226 V, outn 107 V, a
       tail at 67 V, 1.2 A from vdd). A trim search on such a branch could pick a wrong code
       without an error.
     - high
     - ``option rshunt=1e12`` in every DC bench, and a range guard that fails the run when a DC
       solution it uses puts a labelled net outside -0.3 V to vdd + 0.3 V or draws over 5 mA
       (section 1.2, DC solutions).
     - benches/cfd/dc_guard.ctl, sourced after every DC solution of the offset (with its trim
       search), gain, supply, noise, delay, op_points and start-up benches, and after the delay's
       transient. tests/test_dc_guard.py runs it on operating points and sweeps of
       tests/cases/ forced just inside and just outside each bound, at 226 V, with a missing net
       and with no net list, and checks that every cfd bench guards each DC solution and names
       outp, outn and o1p to o4n (commit f72a239). The offset row on the extracted comparator, 40
       samples a corner with the trim search under the shunt and the guard, gave 3.34 mV at ss and
       4.44 mV at ff without a guard stop (commit 08413c5).
   * - R18
     - The 14 fF budget was written per stage output, but a node between abutting stages is stage
       k's outputs and stage k+1's inputs. With 7 fF of pair coupling on the outputs and the input
       side as drawn, ss gave 2.78 ns and 1.75 ns.
     - high
     - The budget is per inter-stage node, and the capacitance report sums a stage's output nets
       with the next stage's input nets (section 2.1, Wiring; section 3, step 5a).
     - koral.caps sums a stage's output with the next stage's input, each pair coupling twice:
       12.86 fF (outp+inp) and 12.44 fF (outn+inn) for the stage at commit 749417c, against 33.30
       fF for the first layout. tests/test_caps.py (a node just past the budget, nets in both
       orders, garbled and missing input). On the whole comparator o2 to o4 carry 12.4 to 12.8 fF
       and o1p, o1n 18.2 fF with the trim's connection, over the budget by 4.2 fF; the delay row is
       met at 2.276 ns at ss (commit 08413c5, "Comparator sizing study", section 12). With the trim
       beside stage 1 o1p and o1n carry 18.57 and 18.46 fF after three recorded layouts (``python
       -m koral.caps`` on ``signoff extract``, commit 74b789d, section 14), and the dispersion row
       is met at 1.468 ns at ss. Open: o1's load, over the budget by 4.6 fF.
   * - R19
     - Matched groups of one instance can never share a centroid (the bias mirror XG6, XG7 and XG8
       are one 2u/2u line each), the loads are one 16.5 um line in the schematic and two 8.25 um
       segments in the layout, and the intent was said to hold five pairs where there are six.
     - medium
     - Every matched group is at least two instances (XG6 to XG8 as two 1u/2u fingers each, placed
       as a centroid with dummies), a segmented device is written in segments with a named middle
       node, and the comparator's intent declares six pairs (section 2.3).
     - cfd/cfd_stage.spice writes each load as its two 8.25 um segments with a middle node: the
       schematic gain at tt is 47.83 dB against 47.65 dB for the extracted stage in the cascade
       (commit 749417c), where the single 16.5 um line gave 47.15 against 47.91 dB. XG6 to XG8
       are two fingers each (commit bfe0036), the trim's reference two fingers and its sink0 two
       units, and proof_bias, proof_trim and proof_comparator give centroid_nm 0 (commit 08413c5);
       cfd/cfd_comparator.proof.toml declares the six pairs.
   * - R20
     - The DAC's settling row is set by the ladder, not the switches. At ss a step from code 255 to
       0 took 408 ns on a reviewer's schematic, because the charge of out and the mux tree lifts
       tap0 by about 34 LSB and decays with the ladder's slowest mode; 3 fF more on every tap and
       tree node gave 761 ns and 6 fF 1072 ns, past the 1000 ns first written.
     - high
     - The settling limit is 2000 ns with a goal of 1000 ns, the wiring budget 5 fF or less on each
       tap and tree node with the level-1 switches beside their taps, and a 1 um by 3 um element
       the lever (section 2.1, Threshold DAC).
     - The settle bench on the schematic with 0, 3, 5 and 8 fF on every tap and tree node, at ss
       and the four crossings ("Threshold DAC sizing study", section 4); settling/schematic in
       ``signoff run signoff/dac.toml`` at tt, ss and ff. The drawn ladder's taps carry 0.51 to
       1.20 fF of wiring (koral.caps on its extracted netlist), and the extracted ladder with the
       schematic's mux settles in 360.04 ns at ss ("Threshold DAC sizing study", section 9). The
       extracted DAC's settling row waits for the mux's layout: signoff/pending holds
       dac:spec:settling.
   * - R21
     - One ``.op`` a code with the shunt went into gmin stepping at 27 C and -40 C, about 13 s a
       point, so a decode bench of 256 ``.op`` would take about 55 minutes at tt and again at ff,
       swapped_select would repeat it, and 80 ladder samples add about 17 minutes.
     - high
     - Decode is one ``.dc`` sweep of a code voltage decoded into the bits by ideal sources in the
       bench; the ladder's ``.op`` is held under 2 s a sample; settling runs at 1 ns edges;
       ``.ci/run`` is timed on two cores before the DAC lands (sections 1.3b, 2.5).
     - The decode bench is not the one ``.dc`` sweep that the fix names: on the committed
       schematic that sweep fell into gmin stepping at its first point (over 100 s at tt, where the
       complements' ``.nodeset`` is not held), and an ``.op`` started from another code's solution
       took 11 to 15 s. benches/dac/decode.sp runs one ``.op`` a code after ``alter`` sets that
       code's bits and eight bench sources that hold the complements toward their levels through 1
       Mohm, without a reset a code and without the shunt (which sent every ``.op`` into gmin
       stepping, as R21 found, and moved err_lsb by 0.0024 LSB), and solves with KLU: 39 to 68 s of
       analysis a corner, against 5 to 8 minutes with a reset and a ``.nodeset`` a code ("Threshold
       DAC sizing study", section 5). A holder current over 1 nA stops the run. The ladder's ``.op``
       is under 2 s a sample with a ``.nodeset`` of the complements and KLU; settling runs at 0.5
       ns edges, since ngspice stopped at ff with 1 ns. ``.ci/run`` on two cores took 32 min 58 s
       at commit deb6c2a, the dac sign-off beside the other two ("Threshold DAC sizing study",
       section 8). tests/test_dac.py runs
       the three benches on an ideal stand-in of the schematic. The same cost on the offset bench was
       cut first: with a ``.nodeset`` at the trim reference and the stage outputs, the 60 samples of
       tests/cases/offset_search/fixture.csv (``signoff sim signoff/cfd.toml offset --corner C
       --samples 20``) fell into gmin stepping 11 times at commit 049436d, against 417 times with the
       bench of commit df5e8c8, and gave the same codes and trip points within 0.001 uV.
       benches/cfd/search_check.py holds every CI run to the fixture (``make test``).
   * - R22
     - A peak detector study aimed at a loop time constant of about 0.4 ns aims at a design that
       fails: the capture error of the MCP pulse is -8.9 % at 0.4 ns, leaving 1.1 % (0.55 mV at the
       50 mV pulse) for the offset, the diode's turn-on and 5 ns of droop.
     - high
     - The peak detector's study gates at 0.3 ns or less at ss (-5.6 %), about 131 uA of slew at
       500 mV into 200 fF (section 2.1, Peak detector).
     - Not built: the peak detector's study and its capture table (section 3, step 12).
   * - R23
     - short_element could miss its row: element 512 lies between tap255 and top, so no DNL step
       holds it, and shorted it leaves every step at 512/511 LSB, 0.002 LSB against 0.1.
     - high
     - The patch shorts element 384, between tap127 and tap128 (section 1.5).
     - tests/faults/short_element.patch. In ``signoff run signoff/dac.toml`` it gives dnl_lsb = 1
       LSB in all 40 samples at tt, which signoff's faults check reads as mismatch that does not
       act, so the fault is not judged there (a tool: row in signoff/pending). tests/test_dac.py
       runs the patched schematic on the kit at tt (``test_short_element_fails_the_dnl_row_on_the_kit_at_tt``,
       dnl_lsb 1.0) and on an ideal stand-in against the hand figure
       (``test_ladder_bench_with_the_short_element_patch``).
   * - R24
     - The Verilog-A check fails on one reading of the model: with five equal poles fitted to the
       extracted 10 mV delay, one tanh ahead of the poles misses the dispersion by -98 %, one after
       them by -17 % and a tanh in each stage by -13 %, against a 20 % limit.
     - medium
     - Five stages, each with its own tanh ahead of its pole, the time constant fitted to delay and
       dispersion together (section 1.3a).
     - views/model.py fits the stage time constant (289.2 ps) and tanh limit to the extracted 10
       mV delay and dispersion together, since a tanh in each stage holds dispersion over delay
       under about 0.58 against the 0.64 extracted. views/model_check.py in ``make test`` runs the
       gain, delay and supply decks on the model at tt: delay +4.7 % and +3.6 %, dispersion -3.1 %
       and -5.8 %, gain and supply within 0.01 (``make test`` at the commit that adds views/model.py). tests/test_model.py: the
       time constant doubled fails, a missing .osdi or figure fails. signoff/pending keeps
       handover:cfd_frontend:veriloga for the front-end module: on walk.sp at tt its walk is
       -20.4 % and its triggers at 200 and 500 mV +10.2 and +11.8 % from the extracted run's
       (views/model_check.py, listed misses).
   * - R25
     - Full scale did not fit the ss supply: with 0.5 pF of storage, 1 pC swings the anode 2 V
       below vref and out 1 V above it. At vref 1.7 V the anode reaches -0.3 V, where an unselected
       1u/0.45u nmos switch leaked 22.7 nA at ss and 125 C against the 10 pA that the hold row
       allows.
     - high
     - Storage capacitor 1 pF and vref 1.4 V, so that at full scale the anode stays at 0.4 V or above
       and out at 2.4 V or below (section 1.3d).
     - Not built: the hold and linearity rows of the anode array (section 3, steps 14 and 16).
   * - R26
     - The noise bench's operating point was saturated: with rst low the feedback path has no DC
       connection, ``.op`` put out at 3.277 V, and ``.noise`` gave 32 e-. The storage capacitor's
       kT/C is not in ``.noise`` at all.
     - high
     - A noiseless 1 Tohm from out to a5 in the bench with a guard that out lies within 10 mV of
       vref, noise to 100 MHz taken twice, kT/C added in quadrature, the charge gain from an ``.ac``
       run of the same deck, and a hand calculation once (section 1.3d, Noise).
     - Not built: the anode noise bench and its hand check (section 3, step 14).
   * - R27
     - The read and scan benches could not give their figures: after ``.op`` the unselected anodes
       sit near 0.13 V, so a first scan read 726 mV empty and 704 mV at 100 fC; the read bench had
       no 100 fC point, and column 8's pedestal was never measured.
     - high
     - Every bench starts with a priming scan of its columns; charges 0, 100, 250, 500, 750 and 1000
       fC; a scan with every column empty gives each pedestal (section 1.3d).
     - Not built: the anode gain, linearity, uniformity and lag rows (section 3, steps 14 and 16).
   * - R28
     - The pedestal is not common to all columns: column 0's selecting edge opens no previous
       switch and read 34.7 mV against 11.6 to 14.6 mV for columns 1 to 3, so raw steps at 100 fC
       gave a spread of about 20 % against 0.5 %.
     - high
     - Every gain is taken from steps less their own column's empty read (section 1.3d).
     - Not built: the anode uniformity row (section 3, steps 14 and 16).
   * - R29
     - One 16-column scan at 1 MHz of a 290-device schematic took 22.7 s on one core; the planned
       scans gave about 12 minutes on two cores before extraction and 30 to 50 minutes extracted.
     - high
     - Each bench reads only the columns it needs and stops its scan after the last, the hold
       bench stops the clock, and cf_doubled reruns only the two-charge gain bench; ``.ci/run`` is
       timed on two cores before the array lands (section 1.3d).
     - Not built: the anode benches and their CI timing (section 3, steps 14 to 16).

A run named in the table by its commit alone is ``bash .ci/run`` on a clean clone of that commit, which
ends in the sign-offs. Runs of the comparator study are the commands given in its sections. Severity is high where the fault voids sign-off or puts a
limit out of reach, and medium where it costs margin, budget or the accuracy of a study.

The review also noted that ``delay.recompute_diff_ps`` is tiny by design. The delay bench lists it
in ``as_printed`` so that signoff does not read it as a figure without its unit prefix (section 1.2).
signoff/cfd.toml does so, and the figure is 0.0005 ps or less on the schematic.
