thr_dac settle: full-scale code steps, 0 to 255 and back, 50 fF on out
* ----------------------------------------------------------------------
* settle.sp: settling to 0.5 LSB after a full-scale step
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../dac/thr_dac.spice

.param vdd = 3.3

* step times; each window is twice the 2000 ns limit. The edges are 0.5 ns:
* with 1 ns, ngspice stops at ff (-40 C) as the code passes 1.08 V
* (timestep too small at xdut.xladder.n_1), with 1.1 ns and 2 ns too, and
* at ss both give the same figure ("Threshold DAC sizing study", section 4)
.param t_up   = 100n
.param t_down = 4.1u
.param t_end  = 8.1u
.param edge   = 0.5n
.csparam t_up   = {t_up}
.csparam t_down = {t_down}
.csparam t_end  = {t_end}

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
Vdd  vdd  0  {vdd}
Vtop top  0  {vdd}
Vbot bot  0  0

* all bits together: code 0, 255 at t_up, 0 at t_down
Vcode code 0 PWL(0 0 {t_up} 0 {t_up + edge} {vdd} {t_down} {vdd} {t_down + edge} 0)

Xdut top bot code code code code code code code code out vdd 0 thr_dac
Cload out 0 50f

* pivots down to 1e-20, as in the ladder bench: at ss, -40 C, the initial
* .op fell into gmin stepping for over 10 minutes with the default 1e-13
.option pivtol=1e-20

* the complements at code 0, as in the ladder bench
.nodeset v(xdut.b0b)={vdd} v(xdut.b1b)={vdd} v(xdut.b2b)={vdd} v(xdut.b3b)={vdd}
.nodeset v(xdut.b4b)={vdd} v(xdut.b5b)={vdd} v(xdut.b6b)={vdd} v(xdut.b7b)={vdd}

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
setcs sourcepath = ( $sourcepath ../.. )
tran 1n $&t_end 0 10n
rusage time

* copies in a plot of their own
set tran_plot = $curplot
let t = time
let o = v(out)
let lsb = (v(top)[0] - v(bot)[0]) / 512
setplot new
let t = {$tran_plot}.t
let o = {$tran_plot}.o
let tol = 0.5 * {$tran_plot}.lsb
let n = length(t)
let idx = vector(n)

* final values: the last point before the step down, and the end
let up_win = (t gt t_up) & (t lt t_down)
let dn_win = t gt t_down
let i_final = vecmax((t lt t_down) * idx)
let final_up = o[$&i_final]
let i_last = n - 1
let final_dn = o[$&i_last]

* last point outside the band in each window
let i_up = vecmax(up_win * (abs(o - final_up) gt tol) * idx)
let i_dn = vecmax(dn_win * (abs(o - final_dn) gt tol) * idx)
if (i_up < 1) | (i_dn < 1)
  echo Error: settle: a step left out inside its band at every point
  quit 1
end

* its crossing of the band, linear between points; unsettled at a window's end
let t_up_last = t[$&i_up]
if i_up < i_final
  let j_up = i_up + 1
  let e0 = abs(o[$&i_up] - final_up)
  let e1 = abs(o[$&j_up] - final_up)
  let t_up_last = t[$&i_up] + (t[$&j_up] - t[$&i_up]) * (e0 - tol) / (e0 - e1)
end
let t_dn_last = t[$&i_dn]
if i_dn < i_last
  let j_dn = i_dn + 1
  let e0 = abs(o[$&i_dn] - final_dn)
  let e1 = abs(o[$&j_dn] - final_dn)
  let t_dn_last = t[$&i_dn] + (t[$&j_dn] - t[$&i_dn]) * (e0 - tol) / (e0 - e1)
end
let t_settle_up_ns = (t_up_last - t_up) * 1e9
let t_settle_dn_ns = (t_dn_last - t_down) * 1e9
let t_settle_ns = t_settle_up_ns
if t_settle_dn_ns > t_settle_up_ns
  let t_settle_ns = t_settle_dn_ns
end
print t_settle_up_ns
print t_settle_dn_ns
print t_settle_ns
.endc
.end
