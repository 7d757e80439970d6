* ----------------------------------------------------------------------
* koral_ring_n.spice: generated netlist, do not edit
* ----------------------------------------------------------------------
* Written by koral.netlist from the placement record (make primitives).
* Pattern A, devices 1, dummies 0.
.subckt koral_ring_n d g s vdd
XA1 d g s vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends koral_ring_n