* coupling case: a subcircuit cut off before its .ends
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 0.40f
C2 outn gate 0.40f
C3 gate_dummy outp 0.30f
C4 outn gate_dummy 0.30f
