# koral_ring_n: standalone n-well ring

## 1. Description

koral_ring_n is a closed n-well ring on vdd around one sg13_hv_pmos of w = 2 um, l = 1 um, ng = 1. The
device is there so that LVS has something to match, because signoff refuses an analog cell whose
schematic holds no device (finding R2 of "Design review of the Koral plan"). The cell is drawn by
`cells/koral_ring_n.py` through `koral.primitives.ring_n()`, and its LVS schematic
`netlists/koral_ring_n.spice` is generated from the same placement record.

The contents of the cell are given in the following table.

| Item   | Value                                                                                                                                |
|--------|--------------------------------------------------------------------------------------------------------------------------------------|
| Device | one sg13_hv_pmos, w = 2 um, l = 1 um, ng = 1                                                                                         |
| Ring   | n-well ring (n+ tap in NWell, the device's well), closed Activ and Metal1 frames 0.6 um wide, a row of contacts along each side, vdd |

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port    | Description                          |
|---------|--------------------------------------|
| d, g, s | drain, gate and source of the device |
| vdd     | the ring and the device's bulk       |

## 3. Layout and proof

The cell has no electrical bench, since it holds only the ring and its test device. The layout
results are given in the following table. Every run named is `bash .ci/run` on a clean clone of the
commit given, which runs `signoff run signoff/primitives.toml` and ended in SIGNOFF PASS. The run at
73905ce was held to two cores (`taskset -c 0,1 bash .ci/run`).

| Check                        | Result                            | Run              |
|------------------------------|-----------------------------------|------------------|
| DRC                          | no violation                      | 10ff89a, 73905ce |
| LVS                          | 1 device and 4 ports match        | 10ff89a, 73905ce |
| Extraction                   | 1.99 fF and 6 resistors of wiring | 73905ce          |
| Area (koral_ring_n.area_um2) | 57.72 um2                         | 73905ce          |

The geometric proof (`python -m koral.proof koral_ring_n`, bench proof_ring_n) reads the GDS with the
intent `cells/koral_ring_n.proof.toml`, which asks for one n-well ring on vdd. Its row is given in the
following table.

| Row               | Figure                  | Value | Limit     | Run              |
|-------------------|-------------------------|-------|-----------|------------------|
| nwell_ring_closed | proof_ring_n.open_rings | 0     | at most 0 | 10ff89a, 73905ce |
