coherent FFT of the track-and-hold
* ------------------------------------------------------------------------------
* fft.sp                      SFDR, swing and SNDR of gh_th_diff
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp
.include $ROOT/benches/fft_breakpoints.sp

* ---- parameters ----------------------------------------------------------------
* A full-scale input is 0.8 V peak-to-peak differential: each side swings
* 0.2 V peak about the common mode. fin_bin is set by the specification.
.param ibias    = 100n
.param t_no     = 0.5u
.param vcm      = 0.6
.param swing    = 0.2
.param fin_bin  = 61
.param fin      = {fin_bin / 128 * 20k}
.param noise_on = 1
.param tmax     = 100n
.param na       = 0
.param periods  = 128

* values the control block reads
.csparam noise_on = {noise_on}
.csparam tmax     = {tmax}
.csparam periods  = {periods}

* ---- sources -------------------------------------------------------------------
* Each input is a sine with a trnoise source in series. The noise amplitude na
* is zero until the control block has sized it from .noise and the hold-node
* capacitance; its points lie 1 us apart.
vdd   vdd    0      {vdd}
vsinp sinp   0      sin({vcm} {swing} {fin})
vsinn sinn   0      sin({vcm} {-swing} {fin})
vnp   inp    sinp   dc 0 trnoise({na} 1u 0 0)
vnn   inn    sinn   dc 0 trnoise({na} 1u 0 0)
isink ibias  0      {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* AC test current for the hold-node capacitance, and the input source that
* .noise asks for; zero in the transients
itest 0      outp   dc 0 ac 1

* ---- device under test ---------------------------------------------------------
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

* ---- control -------------------------------------------------------------------
* periods is the number of samples kept, 128 for the spectrum; tests of the
* noise sizing keep more.
.control
set periods = "$&periods"
let stop = ($periods + 4) * 50u
set stop = "$&stop"
* ngspice puts gmin across every junction, and at its default of 1e-12 S the
* junctions on a hold node drain it by 3 uV/us at 0.8 V (droop.sp). The
* option holds until the reset below.
option gmin=1e-15

* held noise in track mode, phi high at the operating point, 1 Hz to 100 GHz
noise v(outp, outn) itest dec 10 1 100G
setplot noise2
let noise_v = onoise_total
set noise_v = "$&noise_v"

* hold-node capacitance of outp in track mode: Im(Y) / w at 1 kHz
ac lin 1 1k 1k
let c_hold = imag(1 / v(outp)) / (2 * pi * 1k)
let ktc_v = sqrt(2 * 1.380649e-23 * ($temp + 273.15) / c_hold)
set ktc_v = "$&ktc_v"
let c_hold_pf = c_hold * 1e12
print c_hold_pf

* Where the switch opens within the 1 us noise grid: ngspice joins trnoise
* points by straight lines, so a sample taken a fraction x past a point holds
* sqrt((1 - x)^2 + x^2) of na. The opening is taken where the gate net falls
* through 1.45 V, the middle of the range over which the switch opens.
tran 1n 25.5u 0 $&tmax
meas tran t_open when v(xdut.gate)=1.45 fall=1
let x = t_open / 1u - floor(t_open / 1u)
let shrink = sqrt((1 - x)^2 + x^2)

* na per input: the larger of the two figures, shared by two inputs
let noise_v = $noise_v
let ktc_v = $ktc_v
let held_v = noise_v
if ktc_v > noise_v
  let held_v = ktc_v
end
let na_v = held_v / sqrt(2) / shrink * noise_on
let fft_noise_uv = noise_v * 1e6
let fft_ktc_uv = ktc_v * 1e6
let trnoise_na_uv = na_v * 1e6
let noise_grid_x = x
print fft_noise_uv fft_ktc_uv trnoise_na_uv noise_grid_x
alterparam na = $&na_v
reset
* reset drops the options that the control block set, so they are set again.
* reltol = 1e-4 keeps HD3 within 0.1 dB of a 2 ns step at tt_27, ss_cold and
* ff_hot; at the default 1e-3 it read 4.5 dB low at tt_27 and 6.6 dB low at
* ff_hot (grainhold Sampler Testbenches, Section 7.2).
option gmin=1e-15 reltol=1e-4

* four settling periods and the kept ones; only the two nets read below are saved
save v(outp) v(outn)
tran 1n $stop 0 $&tmax

* A transient that stopped short writes no samples, so the post script fails.
let reached = time[length(time) - 1]
if reached < $stop - 1n
  echo "error: the transient stopped at $&reached s of $stop s"
  quit 1
end

* held difference 2 us before the end of each hold, from the fifth period on
let held = v(outp) - v(outn)
let samples = vector($periods)
let k = 0
while k < $periods
  let at = (k + 4) * 50u + 48u
  meas tran sample find held at=$&at > /dev/null
  let samples[k] = sample
  let k = k + 1
end

* one file of a row of index and value a sample, in a plot of its own so that
* wrdata writes no rows past the record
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
