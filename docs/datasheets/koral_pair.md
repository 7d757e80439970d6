# koral_pair: common-centroid hv pmos differential pair

Drawn by `cells/koral_pair.py` through `koral.primitives.pair()`; schematic for LVS
`netlists/koral_pair.spice`, generated from the same placement record.

## Ports

| Port | Meaning |
|---|---|
| inp | gate of group A |
| inn | gate of group B |
| dp | drain of group A (the inp device) |
| dn | drain of group B |
| tail | common source of A and B |
| vdd | n-well ring, device bulk, and every terminal of the dummies |

## Devices and placement

| Item | Value |
|---|---|
| Device | sg13_hv_pmos, one finger a leaf (ng = 1) |
| Unit | w = 2 um, l = 1 um |
| Group A, group B | 4 units each: W = 8 um, L = 1 um a side |
| Dummies | 4 (one at each row end), d g s b on vdd |
| Pattern | `DABBAD/DBAABD` (first row on top) |
| Slot pitch | 2.28 um (1.68 um Activ + 0.6 um gap) |
| Ring | n-well ring (n+ tap in NWell, closed Activ and Metal1 frames, 0.6 um wide), net vdd |
| Area | 434.45 um2 (signoff's koral_pair.area_um2) |

Routing: Metal2 trunks above each row for the gates and below for sources and drains, Metal1 straps
with Via1, Metal3 risers joining the two rows, the vdd trunks dropped onto the ring's Metal1.

## Bench (benches/primitives/pair.sp)

Ideal tail current 20 uA from vdd into tail; ideal equal loads, 20 kOhm from dp and from dn to
ground; inputs at vdd/2 plus and minus half the differential input. The offset `vos_mv` is the
differential input (inp - inn) at which v(dp) = v(dn), that is at equal drain currents: a coarse DC
sweep over +-100 mV in 1 mV steps, then a fine sweep of +-2 mV around the crossing in 10 uV steps.

## Figures

Run: `bash .ci/run` on a clean clone of commit 57700c7, which ran `signoff run
signoff/primitives.toml` (RC-extracted netlist, no mismatch).

| Row | Corner | vos_mv | Limit |
|---|---|---|---|
| pair_offset | tt (3.3 V, 27 C) | 5.74e-06 mV | +-0.5 mV |
| pair_offset | ss (3.0 V, 125 C) | 5.41e-06 mV | +-0.5 mV |
| pair_offset | ff (3.6 V, -40 C) | 6.18e-06 mV | +-0.5 mV |

In that run DRC, LVS (12 devices, 6 ports) and extraction passed for koral_pair.

## Geometric proof (python -m koral.proof koral_pair)

Intent `cells/koral_pair.proof.toml`: the matched set is the devices gated by inp against those gated
by inn; the rail is vdd; one n-well ring on vdd. Run: `bash .ci/run` on a clean clone of commit
194598d (bench proof_pair inside `signoff run signoff/primitives.toml`).

| Row | Figure | Value | Limit |
|---|---|---|---|
| pair_centroid | proof_pair.centroid_nm | 0 nm | at most 0 |
| pair_dummies | proof_pair.missing_dummies | 0 | at most 0 |
| pair_ring | proof_pair.open_rings | 0 | at most 0 |

Planted faults in the same run, each caught by its row: aabb_tiler gave centroid_nm = 4560 nm, which is
twice the 2280 nm slot pitch, as a hand calculation gives for AABB against ABBA (the group centroids
move one pitch each way); no_dummies gave missing_dummies = 4 (two rows, two ends each); ring_gap gave
open_rings = 1.

## Random offset (stretch row pair_offset_sigma)

Run: `bash .ci/run` on a clean clone of commit 194598d: sigma of vos_mv over 40 Monte Carlo samples at
tt on the extracted netlist = 2.79 mV. With 40 samples the sigma itself is uncertain by about 11 %.

Hand estimate from the kit's mismatch parameters for sg13_hv_pmos (sg13g2_moshv_mismatch.lib: threshold
4.5 mV um and mobility 0.4 % um over the root of each instance's area, 3 nm of w and of l per
instance) and gm/Id = 6.60 /V of one finger at 2.5 uA (`benches/primitives/op_points.sp`, run with `ngspice -b op_points.sp` in its folder
at commit 9d1be8e, as its header says):

- threshold: 4.5 / sqrt(2 x 1) = 3.18 mV a finger; four fingers a side average to 1.59 mV; the
  difference of the sides is 2.25 mV;
- current factor: mobility 0.28 %, width 3 nm / 2 um = 0.15 %, length 3 nm / 1 um = 0.30 % a finger,
  0.44 % in quadrature; 0.22 % a four-finger side, 0.31 % on the difference; referred to the input
  through gm/Id: 0.0031 / 6.60 = 0.47 mV;
- in all sqrt(2.25^2 + 0.47^2) = 2.30 mV.

The 40-sample sigma, 2.79 mV, is 1.21 times the estimate; with 40 samples the sigma itself is
uncertain by about 11 %. Stated agreement: within a factor of 1.25. The estimate leaves out how the
length variation moves the threshold.
