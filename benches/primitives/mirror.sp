* koral_mirror: systematic current-ratio error, err_pct (architecture, section 1.3)
* An ideal reference current into ref; the output held at the input's gate voltage, so that both
* sides see the same drain-source voltage. err_pct = 100 (Iout / (ratio Iref) - 1). By hand:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b mirror.sp
.lib cornerMOShv.lib mos_tt
.include ../../netlists/koral_mirror.spice
.param vdd=3.3
.param iref=20u

Vdd vdd 0 {vdd}
Iref vdd ref {iref}
Xdut ref out 0 koral_mirror
* The output follows v(ref) through an ideal buffer; Vsense measures the output current.
Eout hold 0 ref 0 1
Vsense hold out 0

.control
op
* ratio: output units over reference units of the cell's pattern (DABBAD: 2 over 2)
let ratio = 1
let iout = i(vsense)
let err_pct = 100 * (iout / (ratio * @iref[dc]) - 1)
print err_pct
.endc
.end
