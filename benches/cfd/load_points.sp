cfd_comparator operating point of a diode-loaded study stage
* ----------------------------------------------------------------------
* load_points.sp: diode load's gm and current, stage 2
* ----------------------------------------------------------------------
* Not a sign-off bench: for the study's candidates whose loads hold a
* diode XDA, with signoff sim -D candidate=FILE. Run from this folder:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b load_points.sp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cfd/study/cfd_comparator_diode_rppd.spice
.param vdd=3.3
.param iref=10u

Vdd  vdd 0   {vdd}
Iref vdd iref {iref}
Vcm  cm  0   {vdd/2}
Vid  vid 0   dc 0 ac 1
Einp inp cm  vid 0  0.5
Einn inn cm  vid 0 -0.5
Vt0  t0   0   0
Xdut inp inn outp outn iref t0 t0 t0 t0 t0 vdd 0 cfd_comparator
Cp   outp 0  20f
Cn   outn 0  20f

.control
set num_threads=1
* The shunt and dc_guard.ctl keep a non-physical DC branch out of the
* estimates. The guard is found two folders up.
option rshunt=1e12
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( outp outn xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.o3p xdut.o3n xdut.o4p xdut.o4n )

* trip point
dc Vid -0.4 0.4 5m
source benches/cfd/dc_guard.ctl
meas dc coarse when v(outp)=v(outn)
let lo = coarse - 10m
let hi = coarse + 10m
dc Vid $&lo $&hi 10u
source benches/cfd/dc_guard.ctl
meas dc trip when v(outp)=v(outn)
alter Vid dc = $&trip

* stage 2, one input finger and the diode on the same output
op
source benches/cfd/dc_guard.ctl
let finger_gm_us  = 1e6 * @n.xdut.x2.xa1.nsg13_hv_pmos[gm]
let finger_id_ua  = 1e6 * @n.xdut.x2.xa1.nsg13_hv_pmos[ids]
let finger_gds_us = 1e6 * @n.xdut.x2.xa1.nsg13_hv_pmos[gds]
let diode_gm_us   = 1e6 * @n.xdut.x2.xda.nsg13_hv_nmos[gm]
let diode_gds_us  = 1e6 * @n.xdut.x2.xda.nsg13_hv_nmos[gds]
let diode_id_ua   = 1e6 * @n.xdut.x2.xda.nsg13_hv_nmos[ids]
let out_cm_v      = v(xdut.o2n)
print finger_gm_us finger_id_ua finger_gds_us diode_gm_us diode_gds_us diode_id_ua out_cm_v
.endc
.end
