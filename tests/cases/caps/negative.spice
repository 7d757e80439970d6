* ----------------------------------------------------------------------
* negative.spice: a capacitor of negative value
* ----------------------------------------------------------------------
.subckt negative a b
Cw0 a b -1e-15
.ends negative
