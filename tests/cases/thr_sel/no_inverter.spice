* ----------------------------------------------------------------------
* no_inverter.spice: no thr_inv, only another subcircuit
* ----------------------------------------------------------------------
.subckt thr_buf in out vdd vss
XN out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XP out in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends thr_buf
