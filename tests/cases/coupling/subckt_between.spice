* coupling case: the judged subcircuit between two others, compared with an ngspice AC run
.subckt gh_before outp outn gate
C1 gate outp 1f
.ends gh_before
.subckt gh_th_diff outp outn gate gate_dummy phi phid vss
C1 gate outp 0.62f
C2 outn gate 0.41f
C3 gate_dummy outp 0.21f
C4 outn gate_dummy 0.50f
C5 phi outp 0.08f
C6 outn phi 0.20f
C7 phid outp 0.30f
C8 outn phid 0.12f
C9 gate outp 0.15f
C10 outp vss 22f
C11 vss outn 22f
.ends gh_th_diff
.subckt gh_after outp outn gate_dummy
C1 outn gate_dummy 2f
.ends gh_after
