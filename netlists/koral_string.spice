* ----------------------------------------------------------------------
* koral_string.spice: generated netlist, do not edit
* ----------------------------------------------------------------------
* Written by koral.netlist from the placement record (make primitives).
* Pattern DABBAABBAD, devices 10, dummies 2.
.subckt koral_string top tap bot vss
XD1 vss vss vss rppd w=2u l=10u b=0 m=1
XA1 top upper1 vss rppd w=2u l=10u b=0 m=1
XB1 tap lower1 vss rppd w=2u l=10u b=0 m=1
XB2 lower2 lower1 vss rppd w=2u l=10u b=0 m=1
XA2 upper2 upper1 vss rppd w=2u l=10u b=0 m=1
XA3 upper2 upper3 vss rppd w=2u l=10u b=0 m=1
XB3 lower2 lower3 vss rppd w=2u l=10u b=0 m=1
XB4 bot lower3 vss rppd w=2u l=10u b=0 m=1
XA4 tap upper3 vss rppd w=2u l=10u b=0 m=1
XD2 vss vss vss rppd w=2u l=10u b=0 m=1
.ends koral_string