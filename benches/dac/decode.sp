thr_dac decode: the output against the tap that each code names
* ----------------------------------------------------------------------
* decode.sp: all 256 codes, one .op a code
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

* bits, set by the loop below
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 0

Xdut top bot b0 b1 b2 b3 b4 b5 b6 b7 out vdd 0 thr_dac

* KLU in place of Sparse 1.3, this ngspice's default: at slow_cold (ss,
* -40 C) Sparse lost the first code's .op, and KLU runs all 256 codes with
* no stepping.
.option klu

* Each complement is held toward the level its inverter must give through
* 1 Mohm, set with the bits by alter, in place of a .nodeset: a .nodeset
* needs a reset a code (1.3 s a code at tt against 0.3 s), and an .op
* without either falls into gmin stepping (5 to 8 s a code). At the solution
* a holder carries leakage only; over 1 nA its inverter gives another level.
Vhold0 hold0 0 {vdd}
Vhold1 hold1 0 {vdd}
Vhold2 hold2 0 {vdd}
Vhold3 hold3 0 {vdd}
Vhold4 hold4 0 {vdd}
Vhold5 hold5 0 {vdd}
Vhold6 hold6 0 {vdd}
Vhold7 hold7 0 {vdd}
Rhold0 hold0 xdut.b0b 1meg
Rhold1 hold1 xdut.b1b 1meg
Rhold2 hold2 xdut.b2b 1meg
Rhold3 hold3 xdut.b3b 1meg
Rhold4 hold4 xdut.b4b 1meg
Rhold5 hold5 xdut.b5b 1meg
Rhold6 hold6 xdut.b6b 1meg
Rhold7 hold7 xdut.b7b 1meg
.csparam vdd = {vdd}

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( top bot out b0 b1 b2 b3 b4 b5 b6 b7 )
* worst code, kept in the const plot across the runs
setplot const
let err_lsb = -1
let code_worst = -1
let codes_run = 0
let hold_na = 0
let k = 0
while k < 256
  let b = 0
  while b < 8
    let bit = floor(k / 2^b) - 2 * floor(k / 2^(b + 1))
    let level = vdd * bit
    let complement = vdd * (1 - bit)
    alter vb$&b dc = $&level
    alter vhold$&b dc = $&complement
    let b = b + 1
  end
  op
  source benches/cfd/dc_guard.ctl

  * holders
  let b = 0
  while b < 8
    let current = abs(i(vhold$&b)) * 1e9
    if current > const.hold_na
      let const.hold_na = current
    end
    let b = b + 1
  end
  if const.hold_na > 1
    echo Error: decode: at code $&k a complement's holder carries $&const.hold_na nA, so its inverter gives another level
    quit 1
  end

  * out against tap k of this run
  let lsb = (v(top) - v(bot)) / 512
  let err = abs(v(out) - v(xdut.tap$&k)) / lsb
  if err > const.err_lsb
    let const.err_lsb = err
    let const.code_worst = k
  end
  let const.codes_run = const.codes_run + 1
  destroy all
  setplot const
  let k = k + 1
end
rusage time
if codes_run < 256
  echo Error: decode: the loop ran fewer than 256 codes
  quit 1
end
print codes_run
print code_worst
print hold_na
print err_lsb
.endc
.end
