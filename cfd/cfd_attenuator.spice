* ----------------------------------------------------------------------
* cfd_attenuator.spice: f = 0.5 rppd divider about the reference
* ----------------------------------------------------------------------
.subckt cfd_attenuator in out ref vss

* upper half, in to out
XRA1 in     upper1 vss rppd w=4u l=8u b=0
XRA2 upper1 out    vss rppd w=4u l=8u b=0

* lower half, out to ref
XRB1 out    lower1 vss rppd w=4u l=8u b=0
XRB2 lower1 ref    vss rppd w=4u l=8u b=0

.ends cfd_attenuator
