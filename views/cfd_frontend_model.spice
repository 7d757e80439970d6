* ----------------------------------------------------------------------
* cfd_frontend_model.spice: front end on the Verilog-A model
* ----------------------------------------------------------------------
* Needs build/views/cfd_frontend.osdi loaded (osdi in .spiceinit, or
* pre_osdi). Ports as cfd/cfd_frontend.spice; the attenuator and the
* comparator are one module, cfd_frontend_model.
.model cfd_frontend_fit cfd_frontend_model

.subckt cfd_frontend dly pk ref outp outn iref t0 t1 t2 t3 ts vdd vss
N1 dly pk ref outp outn iref t0 t1 t2 t3 ts vdd vss cfd_frontend_fit
.ends cfd_frontend
