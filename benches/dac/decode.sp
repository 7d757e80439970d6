thr_dac decode: the output against the tap that each code names
* ----------------------------------------------------------------------
* decode.sp: all 256 codes, one .op a code
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../dac/thr_dac.spice

.param vdd = 3.3

* the code's bits, set by the loop below
.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param bit3 = 0
.param bit4 = 0
.param bit5 = 0
.param bit6 = 0
.param bit7 = 0

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
Vdd  vdd  0  {vdd}
Vtop top  0  {vdd}
Vbot bot  0  0

* bits at {vdd} or 0
Vb0 b0 0 {vdd * bit0}
Vb1 b1 0 {vdd * bit1}
Vb2 b2 0 {vdd * bit2}
Vb3 b3 0 {vdd * bit3}
Vb4 b4 0 {vdd * bit4}
Vb5 b5 0 {vdd * bit5}
Vb6 b6 0 {vdd * bit6}
Vb7 b7 0 {vdd * bit7}

Xdut top bot b0 b1 b2 b3 b4 b5 b6 b7 out vdd 0 thr_dac

* KLU is used in place of Sparse 1.3, which this ngspice takes by default.
* At slow_cold (ss, -40 C) Sparse sent every code's .op into gmin stepping
* and lost code 17, and KLU runs all 256 codes without stepping (314 s).
* Note that KLU sets a .nodeset only on a node that already has a diagonal
* entry in the matrix.
.option klu

* Sparse 1.3 takes pivots down to 1e-20: at ff, -40 C, the off switches'
* conductances reorder the matrix at every iteration with the default 1e-13
* (1.7 s an .op against 0.3 s)
.option pivtol=1e-20

* the complements of the code's bits
.nodeset v(xdut.b0b)={vdd * (1 - bit0)} v(xdut.b1b)={vdd * (1 - bit1)}
.nodeset v(xdut.b2b)={vdd * (1 - bit2)} v(xdut.b3b)={vdd * (1 - bit3)}
.nodeset v(xdut.b4b)={vdd * (1 - bit4)} v(xdut.b5b)={vdd * (1 - bit5)}
.nodeset v(xdut.b6b)={vdd * (1 - bit6)} v(xdut.b7b)={vdd * (1 - bit7)}

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
.control
* A .dc sweep of the code falls into gmin stepping at its first point,
* where the complements' .nodeset is not held (over 100 s at tt), and an .op
* started from the previous code's solution takes 11 to 20 s; each code's .op
* from its own .nodeset takes 0.1 to 0.8 s, and the reset that sets it about
* 0.8 s
* ("Threshold DAC sizing study", section 5).
setcs sourcepath = ( $sourcepath ../.. )
set guard_nets = ( top bot out b0 b1 b2 b3 b4 b5 b6 b7 )

* worst code, kept in the const plot across the runs
setplot const
let err_lsb = -1
let code_worst = -1
let codes_run = 0

let k = 0
while k < 256
  let b = 0
  while b < 8
    let bit = floor(k / 2^b) - 2 * floor(k / 2^(b + 1))
    alterparam bit$&b = $&bit
    let b = b + 1
  end
  reset
  op
  source benches/cfd/dc_guard.ctl

  * out against tap k of this run
  let lsb = (v(top) - v(bot)) / 512
  let err = abs(v(out) - v(xdut.tap$&k)) / lsb
  if err > const.err_lsb
    let const.err_lsb = err
    let const.code_worst = k
  end
  let const.codes_run = const.codes_run + 1
  destroy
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
print err_lsb
.endc
.end
