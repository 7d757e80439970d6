# koral_mirror: interdigitated hv nmos current mirror, 1:1

## 1. Description

koral_mirror is a 1:1 current mirror of sg13_hv_nmos devices in a p-tap ring. The reference group A
is diode-connected and the output group B shares its gate. Each group has two fingers of 2 um / 2 um,
one finger a leaf (ng = 1), so that a side is W = 4 um and L = 2 um. The pattern `DABBAD` interleaves
the groups on one centroid with a dummy at each row end. The cell is drawn by `cells/koral_mirror.py`
through `koral.primitives.mirror()`, and its LVS schematic `netlists/koral_mirror.spice` is generated
from the same placement record.

The devices and their placement are given in the following table.

| Item       | Value                                                                      |
|------------|----------------------------------------------------------------------------|
| Device     | sg13_hv_nmos, one finger a leaf (ng = 1)                                   |
| Unit       | w = 2 um, l = 2 um                                                         |
| Group A, B | 2 units each, W = 4 um and L = 2 um a side                                 |
| Ratio B/A  | 1                                                                          |
| Dummies    | 2, one at each row end, every terminal on vss                              |
| Pattern    | `DABBAD`                                                                   |
| Ring       | p-tap ring (Activ in pSD, closed Activ and Metal1 frames 0.6 um wide), vss |

`mirror()` sets the ratio as the count of B units over the count of A units in the pattern, so
`DABAD` would give 1:2.

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port | Description                                                        |
|------|--------------------------------------------------------------------|
| ref  | reference input, drain and gate of group A and gate of group B     |
| out  | output, drain of group B                                           |
| vss  | p-tap ring, device bulk and sources, every terminal of the dummies |

## 3. Performance

The bench (`benches/primitives/mirror.sp`) feeds an ideal 20 uA reference current from vdd into ref.
An ideal buffer holds the output at v(ref), so that both sides see the same drain-source voltage. The
error is `err_pct` = 100 (Iout / (ratio Iref) - 1) with ratio 1, from an operating point. The
systematic rows run without mismatch.

The figures on the RC-extracted netlist are given in the following table. Every run named is
`bash .ci/run` on a clean clone of the commit given, which runs `signoff run signoff/primitives.toml`
and ended in SIGNOFF PASS. The run at 73905ce was held to two cores (`taskset -c 0,1 bash .ci/run`)
and gave the same values to the digits shown.

| Row                          | Corner                     | Value     | Limit   | Run              |
|------------------------------|----------------------------|-----------|---------|------------------|
| mirror_error                 | tt (3.3 V, 27 C)           | -0.0042 % | +-0.5 % | 10ff89a, 73905ce |
| mirror_error                 | ss (3.0 V, 125 C)          | -0.0034 % | +-0.5 % | 10ff89a, 73905ce |
| mirror_error                 | ff (3.6 V, -40 C)          | -0.0049 % | +-0.5 % | 10ff89a, 73905ce |
| mirror_error_sigma (stretch) | tt, 40 Monte Carlo samples | 1.43 %    | printed | 10ff89a, 73905ce |

With 40 samples the sigma itself is uncertain by about 11 %.

## 4. Layout and proof

The layout results are given in the following table.

| Check                        | Result                             | Run              |
|------------------------------|------------------------------------|------------------|
| DRC                          | no violation                       | 10ff89a, 73905ce |
| LVS                          | 6 devices and 3 ports match        | 73905ce          |
| Extraction                   | 9.27 fF and 86 resistors of wiring | 73905ce          |
| Area (koral_mirror.area_um2) | 257.63 um2                         | 73905ce          |

The geometric proof (`python -m koral.proof koral_mirror`, bench proof_mirror) reads the GDS with the
intent `cells/koral_mirror.proof.toml`. Both groups share the gate net, so the intent tells them apart
by their drains, matching the units with the drain on ref against those with the drain on out. It
names vss as the rail and asks for one p-tap ring on vss. The proof rows are given in the following
table.

| Row             | Figure                       | Value | Limit     | Run              |
|-----------------|------------------------------|-------|-----------|------------------|
| mirror_centroid | proof_mirror.centroid_nm     | 0 nm  | at most 0 | 10ff89a, 73905ce |
| mirror_dummies  | proof_mirror.missing_dummies | 0     | at most 0 | 10ff89a, 73905ce |
| mirror_ring     | proof_mirror.open_rings      | 0     | at most 0 | 10ff89a, 73905ce |

The planted faults of the primitives are judged on the rows of koral_pair ("koral_pair: common-centroid
hv pmos differential pair", section 4), and none is judged on this cell.

## 5. Hand estimate of the ratio-error sigma

The estimate uses the kit's mismatch parameters for sg13_hv_nmos (sg13g2_moshv_mismatch.lib). The
threshold term is 7 mV um and the mobility term 0.5 % um, each over the root of an instance's area,
and w and l each vary by 3 nm per instance. One finger at 10 uA has gm/Id = 4.45 /V
(`benches/primitives/op_points.sp`, run with `ngspice -b op_points.sp` in its folder at commit
9d1be8e, as its header says). The terms are given in the following table.

| Term                                                          | One finger | One side (2 fingers) | Difference of sides | In the output current |
|---------------------------------------------------------------|------------|----------------------|---------------------|-----------------------|
| Threshold, 7 / sqrt(2 x 2)                                    | 3.5 mV     | 2.47 mV              | 3.5 mV              | 1.56 %                |
| Current factor (mobility 0.25 %, width 0.15 %, length 0.15 %) | 0.33 %     |                      | 0.33 %              | 0.33 %                |
| Total, in quadrature                                          |            |                      |                     | 1.59 %                |

The threshold term is carried into the current through gm/Id. The 40-sample sigma of 1.43 % is 0.90
times the estimate, inside the stated agreement of a factor of 1.25.
