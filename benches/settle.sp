full-scale settling of the track-and-hold
* ------------------------------------------------------------------------------
* settle.sp                   settling error and time constant of gh_th_diff
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias  = 100n
.param t_no   = 0.5u
.param vcm    = 0.6
.param swing  = 0.2
.param nudge  = 5m

* ---- sources -------------------------------------------------------------------
* Each input sits at vcm -+ swing (-0.4 V differential) through the first
* period, except for a small differential nudge from 8 us to 16 us that gives
* the time constant. The step to +0.4 V comes in the middle of the hold, and
* tracking resumes when phi rises at 50 us.
vdd   vdd   0  {vdd}
vinp  inp   0  pwl(0 {vcm - swing} 8u {vcm - swing} 8.0001u {vcm - swing + nudge}
+                 16u {vcm - swing + nudge} 16.0001u {vcm - swing}
+                 37.5u {vcm - swing} 37.501u {vcm + swing})
vinn  inn   0  pwl(0 {vcm + swing} 8u {vcm + swing} 8.0001u {vcm + swing - nudge}
+                 16u {vcm + swing - nudge} 16.0001u {vcm + swing}
+                 37.5u {vcm + swing} 37.501u {vcm - swing})
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* The test current is zero in the transient and is swept only in the DC run.
itest outn  0  dc 0

* ---- device under test ---------------------------------------------------------
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

* ---- control -------------------------------------------------------------------
.control
* The nudge is under 1 % of the node voltage, and at the default reltol the
* time step grows across its decay. That read tau 1.4 % low at tt_27 against
* a 0.5 ns maximum step, and 0.4 % low at reltol = 1e-5.
option reltol=1e-5
tran 0.1n 75u 0 5n

* settling error, both readings while phi is high and phid low
* meas keeps seven digits, so the held voltage is read as a residue about a
* first coarse reading to resolve the difference below 0.1 uV.
let held = v(outp) - v(outn)
meas tran coarse find held at=74u
let residue = held - coarse
meas tran start  find residue at=52u
meas tran final  find residue at=74u
let settle_mv = abs(start - final) * 1e3

* time constant of outn at 0.8 V, 20 % to 80 % of the nudge
meas tran before find v(outn) at=7.9u
meas tran after  find v(outn) at=9.9u
let low_mark  = before + 0.2 * (after - before)
let high_mark = before + 0.8 * (after - before)
meas tran t_low  when v(outn)=$&low_mark  cross=1 from=8u to=9u
meas tran t_high when v(outn)=$&high_mark cross=1 from=8u to=9u
let tau_ns = (t_high - t_low) / ln(4) * 1e9
print settle_mv tau_ns

* on-resistance of the inn switch at 0.8 V, by a DC test current
* phi is high at the operating point, so the switch conducts. The two signs
* cancel the junction leakage of the hold node.
dc itest -50n 50n 50n
let ron_kohm = (v(outn)[0] - v(outn)[2]) / 100n / 1e3
print ron_kohm
.endc

.end
