# koral_ring_p: standalone p-tap ring

Drawn by `cells/koral_ring_p.py` through `koral.primitives.ring_p()`; schematic for LVS
`netlists/koral_ring_p.spice`. The ring encloses one device so that LVS has something to match
(finding R2 of "Design review of the Koral plan").

## Ports

| Port | Meaning |
|---|---|
| d, g, s | drain, gate and source of the device |
| vss | the ring and the device's bulk |

## Devices and placement

| Item | Value |
|---|---|
| Device | one sg13_hv_nmos, w = 2 um, l = 1 um, ng = 1 |
| Ring | p-tap ring (Activ in pSD), closed Activ and Metal1 frames 0.6 um wide, a row of contacts along each side, net vss |
| Area | 57.72 um2 (signoff's koral_ring_p.area_um2) |

## Figures

Run: `bash .ci/run` on a clean clone of commit 10ff89a (`signoff run signoff/primitives.toml`,
SIGNOFF PASS): DRC clean, LVS 1 device and 4 ports matched, ptap_ring_closed (proof_ring_p.open_rings) = 0
(limit at most 0). Proof intent `cells/koral_ring_p.proof.toml`: one ptap ring on vss.
There is no electrical bench: the cell is a ring and its test device.
