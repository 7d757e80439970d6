* ----------------------------------------------------------------------
* cfd_stage_diode_rppd.spice: study stage, nmos diode beside each rppd load
* ----------------------------------------------------------------------
.subckt cfd_stage_diode_rppd inp inn outp outn pbias vdd vss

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

* loads
* The rppd carries most of the side's current and sets the output common
* mode; the diode beside it conducts above its threshold, so its share of
* the load conductance follows the tail current.
XDA  outn outn  vss  vss  sg13_hv_nmos w=0.6u l=0.45u ng=1
XDB  outp outp  vss  vss  sg13_hv_nmos w=0.6u l=0.45u ng=1
XRA  outn vss   vss       rppd w=0.5u l=36u b=0
XRB  outp vss   vss       rppd w=0.5u l=36u b=0

.ends cfd_stage_diode_rppd
