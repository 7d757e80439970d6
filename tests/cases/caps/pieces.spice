* ----------------------------------------------------------------------
* pieces.spice: split nets, suffixed values and continuations
* ----------------------------------------------------------------------
.subckt pieces inp inn outp outn pbias vss
X0 outn__label3xt0 inp__label0xt0 tail__label5xt0 tail__label5xt0 sg13_hv_pmos w=2.5u l=0.4u pre_layout=0
X1 outp__label2xt0 inn__label1xt0 tail__label5xt1 tail__label5xt0 sg13_hv_pmos w=2.5u l=0.4u pre_layout=0
Rw0 outp outp__label2xn0 0.2337
Rw1 outp__label2xn0 outp__label2xt0 0.5

* outp to outn
Cw0 outp__label2xn0 outn__label3xn0 2e-15
Cw1 outp__label2xt0 outn 1.5f

* inside outp
Cw2 outp__label2xn0 outp__label2xt0 4e-15

* inputs
Cw3 inp__label0xt0 inn__label1xt0 0.001p
Cw4 outp inp__label0xn0 0.5e-15

* ground and supplies
Cw5 outp__label2xt0 vss 3e-15
Cw6 outn__label3xt0 0 0.000002n
Cw7 inn GND 1e-9u

* tail
Cw8 inp__label0xt0
+ tail__label5xt1
+ 2.5e-12m
Cw9 tail__label5xt0 vss 10E-15
.ends pieces
