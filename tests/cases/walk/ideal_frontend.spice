* ----------------------------------------------------------------------
* ideal_frontend.spice: ideal front end for the walk bench's tests
* ----------------------------------------------------------------------
.param vos = 0

.subckt cfd_frontend dly pk ref outp outn iref t0 t1 t2 t3 ts vdd vss

* attenuator, f = 0.5 about ref
Eatt att 0 value = {v(ref) + 0.5 * (v(pk) - v(ref))}

* comparator without delay, its trip point vos above att, with a gain low
* enough for the bench's 20 ps points to resolve the crossing
Bout outp vss v = {v(vdd) / 2 + 0.5 * tanh(20 * (v(dly) - v(att) - vos))}
Bbar outn vss v = {v(vdd) / 2 - 0.5 * tanh(20 * (v(dly) - v(att) - vos))}

* the reference current's load
Rref iref vss 100k

.ends cfd_frontend
