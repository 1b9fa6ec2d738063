* coupling case: total 0.251 fF larger on outn, each net inside
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 0.35f
C2 outn gate 0.50f
C3 gate_dummy outp 0.299f
C4 outn gate_dummy 0.40f
C90 outp vss 22f
C91 outn vss 22f
C92 gate vss 2.5f
C93 gate_dummy vss 3.2f
.ends gh_th_diff
