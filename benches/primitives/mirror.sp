* koral_mirror current-ratio error
* ----------------------------------------------------------------------
* mirror.sp: systematic current-ratio error of koral_mirror
* ----------------------------------------------------------------------
* Run from this folder:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b mirror.sp
.lib cornerMOShv.lib mos_tt
.include ../../netlists/koral_mirror.spice
.param vdd=3.3
.param iref=20u

Vdd vdd 0 {vdd}
Iref vdd ref {iref}
Xdut ref out 0 koral_mirror

* The output is held at v(ref) by an ideal buffer to give both sides the same
* drain-source voltage. Vsense reads the output current.
Eout hold 0 ref 0 1
Vsense hold out 0

.control
op
* ratio of output to reference units in the pattern (DABBAD, 2 to 2)
let ratio = 1
let iout = i(vsense)
let err_pct = 100 * (iout / (ratio * @iref[dc]) - 1)
print err_pct
.endc
.end
