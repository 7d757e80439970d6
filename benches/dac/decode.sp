thr_dac decode: the output against the tap that each code names
* ----------------------------------------------------------------------
* decode.sp: all 256 codes in one .dc sweep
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

* code voltage, 1 V a code, decoded into b0..b7 at {vdd} or 0
Vcode code 0 0
Bb0 b0 0 V = {vdd} * (floor((v(code) + 0.5) / 1)   - 2 * floor((v(code) + 0.5) / 2))
Bb1 b1 0 V = {vdd} * (floor((v(code) + 0.5) / 2)   - 2 * floor((v(code) + 0.5) / 4))
Bb2 b2 0 V = {vdd} * (floor((v(code) + 0.5) / 4)   - 2 * floor((v(code) + 0.5) / 8))
Bb3 b3 0 V = {vdd} * (floor((v(code) + 0.5) / 8)   - 2 * floor((v(code) + 0.5) / 16))
Bb4 b4 0 V = {vdd} * (floor((v(code) + 0.5) / 16)  - 2 * floor((v(code) + 0.5) / 32))
Bb5 b5 0 V = {vdd} * (floor((v(code) + 0.5) / 32)  - 2 * floor((v(code) + 0.5) / 64))
Bb6 b6 0 V = {vdd} * (floor((v(code) + 0.5) / 64)  - 2 * floor((v(code) + 0.5) / 128))
Bb7 b7 0 V = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))

Xdut top bot b0 b1 b2 b3 b4 b5 b6 b7 out vdd 0 thr_dac

* the complements at code 0, as in the ladder bench
.nodeset v(xdut.b0b)={vdd} v(xdut.b1b)={vdd} v(xdut.b2b)={vdd} v(xdut.b3b)={vdd}
.nodeset v(xdut.b4b)={vdd} v(xdut.b5b)={vdd} v(xdut.b6b)={vdd} v(xdut.b7b)={vdd}

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
* A 1 TOhm shunt on every node carries the sweep across each code change,
* where the old complements leave tree nodes between two off switches; its
* load on the taps is picoamperes through the on switches (microvolts).
option rshunt=1e12
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( top bot out b0 b1 b2 b3 b4 b5 b6 b7 )
dc Vcode 0 255 1
rusage time
source benches/cfd/dc_guard.ctl

* the loop runs in a plot of its own, as in the ladder bench
set dc_plot = $curplot
let v_top = v(top)
let v_bot = v(bot)
let v_out = v(out)
let v_code = v(code)
setplot new

* point k is code k; out against tap k at that point
let lsb = ({$dc_plot}.v_top - {$dc_plot}.v_bot) / 512
let out = {$dc_plot}.v_out
let code = {$dc_plot}.v_code
let code_ok = vecmax(abs(code - vector(256))) lt 1e-6
if code_ok < 0.5
  echo Error: decode: the sweep did not give the 256 codes in order
  quit 1
end
let err = vector(256)
let k = 0
while k < 256
  let tap = {$dc_plot}.xdut.tap{$&k}
  let err[k] = abs(out[k] - tap[k]) / lsb[k]
  let k = k + 1
end
let err_lsb = vecmax(err)
print err_lsb
.endc
.end
