# cfd_bias: constant-gm bias of the comparator

## 1. Description

cfd_bias sets the tail current of the five comparator stages. A constant-gm loop makes the current
of one pair finger such that its gm follows 1/XRS: XG1 is one finger of the stage's input device
(sg13_hv_pmos 2.5 um / 0.4 um) and XG2 to XG5 are four more, whose sources sit on XRS. The nmos
mirror XG6 and XG7 forces equal currents in both branches, and XG8 copies the loop current into
XP1, whose gate voltage is the stages' pbias. The start-up XK1 to XK3 lifts nb until the loop
holds its own current. The schematic is `cfd/cfd_bias.spice`, and `cfd/cfd_bias.py` draws the
cell from its sizes.

The devices are given in the following table.

| Device     | Model        | Size                         | Count | Nets (d g s b)          |
|------------|--------------|------------------------------|-------|-------------------------|
| XG1        | sg13_hv_pmos | 2.5 um / 0.4 um              | 1     | pb pb vdd vdd           |
| XG2..XG5   | sg13_hv_pmos | 2.5 um / 0.4 um              | 4     | nb pb rs rs             |
| XRS1..XRS4 | rppd         | 1 um x 19.8 um, in series    | 4     | vdd to rs, body vss     |
| XG6A, XG6B | sg13_hv_nmos | 1 um / 2 um                  | 2     | nb nb vss vss           |
| XG7A, XG7B | sg13_hv_nmos | 1 um / 2 um                  | 2     | pb nb vss vss           |
| XG8A, XG8B | sg13_hv_nmos | 1 um / 2 um                  | 2     | pbias nb vss vss        |
| XP1        | sg13_hv_pmos | 4 um / 0.5 um                | 1     | pbias pbias vdd vdd     |
| XK1        | sg13_hv_pmos | 0.6 um / 20 um               | 1     | su vss vdd vdd          |
| XK2        | sg13_hv_nmos | 2 um / 1 um                  | 1     | su su vss vss           |
| XK3        | sg13_hv_nmos | 1 um / 1 um                  | 1     | pb su nb vss            |

The four resistor segments are 20.62 kohm in all at res_typ, as one 80 um line was ("Comparator
sizing study", section 11).

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port  | Description                                           |
|-------|-------------------------------------------------------|
| pbias | gate bias of the stages' tail devices, drain of XP1   |
| vdd   | supply, n-well of XG1, XP1 and XK1                    |
| vss   | ground, p-tap rings, body of the nmos and the rppd    |

## 3. Layout

The layout is placed as listed below, each array in its own guard ring.

| Array            | Pattern    | Ring               | Devices                            |
|------------------|------------|--------------------|------------------------------------|
| loop pair, west  | `DBBD`     | n-well on rs       | XG2, XG3                           |
| loop pair, middle| `DAD`      | n-well on vdd      | XG1                                |
| loop pair, east  | `DBBD`     | n-well on rs       | XG4, XG5                           |
| mirror           | `DABCCBAD` | p-tap on vss       | XG6 (A), XG7 (B), XG8 (C)          |
| start-up nmos    | `AB`       | p-tap, shared side | XK2, XK3                           |
| tail reference   | `A`        | n-well on vdd      | XP1                                |
| pull-up          | `A`        | n-well, shared side| XK1                                |
| loop resistor    | `DRRRRD`   | p-tap on vss       | XRS1..XRS4, heads alternating      |

XG1's body is vdd and the body of XG2 to XG5 is rs, so the two groups can't share a well. The three
loop-pair arrays stand in one row, and the side arrays are placed symmetric about XG1's gate, so
that the two groups still share a centroid. Every shared net is joined through Metal2 tracks of a
channel above the arrays. The loop resistor's ring is on thin oxide and can't share a side with the
MOS rings.

The cell measures 55.9 um by 39.9 um. Its layout figures are given in the following table, from
`signoff run signoff/cfd.toml` (section 5 names the commit).

| Check                        | Result                          |
|------------------------------|---------------------------------|
| DRC                          | no violation                    |
| LVS                          | 19 devices and 3 ports match    |
| Extraction                   | 112.4 fF of wiring              |
| Area (cfd_bias.area_um2)     | 2229.1 um2                      |

The DRC row is the kit's deck, which signoff's drc runs. It does not report M3.e (240 nm beside a
Metal3 line wider than 0.39 um over more than 1 um) between two separate lines: the kit's
run_drc.py (table metaln) passes two 400 nm lines 210 nm apart over 4 um. Koral's route check
(check_spacing in koral/links.py) refuses any block or composed cell whose Metal2 or Metal3 of two
nets breaks that space, and the bias's 400 nm risers keep 240 nm or more beside one another.

## 4. Proof

The intent `cfd/cfd_bias.proof.toml` declares two matched sets and six rings. The loop pair's groups
share the gate net pb, so each group is told by all three of its nets (XG1 on pb and vdd, XG2 to
XG5 on nb and rs). The mirror's three groups are told the same way. The proof figures are listed
below.

| Row           | Figure                       | Value | Limit              |
|---------------|------------------------------|-------|--------------------|
| bias_centroid | proof_bias.centroid_nm       | 0 nm  | 0 (stretch)        |
| bias_dummies  | proof_bias.missing_dummies   | 0     | 0 (stretch)        |
| bias_rings    | proof_bias.open_rings        | 0     | 0 (stretch)        |

## 5. Runs

The layout and proof figures are from `bash .ci/run` on a clean clone of commit dac54cb, which ends
in `signoff run signoff/cfd.toml`. The start-up of the extracted bias in the schematic comparator is
given in "Comparator sizing study", section 11.
