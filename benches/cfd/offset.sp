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

* search switch, read back in .control
Vsrch  srch   0 {search}

* Starting point of every DC solution. Without it the ideal reference
* current into the trim's diode-connected reference throws Newton's first
* steps far off, and each solution at 27 C and -40 C falls into gmin
* stepping (about 1.5 s of the extracted comparator). The values are the
* reference's gate and the stages' common mode; the solution is the same.
.nodeset v(iref)=1.05
.nodeset v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
.nodeset v(xdut.o3p)=0.6 v(xdut.o3n)=0.6 v(xdut.o4p)=0.6 v(xdut.o4n)=0.6
.nodeset v(outp)=0.6 v(outn)=0.6

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
* A 1 TOhm shunt on every node keeps DC solutions off a non-physical
* branch (nodes at tens to hundreds of volts, an ampere from vdd), and
* dc_guard.ctl stops the run if one is still reached. By hand the guard is
* found from the project's root, two folders up. From the nodeset the
* direct iteration can take up to about 150 steps, past ngspice's 100, so
* itl1 is raised to keep it from falling into gmin stepping.
option rshunt=1e12 itl1=300
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( outp outn xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.o3p xdut.o3n xdut.o4p xdut.o4n )

* corner temperature and supply, read before the search changes them;
* ngspice runs at 27 C where no .temp is given
if $?temp
  set corner_temp = $temp
else
  set corner_temp = 27
end
let corner_vdd = @vdd[dc]
set corner_vdd = "$&corner_vdd"
let searching = @vsrch[dc]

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

* Three sweeps: 20 mV over the whole range, then 2.5 mV over 22.5 mV
* either side of the coarse crossing (one coarse step and a margin), then
* 50 uV, about a hundredth of the cascade's linear input range, over 0.3 mV
* either side of the middle crossing. The middle sweep keeps four points or
* more in the cascade's linear range, so its crossing lies well inside the
* fine window. Each analysis opens a plot of its own, so the windows are
* carried as variables.
dc Vid -0.4 0.4 20m
source benches/cfd/dc_guard.ctl
meas dc trip_coarse when v(outp)=v(outn)
set coarse = "$&trip_coarse"

let lo = $coarse - 22.5m
let hi = $coarse + 22.5m
dc Vid $&lo $&hi 2.5m
source benches/cfd/dc_guard.ctl
meas dc trip_middle when v(outp)=v(outn)
set middle = "$&trip_middle"

let lo = $middle - 0.3m
let hi = $middle + 0.3m
dc Vid $&lo $&hi 50u
source benches/cfd/dc_guard.ctl
meas dc trip when v(outp)=v(outn)

let vos_mv = trip * 1000
print vos_mv
.endc
.end
