full-scale settling of the single-ended track-and-hold
* ------------------------------------------------------------------------------
* settle_se.sp                settling error and time constant of gh_th_se
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias  = 100n
.param t_no   = 0.5u
.param low    = 0.4
.param high   = 0.8
.param nudge  = 5m

* ---- sources -------------------------------------------------------------------
* The input sits at 0.4 V when phi falls at 25 us and rises to 0.8 V in the
* middle of the hold, so tracking from 50 us has to charge the node up the
* whole single-ended range to the top, where the switch conducts least. In
* the third period the input is nudged down by 5 mV from 108 us to 116 us,
* which gives the time constant at 0.8 V.
vdd   vdd   0  {vdd}
vin   in    0  pwl(0 {low} 37.5u {low} 37.501u {high}
+                 108u {high} 108.0001u {high - nudge} 116u {high - nudge} 116.0001u {high})
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* The test current is zero in the transient and is swept only in the DC run.
itest out   0  dc 0

* ---- device under test ---------------------------------------------------------
xdut  in out phi phid ibias vdd 0 gh_th_se

* ---- control -------------------------------------------------------------------
.control
* As in settle.sp, the nudge needs a tight reltol for the time constant.
option reltol=1e-5
tran 0.1n 118u 0 5n

* settling error 2 us after tracking starts against the value 1 us before phi
* falls, both as residues about a coarse reading (meas keeps seven digits)
meas tran coarse find v(out) at=74u
let residue = v(out) - coarse
meas tran start  find residue at=52u
meas tran final  find residue at=74u
let settle_mv = abs(start - final) * 1e3

* time constant of out at 0.8 V, 20 % to 80 % of the nudge
meas tran before find v(out) at=107.9u
meas tran after  find v(out) at=109.9u
let low_mark  = before + 0.2 * (after - before)
let high_mark = before + 0.8 * (after - before)
meas tran t_low  when v(out)=$&low_mark  cross=1 from=108u to=109u
meas tran t_high when v(out)=$&high_mark cross=1 from=108u to=109u
let tau_ns = (t_high - t_low) / ln(4) * 1e9
print settle_mv tau_ns

* on-resistance of the switch at 0.8 V, by a DC test current with the input
* swept to 0.8 V; phi is high at the operating point, and the two signs cancel
* the hold node's leakage
dc itest -50n 50n 50n vin 0.8 0.8 0.1
let ron_kohm = (v(out)[0] - v(out)[2]) / 100n / 1e3
print ron_kohm
.endc

.end
