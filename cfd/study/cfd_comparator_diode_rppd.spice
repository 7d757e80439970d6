* ----------------------------------------------------------------------
* cfd_comparator_diode_rppd.spice: study candidate, nmos diode beside an rppd load
* ----------------------------------------------------------------------
.include cfd_stage_diode_rppd.spice

.subckt cfd_comparator inp inn outp outn iref t0 t1 t2 t3 ts vdd vss

* constant-gm bias
* XG1 is one pair finger and XG2..XG5 four more over XRS, so a pair finger's
* gm follows 1/XRS.
XG1  pb    pb    vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1
XG2  nb    pb    rs  rs  sg13_hv_pmos w=2.5u l=0.4u ng=1
XG3  nb    pb    rs  rs  sg13_hv_pmos w=2.5u l=0.4u ng=1
XG4  nb    pb    rs  rs  sg13_hv_pmos w=2.5u l=0.4u ng=1
XG5  nb    pb    rs  rs  sg13_hv_pmos w=2.5u l=0.4u ng=1
XRS  vdd   rs    vss     rppd w=1u l=80u b=0
XG6  nb    nb    vss vss sg13_hv_nmos w=2u l=2u ng=1
XG7  pb    nb    vss vss sg13_hv_nmos w=2u l=2u ng=1

* tail reference, each tail finger at twice the loop current
XG8  pbias nb    vss vss sg13_hv_nmos w=2u l=2u ng=1
XP1  pbias pbias vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* start-up
* XK1 is a weak pull-up that always conducts; it lifts nb through XK3
* until the loop holds its own current and XK2 pulls su below XK3's
* threshold.
XK1  su    vss   vdd vdd sg13_hv_pmos w=0.6u l=20u ng=1
XK2  su    su    vss vss sg13_hv_nmos w=2u l=1u ng=1
XK3  pb    su    nb  vss sg13_hv_nmos w=1u l=1u ng=1

* cascade
X1   inp inn   o1p o1n   pbias vdd vss cfd_stage_diode_rppd
X2   o1p o1n   o2p o2n   pbias vdd vss cfd_stage_diode_rppd
X3   o2p o2n   o3p o3n   pbias vdd vss cfd_stage_diode_rppd
X4   o3p o3n   o4p o4n   pbias vdd vss cfd_stage_diode_rppd
X5   o4p o4n   outp outn pbias vdd vss cfd_stage_diode_rppd

* trim reference, from the bench's current
XN1  iref  iref  vss vss sg13_hv_nmos w=1u l=2u ng=1

* trim sinks, binary weighted
XU1  sink0 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU2  sink1 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU3  sink1 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU4  sink2 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU5  sink2 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU6  sink2 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU7  sink2 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU8  sink3 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU9  sink3 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU10 sink3 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU11 sink3 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU12 sink3 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU13 sink3 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU14 sink3 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1
XU15 sink3 iref vss vss sg13_hv_nmos w=0.6u l=16u ng=1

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

.ends cfd_comparator
