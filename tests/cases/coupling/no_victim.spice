* coupling case: no outn anywhere
.subckt gh_th_diff inp inn outp phi phid ibias vdd vss
C1 gate outp 0.40f
C2 gate_dummy outp 0.30f
C3 outp vss 22f
.ends gh_th_diff
