pedestal of the track-and-hold at three inputs
* ------------------------------------------------------------------------------
* pedestal.sp                 held minus input at -0.4, 0 and +0.4 V
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias  = 100n
.param t_no   = 0.5u
.param vcm    = 0.6
.param swing  = 0.2

* ---- sources -------------------------------------------------------------------
* One differential input a period: -0.4 V, 0 V and +0.4 V, each sampled when phi
* falls at 25 us, 75 us and 125 us. Each step comes in the middle of a hold,
* 12.5 us before phi rises.
vdd   vdd   0  {vdd}
vinp  inp   0  pwl(0 {vcm - swing} 37.5u {vcm - swing} 37.501u {vcm}
+                 87.5u {vcm} 87.501u {vcm + swing})
vinn  inn   0  pwl(0 {vcm + swing} 37.5u {vcm + swing} 37.501u {vcm}
+                 87.5u {vcm} 87.501u {vcm - swing})
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

* ---- control -------------------------------------------------------------------
.control
tran 1n 128u 0 10n

let error = v(outp) - v(outn) - v(inp) + v(inn)
meas tran ped_neg  find error at=27u
meas tran ped_zero find error at=77u
meas tran ped_pos  find error at=127u
let ped_neg_mv  = ped_neg * 1e3
let ped_zero_mv = ped_zero * 1e3
let ped_pos_mv  = ped_pos * 1e3
let ped_max_mv  = max(abs(ped_neg_mv), max(abs(ped_zero_mv), abs(ped_pos_mv)))
print ped_neg_mv ped_zero_mv ped_pos_mv ped_max_mv

* pedestal of side p alone at 0 V, for the hand check
let offset = v(outp) - v(inp)
meas tran side find offset at=77u
let side_mv = side * 1e3
print side_mv
.endc

.end
