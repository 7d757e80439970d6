# The project's review table

One row for each finding of "Design review of the Koral plan", saying which test or run covers it
now, or that it is still open and which step of the plan ("Koral: architecture and plan", section 3)
will cover it.

| # | Finding | Covered now by | Status |
|---|---|---|---|
| R1 | The proof bench must read `$SIGNOFF_NETLIST` | koral/proof.py reads `$SIGNOFF_NETLIST` and fails unless every intent net is in it; tests/test_proof.py::test_intent_net_absent_from_netlist_fails and ::test_no_netlist_fails; bench proof_pair gives values for pair_centroid, pair_dummies and pair_ring in `signoff run signoff/primitives.toml` (bash .ci/run on a clean clone, commit 194598d) | covered |
| R2 | A standalone ring cell needs a device for LVS | koral_ring_p (one hv nmos in the p-tap ring) and koral_ring_n (one hv pmos in the n-well ring): lvs passed, 1 device and 4 ports each, in `signoff run signoff/primitives.toml` (bash .ci/run on a clean clone, commit 10ff89a); tests/test_mirror_string.py::test_standalone_rings_hold_one_device | covered |
| R3 | Slot pitch from the widest leaf, leaves centred; finger widths on 0.1 um | tests/test_tiler.py (equal centroids for unequal widths, both orders; pitch from the widest leaf); tests/test_patterns.py (finger width off 0.1 um refused). The stage patches and the +-400 mV trip search belong to the CFD | partly open: step 4 (stage patches, trip search) |
| R4 | `make primitives` must always rebuild | Makefile: `primitives` is phony; the faults check of `signoff run signoff/primitives.toml` caught aabb_tiler, ring_gap and no_dummies, each rebuilt by `make primitives` in signoff's copy (bash .ci/run on a clean clone, commit 194598d) | covered for the primitives; make cfd is not written yet (step 4) |
| R5 | A cell not drawn yet carries `layout = ""` | signoff/primitives.toml listed only drawn cells in each step: SIGNOFF OPEN at commits 57700c7 and 194598d, SIGNOFF PASS at commit 10ff89a with all five primitives drawn (bash .ci/run on a clean clone) | covered for the primitives; signoff/cfd.toml is not written yet (step 4) |
| R6 | Trunks of a differential pair span both nets' taps | koral/router.py spans a declared pair's trunks over both nets' taps; no test or proof measures it yet | open: step 5 (side_by_side_pct, pair_apart) |
| R7 | Loads that follow the tail bias, so half_tail can fail the delay | nothing yet | open: step 4 |
| R8 | One line per finger; 200-sample sizing study | koral_pair's netlist has one X line per drawn finger (ng = 1); the CFD study is not done | open: step 4 |
| R9 | Gain at ss with inputs at vdd/2 | nothing yet | open: step 4 |
| R10 | CI budget on 2 cores | bash .ci/run on a clean clone on this 8-core machine: about 1 minute at commit 57700c7, 35 s at commit 10ff89a, 57 s at commit 9d1be8e held to two cores with `taskset -c 0,1` | open: read at each landing; the CFD sign-off is not built |
