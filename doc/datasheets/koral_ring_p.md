# koral_ring_p: standalone p-tap ring

## 1. Description

koral_ring_p is a closed p-tap ring on vss around one sg13_hv_nmos of w = 2 um, l = 1 um, ng = 1. The
device is there so that LVS has something to match, because signoff refuses an analog cell whose
schematic holds no device (finding R2 of "Design review of the Koral plan"). The cell is drawn by
`cells/koral_ring_p.py` through `koral.primitives.ring_p()`, and its LVS schematic
`netlists/koral_ring_p.spice` is generated from the same placement record.

The contents of the cell are given in the following table.

| Item   | Value                                                                                                         |
|--------|---------------------------------------------------------------------------------------------------------------|
| Device | one sg13_hv_nmos, w = 2 um, l = 1 um, ng = 1                                                                  |
| Ring   | p-tap ring (Activ in pSD), closed Activ and Metal1 frames 0.6 um wide, a row of contacts along each side, vss |

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port    | Description                          |
|---------|--------------------------------------|
| d, g, s | drain, gate and source of the device |
| vss     | the ring and the device's bulk       |

## 3. Layout and proof

The cell has no electrical bench, since it holds only the ring and its test device. The layout
results are given in the following table. Every run named is `bash .ci/run` on a clean clone of the
commit given, which runs `signoff run signoff/primitives.toml` and ended in SIGNOFF PASS. The run at
73905ce was held to two cores (`taskset -c 0,1 bash .ci/run`).

| Check                        | Result                            | Run              |
|------------------------------|-----------------------------------|------------------|
| DRC                          | no violation                      | 10ff89a, 73905ce |
| LVS                          | 1 device and 4 ports match        | 10ff89a, 73905ce |
| Extraction                   | 1.22 fF and 4 resistors of wiring | 73905ce          |
| Area (koral_ring_p.area_um2) | 57.72 um2                         | 73905ce          |

The geometric proof (`python -m koral.proof koral_ring_p`, bench proof_ring_p) reads the GDS with the
intent `cells/koral_ring_p.proof.toml`, which asks for one p-tap ring on vss. Its row is given in the
following table.

| Row              | Figure                  | Value | Limit     | Run              |
|------------------|-------------------------|-------|-----------|------------------|
| ptap_ring_closed | proof_ring_p.open_rings | 0     | at most 0 | 10ff89a, 73905ce |
