* ----------------------------------------------------------------------
* cfd_stage_diode_bleed.spice: study stage, nmos diode loads and bleed sinks
* ----------------------------------------------------------------------
.subckt cfd_stage_diode_bleed inp inn outp outn pbias nb vdd vss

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
* Each diode carries the side's current less the bleed, two fingers
* mirrored from the bias loop's nb (8.7 uA each at tt), so that the
* diode's gm sets the gain and the bleed lowers the output common mode.
XDA  outn outn  vss  vss  sg13_hv_nmos w=0.6u l=0.45u ng=1
XDB  outp outp  vss  vss  sg13_hv_nmos w=0.6u l=0.45u ng=1
XLA1 outn nb    vss  vss  sg13_hv_nmos w=2u l=2u ng=1
XLA2 outn nb    vss  vss  sg13_hv_nmos w=2u l=2u ng=1
XLB1 outp nb    vss  vss  sg13_hv_nmos w=2u l=2u ng=1
XLB2 outp nb    vss  vss  sg13_hv_nmos w=2u l=2u ng=1

.ends cfd_stage_diode_bleed
