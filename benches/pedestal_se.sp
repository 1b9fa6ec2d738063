pedestal of the single-ended track-and-hold at three inputs
* ------------------------------------------------------------------------------
* pedestal_se.sp              held minus input of gh_th_se at 0.4, 0.6 and 0.8 V
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias  = 100n
.param t_no   = 0.5u

* ---- sources -------------------------------------------------------------------
* One input a period: 0.4 V, 0.6 V and 0.8 V, each sampled when phi falls at
* 25 us, 75 us and 125 us. Each step comes in the middle of a hold.
vdd   vdd   0  {vdd}
vin   in    0  pwl(0 0.4 37.5u 0.4 37.501u 0.6 87.5u 0.6 87.501u 0.8)
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
xdut  in out phi phid ibias vdd 0 gh_th_se

* ---- control -------------------------------------------------------------------
* Each reading is 2 us after phi falls and 1.5 us after phid rises, so it holds
* the switch's and the dummy's charge both.
.control
tran 1n 128u 0 10n

let error = v(out) - v(in)
meas tran ped_low  find error at=27u
meas tran ped_mid  find error at=77u
meas tran ped_high find error at=127u
let ped_low_mv  = ped_low * 1e3
let ped_mid_mv  = ped_mid * 1e3
let ped_high_mv = ped_high * 1e3
let ped_max_mv  = max(abs(ped_low_mv), max(abs(ped_mid_mv), abs(ped_high_mv)))
print ped_low_mv ped_mid_mv ped_high_mv ped_max_mv
.endc

.end
