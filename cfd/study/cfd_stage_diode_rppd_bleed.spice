* ----------------------------------------------------------------------
* cfd_stage_diode_rppd_bleed.spice: study stage, diode, rppd and bleed loads
* ----------------------------------------------------------------------
.subckt cfd_stage_diode_rppd_bleed inp inn outp outn pbias nb vdd vss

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
* Diode beside the rppd as in cfd_stage_diode_rppd, and two bleed
* fingers mirrored from the bias loop's nb, which starve the diode first
* when the tail current falls.
XDA  outn outn  vss  vss  sg13_hv_nmos w=0.8u l=0.45u ng=1
XDB  outp outp  vss  vss  sg13_hv_nmos w=0.8u l=0.45u ng=1
XRA  outn vss   vss       rppd w=0.5u l=30u b=0
XRB  outp vss   vss       rppd w=0.5u l=30u b=0
XLA1 outn nb    vss  vss  sg13_hv_nmos w=2u l=2u ng=1
XLA2 outn nb    vss  vss  sg13_hv_nmos w=2u l=2u ng=1
XLB1 outp nb    vss  vss  sg13_hv_nmos w=2u l=2u ng=1
XLB2 outp nb    vss  vss  sg13_hv_nmos w=2u l=2u ng=1

.ends cfd_stage_diode_rppd_bleed
