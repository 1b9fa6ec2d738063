* ------------------------------------------------------------------------------
* gh_th_tg.spice              single-ended transmission-gate track-and-hold
* ------------------------------------------------------------------------------
* Schematic of the block, written for it, not generated. The switch cell's
* nfet row sits in the p+ guard ring and its pfet row in an n-well ring. The
* drivers turn phi and phid into the nfet gate nets, and the complementary
* drivers, biased from the same ibias, into the pfet gate nets.

.subckt gh_th_tg in out phi phid ibias vdd vss
xswitch   in out gate gate_b gate_dummy gate_dummy_b vdd vss gh_tgswitch
xguard    vss gh_ringp
xwell     vdd gh_ringn
xhold     out vss gh_mimsingle
xdriver   phi phid ibias gate gate_dummy vdd vss gh_clkdrv
xdriver_b phi phid ibias gate_b gate_dummy_b vdd vss gh_clkdrvb
.ends gh_th_tg
