cfd_comparator supply: supply current and stage 1 tail headroom
* ----------------------------------------------------------------------
* supply.sp: comparator supply current at trip +- 100 mV
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cfd/cfd_comparator.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd   = 3.3
.param iref  = 10u

* trim code t3..t0 and side ts, all low: no trim current
.param trim0 = 0
.param trim1 = 0
.param trim2 = 0
.param trim3 = 0
.param side  = 0

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
Vdd  vdd  0    {vdd}
Iref vdd  iref {iref}
Vcm  cm   0    {vdd/2}

* differential input about vdd/2
Vid  vid  0    0
Einp inp  cm   vid 0  0.5
Einn inn  cm   vid 0 -0.5

* trim inputs
Vt0  t0   0    {trim0 * vdd}
Vt1  t1   0    {trim1 * vdd}
Vt2  t2   0    {trim2 * vdd}
Vt3  t3   0    {trim3 * vdd}
Vts  ts   0    {side * vdd}

Xdut inp inn outp outn iref t0 t1 t2 t3 ts vdd 0 cfd_comparator

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
* A 1 TOhm shunt on every node keeps DC solutions off a non-physical
* branch (nodes at tens to hundreds of volts, an ampere from vdd), and
* dc_guard.ctl stops the run if one is still reached. By hand the guard is
* found from the project's root, two folders up.
option rshunt=1e12
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( outp outn xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.o3p xdut.o3n xdut.o4p xdut.o4n )
* The coarse crossing lies within one 2 mV step of the true one, so a
* window of 1.25 steps either side always holds it.
let step = 2m
let half = 1.25 * step

* coarse sweep
dc Vid -0.4 0.4 $&step
source benches/cfd/dc_guard.ctl
meas dc trip_coarse when v(outp)=v(outn)

* fine sweep
let lo = trip_coarse - half
let hi = trip_coarse + half
dc Vid $&lo $&hi 10u
source benches/cfd/dc_guard.ctl
meas dc trip when v(outp)=v(outn)

* Each op opens a plot of its own, so the levels are kept as variables.
let below = trip - 0.1
let above = trip + 0.1
set below = $&below
set above = $&above
set trip  = $&trip

* Current out of the source's positive node, so the reference is included.
alter Vid dc = $below
op
source benches/cfd/dc_guard.ctl
let idd_ma = -1000 * i(vdd)
print idd_ma

alter Vid dc = $above
op
source benches/cfd/dc_guard.ctl
let idd_ma = -1000 * i(vdd)
print idd_ma

* tail headroom with the pair balanced
alter Vid dc = $trip
op
source benches/cfd/dc_guard.ctl
let tail1_headroom_v = v(vdd) - v(xdut.x1.tail)
print tail1_headroom_v
.endc
.end
