* ----------------------------------------------------------------------
* cfd_stage.spice: one open-loop differential stage of the comparator
* ----------------------------------------------------------------------
.subckt cfd_stage inp inn outp outn pbias vdd vss

* tail
XT1  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT2  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT3  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT4  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT5  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT6  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT7  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT8  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1
XT9  tail pbias vdd  vdd  sg13_hv_pmos w=8u l=0.5u ng=1

* input pair, its n-well on the tail
XA1  outn inp   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XA2  outn inp   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XA3  outn inp   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XA4  outn inp   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XB1  outp inn   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XB2  outp inn   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XB3  outp inn   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1
XB4  outp inn   tail tail sg13_hv_pmos w=2.5u l=0.4u ng=1

* loads, each drawn as two segments in series
XRA1 outn mida  vss       rppd w=0.5u l=8.25u b=0
XRA2 mida vss   vss       rppd w=0.5u l=8.25u b=0
XRB1 outp midb  vss       rppd w=0.5u l=8.25u b=0
XRB2 midb vss   vss       rppd w=0.5u l=8.25u b=0

.ends cfd_stage
