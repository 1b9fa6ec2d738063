* coupling case: an include inside the subcircuit
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 0.40f
.include parasitics.spice
C90 outp vss 22f
C91 outn vss 22f
C92 gate vss 2.5f
C93 gate_dummy vss 3.2f
.ends gh_th_diff
