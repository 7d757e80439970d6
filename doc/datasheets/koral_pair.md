# koral_pair: common-centroid hv pmos differential pair

## 1. Description

koral_pair is a differential pair of sg13_hv_pmos devices placed on a common centroid in an n-well
ring. Each side has four fingers of 2 um / 1 um, one finger a leaf (ng = 1), so that a side is
W = 8 um and L = 1 um. Group A is gated by inp and group B by inn. The pattern `DABBAD/DBAABD` (first
row on top) places the two groups on one centroid over two rows, with a dummy at each row end. The
cell is drawn by `cells/koral_pair.py` through `koral.primitives.pair()`, and its LVS schematic
`netlists/koral_pair.spice` is generated from the same placement record.

The devices and their placement are given in the following table.

| Item       | Value                                                                          |
|------------|--------------------------------------------------------------------------------|
| Device     | sg13_hv_pmos, one finger a leaf (ng = 1)                                       |
| Unit       | w = 2 um, l = 1 um                                                             |
| Group A, B | 4 units each, W = 8 um and L = 1 um a side                                     |
| Dummies    | 4, one at each row end, d g s b on vdd                                         |
| Pattern    | `DABBAD/DBAABD`                                                                |
| Slot pitch | 2.28 um (1.68 um of Activ and a 0.6 um gap)                                    |
| Ring       | n-well ring (n+ tap in NWell, closed Activ and Metal1 frames 0.6 um wide), vdd |

Each row has Metal2 trunks above it for the gates and below it for sources and drains. Metal1 straps
rise to them through Via1, Metal3 risers join the two rows, and the vdd trunks drop onto the ring's
Metal1.

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port | Description                                             |
|------|---------------------------------------------------------|
| inp  | gate of group A                                         |
| inn  | gate of group B                                         |
| dp   | drain of group A (the inp side)                         |
| dn   | drain of group B                                        |
| tail | common source of groups A and B                         |
| vdd  | n-well ring, device bulk, every terminal of the dummies |

## 3. Performance

The bench (`benches/primitives/pair.sp`) feeds an ideal 20 uA tail current from vdd into tail and
loads dp and dn with equal ideal 20 kOhm resistors to ground. The inputs sit at vdd/2, plus and minus
half the differential input. The offset `vos_mv` is the differential input (inp - inn) at which
v(dp) = v(dn), that is at equal drain currents. It is found by a coarse DC sweep over +-100 mV in
1 mV steps, then a fine sweep of +-2 mV around the crossing in 10 uV steps. The systematic rows run
without mismatch.

The figures on the RC-extracted netlist are given in the following table. Every run named is
`bash .ci/run` on a clean clone of the commit given, which runs `signoff run signoff/primitives.toml`.
The run at 73905ce was held to two cores (`taskset -c 0,1 bash .ci/run`), ended in SIGNOFF PASS and
gave the same values to the digits shown.

| Row                         | Corner                     | Value       | Limit    | Run              |
|-----------------------------|----------------------------|-------------|----------|------------------|
| pair_offset                 | tt (3.3 V, 27 C)           | 5.74e-06 mV | +-0.5 mV | 57700c7, 73905ce |
| pair_offset                 | ss (3.0 V, 125 C)          | 5.41e-06 mV | +-0.5 mV | 57700c7, 73905ce |
| pair_offset                 | ff (3.6 V, -40 C)          | 6.18e-06 mV | +-0.5 mV | 57700c7, 73905ce |
| pair_offset_sigma (stretch) | tt, 40 Monte Carlo samples | 2.79 mV     | printed  | 194598d, 73905ce |

With 40 samples the sigma itself is uncertain by about 11 %.

## 4. Layout and proof

The layout results are given in the following table, from the same runs.

| Check                      | Result                               | Run              |
|----------------------------|--------------------------------------|------------------|
| DRC                        | no violation                         | 57700c7, 73905ce |
| LVS                        | 12 devices and 6 ports match         | 57700c7, 73905ce |
| Extraction                 | 34.23 fF and 130 resistors of wiring | 73905ce          |
| Area (koral_pair.area_um2) | 434.45 um2                           | 73905ce          |

The geometric proof (`python -m koral.proof koral_pair`, bench proof_pair) reads the GDS with the
intent `cells/koral_pair.proof.toml`. The intent matches the devices gated by inp against those gated
by inn, names vdd as the rail and asks for one n-well ring on vdd. The proof rows are given in the
following table.

| Row           | Figure                     | Value | Limit     | Run              |
|---------------|----------------------------|-------|-----------|------------------|
| pair_centroid | proof_pair.centroid_nm     | 0 nm  | at most 0 | 194598d, 73905ce |
| pair_dummies  | proof_pair.missing_dummies | 0     | at most 0 | 194598d, 73905ce |
| pair_ring     | proof_pair.open_rings      | 0     | at most 0 | 194598d, 73905ce |

The three planted faults of the primitives are judged on this cell. Each was caught by its row in the
same runs, as the following table shows.

| Fault      | Patch does                                        | Row           | Figure with the fault | Run              |
|------------|---------------------------------------------------|---------------|-----------------------|------------------|
| aabb_tiler | the tiler places AABB where the pattern says ABBA | pair_centroid | 4560 nm               | 194598d, 73905ce |
| no_dummies | the tiler drops the end dummies                   | pair_dummies  | 4                     | 194598d, 73905ce |
| ring_gap   | the ring generator leaves a gap in one side       | pair_ring     | 1                     | 194598d, 73905ce |

The aabb_tiler figure is twice the 2280 nm slot pitch, as expected for AABB against ABBA, because each
group centroid moves one pitch. The no_dummies figure counts two ends in each of the two rows.

## 5. Hand estimate of the offset sigma

The estimate uses the kit's mismatch parameters for sg13_hv_pmos (sg13g2_moshv_mismatch.lib). The
threshold term is 4.5 mV um and the mobility term 0.4 % um, each over the root of an instance's area,
and w and l each vary by 3 nm per instance. One finger at 2.5 uA has gm/Id = 6.60 /V
(`benches/primitives/op_points.sp`, run with `ngspice -b op_points.sp` in its folder at commit
9d1be8e, as its header says). The terms are given in the following table.

| Term                                                          | One finger | One side (4 fingers) | Difference of sides | At the input |
|---------------------------------------------------------------|------------|----------------------|---------------------|--------------|
| Threshold, 4.5 / sqrt(2 x 1)                                  | 3.18 mV    | 1.59 mV              | 2.25 mV             | 2.25 mV      |
| Current factor (mobility 0.28 %, width 0.15 %, length 0.30 %) | 0.44 %     | 0.22 %               | 0.31 %              | 0.47 mV      |
| Total, in quadrature                                          |            |                      |                     | 2.30 mV      |

The current-factor term is referred to the input through gm/Id (0.0031 / 6.60 = 0.47 mV). The
40-sample sigma of 2.79 mV is 1.21 times the estimate, inside the stated agreement of a factor of
1.25. The estimate leaves out how the length variation moves the
threshold.
