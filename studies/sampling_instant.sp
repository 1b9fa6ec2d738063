sampling instant of an ideal switch with a linear gate ramp
* ------------------------------------------------------------------------------
* sampling_instant.sp         ideal sampler for the sampling-instant study
* ------------------------------------------------------------------------------

* The sw element stands in for the nfet_01v8 switch. An ideal switch is allowed
* here because this deck is a study, not a product block.

* ---- parameters --------------------------------------------------------------
.param amp     = 0.2
.param edge    = 4u
.param fin_bin = 61
.param vdd     = 1.8
.param vcm     = 0.6
.param vth     = 0.5
.param period  = 50u
.param points  = 128
.param fall    = 20u
.param gain    = 1e6

.param fin     = {fin_bin / (points * period)}
.param tstop   = {(points - 1) * period + fall + edge + 3u}
.csparam tstop = {tstop}

* ---- sources -----------------------------------------------------------------
vin   in   0  sin({vcm} {amp} {fin})
vgate gate 0  pulse({vdd} 0 {fall} {edge} 1u {25u - edge} {period})

* ---- sampler -----------------------------------------------------------------
* The sw element limits each step to three quarters of the control's distance
* to its threshold plus 0.05 V. The gain on the control turns that 0.05 V into
* 50 nV of gate overdrive, so each opening is resolved far below 1 ns.
bctl  ctl  0     v = {gain} * (v(gate) - v(in) - {vth})
s1    in   hold  ctl 0  ideal
chold hold 0     1p
.model ideal sw vt=0 vh=0 ron=1 roff=1e12

* ---- control -----------------------------------------------------------------
.control
set numdgt = 12
tran 0.1u $&tstop 0 0.5u
wrdata sampling_instant.dat v(ctl) v(hold)
.endc

.end
