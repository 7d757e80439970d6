cfd_comparator offset: trip point of the cascade, vos_mv
* ----------------------------------------------------------------------
* offset.sp: comparator trip point, coarse then fine DC sweep
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cfd/cfd_comparator.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vdd   = 3.3
.param iref  = 10u

* trim code t3..t0 and side ts, found by the search below; search = 0
* leaves every trim input low and measures the untrimmed trip point
.param trim0  = 0
.param trim1  = 0
.param trim2  = 0
.param trim3  = 0
.param side   = 0
.param search = 1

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

* corner temperature and the search switch, read back in .control
Btemp  corner 0 v=temper
Rtemp  corner 0 1k
Vsrch  srch   0 {search}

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
op
source benches/cfd/dc_guard.ctl
set corner_temp = "$&v(corner)"
set corner_vdd  = "$&v(vdd)"
let searching = v(srch)

* Trim search, once a sample, at 27 C and 3.3 V with the input at zero.
* Side first, then each magnitude bit from the top: a bit stays set unless
* it flips the sign of the untrimmed output. The code is then held while
* the supply and temperature go back to the corner's.
if searching > 0.5
  option temp=27
  alter Vdd dc = 3.3
  alter Vcm dc = 1.65
  op
  source benches/cfd/dc_guard.ctl
  let untrimmed = v(outp) - v(outn)
  set untrimmed = "$&untrimmed"
  if untrimmed > 0
    alter Vts dc = 0
    let side_code = 0
  else
    alter Vts dc = 3.3
    let side_code = 1
  end
  set side_code = "$&side_code"
  let code = 0
  set code = "$&code"
  foreach bit 3 2 1 0
    alter Vt$bit dc = 3.3
    op
    source benches/cfd/dc_guard.ctl
    let flipped = (v(outp) - v(outn)) * $untrimmed
    if flipped < 0
      alter Vt$bit dc = 0
    else
      let code = $code + 2 ^ $bit
      set code = "$&code"
    end
  end
  option temp=$corner_temp
  alter Vdd dc = $corner_vdd
  let half_vdd = $corner_vdd / 2
  alter Vcm dc = $&half_vdd
  let trim_code = $code
  let trim_side = $side_code
  print trim_code trim_side
end

* Three sweeps, each over more than one step of the last either side of
* its crossing: 20 mV over the whole range, then 1 mV, then 50 uV, about a
* hundredth of the cascade's linear input range. Each analysis opens a
* plot of its own, so the windows are carried as variables.
dc Vid -0.4 0.4 20m
source benches/cfd/dc_guard.ctl
meas dc trip_coarse when v(outp)=v(outn)
set coarse = "$&trip_coarse"

let lo = $coarse - 25m
let hi = $coarse + 25m
dc Vid $&lo $&hi 1m
source benches/cfd/dc_guard.ctl
meas dc trip_middle when v(outp)=v(outn)
set middle = "$&trip_middle"

let lo = $middle - 1.5m
let hi = $middle + 1.5m
dc Vid $&lo $&hi 50u
source benches/cfd/dc_guard.ctl
meas dc trip when v(outp)=v(outn)

let vos_mv = trip * 1000
print vos_mv
.endc
.end
