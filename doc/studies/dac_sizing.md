# Threshold DAC sizing study

The threshold DAC (thr_dac) is a 512-element rppd ladder tapped at its upper 256 sections through
an 8-bit binary tree of pmos switches, specified in "Koral: architecture and plan", section 1.3b.
This study sizes its element and its switch on the schematic, against the gate that the DAC's work
item (issue 26) sets before any layout, and records how the decode bench was made to run. Every
figure below was simulated with the kit's models by `signoff sim`, on the schematic, at the commit
named beside it. Sections 2 to 8 are on the schematic; section 9 puts the drawn and extracted
ladder (thr_ladder) in place of the schematic's, with the schematic's mux and inverters.

## 1. Chosen design

The schematic `dac/thr_dac.spice` is written by `dac/thr_dac_gen.py` (sizes from its command line)
and holds three subcircuits and the top cell. Its devices are listed below.

| Subcircuit | Devices                                | Size                         | Nets                                   |
|------------|----------------------------------------|------------------------------|----------------------------------------|
| thr_ladder | XR1 to XR512, in series from bot to top | rppd 1u x 4u, b = 0          | n_(j-1) to n_j, body on vss            |
| thr_ladder | XD0A to XD15B, two a row of 32          | rppd 1u x 4u                 | all three on vss (dummies)             |
| thr_mux    | XS1_0A to XS8_0B, 510 switches          | sg13_hv_pmos 1u / 0.4u       | level i gated by b(i-1) (A) or its complement (B), n-well on vdd |
| thr_inv    | XN, XP, one inverter a bit              | nmos 1u / 0.45u, pmos 2u / 0.45u | in b(i), out b(i)b                 |

Tap k is n_(256+k), so code 0 selects vdd/2. The A switch of each pair passes the lower input and
is on while its bit is 0; the B switch passes the upper input and is on while the bit is 1.

## 2. Element: INL and DNL

Three elements were run with 200 Monte Carlo samples at each corner. Their netlists come from the
generator: `dac/thr_dac_gen.py --output build/study/dac/e4.spice` (the chosen element, equal to the
committed schematic), `--element-l 3u` (e3) and `--element-w 1.5u --element-l 6u` (e6). Each was
run at commit 24aad57 with

    signoff sim signoff/study_dac.toml ladder --corner tt,ss,ff --samples 200 -j 3 \
        -D candidate=build/study/dac/E.spice --out build/study/dac/mc_E

The table gives the row statistic (mean + 3 sigma over the 200 samples) of INL and DNL and the
greatest ladder current of the samples.

| Element     | Area (um2) | Corner | INL (LSB) | DNL (LSB) | Ladder current (uA) |
|-------------|------------|--------|-----------|-----------|---------------------|
| e4, 1u x 4u | 4          | tt     | 0.309     | 0.0346    | 5.850               |
| e4, 1u x 4u | 4          | ss     | 0.326     | 0.0350    | 4.796               |
| e4, 1u x 4u | 4          | ff     | 0.306     | 0.0342    | 7.072               |
| e3, 1u x 3u | 3          | tt     | 0.354     | 0.0396    | 7.631               |
| e3, 1u x 3u | 3          | ss     | 0.366     | 0.0402    | 6.280               |
| e3, 1u x 3u | 3          | ff     | 0.348     | 0.0389    | 9.192               |
| e6, 1.5u x 6u | 9        | tt     | 0.198     | 0.0222    | 5.960               |
| e6, 1.5u x 6u | 9        | ss     | 0.217     | 0.0224    | 4.867               |
| e6, 1.5u x 6u | 9        | ff     | 0.196     | 0.0220    | 7.233               |

The hand estimate of the plan's section 1.3b takes the element's relative sigma s from the kit's rppd
mismatch (1.5 % of sheet resistance for one square um, 0.01 um of width and of length, diluted by
the heads' 2 x 35 ohm um / w): the sigma of tap j's deviation is s sqrt(j (512 - j)/512) LSB,
11.31 s at tap0. The estimates are listed below against the simulated INL at tt.

| Element | s (%) | 3 x 11.31 s (LSB) | INL at tt, simulated (LSB) | Simulated / hand |
|---------|-------|-------------------|----------------------------|------------------|
| e4      | 0.871 | 0.296             | 0.309                      | 1.05             |
| e3      | 0.996 | 0.338             | 0.354                      | 1.05             |
| e6      | 0.558 | 0.189             | 0.198                      | 1.05             |

The INL row takes the largest deviation over 256 taps, so it lies a little above three sigmas of
one tap. The sigma itself was checked at tap0: the ladder bench prints tap0's signed deviation
(`tap0_dev_lsb`), and 200 samples of e4 at tt (`signoff sim signoff/study_dac.toml ladder --corner
tt --samples 200 -j 2 -D candidate=build/study/dac/e4.spice --out build/study/dac/mc_e4_tap0`,
commit c17ae20) gave a sigma of 0.0917 LSB and a mean of -0.0014 LSB, against 11.31 x 0.871 % =
0.0985 LSB from the formula (simulated / hand 0.93).

## 3. Ladder current

The ladder current is greatest at ff (bcs resistors, 3.6 V): 7.07 uA for e4 and 7.23 uA for e6,
against the gate's 9 uA and the row's 10 uA; e3 draws 9.19 uA and misses the gate (section 2's
runs). As a hand calculation at tt, an e4 element is 260 ohm/sq x 4 / 1.012 + 2 x 35 ohm um / 1 um =
1097.7 ohm (instance width w + 6 nm and the model's xw another 6 nm), so 512 elements draw 3.3 V / 562.0 kohm
= 5.872 uA, against 5.839 to 5.850 uA over the 200 samples. The same sum is held in CI by
tests/test_dac.py (`test_ladder_on_the_kit_at_tt`, within 1 %). Without mismatch the bench gives
5.8718 uA (`signoff sim signoff/dac.toml ladder --corner tt --samples 0`, commit d7f1495).

## 4. Settling

The settle bench steps all bits together from code 0 to 255 and back, 50 fF on out, and reports the
later of the two settling times to 0.5 LSB. The switch was sized from the step down (255 to 0),
which is the slower: the charge of out and of the tree is dumped into the ladder's middle and decays
with its slowest mode (design review R20). Capacitance was added on every tap and tree node and on
out (`dac/thr_dac_gen.py --wire-cap C`), and a 2 um switch was tried (`--switch-w 2u`). Each
variant was run at commit d7f1495 with

    signoff sim signoff/study_dac.toml settle \
        --corner tt,ss,ff,slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res -j 4 \
        -D candidate=build/study/dac/V.spice --out build/study/dac/settle_V

The table gives t_settle_ns, the later of the two directions, in ns.

| Switch | Added a node | tt | ss | ff | slow_cold | fast_hot_low | slow_mos_fast_res | fast_mos_slow_res |
|--------|--------------|----|----|----|-----------|--------------|-------------------|-------------------|
| 1u / 0.4u | 0    | 321.39 | 374.37  | 297.75 | 349.51   | 310.07 | 316.45 | 353.79 |
| 1u / 0.4u | 3 fF | 583.83 | 664.91  | 533.98 | no value | 552.83 | 556.84 | 639.93 |
| 1u / 0.4u | 5 fF | 752.10 | 846.83  | 682.34 | 821.95   | 703.78 | 707.08 | 819.07 |
| 1u / 0.4u | 8 fF | 995.11 | 1114.4  | 899.14 | 1090.2   | 925.34 | 928.91 | 1080.7 |
| 2u / 0.4u | 0    | 509.39 | 592.22  | 474.98 | 556.57   | 498.62 | 498.37 | 568.29 |
| 2u / 0.4u | 5 fF | 886.36 | 1033.3  | 838.63 | no value | 868.66 | 865.07 | 1002.0 |

The step up (0 to 255) settles in 8 to 25 ns in every run, because out then joins the top of the
ladder through switches at 7.2 kohm each. Two runs gave no value at slow_cold (ss, -40 C): with 3 fF
on the 1 um switches and with 5 fF on the 2 um switches, the transient's initial `.op` failed
("Transient op failed, timestep too small"), where the same netlists ran at the other six corners
and the 0, 5 and 8 fF variants ran at slow_cold. They are listed here as not measured.

A 2 um switch halves the on resistance but doubles the junction capacitance on every tap and tree
node, and settles 58 % slower without wiring; the 1 um switch stays. The settling grows by about
90 to 100 ns for each fF a node at ss: 5 fF gives 846.83 ns, under the gate's 1000 ns, and 8 fF
1114.4 ns, over it but under the row's 2000 ns.

**Edges.** The bench's edges are 0.5 ns, not the 1 ns of the plan's section 1.3b. With 1 ns, 1.1 ns and 2 ns
edges ngspice stopped at ff (and at the fast_mos_slow_res crossing) 30 % into the rising edge, as
the code passed 1.08 V: "Timestep too small; time = 1.003e-07, timestep = 1.25e-20: trouble with
node xdut.xladder.n_1" (`signoff run signoff/dac.toml` at commit 24aad57, and ngspice run
directly on its deck with gear integration, itl4 = 100, reltol = 1e-4, vntol = 1e-5, trtol = 7, gmin = 1e-10, chgtol = 1e-12 or
pivtol = 1e-20; with the shunt it passed the rising edge and stopped on the falling one). At 0.5 ns
it runs. Where both edges ran, they gave the same figure within 2 %: 372.85 ns (1 ns) against
374.37 ns (0.5 ns) at ss and 315.43 ns against 321.39 ns at tt (`signoff run signoff/dac.toml` at
commit 24aad57, and the table above). The pivot tolerance below leaves the figures as they were:
the same seven corners without it gave the same values at the six that ran.

**Pivots.** The settle, ladder and decode benches set `.option pivtol=1e-20`. At the slow_cold
crossing the settle bench's initial `.op` was still in gmin stepping after 10 minutes with the
default pivot tolerance; with 1e-20 the whole run took 10.6 s (ngspice run directly, on one
core, on the run's deck of commit c17ae20). At ff an `.op` of the DAC at code 0 took 1.7 s with the default
(38 iterations, 1.0 s of them in factoring) against 0.3 s with 1e-20.

**Hand check.** At ss an element is 1217 ohm (the model's r_dc at 125 C, wcs), so the ladder is
623 kohm. Each element's ends carry 2 x (90 aF/um2 x 2.43 um2 + 25 aF/um x 5.86 um) = 0.73 fF
(the kit's rppd area and perimeter terms), and each tap one switch's drain junction and overlap,
0.34 + 0.17 fF (PSP's cjd and cgdol at ss), about 0.51 pF on the ladder in all. Its slowest mode is
R C / pi^2 = 31.9 ns. Out (50 fF and the on path, about 57 fF) charges through the ladder's
middle, R / 4 = 156 kohm, and eight switches at 32.2 kohm each (one 1u / 0.4u switch at 1.5 V,
gate at 0, ss), 23.6 ns. With the two time constants added, 55.5 ns, a step of 255 LSB settles to
0.5 LSB in 55.5 ns x ln(510) = 346 ns, against 374.37 ns simulated (simulated / hand 1.08).

## 5. Decode

The decode bench runs one `.op` a code. For each of the 256 codes, `alter` sets the bits' sources
and, with them, eight bench sources that hold each complement toward the level its inverter must
give, through 1 Mohm. No reset is needed between codes. The DC guard checks each solution, a
holder that carries more than 1 nA stops the run (its inverter then gives another level), and
err_lsb is the largest abs(V(out) - V(tap k)) over the codes. The bench solves with KLU. The figures
below are from `signoff sim signoff/study_dac.toml decode --corner
tt,ss,ff,slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 0 -j 2 --out
build/study/decode_final` at commit bf94b35, nominal devices.

| Corner            | err_lsb (LSB) | Worst code | Largest holder current (nA) | Analysis time (s) |
|-------------------|---------------|------------|-----------------------------|-------------------|
| tt                | 4.49e-5       | 255        | 7.2e-7                      | 41.8              |
| ss                | 0.00894       | 255        | 8.3e-5                      | 38.8              |
| ff                | 6.70e-5       | 255        | 3.7e-6                      | 56.6              |
| slow_cold         | 3.22e-7       | 255        | 2.5e-8                      | 60.8              |
| fast_hot_low      | 0.0378        | 255        | 4.9e-4                      | 43.1              |
| slow_mos_fast_res | 0.00894       | 255        | 8.3e-5                      | 42.8              |
| fast_mos_slow_res | 6.69e-5       | 255        | 3.7e-6                      | 67.6              |

The seven runs took 5 min 57 s of wall-clock time, two at a time. Against the form that reset the
circuit a code (attempt 5 below, at commit e51d92c and d7f1495) the figures agree within 1.7e-6 LSB
where both ran (4.32e-5 at tt, 0.00894 at ss, 6.62e-5 at ff). The holders carry 0.5 pA at most,
0.5 uV across 1 Mohm, so they move no figure. At slow_cold (ss, -40 C) the reset form under Sparse
1.3 failed at code 17 after dynamic and true gmin stepping, source stepping and the transient
`.op` ("Transient op failed, timestep too small"), 24 s a code; under KLU every code converges with
no stepping ("Threshold DAC at the corner crossings", section 3). The shunt, with which the reset
form had run at slow_cold (0.0125 LSB, 17 s a code), adds an error of its own (attempt 4 below).

The error is largest hot and with fast transistors (0.0378 LSB at fast_hot_low, ff at 125 C), and
always at code 255; that points at the leakage of the switches, which flows through the on path,
but no run here separates the junctions' share from the channels'.

The plan's section 1.3b names one `.dc` sweep of a code voltage decoded into the bits by ideal sources, taking
25 s for all 256 codes (design review R21). On the committed schematic it did not run, and four
forms were tried before the one above. Their records follow.

| Attempt | Form                                                                  | Result |
|---------|-----------------------------------------------------------------------|--------|
| 1       | one `.dc` sweep of the code voltage, B sources decoding the bits, shunt | the first point was still in gmin stepping after 101 s of CPU at tt (`signoff sim signoff/dac.toml decode --corner tt`, commit 37a4579); run with ngspice directly, an `.op` of the same deck converged in 0.36 s and the same `.dc` went into gmin stepping at its first point with and without the shunt, and with itl2 = 300: the complements' `.nodeset` is not held at a `.dc` sweep's first point |
| 2       | nested supply ramp (`dc Vdd 0 vdd vdd/10 Vcode 0 255 1`), or a bench source pulling the complements to their ideal values (`dc Vhs 1 0 -0.25 Vcode 0 255 1`), or the codes in Gray order | each fell into gmin stepping at its first points (a singular matrix at the ladder's r3_cmc nodes at 0 V in the supply ramp); stopped after 0.5 to 5 minutes of CPU (ngspice run directly at tt) |
| 3       | one `.op` a code after `alter` of the bits' sources, no reset          | 11 to 20 s a code at tt and ff: each `.op` starts from the previous code's solution, where a bit's old complement leaves a level with both switches on or both off, and goes into gmin stepping (3 to 5 codes a corner, ngspice run directly on the decks of commit e51d92c) |
| 4       | one `.op` a code after `reset`, with the shunt (`rshunt = 1e12`)       | every `.op` in gmin stepping, 13.4 s a code at tt and 13.9 s at ff (as R21 found), and err_lsb 0.0024 LSB at tt over 20 codes against 6.5e-6 LSB without (ngspice run directly, commit e51d92c) |
| 5       | one `.op` a code after `reset`, its own `.nodeset`, no shunt           | 1.2 to 1.8 s a code, of which the reset takes about 0.8 s (subcircuit and parameter expansion); 331 s at tt, 317 s at ss, 450 s at ff, and no value at slow_cold (code 17); the form in CI from commit e51d92c until commit 849a8d6 |
| 6       | one `.op` a code after `alter` of the bits and of sources that hold the complements through 1 Mohm, no reset, KLU (chosen) | 0.15 to 0.26 s a code; the table above. With Sparse in place of KLU, 71.5 s at tt and the first `.op` lost at slow_cold; with 10 kohm holders 71.5 s at tt as well; without holders under KLU, 5 to 8 s a code in gmin stepping, with one code lost (ngspice run directly on decks of commit ab45051 at tt and slow_cold) |

A transient staircase (2 us a code) was also tried: 37 points a code, stopped by "timestep too
small" at 126 us at tt, and 1.1 mV (0.19 LSB) from the tap at code 128 at ss where the `.op` gives
2 uV; it is no measure of the DC error.

The decode bench still takes longer than the work item's 25 s a corner, about 100 s a corner with
its start-up, against 5 to 8 minutes in the reset form; swapped_select repeats it.

## 6. The shunt

The DAC's benches carry no `option rshunt=1e12`, which section 1.2 of "Koral: architecture and
plan" sets on every bench that solves DC points (for the extracted comparator, R17). In the ladder
bench the 1 TOhm from every node to ground draws up to 3.3 pA a node, and the ladder's resistance
turns these currents into an INL of 0.0386 LSB at tt without mismatch (tap0 0.0367 LSB low),
against 0.00062 LSB without the shunt (`signoff sim signoff/dac.toml ladder --corner tt --samples
0` at commit d7f1495, and its deck with the shunt line added, run with ngspice directly). As a hand
calculation, the 511 ladder nodes' currents through the chain's resistance lower tap0 by 0.0092
LSB, and the two inner nodes of each r3_cmc element triple that to about 0.028 LSB; the mux's
nodes, which hang on the taps, are left out of that sum. In the decode bench the shunt sends every `.op` into gmin stepping (section 5,
attempt 4). The DC guard still checks every solution of the ladder and decode benches.

## 7. Gate

The gate is listed below with the figures of sections 2 to 5 for the chosen design (e4, 1u / 0.4u
switches).

| Gate item                                          | Bound    | Figure                                                  | Met |
|----------------------------------------------------|----------|---------------------------------------------------------|-----|
| INL, mean + 3 sigma of 200 samples, tt, ss, ff     | 0.4 LSB  | 0.326 LSB at ss                                         | yes |
| DNL, mean + 3 sigma of 200 samples, tt, ss, ff     | 0.08 LSB | 0.0350 LSB at ss                                        | yes |
| Settling at ss with 5 fF on each tap and tree node | 1000 ns  | 846.83 ns                                               | yes |
| Ladder current at ff                               | 9 uA     | 7.07 uA                                                 | yes |
| Decode at every corner and crossing                | 0.05 LSB | 0.0378 LSB at fast_hot_low                              | yes |

The decode item was open until the bench gave a value at slow_cold (3.22e-7 LSB at commit bf94b35,
section 5); every gate item is now met on the schematic.

The wiring budget for the layout is therefore 5 fF or less on each tap and tree node, as section 2.1
of the plan holds; at 8 fF the settling passes 1000 ns at ss but stays under the 2000 ns limit.

## 8. Cost

The DAC's sign-off was timed in `.ci/run` on a clean clone, on two cores (`taskset -c 0,1`), with the
other sign-offs. The runs are listed below.

| Commit  | make test                                   | .ci/run, wall | CPU (user + sys) | dac spec | dac faults |
|---------|---------------------------------------------|---------------|------------------|----------|------------|
| bd3610c | three sign-offs in turn                     | 55 min 12 s   | 81 min 34 s      | 887 s    | 1087 s     |
| 5ea35bd | the dac sign-off beside primitives and cfd   | 51 min 29 s   | 90 min 47 s      | 1524 s   | 1231 s     |
| bb8fd45 | as 5ea35bd, thr_ladder drawn                 | 59 min 39 s   | not recorded     | 1702 s   | 1325 s     |
| cc1c444 | as bb8fd45, decode in its holder form        | 48 min 19 s   | 87 min 22 s      | 711 s    | 600 s      |
| deb6c2a | as cc1c444, one thread a ngspice run in tests | 32 min 58 s   | 58 min 13 s      | 663 s    | 553 s      |

Of the DAC's 33 minutes in turn, the decode runs take most: 256 `.op` and resets a corner, at tt,
ss and ff, and again for swapped_select. The work item asked for about 25 s a corner; section 5
gives why no form of the bench that ran came near it. In turn, the sign-offs left a quarter of the
two cores idle (81.6 CPU minutes in 55.2 minutes), so make test now runs the dac sign-off beside
the other two (its own times then grow, as it shares the cores). That gains about 4 minutes, not
more: swapped_select runs its three decode corners two at a time, and its ff run, which starts
when the ss run ends and is the slowest alone (450 s), ends the whole run (14 minutes at 5ea35bd,
sharing the cores). `.ci/run` stays above the 45 minutes aimed at, under the 60 allowed.

The run at bb8fd45 shared the machine with the study's runs on two other cores and is no measure of
the change. From cc1c444 the decode bench holds the complements and needs no reset a code (section
5), which halves the dac sign-off's spec and fault times. The same run showed where the rest went:
pytest took 630 s, of which test_model.py took about 450 s, because the model check started its
decks without a thread limit and ngspice's OpenMP threads, one a core of the machine, spun against
each other on the two cores (526 s for test_model.py alone on two cores, 3 s with one thread a run;
the make test model check's decks 131 s against 0.4 s). Commit 9d6aa78 sets one thread in every
ngspice run that the tests and the model check start, and at deb6c2a pytest took 79 s and the
whole of `.ci/run` 32 min 58 s, under the 45 minutes aimed at.

## 9. Extracted ladder

thr_ladder is drawn by `dac/thr_ladder.py` with Koral's folded ladder (`koral/ladder.py`) from the
sizes, chain, taps and dummies of the schematic's thr_ladder. Its 16 rows of 32 elements run as a
serpentine from bot at the lower left, a dummy at each row end and the whole array in a p-tap ring
on vss. Neighbouring elements are joined on Metal1 bars between their heads, and every row starts and
ends on bottom heads, so each fold jumper climbs the gap between the row's last element and its
dummy, 300 nm wide and 6.16 um long, to the next row's first bottom head. Taps are labelled on
their bars, and a tap at a fold (tap0, tap32 to tap224) at its jumper's middle. In
`signoff run signoff/dac.toml --only drc,lvs,pex` at commit ab45051 the cell passed drc, lvs (544
devices and 259 ports) and pex (591.3 fF and 1243 resistors of wiring), in 6803 um2.

The extracted netlist (build/signoff/dac/netlists/thr_ladder.spice) was put in place of the
schematic's ladder by `dac/thr_dac_gen.py --ladder build/study/thr_ladder_pex.spice --output
build/study/thr_dac_pex_ladder.spice`, and the ladder bench was run at commit ab45051 with

    signoff sim signoff/study_dac.toml ladder --corner tt,ss,ff --samples 40 -j 3 \
        -D candidate=build/study/thr_dac_pex_ladder.spice --out build/study/pex_ladder40

and the same without the candidate for the schematic, and with `--samples 0` for both. The figures
are listed below (mean + 3 sigma of 40 samples, in LSB; nominal without mismatch).

| Ladder    | Corner | INL, 40 samples | DNL, 40 samples | INL, nominal | DNL, nominal | tap0, nominal | Current  |
|-----------|--------|-----------------|-----------------|--------------|--------------|---------------|----------|
| schematic | tt     | 0.339           | 0.0351          | 0.00062      | 0.0000048    | -0.00062      | 5.872 uA |
| extracted | tt     | 0.277           | 0.0330          | 0.00183      | 0.00088      | -0.00068      | 5.862 uA |
| schematic | ss     | 0.359           | 0.0356          | 0.0290       | 0.00021      | 0.0270        | 4.815 uA |
| extracted | ss     | 0.293           | 0.0334          | 0.0298       | 0.00088      | 0.0270        | 4.804 uA |
| schematic | ff     | 0.335           | 0.0347          | 0.00067      | 0.0000050    | -0.00067      | 7.099 uA |
| extracted | ff     | 0.273           | 0.0326          | 0.0020       | 0.00097      | -0.00074      | 7.090 uA |

Both ladders hold the inl and dnl limits (0.5 and 0.1 LSB) with room. The extracted netlist lists its
devices in another order than the schematic, so a sample's draws fall on other elements and the two
40-sample figures differ by sampling (sigma of a 40-sample sigma, about 11 %); the schematic's 200
samples gave 0.309 to 0.326 LSB (section 2). The nominal runs compare like with like: the drawing
adds 0.0009 LSB of DNL and up to 0.0013 LSB of INL, and lowers the current by 0.16 %.

The settling at ss with the extracted ladder and the schematic's mux (`signoff sim
signoff/study_dac.toml settle --corner ss --samples 0 -D candidate=build/study/thr_dac_pex_ladder.spice`,
commit ab45051) is 360.04 ns (step up 17.19 ns), against 374.37 ns on the schematic. The kit's
rppd takes off its heads' capacitance and contact resistance when an instance carries postsim = 1,
as Magic writes it, and Magic's wiring of 0.51 fF on a tap comes in their place, so the ladder's
node capacitance falls a little.

**Wiring of the taps.** `.venv/bin/python -m koral.caps build/signoff/dac/netlists/thr_ladder.spice
--budget 5 --node tap0 ... --node tap255` (commit ab45051) gives every tap within the 5 fF budget
of the plan's section 2.1: 225 taps at 0.51 fF, 23 at 0.53 fF and the 8 taps at folds at 1.20 fF.
The mux's share of the budget is what is left, 3.8 fF or more a tap.

**Hand check, fold jumper.** Magic splits each tap's net at its label. A tap on a bar between two
heads reads 5.367 ohm to each head (10.73 ohm in all) and a tap at a fold 6.387 ohm (12.77 ohm),
both from the extracted netlist above. The bar's Metal1 from head centre to head centre is 2 um by
300 nm, 6.7 squares, which at Magic's 110 mohm a square (the kit's extraction rules) is 0.73 ohm, so
the two heads' contacts take 10.0 ohm. The jumper's Metal1 runs 1 um along each stub and 5.86 um up
the riser, 26.2 squares or 2.88 ohm, against 12.77 - 10.0 = 2.77 ohm extracted (hand over
extracted 1.04).

**Hand check, DNL at a fold.** A fold tap sits in the middle of its jumper, so each step beside it
carries half the jumper's excess over a bar, (2.77 - 0.73) / 2 = 1.02 ohm. An element is 1099.5 ohm at
tt (3.3 V over 5.8622 uA and 512 elements), so a step beside a fold is 1.02 / 1099.5 = 0.00093 LSB
long. The nominal run at tt, with the step of each tap printed (ngspice run directly on the run's
deck), gives 0.000875 LSB on the steps beside tap0 and tap32 and 0.00005 LSB on a step inside a
row such as tap100's; the largest step error, 0.00088 LSB, is beside tap224, a fold.

