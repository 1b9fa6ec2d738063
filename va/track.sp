tracking distortion of the Verilog-A model with the switch held on
* ------------------------------------------------------------------------------
* track.sp                    HD3 of the model's tracked difference, phi high
* ------------------------------------------------------------------------------

* Run from the project's root after make va: ngspice -b va/track.sp. The
* model tracks a full-scale sine at fin_bin 61 with phi held high and phid
* low, and fourier gives the harmonics of the tracked difference, which
* grainhold Verilog-A Model, Section 3, holds beside the sampled record's.

.control
pre_osdi build/va/gh_th_diff.osdi
.endc
.include va/gh_th_diff.spice

vdd   vdd   0  1.8
vinp  inp   0  sin(0.6 0.2 9531.25)
vinn  inn   0  sin(0.6 -0.2 9531.25)
vphi  phi   0  1.8
vphid phid  0  0
isink ibias 0  100n
xdut  inp inn outp outn phi phid ibias vdd 0 gh_th_diff

.control
option reltol=1e-6
tran 10n 420u 0 10n
let difference = v(outp) - v(outn)
linearize difference
fourier 9531.25 difference
.endc

.end
