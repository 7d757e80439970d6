* ----------------------------------------------------------------------
* variant_stage.spice: a stage with tail fingers of two widths
* ----------------------------------------------------------------------
.subckt variant_stage inp inn outp outn pbias vdd vss

* tail
XT1  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT2  tail pbias vdd  vdd  sg13_hv_pmos w=6.4u l=0.5u ng=1

* pair and loads, which keep their widths
XA1  outn inp   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XB1  outp inn   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XRA  outn vss   vss       rppd w=0.5u l=16.5u b=0
XRB  outp vss   vss       rppd w=0.5u l=16.5u b=0

.ends variant_stage
