* ------------------------------------------------------------------------------
* gh_th_diff.spice            differential nMOS track-and-hold
* ------------------------------------------------------------------------------
* Schematic of the block, written for it, not generated. The switch pair sits
* in the p+ guard ring, the hold capacitors are the MiM pair, and the drivers
* turn phi and phid into the slow gate and dummy-gate edges.

.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
xswitch inp inn outp outn gate gate_dummy vss gh_swpair
xguard  vss gh_ringp
xhold   outp outn vss gh_mimpair
xdriver phi phid ibias gate gate_dummy vdd vss gh_clkdrv
.ends gh_th_diff
