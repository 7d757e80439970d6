dc_guard case: one operating point with nets set by current sources
* ----------------------------------------------------------------------
* dc_guard_op.sp: range guard on an operating point
* ----------------------------------------------------------------------
* vp and vn are the levels that the current sources force on outp and
* outn; iload is drawn from the vdd source, negative to push current in.
.param vdd   = 3.3
.param vp    = 1.0
.param vn    = 1.0
.param iload = 1m

Vdd   vdd  0    {vdd}
Iload vdd  0    {iload}

* each net on a 10k/10k divider from its own rail, lifted by a source
Vrail rail 0    {vdd}
Rp    rail outp 10k
Rpg   outp 0    10k
Ip    0    outp {(vp - vdd / 2) / 5k}
Rn    rail outn 10k
Rng   outn 0    10k
In    0    outn {(vn - vdd / 2) / 5k}

.control
set guard_nets = ( outp outn )
op
source benches/cfd/dc_guard.ctl
echo dc_guard passed
.endc
.end
