sine with a noise spur for the fft post script
* ------------------------------------------------------------------------------
* noise_deck.sp               128 readings of a sine with two spurs
* ------------------------------------------------------------------------------

* ---- parameters ----------------------------------------------------------------
.param noise_on = 1
.param fs       = 1meg
.csparam noise_on = {noise_on}

* ---- sources -------------------------------------------------------------------
* A 0.4 V sine at bin 13, a -70 dBc spur at bin 20 and a -50 dBc spur at
* bin 40 that noise_on switches
vsignal in    0     sin(0 0.4 {13 / 128 * fs})
vfloor  floor in    sin(0 {0.4 * 10 ** (-70 / 20)} {20 / 128 * fs})
vspur   x     floor sin(0 {noise_on * 0.4 * 10 ** (-50 / 20)} {40 / 128 * fs})
rload   x     0     1k

* ---- control -------------------------------------------------------------------
* wrdata of a short vector in the transient plot writes rows past its end,
* so the readings are copied to a new plot with their own scale.
.control
set num_threads = 1
tran 10n 128u 0 10n
let held = vector(128)
let k = 0
while k < 128
    let t = k / 1meg
    meas tran reading find v(x) at = $&t
    let held[k] = reading
    let k = k + 1
end
setplot new
let n = vector(128)
let held = tran1.held
setscale n
if noise_on = 0
    wrdata fft_clean.txt held
else
    wrdata fft_samples.txt held
end
.endc

.end
