* Koral primitives operating points
* ----------------------------------------------------------------------
* op_points.sp: gm/Id of one mirror and one pair finger
* ----------------------------------------------------------------------
* Operating points behind the datasheets' estimates of the Monte Carlo
* sigmas, on the schematic netlists at tt. This deck is not a sign-off bench.
* Run from this folder:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b op_points.sp
.lib cornerMOShv.lib mos_tt
.include ../../netlists/koral_mirror.spice
.include ../../netlists/koral_pair.spice
.param vdd=3.3

Vdd vdd 0 {vdd}

* Mirror with a 20 uA reference
Iref vdd ref 20u
Xmirror ref out 0 koral_mirror
Eout out 0 ref 0 1

* Pair with a 20 uA tail, inputs at vdd/2
Itail vdd tail 20u
Vcm cm 0 {vdd/2}
Xpair cm cm dp dn tail vdd koral_pair
Rloadp dp 0 20k
Rloadn dn 0 20k

.control
op
let mirror_gm_over_id = @n.xmirror.xa1.nsg13_hv_nmos[gm] / @n.xmirror.xa1.nsg13_hv_nmos[ids]
let pair_gm_over_id = @n.xpair.xa1.nsg13_hv_pmos[gm] / @n.xpair.xa1.nsg13_hv_pmos[ids]
print mirror_gm_over_id pair_gm_over_id
.endc
.end
