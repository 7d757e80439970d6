# Koral releases

No release has been cut. A release is cut only when signoff/pending holds no row, and the list
still holds the rows named below. This record gives what each planned release contains on main,
and what keeps it open.

## 1. Contents

The releases of "Koral: architecture and plan", section 3, are listed below with their state at
commit 86b9e69, and release 0.4's at commit ab45051.

| Release | Contents                                                                 | State on main                         |
|---------|--------------------------------------------------------------------------|---------------------------------------|
| 0.1     | the primitives koral_pair, koral_mirror, koral_string, koral_ring_p and koral_ring_n, their proof and benches | `signoff run signoff/primitives.toml` ends SIGNOFF PASS |
| 0.2     | the comparator (five stages, bias, trim) and the attenuator on their extracted netlists, the planted faults | every row met; SIGNOFF OPEN with half_tail on the list |
| 0.3     | the front end cfd_frontend (area and walk after extraction) and its hand-over views | area and walk met; the views as section 2 gives |
| 0.4     | the threshold DAC, its ladder and mux                                    | schematic, benches and both faults; inl, dnl, decode, settling and ladder_current met on the schematic at tt, ss and ff ("Threshold DAC sizing study", section 7); the ladder thr_ladder drawn and through drc, lvs, pex and its own proof rows, and its extracted netlist run in the ladder and settle benches ("Threshold DAC sizing study", section 9); the mux and the DAC as a whole not drawn, so no extracted DAC row, no DAC proof and no area |
| 0.5     | the peak detector with its reset                                         | not built                             |
| 0.6     | the anode pixel array, its charge amplifier and shift register           | not built                             |

## 2. What is open

The rows of signoff/pending that keep releases 0.2 and 0.3 open are listed below. Release 0.4's
rows wait for the DAC's layout, but for dac:faults:short_element, which signoff's faults check can't
judge (a tool: row); the rows of releases 0.5 and 0.6 stand for blocks that are not built.

| Row                              | Reason                                                             |
|----------------------------------|--------------------------------------------------------------------|
| cfd:faults:half_tail             | out of reach after three recorded attempts: with rppd loads half_tail lowers gm, not R C, and leaves the 10 mV delay at 2.372 ns at ss against the 3 ns limit ("Comparator sizing study", sections 7, 9 and 14.3) |
| handover:cfd_frontend:veriloga   | the model's front-end module, run in the walk deck at tt, misses the extracted walk by -20.4 % against 20 % and the triggers at 200 and 500 mV by +10.2 and +11.8 % against 10 % ("cfd_frontend: front end of the constant-fraction discriminator", section 6.1) |

Besides the pending list, two of the project's own budgets are not met. The comparator's first
inter-stage node carries 18.6 fF against the 14 fF wiring budget of design review R18, and the
dispersion at ss is 1.468 ns against the 1.40 ns goal (the limit is 1.5 ns). The front end's area
is 16,261 um2 against the 15,000 um2 goal (the limit is 20,000 um2).
