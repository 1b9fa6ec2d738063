* coupling case: every accepted way of writing 0.1 fF, onto outp only
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
C1 gate outp 1e-16
C2 gate outp 0.1f
C3 gate outp 0.1F
C4 outp gate 0.0001p
C5 outp gate 1e-7n
C6 gate outp 1E-10u
C7 gate outp 1e-13m
C8 gate outp +.1f
C9 gate outp 0.00000000000000010
c10 GATE OUTP 1.0e-1f
C90 outp vss 22f
C91 outn vss 22f
C92 gate vss 2.5f
C93 gate_dummy vss 3.2f
.ends gh_th_diff
