* ------------------------------------------------------------------------------
* gh_th_se.spice              single-ended nMOS track-and-hold
* ------------------------------------------------------------------------------
* Schematic of the block, written for it, not generated. The one-sided switch
* sits in the p+ guard ring, the hold capacitor is one side's MiM array, and
* the drivers turn phi and phid into the slow gate and dummy-gate edges.

.subckt gh_th_se in out phi phid ibias vdd vss
xswitch in out gate gate_dummy vss gh_swsingle
xguard  vss gh_ringp
xhold   out vss gh_mimsingle
xdriver phi phid ibias gate gate_dummy vdd vss gh_clkdrv
.ends gh_th_se
