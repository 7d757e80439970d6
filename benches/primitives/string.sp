* koral_string: systematic tap-fraction error, err_pct (architecture, section 1.3)
* The string across reference + 0.5 V, the reference (bot) at vdd/2, the tap unloaded.
* f = (V(tap) - V(bot)) / (V(top) - V(bot)); err_pct = 100 (f - 0.5) / 0.5. By hand:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b string.sp
.lib cornerRES.lib res_typ
.include ../../netlists/koral_string.spice
.param vdd=3.3
.param fnom=0.5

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
