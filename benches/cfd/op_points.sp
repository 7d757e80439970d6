cfd_comparator operating point for the hand estimates
* ----------------------------------------------------------------------
* op_points.sp: stage gm, load, pole and trim step
* ----------------------------------------------------------------------
* Not a sign-off bench. Run from this folder:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b op_points.sp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cfd/cfd_comparator.spice
.param vdd=3.3
.param iref=10u

Vdd  vdd 0   {vdd}
Iref vdd iref {iref}
Vcm  cm  0   {vdd/2}
Vid  vid 0   dc 0 ac 1
Einp inp cm  vid 0  0.5
Einn inn cm  vid 0 -0.5
Vt0  t0   0   0
Vtup tup  0   0
Vts  ts   0   0
Xdut inp inn outp outn iref t0 tup tup tup ts vdd 0 cfd_comparator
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
set trip = $&trip
alter Vid dc = $trip

* stage 2, one input finger and its load
op
source benches/cfd/dc_guard.ctl
let finger_gm_us  = 1e6 * @n.xdut.x2.xa1.nsg13_hv_pmos[gm]
let finger_id_ua  = 1e6 * @n.xdut.x2.xa1.nsg13_hv_pmos[ids]
let finger_gds_us = 1e6 * @n.xdut.x2.xa1.nsg13_hv_pmos[gds]
* four fingers a side, as cfd_stage.spice draws them
let fingers       = 4
let load_kohm     = v(xdut.o2n) / (fingers * finger_id_ua) * 1e3
let out_cm_v      = v(xdut.o2n)
print finger_gm_us finger_id_ua finger_gds_us load_kohm out_cm_v

* stage 2 tail, whose headroom the output common mode of stage 1 sets
let tail2_headroom_v = v(vdd) - v(xdut.x2.tail)
print tail2_headroom_v

* constant-gm loop: its reference finger and resistor
let ref_gm_us  = 1e6 * @n.xdut.xbias.xg1.nsg13_hv_pmos[gm]
let loop_ua    = 1e6 * @n.xdut.xbias.xg1.nsg13_hv_pmos[ids]
let rs_kohm    = 1e3 * (v(vdd) - v(xdut.xbias.rs)) / loop_ua
print ref_gm_us loop_ua rs_kohm

* stage 1 tail, drain-source voltage above its saturation voltage
let tail1_sat_margin_v = abs(@n.xdut.x1.xt1.nsg13_hv_pmos[vds]) - @n.xdut.x1.xt1.nsg13_hv_pmos[vdss]
print tail1_sat_margin_v

* trim step and full scale, input-referred through stage 1's gm
let side_gm_ms = 4e3 * @n.xdut.x1.xa1.nsg13_hv_pmos[gm]
set side_gm = "$&side_gm_ms"
alter Vts dc = $&v(vdd)
alter Vt0 dc = $&v(vdd)
op
source benches/cfd/dc_guard.ctl
let trim_step_ua = 1e6 * @n.xdut.xtrim.xsn.nsg13_hv_nmos[ids]
let trim_step_mv = trim_step_ua / $side_gm
print trim_step_ua trim_step_mv
alter Vtup dc = $&v(vdd)
op
source benches/cfd/dc_guard.ctl
let trim_full_ua = 1e6 * @n.xdut.xtrim.xsn.nsg13_hv_nmos[ids]
let trim_full_mv = trim_full_ua / $side_gm
print trim_full_ua trim_full_mv
alter Vts dc = 0
alter Vt0 dc = 0
alter Vtup dc = 0

* stage 2 gain and pole, and the cascade's gain
op
source benches/cfd/dc_guard.ctl
ac dec 100 1k 10g
let stage2 = mag((v(xdut.o2p) - v(xdut.o2n)) / (v(xdut.o1p) - v(xdut.o1n)))
meas ac stage2_gain find stage2 at=1k
let corner = stage2_gain / sqrt(2)
meas ac stage2_pole_hz when stage2=corner fall=1
let cascade = db(v(outp) - v(outn))
meas ac cascade_gain_db find cascade at=1k
.endc
.end
