# cfd_trim: offset trim of the comparator

## 1. Description

cfd_trim sinks a static current from one output of the comparator's first stage, to cancel the
cascade's offset. The reference XN1 and XN2 carries the bench's iref, and thirty unit sinks mirror
it in four binary groups. The switches XS0 to XS3 connect the groups chosen by the code t3..t0 to
the node trim, and XSN or XSP connects trim to o1n while ts is high or to o1p while it is low. The
inverter XIP and XIN makes tsb. The schematic is `cfd/cfd_trim.spice`, and `cfd/cfd_trim.py` draws
the cell from its sizes.

The devices are given in the following table.

| Device       | Model        | Size              | Count | Nets (d g s b)         |
|--------------|--------------|-------------------|-------|------------------------|
| XN1, XN2     | sg13_hv_nmos | 1 um / 2 um       | 2     | iref iref vss vss      |
| XU1, XU2     | sg13_hv_nmos | 0.6 um / 16 um    | 2     | sink0 iref vss vss     |
| XU3..XU6     | sg13_hv_nmos | 0.6 um / 16 um    | 4     | sink1 iref vss vss     |
| XU7..XU14    | sg13_hv_nmos | 0.6 um / 16 um    | 8     | sink2 iref vss vss     |
| XU15..XU30   | sg13_hv_nmos | 0.6 um / 16 um    | 16    | sink3 iref vss vss     |
| XS0..XS3     | sg13_hv_nmos | 0.6 um / 0.45 um  | 4     | trim tK sinkK vss      |
| XSN          | sg13_hv_nmos | 0.6 um / 0.45 um  | 1     | o1n ts trim vss        |
| XSP          | sg13_hv_nmos | 0.6 um / 0.45 um  | 1     | o1p tsb trim vss       |
| XIP          | sg13_hv_pmos | 0.6 um / 0.45 um  | 1     | tsb ts vdd vdd         |
| XIN          | sg13_hv_nmos | 0.6 um / 0.45 um  | 1     | tsb ts vss vss         |

Each group holds at least two devices, so that every group can share the array's centre. A unit
carries 0.0375 of iref and a code step is two units, as one unit on one reference finger of half
the width was before. The step at 10 uA of iref is 0.603 uA at tt, 0.686 uA at ss and 0.520 uA at
ff (`signoff sim signoff/study_comparator.toml op_points --corner tt,ss,ff --at iref=10u`, section
5 names the commit).

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port       | Description                                                  |
|------------|--------------------------------------------------------------|
| iref       | reference current input, drain and gate of XN1 and XN2       |
| t0..t3     | trim code, magnitude, high selects the group                 |
| ts         | trim side, high sinks from o1n, low from o1p                 |
| o1p, o1n   | stage 1's outputs                                            |
| vdd        | supply of the inverter                                       |
| vss        | ground, p-tap rings                                          |

## 3. Layout

The sinks and the reference stand in one array of eight rows between end dummies, as listed below
(first row on top, A sink0, B sink1, C sink2, E sink3, R the reference).

| Row | Slots    | Row | Slots    |
|-----|----------|-----|----------|
| 0   | `DEEEED` | 4   | `DCRACD` |
| 1   | `DECCED` | 5   | `DEBBED` |
| 2   | `DEBBED` | 6   | `DECCED` |
| 3   | `DCARCD` | 7   | `DEEEED` |

Every group takes pairs of slots point-symmetric about the array's centre, so that all five
centroids coincide. A p+ tie strip crosses the ring under row 3, because the inner units would
otherwise stand farther than the latch-up distance (LU.b, 20 um) from a tap. The switches and the
inverter's nmos stand in one row (`SSSSNPI`) in a p-tap ring over the array's east end, and XIP in
an n-well ring beside them. o1p and o1n leave on the east edge. The comparator places the cell
mirrored, so that they face stage 1.

The cell measures 113.8 um by 72.1 um. Its layout figures are given in the following table, from
`signoff run signoff/cfd.toml` (section 5 names the commit).

| Check                        | Result                          |
|------------------------------|---------------------------------|
| DRC                          | no violation                    |
| LVS                          | 40 devices and 10 ports match   |
| Extraction                   | 423.2 fF of wiring              |
| Area (cfd_trim.area_um2)     | 8208.1 um2                      |

The sixteen end dummies are units of 16 um, as the matched rows need, and they hold a third of the
array's width. An array of three unit columns with one unit on sink0 and one reference finger was
drawn first (5698 um2), but its two single devices could not share the centre (3.335 um apart).

## 4. Proof

The intent `cfd/cfd_trim.proof.toml` declares the four binary groups as one set, and the reference
against the union of all thirty units as another. Every group shares the gate net iref, so each is
told by all three of its nets. The proof figures are listed below.

| Row           | Figure                       | Value | Limit              |
|---------------|------------------------------|-------|--------------------|
| trim_centroid | proof_trim.centroid_nm       | 0 nm  | 0 (stretch)        |
| trim_dummies  | proof_trim.missing_dummies   | 0     | 0 (stretch)        |
| trim_rings    | proof_trim.open_rings        | 0     | 0 (stretch)        |

## 5. Runs

The layout and proof figures are from `bash .ci/run` on a clean clone of commit 08413c5, which ends
in `signoff run signoff/cfd.toml`, and the trim steps from the op_points run at the same commit.
