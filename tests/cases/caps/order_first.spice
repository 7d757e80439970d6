* ----------------------------------------------------------------------
* order_first.spice: three nets of unequal load, largest written first
* ----------------------------------------------------------------------
.subckt order_first big mid small vss
Cw0 big vss 9e-15
Cw1 mid vss 6e-15
Cw2 small vss 4e-15
.ends order_first
