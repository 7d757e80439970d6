* koral_string fraction error
* ----------------------------------------------------------------------
* string.sp: systematic tap-fraction error of koral_string
* ----------------------------------------------------------------------
* Run from this folder:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b string.sp
.lib cornerRES.lib res_typ
.include ../../netlists/koral_string.spice
.param vdd=3.3
.param fnom=0.5

* Reference (bot) at vdd/2, top 0.5 V above it, tap unloaded
Vdd vdd 0 {vdd}
Vref bot 0 {vdd/2}
Vin top bot 0.5
Xdut top tap bot 0 koral_string

.control
op
let f = (v(tap) - v(bot)) / (v(top) - v(bot))
let err_pct = 100 * (f - 0.5) / 0.5
print err_pct
.endc
.end
