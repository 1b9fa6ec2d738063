pedestal of the single-ended track-and-hold at nine inputs
* ------------------------------------------------------------------------------
* pedsweep_se.sp              held minus input of gh_th_se, 0.4 V to 0.8 V
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias  = 100n
.param t_no   = 0.5u
.param low    = 0.4
.param step   = 0.05

.csparam supply = {vdd}

* ---- sources -------------------------------------------------------------------
* One input a period, low + k step for k = 0 to 8, each sampled when phi falls
* at 25 us + k 50 us after a whole track. Each step comes in the middle of a
* hold, 12.5 us before phi rises.
vdd   vdd   0  {vdd}
vin   in    0  pwl(0 {low} 37.5u {low}
+                  37.501u {low + step} 87.5u {low + step}
+                  87.501u {low + 2 * step} 137.5u {low + 2 * step}
+                  137.501u {low + 3 * step} 187.5u {low + 3 * step}
+                  187.501u {low + 4 * step} 237.5u {low + 4 * step}
+                  237.501u {low + 5 * step} 287.5u {low + 5 * step}
+                  287.501u {low + 6 * step} 337.5u {low + 6 * step}
+                  337.501u {low + 7 * step} 387.5u {low + 7 * step}
+                  387.501u {low + 8 * step})
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
xdut  in out phi phid ibias vdd 0 gh_th_se

* ---- control -------------------------------------------------------------------
* Each reading is 2 us after phi falls and 1.5 us after phid rises, as in
* pedestal_se.sp.
.control
* ngspice's default gmin of 1e-12 S drains the hold node by a few uV before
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

let error = v(out) - v(in)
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

* the input at each reading, so that the study can check its levels
meas tran in1_v find v(in) at=27u  > /dev/null
meas tran in2_v find v(in) at=77u  > /dev/null
meas tran in3_v find v(in) at=127u > /dev/null
meas tran in4_v find v(in) at=177u > /dev/null
meas tran in5_v find v(in) at=227u > /dev/null
meas tran in6_v find v(in) at=277u > /dev/null
meas tran in7_v find v(in) at=327u > /dev/null
meas tran in8_v find v(in) at=377u > /dev/null
meas tran in9_v find v(in) at=427u > /dev/null
print in1_v in2_v in3_v in4_v in5_v in6_v in7_v in8_v in9_v
.endc

.end
