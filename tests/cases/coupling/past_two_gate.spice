* coupling case: gate and phid past the limit, gate the worse
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 0.10f
C2 outn gate 0.50f
C3 phid outp 0.60f
C4 outn phid 0.30f
C90 outp vss 22f
C91 outn vss 22f
C92 gate vss 2.5f
C93 gate_dummy vss 3.2f
.ends gh_th_diff
