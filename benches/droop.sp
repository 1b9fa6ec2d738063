hold droop of the track-and-hold
* ------------------------------------------------------------------------------
* droop.sp                    differential droop over one hold of gh_th_diff
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias  = 100n
.param t_no   = 0.5u
.param vcm    = 0.6
.param swing  = 0.2
.param step   = 1
.param still  = 0

* ---- sources -------------------------------------------------------------------
* +0.4 V is sampled when phi falls at 25 us, and the input swings to -0.4 V at
* 37.5 us, inside the window that runs from 27 us to 48 us. step = 0 holds the
* input still, and still = 1 holds phid high from the start.
vdd   vdd   0  {vdd}
vinp  inp   0  pwl(0 {vcm + swing} 37.5u {vcm + swing} 37.501u {vcm + swing - 2 * step * swing})
vinn  inn   0  pwl(0 {vcm - swing} 37.5u {vcm - swing} 37.501u {vcm - swing + 2 * step * swing})
isink ibias 0  {ibias}
xclk  phi clocked gh_nonoverlap t_no={t_no} supply={vdd}
bphid phid  0  v = {still} * {vdd} + (1 - {still}) * v(clocked)

* ---- device under test ---------------------------------------------------------
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

* ---- control -------------------------------------------------------------------
.control
* ngspice puts gmin across every junction, and at its default of 1e-12 S the
* four junctions on a hold node drain it by 3 uV/us at 0.8 V, which is more
* than the junctions' own leakage at any corner.
option gmin=1e-15
tran 1n 49u 0 10n

* The window is 21 us long and is scaled to the whole 25 us hold. meas keeps
* seven digits, so both readings are taken as residues about a first coarse
* one to resolve the droop of a still input below 0.1 uV.
let held = v(outp) - v(outn)
meas tran coarse find held at=27u
let residue = held - coarse
meas tran early find residue at=27u
meas tran late  find residue at=48u
let droop_mv = abs(late - early) * 25 / 21 * 1e3
print droop_mv
.endc

.end
