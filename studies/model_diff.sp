clean record of the differential track-and-hold
* ------------------------------------------------------------------------------
* model_diff.sp               held difference of gh_th_diff, noise off
* ------------------------------------------------------------------------------

* The bench of gh_th_diff in make study-edge (grainhold Studies, Section 1),
* written on studies/model_se.sp: a clean differential sine, the held
* difference of 128 periods, the gate's edge and the timing of the dummy's
* gate. The study sets t_no and t_read so that every reading lies 1 us from
* every edge of the gate nets, and checks that it does.

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp
.include $ROOT/studies/model_breakpoints.sp

* ---- parameters ----------------------------------------------------------------
* amp is each side's peak about vcm. gate_high, gate_mid and gate_low are the
* gate voltages at which the highest input, the common mode and the lowest
* input open, vin + Vth(vin), set by the study from the model's threshold.
.param ibias     = 100n
.param t_no      = 0.5u
.param vcm       = 0.6
.param amp       = 0.2
.param fin_bin   = 61
.param fin       = {fin_bin / 128 * 20k}
.param gate_high = 1.7
.param gate_mid  = 1.45
.param gate_low  = 1.2
.param tmax      = 100n
.param periods   = 128
.param t_read    = 48u

* values the control block reads
.csparam tmax      = {tmax}
.csparam periods   = {periods}
.csparam t_read    = {t_read}
.csparam supply    = {vdd}
.csparam amp       = {amp}
.csparam fin       = {fin}
.csparam gate_high = {gate_high}
.csparam gate_mid  = {gate_mid}
.csparam gate_low  = {gate_low}

* ---- sources -------------------------------------------------------------------
vdd   vdd    0      {vdd}
vinp  inp    0      sin({vcm} {amp} {fin})
vinn  inn    0      sin({vcm} {-amp} {fin})
isink ibias  0      {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

* ---- control -------------------------------------------------------------------
.control
set periods = "$&periods"
let stop = ($periods + 4) * 50u
set stop = "$&stop"
* ngspice's default gmin of 1e-12 S drains the hold node (benches/droop.sp)
option gmin=1e-15 reltol=1e-4

save v(outp) v(outn) v(xdut.gate) v(xdut.gate_dummy)
tran 1n $stop 0 $&tmax

* A transient that stopped short writes nothing, so the study fails.
let reached = time[length(time) - 1]
if reached < $stop - 1n
  echo "error: the transient stopped at $&reached s of $stop s"
  quit 1
end

* The first fall of the gate net as in studies/model_se.sp; the gate's level
* at the first reading; and, in the first period's times, the instant at
* which the switch's gate has fallen within 50 mV of vss and the dummy's gate
* has risen within 50 mV of the supply, and the instant at which it starts
* to fall again, 50 mV below the supply.
let level90 = 0.9 * supply
let level10 = 0.1 * supply
let gate_off = 0.05
let dummy_on = supply - 0.05
meas tran t90 when v(xdut.gate)=$&level90 fall=1 > /dev/null
meas tran t10 when v(xdut.gate)=$&level10 fall=1 > /dev/null
meas tran t_high when v(xdut.gate)=$&gate_high fall=1 > /dev/null
meas tran t_mid when v(xdut.gate)=$&gate_mid fall=1 > /dev/null
meas tran t_low when v(xdut.gate)=$&gate_low fall=1 > /dev/null
meas tran t_gate_off when v(xdut.gate)=$&gate_off fall=1 > /dev/null
meas tran t_dummy_on when v(xdut.gate_dummy)=$&dummy_on rise=1 > /dev/null
meas tran t_dummy_off when v(xdut.gate_dummy)=$&dummy_on fall=1 > /dev/null
let fall_gate_ns = (t10 - t90) / 0.8 * 1e9
let slope_v_per_us = (gate_high - gate_low) / (t_low - t_high) * 1e-6
let edge_opening_ns = supply / slope_v_per_us * 1e3
let t_mid_s = t_mid
let gate_off_s = t_gate_off
let dummy_on_s = t_dummy_on
let dummy_off_s = t_dummy_off
let first_read = 200u + t_read
meas tran gate_read_v find v(xdut.gate) at=$&first_read > /dev/null
print fall_gate_ns slope_v_per_us edge_opening_ns t_mid_s gate_read_v gate_off_s dummy_on_s dummy_off_s

* Held difference before the dummy turns off in each period from the fifth
* on, read as its difference from the input's at the gate's crossing of
* gate_mid, because meas keeps seven digits of its result
let samples = vector($periods)
let k = 0
while k < $periods
  let start = (k + 4) * 50u
  let reference = 2 * amp * sin(2 * pi * fin * (start + t_mid))
  let held = v(outp) - v(outn) - reference
  let at = start + t_read
  meas tran sample find held at=$&at > /dev/null
  let samples[k] = sample + reference
  let k = k + 1
end

set record = $curplot
setplot new
let index = vector($periods)
let held_samples = {$record}.samples
setscale index
wrdata model_samples.txt held_samples
.endc

.end
