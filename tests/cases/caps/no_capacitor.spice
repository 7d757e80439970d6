* ----------------------------------------------------------------------
* no_capacitor.spice: a subcircuit that holds no capacitor
* ----------------------------------------------------------------------
.subckt no_capacitor a b
Rw0 a b 0.5
.ends no_capacitor
