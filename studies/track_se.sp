tracking distortion of the single-ended sampler with the switch held on
* ------------------------------------------------------------------------------
* track_se.sp                 gh_th_se tracking a sine, switch held on
* ------------------------------------------------------------------------------

* ---- parameters ----------------------------------------------------------------
* The input is bin 13 of a 128-point record taken every 0.5 us (203.125 kHz).
* The record starts 10 us in, which is over a hundred time constants at the
* top of the input range even at ss_cold.
.param ibias   = 100n
.param vcm     = 0.6
.param amp     = 0.2
.param fin_bin = 13
.param points  = 128
.param spacing = 0.5u
.param fin     = {fin_bin / (points * spacing)}
.param t_start = 10u
.param tmax    = 1n

* values the control block reads
.csparam fin     = {fin}
.csparam points  = {points}
.csparam spacing = {spacing}
.csparam t_start = {t_start}
.csparam tmax    = {tmax}

* ---- sources -------------------------------------------------------------------
* phi high and phid low hold the switch on and the dummy off, as in track.
vdd   vdd    0      {vdd}
vin   in     0      dc {vcm} ac 1 sin({vcm} {amp} {fin})
vphi  phi    0      {vdd}
vphid phid   0      0
isink ibias  0      {ibias}

* ---- device under test ---------------------------------------------------------
xdut  in out phi phid ibias vdd 0 gh_th_se

* ---- control -------------------------------------------------------------------
.control
* gmin as in fft_se.sp; the harmonics lie near 1 mV, so the transient runs
* at a tight reltol.
option gmin=1e-15 reltol=1e-5

* small-signal time constant Im(1 / H) / w at three input levels; each ac
* run opens a plot of its own, so the figures are kept as strings
alter vin dc = 0.4
ac lin 1 $&fin $&fin
let tau = imag(1 / v(out)) / (2 * pi * fin) * 1e9
set tau_in04_ns = "$&tau"
alter vin dc = 0.6
ac lin 1 $&fin $&fin
let tau = imag(1 / v(out)) / (2 * pi * fin) * 1e9
set tau_in06_ns = "$&tau"
alter vin dc = 0.8
ac lin 1 $&fin $&fin
let tau = imag(1 / v(out)) / (2 * pi * fin) * 1e9
set tau_in08_ns = "$&tau"
alter vin dc = 0.6
echo "tau_in04_ns = $tau_in04_ns"
echo "tau_in06_ns = $tau_in06_ns"
echo "tau_in08_ns = $tau_in08_ns"

let stop = t_start + (points + 1) * spacing
set stop = "$&stop"
save v(out)
tran $&spacing $stop 0 $&tmax

* A transient that stopped short writes no samples, so the study fails.
let reached = time[length(time) - 1]
if reached < $stop - 1n
  echo "error: the transient stopped at $&reached s of $stop s"
  quit 1
end

* out on the 0.5 us grid; meas would round each sample to seven digits
linearize v(out)
let first = t_start / spacing
let samples = vector(points)
let k = 0
while k < points
  let samples[k] = v(out)[first + k]
  let k = k + 1
end

* The record spans exactly 13 periods, so the sample one record on must
* repeat the first once tracking has settled.
let wrapped = v(out)[first + points]
let wrap_uv = abs(wrapped - samples[0]) * 1e6
print wrap_uv

set record = $curplot
setplot new
let index = vector(points)
let track_samples = {$record}.samples
setscale index
wrdata track_samples.txt track_samples
.endc

.end
