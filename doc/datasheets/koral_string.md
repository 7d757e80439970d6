# koral_string: rppd resistor string, f = 0.5

## 1. Description

koral_string is an f = 0.5 divider of straight rppd resistors in a p-tap ring. The upper half A (top
to tap) and the lower half B (tap to bot) each hold four units of w = 2 um, l = 10 um in series. The
pattern `DABBAABBAD` (ABBA repeated) interleaves the halves on one centroid in a single row, with a
dummy at each end. Each half's units are joined in column order, their heads alternating so that each
link sits on one side of the row. The cell is drawn by `cells/koral_string.py` through
`koral.primitives.string()`, and its LVS schematic `netlists/koral_string.spice` is generated from
the same placement record.

The devices and their placement are given in the following table.

| Item       | Value                                                                         |
|------------|-------------------------------------------------------------------------------|
| Device     | rppd, straight (b = 0), one body a leaf                                       |
| Unit       | w = 2 um, l = 10 um (about 1.30 kOhm of body and 2 x 17.5 Ohm of heads at tt) |
| Half A, B  | 4 units each, in series                                                       |
| Dummies    | 2, one at each end of the row, both heads on vss                              |
| Pattern    | `DABBAABBAD`                                                                  |
| Slot pitch | 3 um (2 um body and 1 um, which keeps the units' pSD and SalBlock apart)      |
| Ring       | p-tap ring, vss                                                               |

`string()` refuses an odd count of units a half, because two groups of an odd count in one row can
never share a centroid. It also refuses a string of no units and halves of unequal count.

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port | Description                                                               |
|------|---------------------------------------------------------------------------|
| top  | upper end of the string                                                   |
| tap  | the f = 0.5 tap between the halves                                        |
| bot  | lower end, the reference                                                  |
| vss  | p-tap ring, substrate terminal of the resistors, both heads of each dummy |

## 3. Performance

The bench (`benches/primitives/string.sp`) holds bot at vdd/2 and top at bot + 0.5 V, with the tap
unloaded, and takes an operating point. The fraction is f = (V(tap) - V(bot)) / (V(top) - V(bot)),
and the error is `err_pct` = 100 (f - 0.5) / 0.5. The systematic rows run without mismatch.

The figures on the RC-extracted netlist are given in the following table. Every run named is
`bash .ci/run` on a clean clone of the commit given, which runs `signoff run signoff/primitives.toml`
and ended in SIGNOFF PASS. The run at 73905ce was held to two cores (`taskset -c 0,1 bash .ci/run`)
and gave the same values to the digits shown.

| Row                          | Corner                      | Value    | Limit   | Run              |
|------------------------------|-----------------------------|----------|---------|------------------|
| string_error                 | tt (3.3 V, 27 C, rppd typ)  | -0.068 % | +-0.2 % | 10ff89a, 73905ce |
| string_error                 | ss (3.0 V, 125 C, rppd wcs) | -0.061 % | +-0.2 % | 10ff89a, 73905ce |
| string_error                 | ff (3.6 V, -40 C, rppd bcs) | -0.076 % | +-0.2 % | 10ff89a, 73905ce |
| string_error_sigma (stretch) | tt, 40 Monte Carlo samples  | 0.135 %  | printed | 10ff89a, 73905ce |

With 40 samples the sigma itself is uncertain by about 11 %.

On the schematic the same bench gives -3.9e-05 % at tt (`signoff sim signoff/primitives.toml string
--corner tt --schematic --samples 0`, commit 10ff89a), so the extracted error comes from the wiring.
A likely share of it has not been measured apart. The string's current runs along the tap trunk from
the last upper unit (column 8) to the first lower unit (column 2), and the tap's label, where the
bench reads V(tap), sits at the left end of that trunk, so most of the trunk counts in the upper
half. Ordering each half so that the tap joins two neighbouring units would shorten that stretch.
This has not been tried.

## 4. Layout and proof

The layout results are given in the following table.

| Check                        | Result                              | Run              |
|------------------------------|-------------------------------------|------------------|
| DRC                          | no violation                        | 10ff89a, 73905ce |
| LVS                          | 10 devices and 4 ports match        | 73905ce          |
| Extraction                   | 42.57 fF and 70 resistors of wiring | 73905ce          |
| Area (koral_string.area_um2) | 736.76 um2                          | 73905ce          |

The geometric proof (`python -m koral.proof koral_string`, bench proof_string) reads the GDS with the
intent `cells/koral_string.proof.toml`. The intent matches the resistors in series from top to tap
against those from tap to bot, names vss as the rail and asks for one p-tap ring on vss. The proof
rows are given in the following table.

| Row             | Figure                       | Value | Limit     | Run              |
|-----------------|------------------------------|-------|-----------|------------------|
| string_centroid | proof_string.centroid_nm     | 0 nm  | at most 0 | 10ff89a, 73905ce |
| string_dummies  | proof_string.missing_dummies | 0     | at most 0 | 10ff89a, 73905ce |
| string_ring     | proof_string.open_rings      | 0     | at most 0 | 10ff89a, 73905ce |

The planted faults of the primitives are judged on the rows of koral_pair ("koral_pair: common-centroid
hv pmos differential pair", section 4), and none is judged on this cell.

## 5. Hand estimate of the fraction-error sigma

The estimate uses the local variation of the rppd model (resistors_mod_mismatch.lib) with the scaling
of the r3_cmc model in r3_cmc.va. The sheet-resistance term is smm_rsh / sqrt(l w) in %, the width
term smm_w / sqrt(l) and the length term smm_l / sqrt(w), lengths in um, with smm_rsh = 1.5 and
smm_w = smm_l = 0.01. A unit has l = 10 um and w = 2.006 um. The terms are given in the following
table.

| Term                                      | Relative sigma |
|-------------------------------------------|----------------|
| Sheet resistance, 1.5 / sqrt(20.06)       | 0.335 %        |
| Width, 0.01 / sqrt(10) / 2.006            | 0.158 %        |
| Length, 0.01 / sqrt(2.006) / 10           | 0.071 %        |
| Body, in quadrature                       | 0.377 %        |
| Unit, 0.974 of its resistance in the body | 0.367 %        |
| Half, four units in series                | 0.184 %        |
| Fraction f, sqrt(2) x 0.184 / 2           | 0.130 %        |

The heads (2 x 17.5 Ohm) carry no local variation, which leaves 0.974 of a unit's resistance in the
body. The fraction f = Rb / (Ra + Rb) moves by (dRb - dRa) / (4 R), which gives the last row. The
40-sample sigma of 0.135 % is 1.04 times the estimate, inside the stated agreement of a factor of
1.25.
