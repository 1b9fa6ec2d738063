coherent FFT of the single-ended track-and-hold
* ------------------------------------------------------------------------------
* fft_se.sp                   SFDR, HD2 and HD3 of gh_th_se against the edge
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp
.include $ROOT/benches/fft_breakpoints.sp

* ---- parameters ----------------------------------------------------------------
* amp is the peak of the input about 0.6 V. ibias sets the edges of the gate
* nets, and t_no must be at least 1.5 times the edge, so that the switch has
* opened before the dummy turns on.
.param ibias    = 100n
.param t_no     = 0.5u
.param vcm      = 0.6
.param amp      = 0.2
.param fin_bin  = 61
.param fin      = {fin_bin / 128 * 20k}
.param noise_on = 1
.param tmax     = 100n
.param na       = 0
.param periods  = 128
.param t_read   = {min(48u, 48.5u - t_no)}

* values the control block reads
.csparam noise_on = {noise_on}
.csparam tmax     = {tmax}
.csparam periods  = {periods}
.csparam t_no     = {t_no}
.csparam t_read   = {t_read}
.csparam supply   = {vdd}

* ---- sources -------------------------------------------------------------------
* A trnoise source in series with the input stands in for the switch's
* thermal noise; its points lie 1 us apart and its amplitude is sized below.
vdd   vdd    0      {vdd}
vsin  sin    0      sin({vcm} {amp} {fin})
vn    in     sin    dc 0 trnoise({na} 1u 0 0)
isink ibias  0      {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* AC test current for the hold node's capacitance, and the input source that
* .noise asks for; zero in the transients
itest 0      out    dc 0 ac 1

* ---- device under test ---------------------------------------------------------
xdut  in out phi phid ibias vdd 0 gh_th_se

* ---- control -------------------------------------------------------------------
.control
set periods = "$&periods"
let stop = ($periods + 4) * 50u
set stop = "$&stop"
* ngspice's default gmin of 1e-12 S drains the hold node (droop.sp); the option
* holds until the reset below.
option gmin=1e-15

* held noise in track mode, phi high at the operating point
noise v(out) itest dec 10 1 100G
setplot noise2
let noise_v = onoise_total
set noise_v = "$&noise_v"

* hold-node capacitance in track mode: Im(Y) / w at 1 kHz
ac lin 1 1k 1k
let c_hold = imag(1 / v(out)) / (2 * pi * 1k)
let ktc_v = sqrt(1.380649e-23 * ($temp + 273.15) / c_hold)
set ktc_v = "$&ktc_v"
let c_hold_pf = c_hold * 1e12
print c_hold_pf

* The first fall of the gate net: its 90 % to 10 % time scaled to the full
* swing, and its mean slope from 1.7 V to 1.2 V, where the switch opens for
* inputs of 0.4 V to 0.8 V. edge_opening_ns is the full-swing ramp of that
* slope, the tTr of the sample-and-hold thesis's Eq. 4.23.
let pre = 25u + t_no
tran 1n $&pre 0 $&tmax
let level90 = 0.9 * supply
let level10 = 0.1 * supply
meas tran t90 when v(xdut.gate)=$&level90 fall=1 > /dev/null
meas tran t10 when v(xdut.gate)=$&level10 fall=1 > /dev/null
meas tran t_top when v(xdut.gate)=1.7 fall=1 > /dev/null
meas tran t_open when v(xdut.gate)=1.45 fall=1 > /dev/null
meas tran t_bottom when v(xdut.gate)=1.2 fall=1 > /dev/null
let fall_gate_ns = (t10 - t90) / 0.8 * 1e9
let slope_v_per_us = 0.5 / (t_bottom - t_top) * 1e-6
let edge_opening_ns = supply / slope_v_per_us * 1e3
let edge_ratio = fall_gate_ns / edge_opening_ns
print fall_gate_ns slope_v_per_us edge_opening_ns edge_ratio

* na: the larger of the two noise figures, over sqrt((1 - x)^2 + x^2) for a
* sample taken a fraction x past a trnoise point (fft.sp)
let x = t_open / 1u - floor(t_open / 1u)
let shrink = sqrt((1 - x)^2 + x^2)
let noise_v = $noise_v
let ktc_v = $ktc_v
let held_v = noise_v
if ktc_v > noise_v
  let held_v = ktc_v
end
let na_v = held_v / shrink * noise_on
let fft_noise_uv = noise_v * 1e6
let fft_ktc_uv = ktc_v * 1e6
let trnoise_na_uv = na_v * 1e6
let noise_grid_x = x
print fft_noise_uv fft_ktc_uv trnoise_na_uv noise_grid_x
alterparam na = $&na_v
reset
* reset drops the options that the control block set (fft.sp)
option gmin=1e-15 reltol=1e-4

save v(out)
tran 1n $stop 0 $&tmax

* A transient that stopped short writes no samples, so the post script fails.
let reached = time[length(time) - 1]
if reached < $stop - 1n
  echo "error: the transient stopped at $&reached s of $stop s"
  quit 1
end

* held output before the dummy turns off, from the fifth period on
let samples = vector($periods)
let k = 0
while k < $periods
  let at = (k + 4) * 50u + t_read
  meas tran sample find v(out) at=$&at > /dev/null
  let samples[k] = sample
  let k = k + 1
end

set record = $curplot
setplot new
let index = vector($periods)
let held_samples = {$record}.samples
setscale index
if noise_on > 0
  wrdata fft_samples.txt held_samples
else
  wrdata fft_clean.txt held_samples
end
.endc

.end
