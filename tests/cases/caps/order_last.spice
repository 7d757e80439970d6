* ----------------------------------------------------------------------
* order_last.spice: three nets of unequal load, largest written last
* ----------------------------------------------------------------------
.subckt order_last big mid small vss
Cw0 small vss 4e-15
Cw1 mid vss 6e-15
Cw2 big vss 9e-15
.ends order_last
