* ----------------------------------------------------------------------
* wide.spice: thr_inv 30 % wider and longer than the DAC's
* ----------------------------------------------------------------------
.subckt thr_inv in out vdd vss
XN out in vss vss sg13_hv_nmos w=1.3u l=0.5u ng=1
XP out in vdd vdd sg13_hv_pmos w=2.6u l=0.5u ng=1
.ends thr_inv
