pedestal of the track-and-hold at nine differential inputs
* ------------------------------------------------------------------------------
* pedsweep.sp                 held minus input of gh_th_diff, -0.4 V to +0.4 V
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias  = 100n
.param t_no   = 0.5u
.param vcm    = 0.6
.param first  = -0.4
.param step   = 0.1

.csparam supply = {vdd}

* ---- sources -------------------------------------------------------------------
* One differential input a period, first + k step for k = 0 to 8, split evenly
* about vcm and sampled when phi falls at 25 us + k 50 us after a whole track.
* Each step comes in the middle of a hold, 12.5 us before phi rises.
vdd   vdd   0  {vdd}
vinp  inp   0  pwl(0 {vcm + first / 2} 37.5u {vcm + first / 2}
+                  37.501u {vcm + (first + step) / 2} 87.5u {vcm + (first + step) / 2}
+                  87.501u {vcm + (first + 2 * step) / 2} 137.5u {vcm + (first + 2 * step) / 2}
+                  137.501u {vcm + (first + 3 * step) / 2} 187.5u {vcm + (first + 3 * step) / 2}
+                  187.501u {vcm + (first + 4 * step) / 2} 237.5u {vcm + (first + 4 * step) / 2}
+                  237.501u {vcm + (first + 5 * step) / 2} 287.5u {vcm + (first + 5 * step) / 2}
+                  287.501u {vcm + (first + 6 * step) / 2} 337.5u {vcm + (first + 6 * step) / 2}
+                  337.501u {vcm + (first + 7 * step) / 2} 387.5u {vcm + (first + 7 * step) / 2}
+                  387.501u {vcm + (first + 8 * step) / 2})
vinn  inn   0  pwl(0 {vcm - first / 2} 37.5u {vcm - first / 2}
+                  37.501u {vcm - (first + step) / 2} 87.5u {vcm - (first + step) / 2}
+                  87.501u {vcm - (first + 2 * step) / 2} 137.5u {vcm - (first + 2 * step) / 2}
+                  137.501u {vcm - (first + 3 * step) / 2} 187.5u {vcm - (first + 3 * step) / 2}
+                  187.501u {vcm - (first + 4 * step) / 2} 237.5u {vcm - (first + 4 * step) / 2}
+                  237.501u {vcm - (first + 5 * step) / 2} 287.5u {vcm - (first + 5 * step) / 2}
+                  287.501u {vcm - (first + 6 * step) / 2} 337.5u {vcm - (first + 6 * step) / 2}
+                  337.501u {vcm - (first + 7 * step) / 2} 387.5u {vcm - (first + 7 * step) / 2}
+                  387.501u {vcm - (first + 8 * step) / 2})
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

* ---- control -------------------------------------------------------------------
* Each reading is 2 us after phi falls and 1.5 us after phid rises, as in
* pedestal.sp.
.control
* ngspice's default gmin of 1e-12 S drains the hold nodes by a few uV before
* the reading (droop.sp), which would tilt the slope against input.
option gmin=1e-15
tran 1n 428u 0 10n

* mean slope of the first gate fall from 1.7 V to 1.2 V, where the switch
* opens for inputs of 0.4 V to 0.8 V, as a full-swing edge (fft_se.sp)
meas tran t_top    when v(xdut.gate)=1.7 fall=1 > /dev/null
meas tran t_bottom when v(xdut.gate)=1.2 fall=1 > /dev/null
let slope_v_per_us = 0.5 / (t_bottom - t_top) * 1e-6
let edge_opening_ns = supply / slope_v_per_us * 1e3
print slope_v_per_us edge_opening_ns

let error = v(outp) - v(outn) - v(inp) + v(inn)
meas tran ped1 find error at=27u  > /dev/null
meas tran ped2 find error at=77u  > /dev/null
meas tran ped3 find error at=127u > /dev/null
meas tran ped4 find error at=177u > /dev/null
meas tran ped5 find error at=227u > /dev/null
meas tran ped6 find error at=277u > /dev/null
meas tran ped7 find error at=327u > /dev/null
meas tran ped8 find error at=377u > /dev/null
meas tran ped9 find error at=427u > /dev/null
let ped1_mv = ped1 * 1e3
let ped2_mv = ped2 * 1e3
let ped3_mv = ped3 * 1e3
let ped4_mv = ped4 * 1e3
let ped5_mv = ped5 * 1e3
let ped6_mv = ped6 * 1e3
let ped7_mv = ped7 * 1e3
let ped8_mv = ped8 * 1e3
let ped9_mv = ped9 * 1e3
print ped1_mv ped2_mv ped3_mv ped4_mv ped5_mv ped6_mv ped7_mv ped8_mv ped9_mv

* the differential input at each reading, so that the study can check its levels
let input = v(inp) - v(inn)
meas tran in1_v find input at=27u  > /dev/null
meas tran in2_v find input at=77u  > /dev/null
meas tran in3_v find input at=127u > /dev/null
meas tran in4_v find input at=177u > /dev/null
meas tran in5_v find input at=227u > /dev/null
meas tran in6_v find input at=277u > /dev/null
meas tran in7_v find input at=327u > /dev/null
meas tran in8_v find input at=377u > /dev/null
meas tran in9_v find input at=427u > /dev/null
print in1_v in2_v in3_v in4_v in5_v in6_v in7_v in8_v in9_v
.endc

.end
