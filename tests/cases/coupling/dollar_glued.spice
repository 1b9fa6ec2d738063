* coupling case: a dollar sign inside a value is not a comment
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 0.40f
C2 outn gate 0.40f$0.10f
C3 gate_dummy outp 0.30f
C4 outn gate_dummy 0.30f
.ends gh_th_diff
