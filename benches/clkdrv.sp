clock drivers into the gate load of the switch pair
* ------------------------------------------------------------------------------
* clkdrv.sp                   edges and bias current of gh_clkdrv
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias = 100n
.param t_no  = 0.5u
.param vcm   = 0.6
.csparam supply = {vdd}

* ---- sources -------------------------------------------------------------------
vdd   vdd   0  {vdd}
vin   in    0  {vcm}
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
xdut  phi phid ibias gate gate_dummy vdd 0 gh_clkdrv

* The switch pair with its hold capacitors is the load of both gate nets.
xload in in outp outn gate gate_dummy 0 gh_swpair
choldp outp 0 1p
choldn outn 0 1p

* ---- control -------------------------------------------------------------------
* phi falls at 25 us and rises at 50 us; phid is high from 25 us + t_no to
* 50 us - t_no. Edges are 90 % to 10 % times scaled to the full swing.
.control
tran 1n 52u 0 5n
let high = 0.9 * supply
let low  = 0.1 * supply
meas tran fall_gate  trig v(gate) val=$&high fall=1 targ v(gate) val=$&low fall=1
meas tran rise_gate  trig v(gate) val=$&low rise=1 targ v(gate) val=$&high rise=1
meas tran fall_dummy trig v(gate_dummy) val=$&high fall=1 targ v(gate_dummy) val=$&low fall=1
meas tran rise_dummy trig v(gate_dummy) val=$&low rise=1 targ v(gate_dummy) val=$&high rise=1
* slope of the gate net over the range where the switch opens for inputs of
* 0.4 V to 0.8 V, 1.7 V to 1.2 V (from 80 mV below a lower supply), and the
* full-swing ramp of that slope
let top = min(1.7, supply - 0.08)
meas tran open_fall trig v(gate) val=$&top fall=1 targ v(gate) val=1.2 fall=1
meas tran idd avg i(vdd) from=10u to=20u
meas tran lift max v(gate) from=26u to=49u
let fall_gate_ns  = fall_gate / 0.8 * 1e9
let rise_gate_ns  = rise_gate / 0.8 * 1e9
let fall_dummy_ns = fall_dummy / 0.8 * 1e9
let rise_dummy_ns = rise_dummy / 0.8 * 1e9
let idd_bias_ua   = -idd * 1e6
let gate_lift_mv  = lift * 1e3
let slope_gate_v_per_us = (top - 1.2) / open_fall * 1e-6
let edge_opening_ns = supply / slope_gate_v_per_us * 1e3
print fall_gate_ns rise_gate_ns fall_dummy_ns rise_dummy_ns idd_bias_ua gate_lift_mv
print slope_gate_v_per_us edge_opening_ns
.endc

.end
