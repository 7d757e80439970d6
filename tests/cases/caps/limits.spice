* ----------------------------------------------------------------------
* limits.spice: nodes at the 14 fF budget and 0.01 fF either side
* ----------------------------------------------------------------------
.subckt limits at under over vss
Cw0 at vss 7.3e-15
Cw1 at__label0xn0 vss 6.7e-15
Cw2 under vss 1.399e-14
Cw3 over vss 1.401e-14
.ends limits
