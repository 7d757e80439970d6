cfd_attenuator fraction: divider fraction error about the reference, ferr_pct
* ----------------------------------------------------------------------
* fraction.sp: attenuator fraction error at ref + 0.5 V
* ----------------------------------------------------------------------
.lib cornerRES.lib res_typ
.include ../../cfd/cfd_attenuator.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd   = 3.3
.param amp   = 0.5

* comparator input, about 15 fF of gate and 13 fF of wiring
.param cload = 28f

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
Vdd  vdd  0    {vdd}
Vref ref  0    {vdd/2}
Vin  in   ref  dc {amp} ac 1

* The load stands for the comparator's input in the ac run only; it draws
* no current at DC, so the fraction is read with the output unloaded.
Cload out 0    {cload}

Xdut in out ref 0 cfd_attenuator

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
* A 1 TOhm shunt on every node, as in every cfd bench. Against the
* divider's few kOhm it moves the fraction by under 1e-6 %.
option rshunt=1e12
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( in out ref )
let fnom = 0.5

* fraction at ref + 0.5 V
op
source benches/cfd/dc_guard.ctl
let f = (v(out) - v(ref)) / (v(in) - v(ref))
let ferr_pct = 100 * (f - fnom) / fnom
let rin_kohm = -(v(in) - v(ref)) / i(vin) / 1000
print ferr_pct
print rin_kohm

* smallest and largest MCP pulse
alter Vin dc = 0.05
op
source benches/cfd/dc_guard.ctl
let f = (v(out) - v(ref)) / (v(in) - v(ref))
let ferr_50mv_pct = 100 * (f - fnom) / fnom
print ferr_50mv_pct

alter Vin dc = 1
op
source benches/cfd/dc_guard.ctl
let f = (v(out) - v(ref)) / (v(in) - v(ref))
let ferr_1v_pct = 100 * (f - fnom) / fnom
print ferr_1v_pct

* Time constant of the output into the load, from the -3 dB point of a
* first-order response. ref has no ac drive, so vm(out) is the fraction.
* The point is taken from the low-frequency fraction, not from fnom, so
* that a wrong fraction still gives a figure.
op
source benches/cfd/dc_guard.ctl
ac dec 50 10meg 1t
let h3db = vm(out)[0] / sqrt(2)
meas ac f3db when vm(out)=$&h3db fall=1
let tau_ps = 1e12 / (2 * pi * f3db)
print tau_ps
.endc
.end
