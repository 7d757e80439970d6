* ----------------------------------------------------------------------
* garbled_value.spice: a capacitor value that is not a number
* ----------------------------------------------------------------------
.subckt garbled_value a b
Cw0 a b 1e-15
Cw1 a b 1.2.3e-15
.ends garbled_value
