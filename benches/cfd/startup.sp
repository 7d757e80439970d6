cfd_comparator start-up: supply ramped from 0 in 1 us
* ----------------------------------------------------------------------
* startup.sp: bias start-up, settled supply current against DC
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cfd/cfd_comparator.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd   = 3.3
.param iref  = 10u
.param ramp  = 1u

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
Vdd  vdd  0    dc {vdd} pwl(0 0 {ramp} {vdd})
Iref vdd  iref {iref}

* inputs follow the supply at half of it; trim code low
Einp inp  0    vdd 0 0.5
Einn inn  0    vdd 0 0.5
Vtrim tlow 0   0

Xdut inp inn outp outn iref tlow tlow tlow tlow tlow vdd 0 cfd_comparator

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
* The shunt and dc_guard.ctl keep a non-physical DC branch from giving the
* reference current. By hand the guard is found two folders up.
option rshunt=1e12
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( outp outn xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.o3p xdut.o3n xdut.o4p xdut.o4n )

* DC operating point at the full supply
op
source benches/cfd/dc_guard.ctl
let dc_ma = -1000 * i(vdd)
set dc_ma = "$&dc_ma"

* The transient starts from the DC solution at t = 0, where the supply is
* 0 V, so every node starts from zero.
tran 10n 3u 0 10n
meas tran settled_a find i(vdd) at=3u
let settled_ma = -1000 * settled_a
let settle_err_pct = 100 * (settled_ma / $dc_ma - 1)
print settled_ma settle_err_pct
.endc
.end
