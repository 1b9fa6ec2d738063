* ------------------------------------------------------------------------------
* gh_clkdrv.spice             gate drivers of phi and phid
* ------------------------------------------------------------------------------
* Schematic of the block, written for it, not generated. The source diode takes
* ibias, its output sets nbias through the sink diode, and each stage's starving
* transistors mirror the two diodes.

.subckt gh_clkdrv phi phid ibias gate gate_dummy vdd vss
xsource ibias nbias vdd gh_pmirror
xsink   nbias vss gh_nmirror
xphi    phi  gate       ibias nbias vdd vss gh_inv
xphid   phid gate_dummy ibias nbias vdd vss gh_inv
xring   vdd gh_ringn
.ends gh_clkdrv
