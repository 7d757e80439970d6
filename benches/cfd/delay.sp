cfd_comparator delay: propagation delay and dispersion, 5 to 100 mV overdrive
* ----------------------------------------------------------------------
* delay.sp: comparator delay over five overdrives, both edges
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cfd/cfd_comparator.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd   = 3.3
.param iref  = 10u
.param hold  = 6n
.param ramp  = 50p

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

* Vtrip is set to the trip point once it is found. Vstep holds 0 in the
* DC sweeps and plays the overdrive schedule in the transient.
Vtrip vid  step 0
Vstep step 0    dc 0 pwl(
+ 0              -0.1
+ {1*hold}       -0.1    {1*hold+ramp}     5m
+ {2*hold}        5m     {2*hold+ramp}     0.1
+ {3*hold}        0.1    {3*hold+ramp}    -5m
+ {4*hold}       -5m     {4*hold+ramp}    -0.1
+ {5*hold}       -0.1    {5*hold+ramp}     10m
+ {6*hold}        10m    {6*hold+ramp}     0.1
+ {7*hold}        0.1    {7*hold+ramp}    -10m
+ {8*hold}       -10m    {8*hold+ramp}    -0.1
+ {9*hold}       -0.1    {9*hold+ramp}     20m
+ {10*hold}       20m    {10*hold+ramp}    0.1
+ {11*hold}       0.1    {11*hold+ramp}   -20m
+ {12*hold}      -20m    {12*hold+ramp}   -0.1
+ {13*hold}      -0.1    {13*hold+ramp}    50m
+ {14*hold}       50m    {14*hold+ramp}    0.1
+ {15*hold}       0.1    {15*hold+ramp}   -50m
+ {16*hold}      -50m    {16*hold+ramp}   -0.1
+ {17*hold}      -0.1    {17*hold+ramp}    0.1
+ {18*hold}       0.1    {18*hold+ramp}    0.1
+ {19*hold}       0.1    {19*hold+ramp}   -0.1 )

* differential input about vdd/2
Einp inp  cm   vid 0  0.5
Einn inn  cm   vid 0 -0.5

* trim inputs
Vt0  t0   0    {trim0 * vdd}
Vt1  t1   0    {trim1 * vdd}
Vt2  t2   0    {trim2 * vdd}
Vt3  t3   0    {trim3 * vdd}
Vts  ts   0    {side * vdd}

Xdut inp inn outp outn iref t0 t1 t2 t3 ts vdd 0 cfd_comparator
Cloadp outp 0 20f
Cloadn outn 0 20f

* The step is held to 20 ps. Left to its error control alone, ngspice
* takes steps of 200 ps and more, which moves the delays by tens of ps.
.tran 20p {20*hold} 0 20p

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
* A 1 TOhm shunt on every node keeps DC solutions off a non-physical
* branch (nodes at tens to hundreds of volts, an ampere from vdd), and
* dc_guard.ctl stops the run if one is still reached. By hand the guard is
* found from the project's root, two folders up.
option rshunt=1e12
* 100 pA of current tolerance, not 1 pA: at 1 and 10 pA the extracted
* comparator's transient stalled (timestep too small at a breakpoint of the
* input, on the trim side source's branch), and 100 pA is still a
* hundred-thousandth of a finger's current.
option abstol=1e-10
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( outp outn xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.o3p xdut.o3n xdut.o4p xdut.o4n )

* The coarse crossing lies within one 2 mV step of the true one, so a
* window of 1.25 steps either side always holds it.
let step = 2m
let half = 1.25 * step

* coarse sweep
dc Vtrip -0.4 0.4 $&step
source benches/cfd/dc_guard.ctl
meas dc trip_coarse when v(outp)=v(outn)

* fine sweep
let lo = trip_coarse - half
let hi = trip_coarse + half
dc Vtrip $&lo $&hi 10u
source benches/cfd/dc_guard.ctl
meas dc trip when v(outp)=v(outn)

* Transient about the trip point. It saves only the nodes that it measures
* and guards, because every node of the extracted cascade would hold
* gigabytes. Its first point is the DC solution at trip - 100 mV.
alter Vtrip dc = $&trip
set trip = $&trip
save v(inp) v(inn) v(outp) v(outn) v(vdd) i(vdd)
set guard_nets = ( outp outn )
run
source benches/cfd/dc_guard.ctl
write delay.raw v(inp) v(inn) v(outp) v(outn)

* Edge k of each sense has the k-th smallest overdrive, and
* delay_recompute.py counts the edges in that order.
let vin  = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran tpd_rise_5mv   trig vin val=$trip rise=1 targ vout val=0 rise=1
meas tran tpd_rise_10mv  trig vin val=$trip rise=2 targ vout val=0 rise=2
meas tran tpd_rise_20mv  trig vin val=$trip rise=3 targ vout val=0 rise=3
meas tran tpd_rise_50mv  trig vin val=$trip rise=4 targ vout val=0 rise=4
meas tran tpd_rise_100mv trig vin val=$trip rise=5 targ vout val=0 rise=5
meas tran tpd_fall_5mv   trig vin val=$trip fall=1 targ vout val=0 fall=1
meas tran tpd_fall_10mv  trig vin val=$trip fall=2 targ vout val=0 fall=2
meas tran tpd_fall_20mv  trig vin val=$trip fall=3 targ vout val=0 fall=3
meas tran tpd_fall_50mv  trig vin val=$trip fall=4 targ vout val=0 fall=4
meas tran tpd_fall_100mv trig vin val=$trip fall=5 targ vout val=0 fall=5

* figures in ns
let tpd_10mv_ns = 1e9 * tpd_rise_10mv
print tpd_10mv_ns
let tpd_10mv_ns = 1e9 * tpd_fall_10mv
print tpd_10mv_ns

compose rise values $&tpd_rise_5mv $&tpd_rise_10mv $&tpd_rise_20mv $&tpd_rise_50mv $&tpd_rise_100mv
compose fall values $&tpd_fall_5mv $&tpd_fall_10mv $&tpd_fall_20mv $&tpd_fall_50mv $&tpd_fall_100mv
let dispersion_ns = 1e9 * (vecmax(rise) - vecmin(rise))
print dispersion_ns
let dispersion_ns = 1e9 * (vecmax(fall) - vecmin(fall))
print dispersion_ns
.endc
.end
