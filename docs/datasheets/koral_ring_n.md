# koral_ring_n: standalone n-well ring

Drawn by `cells/koral_ring_n.py` through `koral.primitives.ring_n()`; schematic for LVS
`netlists/koral_ring_n.spice`. The ring encloses one device so that LVS has something to match
(finding R2 of "Design review of the Koral plan").

## Ports

| Port | Meaning |
|---|---|
| d, g, s | drain, gate and source of the device |
| vdd | the ring and the device's bulk |

## Devices and placement

| Item | Value |
|---|---|
| Device | one sg13_hv_pmos, w = 2 um, l = 1 um, ng = 1 |
| Ring | n-well ring (n+ tap in NWell, the device's well), closed Activ and Metal1 frames 0.6 um wide, a row of contacts along each side, net vdd |
| Area | 57.72 um2 (signoff's koral_ring_n.area_um2) |

## Figures

Run: `bash .ci/run` on a clean clone of commit 10ff89a (`signoff run signoff/primitives.toml`,
SIGNOFF PASS): DRC clean, LVS 1 device and 4 ports matched, nwell_ring_closed (proof_ring_n.open_rings) = 0
(limit at most 0). Proof intent `cells/koral_ring_n.proof.toml`: one nwell ring on vdd.
There is no electrical bench: the cell is a ring and its test device.
