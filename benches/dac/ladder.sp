thr_dac ladder: INL and DNL of the 256 taps, ladder current
* ----------------------------------------------------------------------
* ladder.sp: tap voltages against the ideal ladder, one .op
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../dac/thr_dac.spice

.param vdd = 3.3

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
Vdd  vdd  0  {vdd}
Vtop top  0  {vdd}
Vbot bot  0  0

* code 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 0

Xdut top bot b0 b1 b2 b3 b4 b5 b6 b7 out vdd 0 thr_dac

* KLU in place of Sparse 1.3, this ngspice's default: Sparse lost 13 of 40
* samples' .op at slow_cold (ss, -40 C), and KLU solves all 40 with no
* stepping in 0.17 to 0.31 s. KLU sets a .nodeset only on a node that
* already has a diagonal entry in the matrix.
.option klu

* the complements at code 0: from all-zero the whole tree starts on and the
* .op falls into gmin stepping (20 s at tt, sample 1); with these 0.5 s
.nodeset v(xdut.b0b)={vdd} v(xdut.b1b)={vdd} v(xdut.b2b)={vdd} v(xdut.b3b)={vdd}
.nodeset v(xdut.b4b)={vdd} v(xdut.b5b)={vdd} v(xdut.b6b)={vdd} v(xdut.b7b)={vdd}

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( top bot out )
op
rusage time
source benches/cfd/dc_guard.ctl

* the loop runs in a plot of its own: a let in the op plot's 2000 vectors costs 9 ms
set op_plot = $curplot
let v_top = v(top)
let v_bot = v(bot)
let i_top = i(vtop)
setplot new

* every tap against Vbot + (Vtop - Vbot)(256 + k)/512
let lsb = ({$op_plot}.v_top - {$op_plot}.v_bot) / 512
let tap = vector(256)
let k = 0
while k < 256
  let tap[k] = {$op_plot}.xdut.tap{$&k}
  let k = k + 1
end
let ideal = {$op_plot}.v_bot + lsb * (256 + vector(256))
let inl = abs(tap - ideal) / lsb
let step = tap[1,255] - tap[0,254]
let dnl = abs(step - lsb) / lsb
let tap0_dev_lsb = (tap[0] - ideal[0]) / lsb
let inl_lsb = vecmax(inl)
let dnl_lsb = vecmax(dnl)
let i_ladder_ua = -{$op_plot}.i_top * 1e6
print tap0_dev_lsb
print inl_lsb
print dnl_lsb
print i_ladder_ua
.endc
.end
