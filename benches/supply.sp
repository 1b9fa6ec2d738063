supply current of the track-and-hold
* ------------------------------------------------------------------------------
* supply.sp                   mean vdd current of gh_th_diff with a sine
* ------------------------------------------------------------------------------

* ---- include -------------------------------------------------------------------
.include $ROOT/clock/nonoverlap.sp

* ---- parameters ----------------------------------------------------------------
.param ibias   = 100n
.param t_no    = 0.5u
.param vcm     = 0.6
.param swing   = 0.2
.param fin_bin = 61
.param fin     = {fin_bin / 128 * 20k}

* ---- sources -------------------------------------------------------------------
vdd   vdd   0  {vdd}
vinp  inp   0  sin({vcm} {swing} {fin})
vinn  inn   0  sin({vcm} {-swing} {fin})
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

* ---- control -------------------------------------------------------------------
* The mean runs over four whole periods from 40 us, after the first hold, so
* each edge of both phases falls inside the window exactly four times and
* none lies near its ends.
.control
tran 1n 241u 0 20n
meas tran idd avg i(vdd) from=40u to=240u
let idd_ua = -idd * 1e6
print idd_ua
.endc

.end
