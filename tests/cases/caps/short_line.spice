* ----------------------------------------------------------------------
* short_line.spice: a capacitor line with too few fields
* ----------------------------------------------------------------------
.subckt short_line a b
Cw0 a b 1e-15
Cw1 a 1e-15
.ends short_line
