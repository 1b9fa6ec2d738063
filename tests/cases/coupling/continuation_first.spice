* coupling case: a continuation line before any card
+ 0.10f
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 0.40f
C2 outn gate 0.40f
C3 gate_dummy outp 0.30f
C4 outn gate_dummy 0.30f
.ends gh_th_diff
