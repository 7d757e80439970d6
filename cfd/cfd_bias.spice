* ----------------------------------------------------------------------
* cfd_bias.spice: constant-gm bias and start-up of the comparator
* ----------------------------------------------------------------------
.subckt cfd_bias pbias vdd vss

* constant-gm loop
* XG1 is one pair finger and XG2..XG5 four more over XRS, so a pair finger's
* gm follows 1/XRS and the stage gain is a ratio of rppd resistors.
XG1  pb    pb    vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1
XG2  nb    pb    rs  rs  sg13_hv_pmos w=2.5u l=0.4u ng=1
XG3  nb    pb    rs  rs  sg13_hv_pmos w=2.5u l=0.4u ng=1
XG4  nb    pb    rs  rs  sg13_hv_pmos w=2.5u l=0.4u ng=1
XG5  nb    pb    rs  rs  sg13_hv_pmos w=2.5u l=0.4u ng=1

* loop resistor, drawn as four segments in series
* Four 19.8 um segments give the resistance of one 80 um line (20.62 kohm at
* res_typ), their eight heads included.
XRS1 vdd   rsm1  vss     rppd w=1u l=19.8u b=0
XRS2 rsm1  rsm2  vss     rppd w=1u l=19.8u b=0
XRS3 rsm2  rsm3  vss     rppd w=1u l=19.8u b=0
XRS4 rsm3  rs    vss     rppd w=1u l=19.8u b=0

* loop mirror, two fingers a device
XG6A nb    nb    vss vss sg13_hv_nmos w=1u l=2u ng=1
XG6B nb    nb    vss vss sg13_hv_nmos w=1u l=2u ng=1
XG7A pb    nb    vss vss sg13_hv_nmos w=1u l=2u ng=1
XG7B pb    nb    vss vss sg13_hv_nmos w=1u l=2u ng=1

* tail reference, each tail finger at twice the loop current
XG8A pbias nb    vss vss sg13_hv_nmos w=1u l=2u ng=1
XG8B pbias nb    vss vss sg13_hv_nmos w=1u l=2u ng=1
XP1  pbias pbias vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* start-up
* XK1 is a weak pull-up that always conducts; it lifts nb through XK3
* until the loop holds its own current and XK2 pulls su below XK3's
* threshold.
XK1  su    vss   vdd vdd sg13_hv_pmos w=0.6u l=20u ng=1
XK2  su    su    vss vss sg13_hv_nmos w=2u l=1u ng=1
XK3  pb    su    nb  vss sg13_hv_nmos w=1u l=1u ng=1

.ends cfd_bias
