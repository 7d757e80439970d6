* ----------------------------------------------------------------------
* cfd_comparator_model.spice: comparator on the Verilog-A model
* ----------------------------------------------------------------------
* Needs build/views/cfd_frontend.osdi loaded (osdi in .spiceinit, or
* pre_osdi). The hierarchy is the schematic's, so that the benches' labelled
* nets xdut.o1p to xdut.o4n and xdut.x1.tail exist. Stage 1 holds the
* offset, the model's default; the other stages have none.
.model cfd_stage_trip cfd_stage_model
.model cfd_stage_next cfd_stage_model offset=0
.model cfd_bias_fit   cfd_bias_model

.subckt cfd_stage_cell inp inn outp outn vdd vss
N1 inp inn outp outn vdd vss cfd_stage_next
* The model has no tail: the net is held at vdd, so the headroom reads 0.
Rtail tail vdd 1
.ends cfd_stage_cell

.subckt cfd_stage_first inp inn outp outn vdd vss
N1 inp inn outp outn vdd vss cfd_stage_trip
Rtail tail vdd 1
.ends cfd_stage_first

.subckt cfd_comparator inp inn outp outn iref t0 t1 t2 t3 ts vdd vss

* bias and supply
NBIAS iref vdd vss cfd_bias_fit

* cascade
X1   inp inn   o1p o1n   vdd vss cfd_stage_first
X2   o1p o1n   o2p o2n   vdd vss cfd_stage_cell
X3   o2p o2n   o3p o3n   vdd vss cfd_stage_cell
X4   o3p o3n   o4p o4n   vdd vss cfd_stage_cell
X5   o4p o4n   outp outn vdd vss cfd_stage_cell

.ends cfd_comparator
