* ----------------------------------------------------------------------
* variant_comparator.spice: a two-stage chain for the study's copies
* ----------------------------------------------------------------------
.include variant_stage.spice

.subckt cfd_comparator inp inn outp outn pbias vdd vss
X1   inp inn   o1p o1n   pbias vdd vss variant_stage
X2   o1p o1n   outp outn pbias vdd vss variant_stage
.ends cfd_comparator
