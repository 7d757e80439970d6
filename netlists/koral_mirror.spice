* ----------------------------------------------------------------------
* koral_mirror.spice: generated netlist, do not edit
* ----------------------------------------------------------------------
* Written by koral.netlist from the placement record (make primitives).
* Pattern DABBAD, devices 6, dummies 2.
.subckt koral_mirror ref out vss
XD1 vss vss vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XA1 ref ref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XB1 out ref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XB2 out ref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XA2 ref ref vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XD2 vss vss vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends koral_mirror