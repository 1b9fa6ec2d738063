gate load of the switch pair
* ------------------------------------------------------------------------------
* gateload.sp                 charge drawn by the switch pair's gate nets
* ------------------------------------------------------------------------------

* ---- parameters ----------------------------------------------------------------
.param vcm  = 0.6
.param ramp = 100n
.csparam supply = {vdd}

* ---- sources -------------------------------------------------------------------
* Each gate net falls over one ramp while the other is held low, as in the
* sampler, where the two are never high together.
vdd   vdd        0  {vdd}
vin   in         0  {vcm}
vgate gate       0  pwl(0 {vdd} 1u {vdd} {1u + ramp} 0)
vdum  gate_dummy 0  pwl(0 0 3u 0 3.1u {vdd} 5u {vdd} {5u + ramp} 0)

* ---- device under test ---------------------------------------------------------
xdut  in in outp outn gate gate_dummy 0 gh_swpair
choldp outp 0 1p
choldn outn 0 1p

* ---- control -------------------------------------------------------------------
.control
tran 1n 6u 0 2n
meas tran q_gate  integ i(vgate) from=0.9u to=1.5u
meas tran q_dummy integ i(vdum) from=4.9u to=5.5u
let cg_gate_ff  = q_gate / supply * 1e15
let cg_dummy_ff = q_dummy / supply * 1e15
print cg_gate_ff cg_dummy_ff
.endc

.end
