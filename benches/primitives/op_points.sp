* Operating points behind the datasheets' hand estimates of the Monte Carlo sigmas: gm/Id of one
* finger of koral_mirror (20 uA reference) and of koral_pair (20 uA tail, inputs at vdd/2), on the
* schematic netlists at tt. Not a sign-off bench. By hand, from this folder:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b op_points.sp
.lib cornerMOShv.lib mos_tt
.include ../../netlists/koral_mirror.spice
.include ../../netlists/koral_pair.spice
.param vdd=3.3

Vdd vdd 0 {vdd}
Iref vdd ref 20u
Xmirror ref out 0 koral_mirror
Eout out 0 ref 0 1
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
