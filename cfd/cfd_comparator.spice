* ----------------------------------------------------------------------
* cfd_comparator.spice: five-stage comparator, bias and offset trim
* ----------------------------------------------------------------------
.include cfd_stage.spice
.include cfd_bias.spice
.include cfd_trim.spice

.subckt cfd_comparator inp inn outp outn iref t0 t1 t2 t3 ts vdd vss

* bias: the constant-gm loop, the tail reference and the start-up
XBIAS pbias vdd vss cfd_bias

* cascade
X1   inp inn   o1p o1n   pbias vdd vss cfd_stage
X2   o1p o1n   o2p o2n   pbias vdd vss cfd_stage
X3   o2p o2n   o3p o3n   pbias vdd vss cfd_stage
X4   o3p o3n   o4p o4n   pbias vdd vss cfd_stage
X5   o4p o4n   outp outn pbias vdd vss cfd_stage

* offset trim on stage 1's outputs
XTRIM iref t0 t1 t2 t3 ts o1p o1n vdd vss cfd_trim

.ends cfd_comparator
