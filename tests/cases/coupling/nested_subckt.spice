* coupling case: a subcircuit defined inside the judged one
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 0.40f
C2 outn gate 0.40f
.subckt gh_part outp gate
C1 gate outp 1f
.ends gh_part
C3 gate_dummy outp 0.30f
C4 outn gate_dummy 0.30f
.ends gh_th_diff
