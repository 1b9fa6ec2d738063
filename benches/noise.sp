held noise of the track-and-hold
* ------------------------------------------------------------------------------
* noise.sp                    .noise and kT/C of gh_th_diff
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias  = 100n
.param t_no   = 0.5u
.param vcm    = 0.6

* ---- sources -------------------------------------------------------------------
* Both inputs sit at the common mode. phi is high at the operating point, so
* the switches conduct and the hold nodes track, which is the state whose
* noise the opening switch freezes onto the capacitors.
vdd   vdd   0  {vdd}
vinp  inp   0  {vcm}
vinn  inn   0  {vcm}
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* AC test currents into each hold node, one at a time; .noise takes itestp as
* its input source. Both carry no DC current.
itestp 0 outp dc 0 ac 1
itestn 0 outn dc 0 ac 0

* ---- device under test ---------------------------------------------------------
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

* ---- control -------------------------------------------------------------------
.control
* the junction gmin as in the droop and fft benches
option gmin=1e-15

* noise of the held difference, 1 Hz to 100 GHz, integrated by ngspice in V
noise v(outp, outn) itestp dec 10 1 100G
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv

* capacitance of each hold node in track mode, Im(Y) / w at 1 kHz, where the
* switch's conductance is real and the node's admittance is 1 / Ron + j w C
ac lin 1 1k 1k
let c_outp = imag(1 / v(outp)) / (2 * pi * 1k)
set c_outp = "$&c_outp"
alter @itestp[acmag] = 0
alter @itestn[acmag] = 1
ac lin 1 1k 1k
let c_outn = imag(1 / v(outn)) / (2 * pi * 1k)
let c_outp = $c_outp

* differential kT/C of the two nodes at the run's temperature
let ktc_uv = sqrt(1.380649e-23 * ($temp + 273.15) * (1 / c_outp + 1 / c_outn)) * 1e6
let c_outp_pf = c_outp * 1e12
let c_outn_pf = c_outn * 1e12
print ktc_uv c_outp_pf c_outn_pf
.endc

.end
