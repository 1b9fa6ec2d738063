supply current of the single-ended track-and-hold
* ------------------------------------------------------------------------------
* supply_se.sp                mean vdd current of gh_th_se with a sine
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
vin   in    0  sin({vcm} {swing} {fin})
isink ibias 0  {ibias}
xclk  phi phid gh_nonoverlap t_no={t_no} supply={vdd}

* ---- device under test ---------------------------------------------------------
xdut  in out phi phid ibias vdd 0 gh_th_se

* ---- control -------------------------------------------------------------------
* The mean runs over four whole periods from 40 us, as in supply.sp.
.control
tran 1n 241u 0 20n
meas tran idd avg i(vdd) from=40u to=240u
let idd_ua = -idd * 1e6
print idd_ua
.endc

.end
