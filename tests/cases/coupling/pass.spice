* coupling case: symmetric routes within the limit
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
X1 inp gate outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X2 inn gate outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
C1 gate outp 0.40f
C2 outn gate 0.38f
C3 outp gate 0.005f
C4 gate_dummy outp 0.30f
C5 outn gate_dummy 3.3e-16
C6 phi outp 0.05f
C7 outn phi 0.05f
C8 phid outp 0.02f
C9 phid outn 0.03f
C10 outp outn 0.7f
C11 gate gate_dummy 2.2f
C90 outp vss 22f
C91 outn vss 22f
C92 gate vss 2.5f
C93 gate_dummy vss 3.2f
.ends gh_th_diff
