* coupling case: the judged subcircuit calls another of the file
.subckt gh_part a b
C1 a b 1f
.ends gh_part
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 0.40f
C2 outn gate 0.40f
C3 gate_dummy outp 0.30f
C4 outn gate_dummy 0.30f
X1 gate outp GH_PART
.ends gh_th_diff
