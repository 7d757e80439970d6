# koral_mirror: interdigitated hv nmos current mirror, 1:1

Drawn by `cells/koral_mirror.py` through `koral.primitives.mirror()`; schematic for LVS
`netlists/koral_mirror.spice`, generated from the same placement record.

## Ports

| Port | Meaning |
|---|---|
| ref | reference input: drain and gate of group A (diode-connected), gate of group B |
| out | output: drain of group B |
| vss | p-tap ring, device bulk and sources, every terminal of the dummies |

## Devices and placement

| Item | Value |
|---|---|
| Device | sg13_hv_nmos, one finger a leaf (ng = 1) |
| Unit | w = 2 um, l = 2 um |
| Group A (reference), group B (output) | 2 units each: W = 4 um, L = 2 um a side; ratio B/A = 1 |
| Dummies | 2 (one at each row end) |
| Pattern | `DABBAD` |
| Ring | p-tap ring (Activ in pSD, closed Activ and Metal1 frames, 0.6 um wide), net vss |
| Area | 257.63 um2 (signoff's koral_mirror.area_um2) |

The ratio rule of `mirror()`: the ratio is the count of B units over the count of A units in the
pattern (`DABAD` would give 1:2).

## Bench (benches/primitives/mirror.sp)

Ideal reference current 20 uA from vdd into ref; the output held at v(ref) by an ideal buffer, so
that both sides see the same drain-source voltage; `err_pct` = 100 (Iout / (ratio Iref) - 1) with
ratio 1, from an operating point.

## Figures

Run: `bash .ci/run` on a clean clone of commit 10ff89a, which ran `signoff run
signoff/primitives.toml` (RC-extracted netlist; SIGNOFF PASS).

| Row | Corner | Value | Limit |
|---|---|---|---|
| mirror_error | tt (3.3 V, 27 C) | -0.0042 % | +-0.5 % |
| mirror_error | ss (3.0 V, 125 C) | -0.0034 % | +-0.5 % |
| mirror_error | ff (3.6 V, -40 C) | -0.0049 % | +-0.5 % |
| mirror_centroid | no corner (geometry) | 0 nm | at most 0 |
| mirror_dummies | no corner | 0 | at most 0 |
| mirror_ring | no corner | 0 | at most 0 |
| mirror_error_sigma (stretch) | tt, 40 Monte Carlo samples | 1.43 % | printed |

Proof intent `cells/koral_mirror.proof.toml`: the reference units (drain on ref) against the output
units (drain on out); rail vss; one p-tap ring on vss.

## Hand estimate of the sigma

From the kit's mismatch parameters for sg13_hv_nmos (sg13g2_moshv_mismatch.lib: threshold 7 mV um
and mobility 0.5 % um over the root of each instance's area, 3 nm of w and of l per instance) and
gm/Id = 4.45 /V of one finger at 10 uA (`benches/primitives/op_points.sp`, run with `ngspice -b op_points.sp` in its folder at commit
9d1be8e, as its header says):

- threshold: 7 / sqrt(2 x 2) = 3.5 mV a finger; two fingers a side average to 2.47 mV; the difference of
  the sides is 3.5 mV; times gm/Id: 1.56 % of the current;
- current factor: mobility 0.25 %, width 3 nm / 2 um = 0.15 %, length 0.15 % a finger, 0.33 % in
  quadrature; over the difference of two two-finger sides, 0.33 %;
- in all sqrt(1.56^2 + 0.33^2) = 1.59 %.

The 40-sample sigma, 1.43 %, is 0.90 times the estimate; with 40 samples the sigma itself is
uncertain by about 11 %. Stated agreement: within a factor of 1.25.
