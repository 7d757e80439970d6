* ----------------------------------------------------------------------
* cfd_frontend.spice: comparator and attenuator, the CFD front end
* ----------------------------------------------------------------------
.include cfd_comparator.spice
.include cfd_attenuator.spice

.subckt cfd_frontend dly pk ref outp outn iref t0 t1 t2 t3 ts vdd vss

* attenuator: the peak detector's output about the reference, halved
XATT pk att ref vss cfd_attenuator

* comparator: the delayed pulse against the attenuated peak
XCMP dly att outp outn iref t0 t1 t2 t3 ts vdd vss cfd_comparator

.ends cfd_frontend
