cfd_frontend walk: trigger time of MCP pulses from 50 to 500 mV
* ----------------------------------------------------------------------
* walk.sp: front-end timing walk over a 10x amplitude range
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cfd/cfd_frontend.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd       = 3.3
.param iref      = 10u

* MCP pulse after the preamplifier, Eq. (1) of the CFD paper
.param tr        = 0.5n
.param tf        = 2n
.param tpeak     = {tr * tf / (tf - tr) * ln(tf / tr)}
.param peak_norm = {exp(-tpeak / tf) - exp(-tpeak / tr)}

* amplitudes above ref
.param amp1      = 50m
.param amp2      = 100m
.param amp3      = 200m
.param amp4      = 500m

* Pulses start 20 ns apart. By the next crossing a delayed pulse has
* decayed below 1e-4 of its peak, which moves that crossing by under
* 0.1 ps. The comparator is back low 9 ns after its own pulse starts,
* stays low through the peak detector's reset, and att holds it low for
* the 5 ns before the next delayed pulse.
.param delay     = 5n
.param spacing   = 20n
.param first     = 5n
.param start1    = {first}
.param start2    = {first + spacing}
.param start3    = {first + 2 * spacing}
.param start4    = {first + 3 * spacing}
.param stop      = {first + 4 * spacing}

* peak detector reset, ending as the next pulse starts
.param reset     = 200p

* pulse and timing, copied for the control section
.csparam tr        = {tr}
.csparam tf        = {tf}
.csparam peak_norm = {peak_norm}
.csparam delay     = {delay}
.csparam spacing   = {spacing}
.csparam first     = {first}

* ----------------------------------------------------------------------
* Ideal pulse sources
* ----------------------------------------------------------------------
* unit pulse, its held peak and the reset gate
.func mcp(x)  = {(exp(-max(x, 0) / tf) - exp(-max(x, 0) / tr)) / peak_norm}
.func held(x) = {mcp(min(x, tpeak))}
.func gate(x) = {min(max(x / reset, 0), 1)}

* delayed pulse
Bdly dly 0 v = v(ref)
+ + amp1 * mcp(time - start1 - delay)
+ + amp2 * mcp(time - start2 - delay)
+ + amp3 * mcp(time - start3 - delay)
+ + amp4 * mcp(time - start4 - delay)

* peak detector, the undelayed pulse's running maximum
Bpk pk 0 v = v(ref)
+ + amp1 * held(time - start1) * gate(start2 - time)
+ + amp2 * held(time - start2) * gate(start3 - time)
+ + amp3 * held(time - start3) * gate(start4 - time)
+ + amp4 * held(time - start4) * gate(stop - time)

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref {iref}
Vref  ref  0    {vdd/2}

* trim code low
Vtrim tlow 0    0

Xdut dly pk ref outp outn iref tlow tlow tlow tlow tlow vdd 0 cfd_frontend
Cloadp outp 0 20f
Cloadn outn 0 20f

* The step is held to 20 ps. Left to its error control alone, ngspice
* takes steps of 200 ps and more, which moves the crossings by tens of ps.
.tran 20p {stop} 0 20p

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
* The shunt and dc_guard.ctl keep the transient's DC solution, taken with
* the comparator's inputs equal, off a non-physical branch. 100 pA of
* current tolerance, as in the delay bench, where 1 and 10 pA stalled the
* extracted comparator's transient. By hand the guard is found two
* folders up.
option rshunt=1e12
option abstol=1e-10
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( outp outn )

* transient
save v(outp) v(outn) v(vdd) i(vdd)
run
source benches/cfd/dc_guard.ctl

* ideal crossing, by Newton's method from the pulse's start
let thalf = 0
repeat 8
  let thalf = thalf - (exp(-thalf/tf) - exp(-thalf/tr) - peak_norm/2) / (exp(-thalf/tr)/tr - exp(-thalf/tf)/tf)
end

* Each measure's vector is cleared before it is taken, because ngspice
* keeps the old value when a measure fails. A comparator that is not low
* as its delayed pulse starts, or no trigger before the next pulse, stops
* the run.
let vout = v(outp) - v(outn)
let k = 0
foreach figure trig_50mv_ps trig_100mv_ps trig_200mv_ps trig_500mv_ps
  let start = first + k * spacing + delay
  let next = start + spacing - delay

  let level = 1
  meas tran level find vout at=$&start
  if level >= 0
    echo Error: walk: the comparator is not low when the delayed pulse of $figure starts
    quit 1
  end

  let crossing = 0
  meas tran crossing when vout=0 rise=1 td=$&start
  if (crossing <= start) | (crossing >= next)
    echo Error: walk: no trigger from the delayed pulse of $figure
    quit 1
  end

  let $figure = 1e12 * (crossing - start - thalf)
  print $figure
  let k = k + 1
end

* The times go into a vector one by one. compose reads a list of negative
* values as one difference and gave a walk of zero.
let trigger = vector(4)
let trigger[0] = trig_50mv_ps
let trigger[1] = trig_100mv_ps
let trigger[2] = trig_200mv_ps
let trigger[3] = trig_500mv_ps
let walk_ps = vecmax(trigger) - vecmin(trigger)
print walk_ps
.endc
.end
