# koral_string: rppd resistor string, f = 0.5

Drawn by `cells/koral_string.py` through `koral.primitives.string()`; schematic for LVS
`netlists/koral_string.spice`, generated from the same placement record.

## Ports

| Port | Meaning |
|---|---|
| top | upper end of the string |
| tap | the f = 0.5 tap between the halves |
| bot | lower end (the reference) |
| vss | p-tap ring, the resistors' substrate terminal, both ends of each dummy |

## Devices and placement

| Item | Value |
|---|---|
| Device | rppd, straight (b = 0), one body a leaf |
| Unit | w = 2 um, l = 10 um (about 1.30 kOhm of body and 2 x 17.5 Ohm of heads at tt) |
| Upper half (A), lower half (B) | 4 units each in series |
| Dummies | 2 (one at each end of the ladder), both heads on vss |
| Pattern | `DABBAABBAD` (ABBA repeated) |
| Slot pitch | 3 um (2 um body + 1 um, which keeps the units' pSD and SalBlock apart) |
| Ring | p-tap ring, net vss |
| Area | 736.76 um2 (signoff's koral_string.area_um2) |

Each half's units are in series in column order, their heads alternating so that each link sits on
one side of the row. The rule of `string()`: an odd count a half is refused, since in one row two
groups of an odd count can never share a centroid; so is a string of no units, and halves of unequal
count.

## Bench (benches/primitives/string.sp)

The reference (bot) at vdd/2, top at reference + 0.5 V, tap unloaded, operating point.
f = (V(tap) - V(bot)) / (V(top) - V(bot)); `err_pct` = 100 (f - 0.5) / 0.5.

## Figures

Run: `bash .ci/run` on a clean clone of commit 10ff89a, which ran `signoff run
signoff/primitives.toml` (RC-extracted netlist; SIGNOFF PASS).

| Row | Corner | Value | Limit |
|---|---|---|---|
| string_error | tt (3.3 V, 27 C, rppd typ) | -0.068 % | +-0.2 % |
| string_error | ss (3.0 V, 125 C, rppd wcs) | -0.061 % | +-0.2 % |
| string_error | ff (3.6 V, -40 C, rppd bcs) | -0.076 % | +-0.2 % |
| string_centroid | no corner (geometry) | 0 nm | at most 0 |
| string_dummies | no corner | 0 | at most 0 |
| string_ring | no corner | 0 | at most 0 |
| string_error_sigma (stretch) | tt, 40 Monte Carlo samples | 0.135 % | printed |

On the schematic the same bench gives -3.9e-05 % at tt (`signoff sim signoff/primitives.toml string
--corner tt --schematic --samples 0`, commit 10ff89a), so the extracted error is wiring. A likely
share of it, not measured apart: the string's current runs along the tap trunk from the last upper
unit (column 8) to the first lower unit (column 2), and the tap's label, where the bench reads
V(tap), sits at that trunk's left end, so most of the trunk counts in the upper half. Ordering each
half so that the tap joins two neighbouring units would shorten that stretch; not tried yet.

Proof intent `cells/koral_string.proof.toml`: the resistors in series from top to tap against those
from tap to bot; rail vss; one p-tap ring on vss.

## Hand estimate of the sigma

From the rppd model's local variation (resistors_mod_mismatch.lib, with the r3_cmc model's scaling
in r3_cmc.va: sheet resistance smm_rsh / sqrt(l w) in %, width smm_w / sqrt(l), length smm_l /
sqrt(w), lengths in um), smm_rsh = 1.5, smm_w = smm_l = 0.01, a unit of l = 10 um, w = 2.006 um:

- sheet resistance 1.5 / sqrt(20.06) = 0.335 %; width 0.01 / sqrt(10) / 2.006 = 0.158 %;
  length 0.01 / sqrt(2.006) / 10 = 0.071 %; 0.377 % in quadrature on the body;
- the heads (2 x 17.5 Ohm, no local variation) leave 0.974 of the unit's resistance in the body:
  0.367 % a unit;
- four units in series: 0.184 % a half; f = Rb / (Ra + Rb) moves by (dRb - dRa) / (4 R), so the
  relative error of f has sigma sqrt(2) x 0.184 / 2 = 0.130 %.

The 40-sample sigma, 0.135 %, is 1.04 times the estimate (40 samples leave about 11 % of
uncertainty). Stated agreement: within a factor of 1.25.
