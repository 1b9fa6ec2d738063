clean record of the single-ended track-and-hold
* ------------------------------------------------------------------------------
* model_se.sp                 held samples and opening instants of gh_th_se
* ------------------------------------------------------------------------------

* The bench of make study-model (grainhold Distortion Model, Section 6.1)
* and make study-edge (grainhold Studies, Section 1). It drives gh_th_se with
* a clean sine, noise off, and writes the held output of 128 periods, as
* benches/fft_se.sp does, and with instants = 1 beside each sample the
* instant at which v(gate) - v(in) falls through the switch's own threshold
* voltage, which ngspice gives as the vth of one switch finger.

* ---- include -------------------------------------------------------------------
* model_breakpoints.sp steps at most 5 ns from 24.99 us to 28.5 us of every
* period, over the openings of every edge the studies set.
.include $ROOT/clock/nonoverlap.sp
.include $ROOT/studies/model_breakpoints.sp

* ---- parameters ----------------------------------------------------------------
* gate_high, gate_mid and gate_low are the gate voltages at which the highest
* input, the common mode and the lowest input open, vin + Vth(vin); the study
* works them out from the model's threshold and sets them.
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
.param t_read    = {min(48u, 48.5u - t_no)}
.param instants  = 0

* values the control block reads
.csparam tmax      = {tmax}
.csparam periods   = {periods}
.csparam t_no      = {t_no}
.csparam t_read    = {t_read}
.csparam supply    = {vdd}
.csparam vcm       = {vcm}
.csparam amp       = {amp}
.csparam fin       = {fin}
.csparam gate_high = {gate_high}
.csparam gate_mid  = {gate_mid}
.csparam gate_low  = {gate_low}
.csparam instants  = {instants}

* ---- sources -------------------------------------------------------------------
vdd   vdd    0      {vdd}
vin   in     0      sin({vcm} {amp} {fin})
isink ibias  0      {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
* With instants = 1 the deck saves the vth of X13 of the extraction. Only
* studies/model_agreement.tcl sets it, for the nMOS sampler, and it checks
* that X13 is a switch finger between in and out with its gate on the gate
* net.
xdut  in out phi phid ibias vdd 0 gh_th_se

* ---- control -------------------------------------------------------------------
.control
set periods = "$&periods"
let stop = ($periods + 4) * 50u
set stop = "$&stop"
* ngspice's default gmin of 1e-12 S drains the hold node (benches/droop.sp)
option gmin=1e-15 reltol=1e-4

save v(out) v(in) v(xdut.gate)
if instants > 0
  save @m.xdut.x13.msky130_fd_pr__nfet_01v8[vth]
end
tran 1n $stop 0 $&tmax

* A transient that stopped short writes nothing, so the study fails.
let reached = time[length(time) - 1]
if reached < $stop - 1n
  echo "error: the transient stopped at $&reached s of $stop s"
  quit 1
end

* The first fall of the gate net: its 90 % to 10 % time scaled to the full
* swing, the crossing of gate_mid, and the mean slope from gate_high to
* gate_low, over which the switch opens for the inputs of the record.
* edge_opening_ns is the full-swing ramp of that slope, the edge the model
* is given.
let level90 = 0.9 * supply
let level10 = 0.1 * supply
meas tran t90 when v(xdut.gate)=$&level90 fall=1 > /dev/null
meas tran t10 when v(xdut.gate)=$&level10 fall=1 > /dev/null
meas tran t_high when v(xdut.gate)=$&gate_high fall=1 > /dev/null
meas tran t_mid when v(xdut.gate)=$&gate_mid fall=1 > /dev/null
meas tran t_low when v(xdut.gate)=$&gate_low fall=1 > /dev/null
let fall_gate_ns = (t10 - t90) / 0.8 * 1e9
let slope_v_per_us = (gate_high - gate_low) / (t_low - t_high) * 1e-6
let edge_opening_ns = supply / slope_v_per_us * 1e3
let t_mid_s = t_mid
let first_read = 200u + t_read
meas tran gate_read_v find v(xdut.gate) at=$&first_read > /dev/null
print fall_gate_ns slope_v_per_us edge_opening_ns t_mid_s gate_read_v

* The held output before the dummy turns off in each period from the fifth
* on, and with instants = 1 the instant at which the overdrive
* v(gate) - v(in) - vth falls through zero in the same period, counted from
* the period's start. meas keeps seven digits of its result, so the output
* is read as its difference from the input at the gate's crossing of
* gate_mid, within a few mV of it, and the instant from a trigger 20 us into
* the period rather than from t = 0.
if instants > 0
  let overdrive = v(xdut.gate) - v(in) - @m.xdut.x13.msky130_fd_pr__nfet_01v8[vth]
end
let samples = vector($periods)
let openings = vector($periods)
let k = 0
while k < $periods
  let start = (k + 4) * 50u
  let reference = vcm + amp * sin(2 * pi * fin * (start + t_mid))
  let held = v(out) - reference
  let at = start + t_read
  meas tran sample find held at=$&at > /dev/null
  let samples[k] = sample + reference
  if instants > 0
    let from = start + 20u
    meas tran opened trig at=$&from targ overdrive val=0 fall=1 td=$&from > /dev/null
    let openings[k] = opened + 20u
  end
  let k = k + 1
end

set record = $curplot
setplot new
let index = vector($periods)
let held_samples = {$record}.samples
let open_instants = {$record}.openings
setscale index
wrdata model_samples.txt held_samples
if instants > 0
  wrdata model_instants.txt open_instants
end
.endc

.end
