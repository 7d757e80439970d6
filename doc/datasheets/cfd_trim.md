# cfd_trim: offset trim of the comparator

## 1. Description

cfd_trim sinks a static current from one output of the comparator's first stage, to cancel the
cascade's offset. The reference XN1 to XN10 carries the bench's iref, and thirty unit sinks mirror
it in four binary groups. The switches XS0 to XS3 connect the groups chosen by the code t3..t0 to
the node trim, and XSN or XSP connects trim to o1n while ts is high or to o1p while it is low. The
inverter XIP and XIN makes tsb. The schematic is `cfd/cfd_trim.spice`, and `cfd/cfd_trim.py` draws
the cell from its sizes.

The devices are given in the following table.

| Device       | Model        | Size              | Count | Nets (d g s b)         |
|--------------|--------------|-------------------|-------|------------------------|
| XN1..XN10    | sg13_hv_nmos | 0.6 um / 1 um     | 10    | iref iref vss vss      |
| XU1, XU2     | sg13_hv_nmos | 0.6 um / 3.1 um   | 2     | sink0 iref vss vss     |
| XU3..XU6     | sg13_hv_nmos | 0.6 um / 3.1 um   | 4     | sink1 iref vss vss     |
| XU7..XU14    | sg13_hv_nmos | 0.6 um / 3.1 um   | 8     | sink2 iref vss vss     |
| XU15..XU30   | sg13_hv_nmos | 0.6 um / 3.1 um   | 16    | sink3 iref vss vss     |
| XS0..XS3     | sg13_hv_nmos | 0.6 um / 0.45 um  | 4     | trim tK sinkK vss      |
| XSN          | sg13_hv_nmos | 0.6 um / 0.45 um  | 1     | o1n ts trim vss        |
| XSP          | sg13_hv_nmos | 0.6 um / 0.45 um  | 1     | o1p tsb trim vss       |
| XIP          | sg13_hv_pmos | 0.6 um / 0.45 um  | 1     | tsb ts vdd vdd         |
| XIN          | sg13_hv_nmos | 0.6 um / 0.45 um  | 1     | tsb ts vss vss         |

Each group holds at least two devices, so that every group can share the array's centre. The
reference is divided once: its ten fingers are a third of a unit's length, so that a unit carries
about 1/32 of iref and a code step is two units. The code search absorbs a step's error up to
half a step, so the short units need little matching. The unit's length sets the step's spread
over the corners, because the short reference and the longer units move apart with the process.
It was chosen so that step and range stay within 10 % of the earlier trim of 16 um units at tt,
ss and ff ("Comparator sizing study", section 14). The step at 10 uA of iref is given below, from
`signoff sim signoff/study_comparator.toml op_points --corner tt,ss,ff --samples 0 --at iref=10u`
on the schematic (section 5 names the commit). The input-referred figures divide the current by
the gm of one side of stage 1's pair.

| Corner | Step (uA) | Step, input-referred (mV) | Full scale (uA) | Full scale, input-referred (mV) |
|--------|-----------|---------------------------|-----------------|---------------------------------|
| tt     | 0.624     | 1.74                      | 9.28            | 25.8                            |
| ss     | 0.733     | 2.40                      | 10.89           | 35.6                            |
| ff     | 0.492     | 1.17                      | 7.33            | 17.4                            |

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

The sinks and the reference stand in one array of five rows between end dummies, as listed below
(first row on top, A sink0, B sink1, C sink2, E sink3, R the reference).

| Row | Slots        |
|-----|--------------|
| 0   | `DEECRRCEED` |
| 1   | `DECBRRBCED` |
| 2   | `DEREAAERED` |
| 3   | `DECBRRBCED` |
| 4   | `DEECRRCEED` |

Every group takes pairs of slots point-symmetric about the array's centre, so that all five
centroids coincide. Every unit stands within the latch-up distance (LU.b, 20 um) of the ring, so
the array needs no tie strip. The switches and the inverter's nmos stand in one row (`SSSSNPI`) in
a p-tap ring over the array's east end, and XIP in an n-well ring beside them. o1p and o1n leave on
the east edge, 0.7 um apart edge to edge, a quarter of the coupling that the metal space would
give. The comparator places the cell mirrored, so that they face stage 1.

The cell measures 53.1 um by 55.8 um. Its layout figures are given in the following table, from
`signoff run signoff/cfd.toml` (section 5 names the commit).

| Check                        | Result                          |
|------------------------------|---------------------------------|
| DRC                          | no violation                    |
| LVS                          | 48 devices and 10 ports match   |
| Extraction                   | 174.0 fF of wiring              |
| Area (cfd_trim.area_um2)     | 2963.4 um2                      |

The earlier array of 16 um units on a reference of two 1 um by 2 um fingers was 8208.1 um2, a
third of its width in end dummies.

## 4. Proof

The intent `cfd/cfd_trim.proof.toml` declares the four binary groups as one set, and the reference's
ten fingers against the union of all thirty units as another. Every group shares the gate net iref, so each is
told by all three of its nets. The proof figures are listed below.

| Row           | Figure                       | Value | Limit              |
|---------------|------------------------------|-------|--------------------|
| trim_centroid | proof_trim.centroid_nm       | 0 nm  | 0 (stretch)        |
| trim_dummies  | proof_trim.missing_dummies   | 0     | 0 (stretch)        |
| trim_rings    | proof_trim.open_rings        | 0     | 0 (stretch)        |

## 5. Runs

The layout and proof figures are from `signoff run signoff/cfd.toml` on commit 74b789d, and the
trim steps from the op_points run on the same commit.
