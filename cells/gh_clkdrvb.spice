* ------------------------------------------------------------------------------
* gh_clkdrvb.spice            complementary gate drivers of phi and phid
* ------------------------------------------------------------------------------
* Schematic of the block, written for it, not generated. The source takes its
* gate from ibias, the diode of the drivers beside it, and feeds the sink
* diode, which sets nbias. Each inverting stage's starving transistors mirror
* the two diodes, so gate_b and gate_dummy_b are the complements of phi and
* phid with the edges of gh_clkdrv.

.subckt gh_clkdrvb phi phid ibias gate_b gate_dummy_b vdd vss
xsource ibias nbias vdd gh_psource
xsink   nbias vss gh_nmirror
xphi    phi  gate_b       ibias nbias vdd vss gh_invb
xphid   phid gate_dummy_b ibias nbias vdd vss gh_invb
xring   vdd gh_ringn
.ends gh_clkdrvb
