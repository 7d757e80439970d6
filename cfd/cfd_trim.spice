* ----------------------------------------------------------------------
* cfd_trim.spice: offset trim of the comparator's first stage
* ----------------------------------------------------------------------
.subckt cfd_trim iref t0 t1 t2 t3 ts o1p o1n vdd vss

* trim reference, ten fingers
* The reference's fingers are a third of a unit's length, so that short
* units carry about 1/32 of iref each, and a code step is two units. The
* length ratio also keeps the step's rise from ff to ss that the long
* units gave before.
XN1  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN2  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN3  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN4  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN5  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN6  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN7  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN8  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN9  iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1
XN10 iref  iref  vss vss sg13_hv_nmos w=0.6u l=1u ng=1

* trim sinks, binary weighted
XU1  sink0 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU2  sink0 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU3  sink1 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU4  sink1 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU5  sink1 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU6  sink1 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU7  sink2 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU8  sink2 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU9  sink2 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU10 sink2 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU11 sink2 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU12 sink2 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU13 sink2 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU14 sink2 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU15 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU16 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU17 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU18 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU19 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU20 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU21 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU22 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU23 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU24 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU25 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU26 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU27 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU28 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU29 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1
XU30 sink3 iref vss vss sg13_hv_nmos w=0.6u l=3.1u ng=1

* trim switches
* The code t3..t0 sinks 0 to 15 steps of about 0.6 uA from one output of
* stage 1, o1n while ts is high and o1p while it is low. Pulling o1n down
* moves the trip point negative.
XS0  trim  t0    sink0 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XS1  trim  t1    sink1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XS2  trim  t2    sink2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XS3  trim  t3    sink3 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSN  o1n   ts    trim  vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSP  o1p   tsb   trim  vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XIP  tsb   ts    vdd   vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
XIN  tsb   ts    vss   vss sg13_hv_nmos w=0.6u l=0.45u ng=1

.ends cfd_trim
