* coupling case: two subcircuits, neither named gh_th_diff
.subckt gh_left outp outn gate gate_dummy phi phid
C1 gate outp 0.40f
C2 outn gate 0.40f
.ends gh_left
.subckt gh_right outp outn gate gate_dummy phi phid
C1 gate outp 0.40f
C2 outn gate 0.10f
.ends gh_right
