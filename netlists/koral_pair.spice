* ----------------------------------------------------------------------
* koral_pair.spice: generated netlist, do not edit
* ----------------------------------------------------------------------
* Written by koral.netlist from the placement record (make primitives).
* Pattern DABBAD/DBAABD, devices 12, dummies 4.
.subckt koral_pair inp inn dp dn tail vdd
XD1 vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XA1 dp inp tail vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XB1 dn inn tail vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XB2 dn inn tail vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XA2 dp inp tail vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XD2 vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XD3 vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XB3 dn inn tail vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XA3 dp inp tail vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XA4 dp inp tail vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XB4 dn inn tail vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XD4 vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends koral_pair