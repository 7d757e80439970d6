dc_guard case: a DC sweep whose first or last point leaves the rails
* ----------------------------------------------------------------------
* dc_guard_sweep.sp: range guard over every point of a sweep
* ----------------------------------------------------------------------
* The sweep of lift from 0 to 1 moves outp from vstart to vstop in ten
* steps; outn stays at 1 V and the vdd source carries 1 mA.
.param vdd    = 3.3
.param vstart = 0.5
.param vstop  = 1.5

Vdd   vdd  0    {vdd}
Iload vdd  0    1m

Vrail rail 0    {vdd}
Rp    rail outp 10k
Rpg   outp 0    10k
Ip    0    outp {(vstart - vdd / 2) / 5k}
Vlift lift 0    0
Glift 0    outp lift 0 {(vstop - vstart) / 5k}
Rn    rail outn 10k
Rng   outn 0    10k
In    0    outn {(1.0 - vdd / 2) / 5k}

.control
set guard_nets = ( outp outn )
dc Vlift 0 1 0.1
source benches/cfd/dc_guard.ctl
echo dc_guard passed
.endc
.end
