* ----------------------------------------------------------------------
* no_subckt.spice: capacitors with no subcircuit around them
* ----------------------------------------------------------------------
Cw0 a b 1e-15
