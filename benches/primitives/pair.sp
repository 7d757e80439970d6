* koral_pair systematic offset
* ----------------------------------------------------------------------
* pair.sp: systematic input offset of koral_pair
* ----------------------------------------------------------------------
* Run from this folder:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b pair.sp
.lib cornerMOShv.lib mos_tt
.include ../../netlists/koral_pair.spice
.param vdd=3.3
.param itail=20u rload=20k

Vdd vdd 0 {vdd}
Itail vdd tail {itail}
Vcm cm 0 {vdd/2}

* Differential drive split equally about the common mode
Vid vid 0 0
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Xdut inp inn dp dn tail vdd koral_pair

* Equal ideal loads, so equal drain currents give equal drain voltages
Rloadp dp 0 {rload}
Rloadn dn 0 {rload}

.control
* Coarse sweep over +-100 mV, then a 10 uV sweep around the crossing
dc Vid -0.1 0.1 1m
meas dc vos_coarse when v(dp)=v(dn)
let lo = vos_coarse - 2m
let hi = vos_coarse + 2m
dc Vid $&lo $&hi 10u
meas dc vos_v when v(dp)=v(dn)
let vos_mv = vos_v * 1000
print vos_mv
.endc
.end
